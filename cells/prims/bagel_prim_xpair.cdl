* bagel_prim_xpair: cross-coupled pass pair of module 1 of bagel_fa14_1, H = A ^ B from the PMOS pair, HN = !(A ^ B) from the NMOS pair
* H and HN are wires inside the cell, which a parent layout joins; they have no pins.
.SUBCKT bagel_prim_xpair A B VDD VSS
*.PININFO A:I B:I VDD:B VSS:B
MP1 H A B VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP2 H B A VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN1 HN A B VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 HN B A VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
