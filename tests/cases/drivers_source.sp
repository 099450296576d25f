Written by hand for tests/test_check_drivers.py, a bench with adder inputs driven straight from sources

* Ports only, as the bench needs nothing more
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt bagel_fa14_1 A B CI CO S VDD VSS
.ends

Xu_drive_ci ci ci_in VDD VSS sg13g2_inv_1
Xu_add a b ci co s VDD VSS bagel_fa14_1

VDD VDD 0 1.2
VSS VSS 0 0
Va a 0 PULSE(0 1.2 1n 50p 50p 2n 4n)
Vb b 0 PULSE(0 1.2 2n 50p 50p 4n 8n)
Vci ci_in 0 PULSE(0 1.2 4n 50p 50p 8n 16n)

.tran 10p 20n
.end
