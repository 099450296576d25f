* Ideal transmission gates for the on-resistance bench
* A to Z is ron_min or ron_max kOhm while G is high and GN low, and 1e9 times that otherwise.
.subckt bagel_prim_tgate_min A Z VDD VSS
Bgate A Z I = (V(A) - V(Z)) / ({ron_min} * 1k) * ((V(g) - V(gn)) > V(VDD, VSS) / 2 ? 1 : 1e-9)
Rg g VSS 1meg
Rgn gn VSS 1meg
.ends
.subckt bagel_prim_tgate_max A Z VDD VSS
Bgate A Z I = (V(A) - V(Z)) / ({ron_max} * 1k) * ((V(g) - V(gn)) > V(VDD, VSS) / 2 ? 1 : 1e-9)
Rg g VSS 1meg
Rgn gn VSS 1meg
.ends
