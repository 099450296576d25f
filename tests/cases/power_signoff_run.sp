* Written by hand for tests/test_adders.py, in the layout of a sign-off deck run: header, cells, deck
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option seed=1
.temp 25
.param vdd=1.2
.include cells.spice
.option klu method=gear abstol=1e-9 reltol=3e-4 trtol=1
Vfa141cell fa141_vcell 0 {vdd}
XDfa141A fa141_a src_a fa141_vin 0 sg13g2_inv_1
Xfa141 fa141_a fa141_b fa141_ci fa141_co fa141_s fa141_vcell 0 bagel_fa14_1
.end
