* bagel_prim_mosstack_1: inverter of one finger, Y = !A
.SUBCKT bagel_prim_mosstack_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
