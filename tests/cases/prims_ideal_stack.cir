* Ideal inverter stacks for the drive bench
* Y sinks n_ua a finger while A is high and sources p_ua a finger while A is low.
.subckt bagel_prim_mosstack_1 A Y VDD VSS
Bn Y VSS I = {n1_ua} * 1u * (V(A, VSS) > V(VDD, VSS) / 2 ? 1 : 0)
Bp VDD Y I = {p1_ua} * 1u * (V(A, VSS) > V(VDD, VSS) / 2 ? 0 : 1)
.ends
.subckt bagel_prim_mosstack_4 A Y VDD VSS
Bn Y VSS I = 4 * {n4_ua} * 1u * (V(A, VSS) > V(VDD, VSS) / 2 ? 1 : 0)
Bp VDD Y I = 4 * {p4_ua} * 1u * (V(A, VSS) > V(VDD, VSS) / 2 ? 0 : 1)
.ends
