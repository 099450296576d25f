* bagel_xnor2tf_1: transmission-function XNOR, X = !(A^B)
.SUBCKT bagel_xnor2tf_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MP1 AN A VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN2 AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 X AN B VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN4 X A B VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 X B AN VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN6 X B A VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
