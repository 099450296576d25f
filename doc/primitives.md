# Primitive instances

The geometry core draws four primitives (TGate, MosStack, XCoupledPair and Tap), each as a row cell of its own with rails, wells and tap strips from the row template. Because a primitive takes any size, its layout is signed off on a fixed list of instances that spans the sizes the row allows. You build them with `make prims` and sign them off with `signoff run signoff/prims.toml` from the repository root.

## Instances

Every instance is named with `--name`, so two sizes of one primitive can sit in one library. All lengths are the least gate length, 0.13 um.

| instance | bagel-geo prim arguments | width | devices |
|---|---|---|---|
| bagel_prim_tgate_min | tgate --wn 0.3 --wp 0.3 | 4 sites (1.92 um) | one NMOS and one PMOS in parallel from A to Z |
| bagel_prim_tgate_max | tgate --wn 0.7 --wp 0.975 | 4 sites (1.92 um) | as above |
| bagel_prim_mosstack_1 | mosstack --wn 0.5 --wp 0.8 --fingers 1 | 3 sites (1.44 um) | inverter, Y = !A |
| bagel_prim_mosstack_4 | mosstack --wn 0.5 --wp 0.8 --fingers 4 | 6 sites (2.88 um) | inverter of four parallel fingers |
| bagel_prim_xpair | xpair --wn 0.3 --wp 0.4 | 4 sites (1.92 um) | module 1 pass pair of bagel_fa14_1, H from the PMOS pair and HN from the NMOS pair |
| bagel_prim_tap | tap --sites 2 | 2 sites (0.96 um) | none, well ties under both rails |

The TGate sizes are the extremes that the core accepts, found by trial in 5 nm steps. Below 0.3 um there is no room for a contact. Above an NMOS width of 0.70 um the NMOS diffusion reaches within NW.d of the NWell, and above a PMOS width of 0.975 um the PMOS diffusion reaches outside NW.c. Both limits are independent of each other, so the largest TGate has both. The XCoupledPair takes the sizes of module 1 of bagel_fa14_1.

The Makefile holds the list and each instance's arguments in one place, and the schematics in cells/prims/ are written by hand from what each primitive's stick draws. tests/test_prims.py holds the Makefile, signoff/prims.toml and cells/prims/ equal, and checks that every schematic holds the devices that its arguments draw.

Note that TGate's gates (G and GN) and XCoupledPair's outputs (H and HN) are Metal1 wires without pins, because the core allows pin bars only in the channel between the rows. A parent layout joins them. In the sign-off, lvs compares them as inner nets and the benches drive or load them by their inner names (for example `xmin_mid.g`).

## Benches

Each bench is a plain ngspice deck in benches/prims/ that the sign-off runs on the extracted netlists at every corner. Each deck also biases bare kit devices under the same conditions, so the run carries its own reference for the hand calculation.

| bench | stimulus | figures |
|---|---|---|
| tgate_ron | A and Z 10 mV apart around 10%, 50% and 90% of the supply, G at VDD and GN at VSS | on-resistance in kOhm at each point and the worst of the three for each TGate, conductance of 1 um kit devices in uS/um |
| stack_drive | Y held at VDD/2, A at VDD for the NMOS side and at VSS for the PMOS side | current a finger in uA for each stack, four fingers against one, current of 1 um kit devices in uA/um |
| xpair_levels | A and B through sg13g2_inv_1 drivers, every ordered pair of the four input states, 20 ns each, H and HN each loading a sg13g2_inv_1 | errors, strong_loss_pct, weak_level_pct, the weak-level bound of the kit devices |

The tap has no bench.

## Rows and their limits

A limit is derived from the devices, not from the layout's run. For the on-resistance and the drive current, the schematic of each instance (the kit devices at the instance's sizes, without wiring) is simulated at every corner with `signoff sim signoff/prims.toml tgate_ron stack_drive xpair_levels --schematic`, and the limit is taken at the worst corner with a 20% allowance: on-resistance 20% above the worst, rounded up to a whole kOhm, and current 20% below the worst, rounded down to 5 uA.

| row | figure | limit | derivation |
|---|---|---|---|
| tgate_min_ron | tgate_ron.min_kohm | at most 85 kOhm | schematic worst 70.36 kOhm at slow_1p08V_125C, times 1.2 |
| tgate_max_ron | tgate_ron.max_kohm | at most 25 kOhm | schematic worst 20.79 kOhm at slow_1p08V_125C, times 1.2 |
| tgate_min_ron_cold | tgate_ron.min_kohm | at most 1220 kOhm | schematic 1016 kOhm at slow_1p08V_m40C, times 1.2 |
| tgate_max_ron_cold | tgate_ron.max_kohm | at most 287 kOhm | schematic 239.13 kOhm at slow_1p08V_m40C, times 1.2 |
| mosstack_1_nmos_drive | stack_drive.n1_ua | at least 70 uA | schematic worst 88.68 uA at slow_1p08V_125C, times 0.8 |
| mosstack_1_pmos_drive | stack_drive.p1_ua | at least 60 uA | schematic worst 80.69 uA at slow_1p08V_125C, times 0.8 |
| mosstack_4_nmos_drive | stack_drive.n4_ua | at least 70 uA | the same finger as mosstack_1 |
| mosstack_4_pmos_drive | stack_drive.p4_ua | at least 60 uA | the same finger as mosstack_1 |
| mosstack_nmos_fingers | stack_drive.n_finger_ratio | from 0.95 to 1.05 | four fingers under one bias carry four times one finger |
| mosstack_pmos_fingers | stack_drive.p_finger_ratio | from 0.95 to 1.05 | as above |
| xpair_errors | xpair_levels.errors | at most 0 | a driven level on the wrong side of half the supply is a logic error |
| xpair_strong_loss | xpair_levels.strong_loss_pct | at most 1 % | see below |
| xpair_weak_level | xpair_levels.weak_level_pct | at most 57 % | see below |

Both TGates have their worst point at mid-rail, where each device sees half the supply less its body-biased threshold. At slow_1p08V_m40C that overdrive is nearly gone, because the supply is close to twice the threshold, and the on-resistance of bagel_prim_tgate_min and bagel_prim_tgate_max is 14.4 and 11.5 times its value at slow_1p08V_125C. The TGate rows are therefore split, so the three other corners keep a bound that you can use. A TGate that must pass mid-rail levels at the slow and cold corner needs its parent to restore the level.

For the XCoupledPair, where A differs from B each output passes its own rail through a device whose gate is at the far rail, so there is no threshold drop. Its only DC load is the receiving gate, so the settled loss is leakage times on-resistance, far below 1 mV, and 1% of the supply bounds it. Where A equals B, one output is driven only through devices that pass the wrong rail (the PMOS pair passes a weak 0 to H, the NMOS pair a weak 1 to HN), and the other output floats. The weak level settles where the pass device turns off. The bound is the level at which kit devices of the pair's sizes, biased as in the cell with the body at its rail, still carry 100 nA W/L, which empties the few fF on H or HN within a few nanoseconds, so the level settles below it within a 20 ns state. That bound is 56.03% of the supply for the PMOS and 54.15% for the NMOS at slow_1p08V_m40C, and at most 46.05% at the other corners, so the limit is 57%.

### Hand check

Each figure kind is compared at one point with a hand calculation from the 1 um kit devices of the same run, at typ_1p20V_25C. tests/test_prims.py repeats these comparisons on the schematics in ngspice, and it also feeds each deck ideal stand-in cells (tests/cases/prims_ideal_*.cir) with values just past each limit, to check that the deck reads them back with the right sense and scale.

| figure | hand calculation | run |
|---|---|---|
| tgate_max mid-rail on-resistance | 1 / (0.7 um x 88.62 uS/um + 0.975 um x 51.79 uS/um) = 8.89 kOhm | 9.30 kOhm |
| tgate_min mid-rail on-resistance | 1 / (0.3 um x 88.62 uS/um + 0.3 um x 51.79 uS/um) = 23.7 kOhm | 27.76 kOhm |
| mosstack_1 NMOS current | 0.5 um x 352.5 uA/um = 176 uA | 165.7 uA |
| mosstack_1 PMOS current | 0.8 um x 173.3 uA/um = 139 uA | 139.3 uA |

The 0.3 um devices of bagel_prim_tgate_min carry less than 0.3 of a 1 um device, which is the narrow-width effect of the kit's model. The hand figure is therefore a lower bound for the on-resistance, and tests/test_prims.py accepts up to 25% above it.

## Sign-off run

The figures below come from `signoff run signoff/prims.toml` in the clean CI run of commit f5210cd (`bash .ci/run` in a fresh clone), where the stage took 9.4 s of wall time and 0.82 core-minutes.

| check | result |
|---|---|
| lock | pass (this configuration includes no locked limits file, so its limits are its own) |
| drc | pass, 6 of 6 |
| lvs | fail, 5 of 6, bagel_prim_tap: "the schematic holds no device" |
| pex | pass, 6 of 6 |
| lef | pass, 18 of 18 (size, pins and cover of each instance) |
| spec | pass, 14 of 14 |
| rebuilt, goals, faults | not applicable, none listed |

The tap's schematic holds only its two rails, like the kit's sg13g2_fill_1, and the lvs check refuses any schematic without a device. tests/test_prims.py stands in for it on the tap's layout: it finds no GatPoly, two separate Metal1 rails under the VDD and VSS labels, an n+ tie inside the NWell under VDD and a p+ tie outside it under VSS, and no active area joined to neither rail.

| row | typ_1p20V_25C | slow_1p08V_125C | slow_1p08V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|
| tgate_min_ron (kOhm) | 27.76 | 70.36 | 1016 | 10.80 |
| tgate_max_ron (kOhm) | 9.30 | 20.79 | 239.13 | 4.00 |
| mosstack_1_nmos_drive (uA) | 165.7 | 88.68 | 94.18 | 271.4 |
| mosstack_1_pmos_drive (uA) | 139.3 | 80.69 | 84.05 | 240.5 |
| mosstack finger ratio, both sides | 1 | 1 | 1 | 1 |
| xpair_errors | 0 | 0 | 0 | 0 |
| xpair_strong_loss (%) | 0.00003 | 0.00013 | 0.000002 | 0.00004 |
| xpair_weak_level (%) | 29.52 | 30.06 | 47.77 | 27.23 |

The weak level of the XCoupledPair comes within 2.3% of half the supply at slow_1p08V_m40C, so you should use the pair only with a feedback pair that completes both levels, as bagel_fa14_1 does.
