Written by hand for tests/test_check_drivers.py, with CI of Xu_add0 driven by sg13g2_nor4_1
.include sg13g2_stdcell.spice
.include bagel_fa14_1.cdl

* Drivers
Xu_drive_a x0 b VDD VSS sg13g2_inv_1
Xu_drive_b x1 a0 a1 a2 a3 VDD VSS sg13g2_nand4_1
Xu_drive_ci ci a0 b c d VDD VSS
+ sg13g2_nor4_1
Xu_drive_carry x2 carry0 VDD VSS sg13g2_inv_1
Xu_drive_d x3 d c b a3 VDD VSS sg13g2_nand4_1

* Adders
Xu_add0 x0 x1 ci carry0 sum0 VDD VSS bagel_fa14_1
Xu_add1 x3 x1 x2 carry sum1
+ VDD VSS bagel_fa14_1

* Supplies and stimulus
VDD VDD 0 1.2
VSS VSS 0 0
Va0 a0 0 PULSE(0 1.2 1n 50p 50p 2n 4n)
Va1 a1 0 1.2
Va2 a2 0 1.2
Va3 a3 0 1.2
Vb b 0 PULSE(0 1.2 2n 50p 50p 4n 8n)
Vc c 0 0
Vd d 0 0

.tran 10p 20n
.end
