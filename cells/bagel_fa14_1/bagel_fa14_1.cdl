* bagel_fa14_1: 14-transistor full adder, S = A^B^CI, CO = (A^B) ? CI : A
.SUBCKT bagel_fa14_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MP1 H A B VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP2 H B A VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN3 HN A B VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 HN B A VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 HN H VDD VDD sg13_lv_pmos m=1 w=600.00n l=300.00n ng=1
MN6 H HN VSS VSS sg13_lv_nmos m=1 w=300.00n l=200.00n ng=1
MP7 S H CI VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN8 S HN CI VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP9 S CI H VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN10 S CI HN VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN11 CO H CI VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 CO HN CI VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN13 CO HN A VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP14 CO H A VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
.ENDS
