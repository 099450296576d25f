bagel_fa14_1 with A behind sg13g2_nor4_1

* corner, cell and sources of this run
.include corner.inc
.include sg13g2_stdcell.spice
.include bagel_fa14_1.inc
.include stimulus.inc

* KLU and abstol 100 pA, as in the sizing bench
.option klu abstol=1e-10

VDD vdd 0 {vdd}

* Drive the NOR on input A, whose PMOS sits at VDD, so that a rising output charges the whole series stack.
XDA a ina 0 0 0 vdd 0 sg13g2_nor4_1

* B and CI behind inverters
XDB b inb vdd 0 sg13g2_inv_1
XDC ci inci vdd 0 sg13g2_inv_1
X1 a b ci co s vdd 0 bagel_fa14_1

* output loads
XLS sl s vdd 0 sg13g2_inv_1
XLC col co vdd 0 sg13g2_inv_1
CLS sl 0 20f
CLC col 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 1140n 0 20p
wrdata wave.dat v(ina) v(a) v(b) v(ci) v(s) v(co) v(x1.h) v(x1.hn)
.endc
.end
