* bagel_prim_tgate_min: transmission gate at the least widths, A to Z while G = 1 and GN = 0
* G and GN are the gate wires inside the cell, which a parent layout joins; they have no pins.
.SUBCKT bagel_prim_tgate_min A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN1 Z G A VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 Z GN A VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
