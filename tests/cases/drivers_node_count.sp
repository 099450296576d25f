Written by hand for tests/test_check_drivers.py, with an adder instance that lacks its S node

Xu_drive_a x0 a VDD VSS sg13g2_inv_1
Xu_drive_b x1 b VDD VSS sg13g2_inv_1
Xu_drive_ci x2 c VDD VSS sg13g2_inv_1
Xu_add x0 x1 x2 co VDD VSS bagel_fa14_1

VDD VDD 0 1.2
VSS VSS 0 0
.end
