On-resistance of the transmission gates at 10%, 50% and 90% of the supply

* A and Z sit 10 mV apart around each point, with G at VDD and GN at VSS.
* The gate nets have no pins, so they are driven by their inner names.
* Bare kit devices 1 um wide under the same bias give the conductance a micrometre,
* leaving out the device that is off near its own rail.
.param dv=10m
VDD vdd 0 {vdd}
Xmin_low a_min_low z_min_low vdd 0 bagel_prim_tgate_min
Va_min_low a_min_low 0 {0.1*vdd + dv/2}
Vz_min_low z_min_low 0 {0.1*vdd - dv/2}
Vg_min_low xmin_low.g 0 {vdd}
Vgn_min_low xmin_low.gn 0 0
Xmin_mid a_min_mid z_min_mid vdd 0 bagel_prim_tgate_min
Va_min_mid a_min_mid 0 {0.5*vdd + dv/2}
Vz_min_mid z_min_mid 0 {0.5*vdd - dv/2}
Vg_min_mid xmin_mid.g 0 {vdd}
Vgn_min_mid xmin_mid.gn 0 0
Xmin_high a_min_high z_min_high vdd 0 bagel_prim_tgate_min
Va_min_high a_min_high 0 {0.9*vdd + dv/2}
Vz_min_high z_min_high 0 {0.9*vdd - dv/2}
Vg_min_high xmin_high.g 0 {vdd}
Vgn_min_high xmin_high.gn 0 0
Xmax_low a_max_low z_max_low vdd 0 bagel_prim_tgate_max
Va_max_low a_max_low 0 {0.1*vdd + dv/2}
Vz_max_low z_max_low 0 {0.1*vdd - dv/2}
Vg_max_low xmax_low.g 0 {vdd}
Vgn_max_low xmax_low.gn 0 0
Xmax_mid a_max_mid z_max_mid vdd 0 bagel_prim_tgate_max
Va_max_mid a_max_mid 0 {0.5*vdd + dv/2}
Vz_max_mid z_max_mid 0 {0.5*vdd - dv/2}
Vg_max_mid xmax_mid.g 0 {vdd}
Vgn_max_mid xmax_mid.gn 0 0
Xmax_high a_max_high z_max_high vdd 0 bagel_prim_tgate_max
Va_max_high a_max_high 0 {0.9*vdd + dv/2}
Vz_max_high z_max_high 0 {0.9*vdd - dv/2}
Vg_max_high xmax_high.g 0 {vdd}
Vgn_max_high xmax_high.gn 0 0

* kit devices
XMn_low dn_low vdd sn_low 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vdn_low dn_low 0 {0.1*vdd + dv/2}
Vsn_low sn_low 0 {0.1*vdd - dv/2}
XMn_mid dn_mid vdd sn_mid 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vdn_mid dn_mid 0 {0.5*vdd + dv/2}
Vsn_mid sn_mid 0 {0.5*vdd - dv/2}
XMp_mid dp_mid 0 sp_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Vdp_mid dp_mid 0 {0.5*vdd + dv/2}
Vsp_mid sp_mid 0 {0.5*vdd - dv/2}
XMp_high dp_high 0 sp_high vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Vdp_high dp_high 0 {0.9*vdd + dv/2}
Vsp_high sp_high 0 {0.9*vdd - dv/2}

.control
set num_threads=1
op

* resistance in kOhm from the voltage across each gate and the current out of A
let min_low_kohm = (v(a_min_low) - v(z_min_low)) / -i(va_min_low) / 1k
let min_mid_kohm = (v(a_min_mid) - v(z_min_mid)) / -i(va_min_mid) / 1k
let min_high_kohm = (v(a_min_high) - v(z_min_high)) / -i(va_min_high) / 1k
let max_low_kohm = (v(a_max_low) - v(z_max_low)) / -i(va_max_low) / 1k
let max_mid_kohm = (v(a_max_mid) - v(z_max_mid)) / -i(va_max_mid) / 1k
let max_high_kohm = (v(a_max_high) - v(z_max_high)) / -i(va_max_high) / 1k
print min_low_kohm min_mid_kohm min_high_kohm max_low_kohm max_mid_kohm max_high_kohm

* worst of the three points
let min_kohm = min_low_kohm
let min_kohm = min_mid_kohm gt min_kohm ? min_mid_kohm : min_kohm
let min_kohm = min_high_kohm gt min_kohm ? min_high_kohm : min_kohm
let max_kohm = max_low_kohm
let max_kohm = max_mid_kohm gt max_kohm ? max_mid_kohm : max_kohm
let max_kohm = max_high_kohm gt max_kohm ? max_high_kohm : max_kohm
print min_kohm max_kohm

* conductance a micrometre in uS
let n_low_us_per_um = -i(vdn_low) / (v(dn_low) - v(sn_low)) / 1u
let n_mid_us_per_um = -i(vdn_mid) / (v(dn_mid) - v(sn_mid)) / 1u
let p_mid_us_per_um = -i(vdp_mid) / (v(dp_mid) - v(sp_mid)) / 1u
let p_high_us_per_um = -i(vdp_high) / (v(dp_high) - v(sp_high)) / 1u
print n_low_us_per_um n_mid_us_per_um p_mid_us_per_um p_high_us_per_um
.endc
.end
