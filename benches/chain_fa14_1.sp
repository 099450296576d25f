bagel_fa14_1 chains, S of one cell into A or B of the next

* first cells (A, B, CI) walk 000 001 011 010 110 111 101 100 000 and back, 20 ns a state,
* so S toggles at every state; the drivers invert, so each source carries the inverse
* KLU and a 100 pA abstol: the default solver stops on a timestep failure at the first A edge
.option klu abstol=1e-10
VDD vdd 0 {vdd}
VA ina 0 pwl(0 {vdd} 80.1n {vdd} 80.15n 0 160.1n 0 160.15n {vdd} 180.1n {vdd} 180.15n 0 260.1n 0 260.15n {vdd})
VB inb 0 pwl(0 {vdd} 40.1n {vdd} 40.15n 0 120.1n 0 120.15n {vdd} 220.1n {vdd} 220.15n 0 300.1n 0 300.15n {vdd})
VC inc 0 pwl(0 {vdd} 20.1n {vdd} 20.15n 0 60.1n 0 60.15n {vdd} 100.1n {vdd} 100.15n 0 140.1n 0 140.15n {vdd}
+ 200.1n {vdd} 200.15n 0 240.1n 0 240.15n {vdd} 280.1n {vdd} 280.15n 0 320.1n 0 320.15n {vdd})
VHI hi 0 0
VLO lo 0 {vdd}

* chain into A: second cell with B = 1, CI = 0
XAA a1 ina vdd 0 sg13g2_inv_1
XAB b1 inb vdd 0 sg13g2_inv_1
XAC c1 inc vdd 0 sg13g2_inv_1
XA1 a1 b1 c1 co1 s1 vdd 0 bagel_fa14_1
XAB2 b2 hi vdd 0 sg13g2_inv_1
XAC2 c2 lo vdd 0 sg13g2_inv_1
XA2 s1 b2 c2 co2 s2 vdd 0 bagel_fa14_1

* chain into B: second cell with A = 1, CI = 0
XBA a3 ina vdd 0 sg13g2_inv_1
XBB b3 inb vdd 0 sg13g2_inv_1
XBC c3 inc vdd 0 sg13g2_inv_1
XB1 a3 b3 c3 co3 s3 vdd 0 bagel_fa14_1
XBA2 a4 hi vdd 0 sg13g2_inv_1
XBC2 c4 lo vdd 0 sg13g2_inv_1
XB2 a4 s3 c4 co4 s4 vdd 0 bagel_fa14_1

* each output loads an inverter that drives 20 fF
XL1 l1 s1 vdd 0 sg13g2_inv_1
XL2 l2 co1 vdd 0 sg13g2_inv_1
XL3 l3 s2 vdd 0 sg13g2_inv_1
XL4 l4 co2 vdd 0 sg13g2_inv_1
XL5 l5 s3 vdd 0 sg13g2_inv_1
XL6 l6 co3 vdd 0 sg13g2_inv_1
XL7 l7 s4 vdd 0 sg13g2_inv_1
XL8 l8 co4 vdd 0 sg13g2_inv_1
C1 l1 0 20f
C2 l2 0 20f
C3 l3 0 20f
C4 l4 0 20f
C5 l5 0 20f
C6 l6 0 20f
C7 l7 0 20f
C8 l8 0 20f

.control
set num_threads=1
tran 10p 340n 0 20p
wrdata chain_fa14_1.dat v(s1) v(co1) v(s2) v(co2) v(s3) v(co3) v(s4) v(co4)
.endc
.end
