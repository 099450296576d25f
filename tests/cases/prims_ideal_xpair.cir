* Ideal cross-coupled pair for the level bench
* Where A differs from B, H is high_loss short of VDD and HN low_loss above VSS (shares of the supply).
* Where A equals B, H sits at weak_h and HN at weak_hn, both shares of the supply.
.subckt bagel_prim_xpair A B VDD VSS
Bh h VSS V = ((V(A, VSS) > V(VDD, VSS) / 2) == (V(B, VSS) > V(VDD, VSS) / 2)) ? {weak_h} * V(VDD, VSS) : (1 - {high_loss}) * V(VDD, VSS)
Bhn hn VSS V = ((V(A, VSS) > V(VDD, VSS) / 2) == (V(B, VSS) > V(VDD, VSS) / 2)) ? {weak_hn} * V(VDD, VSS) : {low_loss} * V(VDD, VSS)
.ends
