* Written by hand for tests/test_check_drivers.py. The port lists follow the kit's own
* sg13g2_stdcell.spice, and the bodies are left empty because only the ports are read.

.subckt sg13g2_inv_1 Y A VDD VSS
.ends

.subckt sg13g2_nand4_1 Y A B C D VDD VSS
.ends

.subckt sg13g2_nor4_1 Y A B C D VDD VSS
.ends
