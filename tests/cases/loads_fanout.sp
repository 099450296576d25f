Written by hand for tests/test_check_drivers.py, the deck of loads_fanout.v with S and CO loaded by more than one restoring inverter

* Ports in the kit's order, as the check needs nothing more
.subckt sg13g2_inv_4 Y A VDD VSS
.ends
.subckt sg13g2_buf_8 X A VDD VSS
.ends

* Drivers
Xu_drive_a a_n a VDD VSS sg13g2_inv_1
Xu_drive_b b_n b VDD VSS sg13g2_inv_1
Xu_drive_ci ci_n ci VDD VSS sg13g2_inv_1

* Adder
Xu_add a_n b_n ci_n co s VDD VSS bagel_fa14_1

* Loads
Xu_load_s s_n s VDD VSS sg13g2_inv_1
Xu_load_s_copy s_copy s VDD VSS sg13g2_inv_1
Xu_load_s_strong s_strong s VDD VSS sg13g2_inv_4
Xu_load_co co_buffered co VDD VSS sg13g2_buf_8

* Supplies and stimulus
VDD VDD 0 1.2
VSS VSS 0 0
Va a 0 PULSE(0 1.2 1n 50p 50p 2n 4n)
Vb b 0 PULSE(0 1.2 2n 50p 50p 4n 8n)
Vci ci 0 PULSE(0 1.2 4n 50p 50p 8n 16n)

.tran 10p 20n
.end
