* bagel_fa28_1: 28-transistor mirror adder, CO = maj(A, B, CI), S = A ^ B ^ CI
.SUBCKT bagel_fa28_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* carry, CON = !(A B + CI (A + B))
MP1 X1 A VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP2 X1 B VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP3 CON CI X1 VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP4 X2 A VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP5 CON B X2 VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MN6 Y1 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 Y1 B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8 CON CI Y1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN9 Y2 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN10 CON B Y2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* sum, SN = !(A B CI + CON (A + B + CI))
MP11 Z1 A VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP12 Z1 B VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP13 Z1 CI VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP14 SN CON Z1 VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP15 Z2 A VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP16 Z3 B Z2 VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MP17 SN CI Z3 VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MN18 W1 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN19 W1 B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN20 W1 CI VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN21 SN CON W1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN22 W2 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN23 W3 B W2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN24 SN CI W3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverters
MP25 CO CON VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MN26 CO CON VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP27 S SN VDD VDD sg13_lv_pmos m=1 w=350.00n l=130.00n ng=1
MN28 S SN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
