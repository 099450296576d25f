* provisional
.SUBCKT bagel_fa14_1 A B CI CO S VDD VSS
MP1 B A H VDD sg13_lv_pmos m=1 w=380.00n l=130.00n ng=1
MP2 A B H VDD sg13_lv_pmos m=1 w=380.00n l=130.00n ng=1
MN3 B A HN VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN4 A B HN VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP5 HN H VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 H HN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 S H CI VDD sg13_lv_pmos m=1 w=380.00n l=130.00n ng=1
MN8 S HN CI VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP9 S CI H VDD sg13_lv_pmos m=1 w=380.00n l=130.00n ng=1
MN10 S CI HN VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN11 CO H CI VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP12 CO HN CI VDD sg13_lv_pmos m=1 w=380.00n l=130.00n ng=1
MN13 CO HN A VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP14 CO H A VDD sg13_lv_pmos m=1 w=380.00n l=130.00n ng=1
.ENDS
