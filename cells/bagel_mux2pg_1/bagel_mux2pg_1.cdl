* bagel_mux2pg_1: pass-gate 2:1 multiplexer, X = S ? A1 : A0
.SUBCKT bagel_mux2pg_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MP1 SN S VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN2 SN S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 X S A0 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN4 X SN A0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 X SN A1 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN6 X S A1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
