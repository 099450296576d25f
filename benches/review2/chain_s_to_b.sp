bagel_fa14_1 chain, S of the first cell into B of the second

* corner, cell and sources of this run
.include corner.inc
.include sg13g2_stdcell.spice
.include bagel_fa14_1.inc
.include stimulus.inc

* KLU and abstol 100 pA, as in the sizing bench
.option klu abstol=1e-10

VDD vdd 0 {vdd}

* first cell behind inverters
XDA a ina vdd 0 sg13g2_inv_1
XDB b inb vdd 0 sg13g2_inv_1
XDC ci inci vdd 0 sg13g2_inv_1
X1 a b ci co s vdd 0 bagel_fa14_1

* second cell with S on B
XDA2 a2 ina2 vdd 0 sg13g2_inv_1
XDC2 ci2 inci2 vdd 0 sg13g2_inv_1
X2 a2 s ci2 co2 s2 vdd 0 bagel_fa14_1

* output loads
XLS sl s vdd 0 sg13g2_inv_1
XLC col co vdd 0 sg13g2_inv_1
XLS2 sl2 s2 vdd 0 sg13g2_inv_1
XLC2 col2 co2 vdd 0 sg13g2_inv_1
CLS sl 0 20f
CLC col 0 20f
CLS2 sl2 0 20f
CLC2 col2 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 60n 0 20p
wrdata wave.dat v(a) v(b) v(ci) v(s) v(co) v(x1.h) v(x1.hn) v(a2) v(s) v(ci2) v(s2) v(co2) v(x2.h) v(x2.hn)
.endc
.end
