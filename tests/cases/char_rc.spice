* RC test cell for the characteriser tests, written by hand
* Y follows A through 20 kohm into 4 fF, so with a 1 fF load RC is 100 ps
.subckt test_rc_1 A Y VDD VSS
R1 A Y 20k
C1 Y VSS 4f
.ends test_rc_1
