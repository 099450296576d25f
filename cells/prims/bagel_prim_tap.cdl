* bagel_prim_tap: well taps under both rails, no devices
.SUBCKT bagel_prim_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
