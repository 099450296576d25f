* bagel_fa14_1 sizing bench, point ${tag}, corner ${corner}
* Written by benches/sizing/fa14_sweep.py from benches/sizing/fa14_bench.sp.tpl.
* Inputs: straight ramps into kit sg13g2_inv_1 drivers, so the cell sees the inverted source.
* Outputs: each loads a kit sg13g2_inv_1 that drives 20 fF.

.lib cornerMOSlv.lib ${mos_lib}
.include sg13g2_stdcell.spice
.temp ${temp}
* KLU solver, and abstol 100 pA: with the defaults the run can stop at an input edge with
* "timestep too small" on a supply branch current
.option klu abstol=1e-10

.subckt bagel_fa14_1 A B CI CO S VDD VSS
* H = A^B, HN = !(A^B)
XMP1 H A B VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMP2 H B A VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMN3 HN A B VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
XMN4 HN B A VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
* feedback pair
XMP5 HN H VDD VDD sg13_lv_pmos w=${w5}u l=${l5}u ng=1 m=1
XMN6 H HN VSS VSS sg13_lv_nmos w=${w6}u l=${l6}u ng=1 m=1
* S = H ^ CI
XMP7 S H CI VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMN8 S HN CI VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
XMP9 S CI H VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMN10 S CI HN VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
* CO = H ? CI : A
XMN11 CO H CI VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
XMP12 CO HN CI VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMN13 CO HN A VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
XMP14 CO H A VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
.ends

VDD vdd 0 ${vdd}
* VSS is the ground node 0

* sources (inverted cell values)
VINA ina 0 PWL(${pwl_a})
VINB inb 0 PWL(${pwl_b})
VINC inci 0 PWL(${pwl_ci})

* cell under test
XDA a ina vdd 0 sg13g2_inv_1
XDB b inb vdd 0 sg13g2_inv_1
XDC ci inci vdd 0 sg13g2_inv_1
XDUT a b ci co s vdd 0 bagel_fa14_1
XLS sl s vdd 0 sg13g2_inv_1
XLC col co vdd 0 sg13g2_inv_1
CLS sl 0 20f
CLC col 0 20f
${ref_block}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran ${tstep} ${tstop} 0 ${tmax}
wrdata ${datafile} ${vectors}
.endc
.end
