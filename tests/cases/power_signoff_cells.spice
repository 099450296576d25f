* Written by hand for tests/test_adders.py, in the layout of a sign-off cells.spice; not the real netlists
* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
Cw0 A Y 7.236e-17
.ends sg13g2_inv_1

* bagel_fa14_1, extracted by Magic
.subckt bagel_fa14_1 A B CI CO S VDD VSS
X0 h B A VDD sg13_lv_pmos w=0.4u l=0.13u pre_layout=0
.ends bagel_fa14_1

* sg13g2_xor2_1, extracted by Magic
.subckt sg13g2_xor2_1 X A B VDD VSS
X0 X A B VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
.ends sg13g2_xor2_1

* sg13g2_and2_1, extracted by Magic
.subckt sg13g2_and2_1 X A B VDD VSS
X0 X A B VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
.ends sg13g2_and2_1

* sg13g2_a21o_1, extracted by Magic
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
X0 X A1 B1 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
.ends sg13g2_a21o_1
