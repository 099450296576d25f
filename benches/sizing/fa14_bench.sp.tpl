* bagel_fa14_1 sizing bench, point ${tag}, corner ${corner}
* Written by benches/sizing/fa14_sweep.py from fa14_bench.sp.tpl and fa14_cell.sp.tpl.
* Inputs: straight ramps into kit sg13g2_inv_1 drivers, so the cell sees the inverted source.
* Outputs: each loads a kit sg13g2_inv_1 that drives 20 fF.

.lib cornerMOSlv.lib ${mos_lib}
.include sg13g2_stdcell.spice
.temp ${temp}
* KLU solver, and abstol 100 pA: with the defaults the run can stop at an input edge with
* "timestep too small" on a supply branch current
.option klu abstol=1e-10

${cell}
VDD vdd 0 ${vdd}
* VSS is the ground node 0

* sources (inverted cell values)
VINA ina 0 ${pwl_a}
VINB inb 0 ${pwl_b}
VINC inci 0 ${pwl_ci}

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
