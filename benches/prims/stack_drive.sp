Drive current of the inverter stacks, with Y held at half the supply

* Y sits at VDD/2 with A at one rail, so one side conducts and the other is off.
* Bare kit devices 1 um wide under the same bias give the current a micrometre.
VDD vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* one finger
Xn1 vdd y_n1 vdd 0 bagel_prim_mosstack_1
Vy_n1 y_n1 mid 0
Xp1 0 y_p1 vdd 0 bagel_prim_mosstack_1
Vy_p1 y_p1 mid 0

* four fingers
Xn4 vdd y_n4 vdd 0 bagel_prim_mosstack_4
Vy_n4 y_n4 mid 0
Xp4 0 y_p4 vdd 0 bagel_prim_mosstack_4
Vy_p4 y_p4 mid 0

* kit devices
XMn d_n vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vd_n d_n mid 0
XMp d_p 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Vd_p d_p mid 0

.control
set num_threads=1
op

* current a finger in uA, sunk at Y by the NMOS side and sourced by the PMOS side
let n1_ua = -i(vy_n1) / 1u
let p1_ua = i(vy_p1) / 1u
let n4_ua = -i(vy_n4) / 4u
let p4_ua = i(vy_p4) / 4u
let n_device_ua_per_um = -i(vd_n) / 1u
let p_device_ua_per_um = i(vd_p) / 1u
print n1_ua p1_ua n4_ua p4_ua n_device_ua_per_um p_device_ua_per_um

* four fingers against four times one
let n_finger_ratio = n4_ua / n1_ua
let p_finger_ratio = p4_ua / p1_ua
print n_finger_ratio p_finger_ratio
.endc
.end
