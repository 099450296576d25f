* bagel_prim_mosstack_4: inverter of four parallel fingers, Y = !A
* The fingers share their diffusions left to right as VDD/VSS, Y, VDD/VSS, Y, VDD/VSS.
.SUBCKT bagel_prim_mosstack_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP3 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP4 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN3 Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN4 Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
