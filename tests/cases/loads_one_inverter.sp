Written by hand for tests/test_check_drivers.py, the deck of loads_one_inverter.v with S and CO each restored by one sg13g2_inv_1

* Drivers
Xu_drive_a a_n a VDD VSS sg13g2_inv_1
Xu_drive_b b_n b VDD VSS sg13g2_inv_1
Xu_drive_ci ci_n ci VDD VSS sg13g2_inv_1

* Adder
Xu_add a_n b_n ci_n co s VDD VSS bagel_fa14_1

* Loads
Xu_load_s s_n s VDD VSS sg13g2_inv_1
Xu_load_co co_n co VDD VSS sg13g2_inv_1

* Supplies and stimulus
VDD VDD 0 1.2
VSS VSS 0 0
Va a 0 PULSE(0 1.2 1n 50p 50p 2n 4n)
Vb b 0 PULSE(0 1.2 2n 50p 50p 4n 8n)
Vci ci 0 PULSE(0 1.2 4n 50p 50p 8n 16n)

.tran 10p 20n
.end
