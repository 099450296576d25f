# Review cases 2 and 5 of bagel_fa14_1

bagel_fa14_1 forms H = A^B and HN = !(A^B) with a pass pair and holds them with a feedback pair. MP5 pulls HN up while H is low, and MN6 pulls H down while HN is high. Every input edge that flips H and HN must overpower one device of that pair through the input pin. Cases 2 and 5 of the second design review ask whether a long or weak driving path can lose that fight, so that the pin stops at a middle level and the cell keeps its old state. This page gives the schematic simulations that answer both cases.

## Running the benches

The decks are in `benches/review2/`. The runner copies each deck into its own run folder with three includes (corner, cell and sources), runs ngspice on it with one thread, and prints one line per run. The chain code in `benches/review2/fa14_sim.py` is shared with the sizing sweep (`doc/fa14_sizing.md`).

    PDK=ihp-sg13g2 $PYTHON_EXE benches/review2/run_cases.py --out build/review2/final

Every figure on this page comes from that command, which made 552 runs in 304 s of wall time with 6 ngspice processes. Without `--out` the results go to `build/review2`, and `--case 2` or `--case 5` runs one case only. The tables are written to `summary.md` in the output folder, and every measure is in `chain.csv` and `driver.csv`. The runner exits non-zero when ngspice fails, a run stops short of its end or a measure is missing.

## Sizes and set-up

The runner reads `cells/bagel_fa14_1/bagel_fa14_1.cdl` at its start and turns each M line into a call of the `sg13_lv_nmos` or `sg13_lv_pmos` subcircuit of the IHP SG13G2 kit. The figures were made with the schematic whose SHA-256 begins with `121f29c25b5d`.

| devices | W (um) | L (um) |
|---|---|---|
| MP1, MP2, MP7, MP9, MP12, MP14 | 0.40 | 0.13 |
| MN3, MN4, MN8, MN10, MN11, MN13 | 0.30 | 0.13 |
| MP5 | 0.60 | 0.30 |
| MN6 | 0.30 | 0.20 |

The runner repeats the runs with other sizes for the feedback pair. The set `strong_feedback` has MP5 and MN6 both at 0.70/0.13, the strongest pair that the layout limits allow. For case 2 only, the sets `mp5_WWWxLLL` change MP5 alone to 0.30/0.13, 0.40/0.13, 0.50/0.13, 0.50/0.25, 0.70/0.13, 0.70/0.25 and 0.70/0.35 (W and L in nm in the name). The set `mp5_700x250` has exactly the sizes that the cell had before this review.

Every driven input is fed by a kit cell whose own input is a ramp with 50 ps edges, 0.1 ns into the state. The cell pin therefore carries the inverse of the source. Every S and CO loads a `sg13g2_inv_1` that drives 20 fF. Each state lasts 20 ns. Outputs and pins are sampled at the end of each state and count as right above 90 % of VDD for a 1 and below 10 % for a 0. Delays run between 50 % crossings.

| corner | models | VDD (V) | temperature (°C) |
|---|---|---|---|
| ss_1p08V_m40C | mos_ss | 1.08 | -40 |
| ss_1p08V_125C | mos_ss | 1.08 | 125 |
| tt_1p20V_25C | mos_tt | 1.20 | 25 |
| ff_1p32V_m40C | mos_ff | 1.32 | -40 |
| sf_1p20V_m40C, sf_1p20V_125C | mos_sf | 1.20 | -40, 125 |
| fs_1p20V_m40C, fs_1p20V_125C | mos_fs | 1.20 | -40, 125 |

The skewed corners were run as well as the ones that the cases name, because both cases are fights between NMOS and PMOS devices.

## Case 2, S into A or B of the next cell

Two cells are chained. S of the first cell drives A' of the second (`chain_s_to_a.sp`), B' (`chain_s_to_b.sp`) or CI' (`chain_s_to_ci.sp`), in parallel with its own inverter load. The other pins of the second cell sit behind `sg13g2_inv_1` at fixed values. The first cell starts at A = B = CI = 1, so S = 1. Then A falls, and then A rises again.

| run | S drives | other pins of the second cell | fight |
|---|---|---|---|
| s_to_a_b1_ci0, s_to_a_b1_ci1 | A' | B' = 1, CI' = 0 or 1 | S falls against MP5' |
| s_to_b_a1_ci0, s_to_b_a1_ci1 | B' | A' = 1, CI' = 0 or 1 | S falls against MP5' |
| s_to_a_b0_ci1 | A' | B' = 0, CI' = 1 | S rises against MN6' |
| s_to_b_a0_ci1 | B' | A' = 0, CI' = 1 | S rises against MN6' |
| s_to_ci | CI' | A' = 1, B' = 0 | none |

When S falls in the runs with the other pin at 1, HN' must be pulled low through the NMOS of the inverter on A, MN4, MN10 and MN4' (MN3' in the B' runs) against MP5'. When S rises in the runs with the other pin at 0, H' must be pulled high through the first cell's S node and MP2' (MP1' in the B' run) against MN6'. The four runs with CI' = 0 for the other pin at 1 and CI' = 1 for the other pin at 0 are also the chain condition of the sizing sweep.

This case started the change of MP5. With the earlier MP5 of 0.70/0.25 um, A' or B' stayed at 0.19 V at ss 1.08 V -40 °C, 0.31 V at ff -40 °C and 0.26 V at fs -40 °C after S fell, HN' stayed near VDD, and the second cell kept its old S' and CO'. The `mp5_700x250` row of the second table below repeats that result. The sizing sweep now runs the chain at every point, and it moved MP5 to 0.60/0.30 um (`doc/fa14_sizing.md`).

The first table gives the drawn sizes over all seven runs. Failed samples count S, CO, S' and CO' that are wrong and pins A', B' and CI' off their rail at the end of the states in which A falls and rises. The pin levels are the worst of the A' and B' runs. Delays run from A of the first cell, and the step from S to the slowest S' or CO' is given for the A' and B' runs and for the CI' run.

| corner | failed samples | A' or B' after S falls (V) | after S rises (V) | slowest S' or CO' (ps) | run and edge | S to S' or CO', A' or B' (ps) | S to S' or CO', CI' (ps) |
|---|---|---|---|---|---|---|---|
| ss_1p08V_m40C | 0 | 0.00 | 1.08 | 7362 | s_to_b_a1_ci1, A rises | 4916 | 284 |
| ss_1p08V_125C | 0 | 0.00 | 1.08 | 1906 | s_to_a_b0_ci1, A rises | 1297 | 268 |
| tt_1p20V_25C | 0 | 0.00 | 1.20 | 1051 | s_to_a_b0_ci1, A rises | 761 | 167 |
| ff_1p32V_m40C | 0 | 0.00 | 1.32 | 723 | s_to_a_b1_ci1, A falls | 557 | 108 |
| sf_1p20V_m40C | 0 | 0.00 | 1.20 | 1626 | s_to_a_b0_ci1, A rises | 899 | 169 |
| sf_1p20V_125C | 0 | 0.00 | 1.20 | 1032 | s_to_a_b1_ci1, A falls | 746 | 161 |
| fs_1p20V_m40C | 0 | 0.00 | 1.20 | 1225 | s_to_a_b0_ci1, A falls | 1023 | 182 |
| fs_1p20V_125C | 0 | 0.00 | 1.20 | 970 | s_to_a_b1_ci0, A falls | 728 | 189 |

The next table gives the result of all seven chain runs at each corner for each set of feedback sizes. An entry gives the failed samples and the level of the pin that S drives where it is furthest from its rail. In the `strong_feedback` entries that read near VDD, the first cell itself keeps its old state.

| sizes | ss_1p08V_m40C | ss_1p08V_125C | tt_1p20V_25C | ff_1p32V_m40C | sf_1p20V_m40C | sf_1p20V_125C | fs_1p20V_m40C | fs_1p20V_125C |
|---|---|---|---|---|---|---|---|---|
| drawn | ok | ok | ok | ok | ok | ok | ok | ok |
| strong_feedback | 23 failed, 0.19 | 33 failed, 1.08 | 33 failed, 1.20 | 38 failed, 1.32 | 38 failed, 1.20 | 38 failed, 1.20 | 23 failed, 0.27 | 23 failed, 0.31 |
| mp5_300x130 | ok | ok | ok | ok | ok | ok | ok | ok |
| mp5_400x130 | 15 failed, 0.18 | ok | ok | 15 failed, 0.32 | ok | ok | 15 failed, 0.26 | ok |
| mp5_500x130 | 15 failed, 0.19 | 15 failed, 0.22 | 15 failed, 0.26 | 15 failed, 0.32 | 15 failed, 0.23 | 15 failed, 0.27 | 15 failed, 0.26 | 15 failed, 0.30 |
| mp5_500x250 | ok | ok | ok | ok | ok | ok | ok | ok |
| mp5_700x130 | 23 failed, 0.19 | 23 failed, 0.22 | 23 failed, 0.26 | 23 failed, 0.32 | 23 failed, 0.23 | 23 failed, 0.27 | 23 failed, 0.27 | 23 failed, 0.31 |
| mp5_700x250 | 15 failed, 0.19 | ok | ok | 15 failed, 0.31 | ok | ok | 15 failed, 0.26 | ok |
| mp5_700x350 | 15 failed, 0.18 | ok | ok | ok | ok | ok | ok | ok |

Case 2 no longer holds for bagel_fa14_1 as sized. A' or B' reaches its rail and every sample is right in all seven chain runs at all eight corners. The A' and B' paths stay slower than the CI' path (up to 4.9 ns from S to S' or CO' at ss -40 °C, against 0.28 ns). Of the MP5 sizes that were run with the drawn MN6, only 0.30/0.13, 0.50/0.25 and the drawn 0.60/0.30 pass every corner of this chain.

## Case 5, weak drive-1 gates on A

One cell is driven with A behind `sg13g2_inv_1` (`driver_inv1.sp`), `sg13g2_nor4_1` (`driver_nor4.sp`) or `sg13g2_nand4_1` (`driver_nand4.sp`). The NOR is driven on its input A with B, C and D at VSS, and a rising output then passes all four series PMOS from VDD. The NAND is driven on its input D with A, B and C at VDD, and a falling output then passes all four series NMOS from VSS. B and CI are behind `sg13g2_inv_1`. The sequence is the fixed walk of 57 states that covers all 56 ordered transitions between the 8 states of A, B and CI, the same walk as in the sizing sweep.

Errors count the wrong samples of S and CO out of 114. The A levels are taken at the cell pin at the end of each state, as the lowest level in states with A = 1 and the highest in states with A = 0. The driver delay is the worst delay from the source ramp to the cell pin. The worst delay runs from the first switching pin at the cell to the last crossing of an output that changes, and the arc gives A, B and CI before and after.

| corner | driver of A | errors | A high, lowest (V) | A low, highest (V) | driver delay (ps) | worst delay (ps) | worst arc |
|---|---|---|---|---|---|---|---|
| ss_1p08V_m40C | inv_1 | 0 | 1.080 | 0.000 | 44 | 4994 | CO 101->001 |
| ss_1p08V_m40C | nor4_1 | 0 | 1.080 | 0.000 | 273 | 4963 | CO 101->001 |
| ss_1p08V_m40C | nand4_1 | 0 | 1.080 | 0.000 | 189 | 4927 | CO 101->001 |
| ss_1p08V_125C | inv_1 | 0 | 1.080 | 0.000 | 44 | 1092 | S 100->000 |
| ss_1p08V_125C | nor4_1 | 0 | 1.080 | 0.000 | 280 | 1072 | S 100->000 |
| ss_1p08V_125C | nand4_1 | 0 | 1.080 | 0.000 | 202 | 1064 | CO 101->001 |
| tt_1p20V_25C | inv_1 | 0 | 1.200 | 0.000 | 32 | 601 | S 100->000 |
| tt_1p20V_25C | nor4_1 | 0 | 1.200 | 0.000 | 182 | 591 | S 100->000 |
| tt_1p20V_25C | nand4_1 | 0 | 1.200 | 0.000 | 125 | 592 | CO 101->001 |
| ff_1p32V_m40C | inv_1 | 0 | 1.320 | 0.000 | 25 | 280 | S 100->000 |
| ff_1p32V_m40C | nor4_1 | 0 | 1.320 | 0.000 | 119 | 367 | S 000->100 |
| ff_1p32V_m40C | nand4_1 | 0 | 1.320 | 0.000 | 91 | 296 | CO 101->001 |

The four skewed corners also give no errors and A at the rail with every driver. Their worst delay is 1054 ps, with `sg13g2_inv_1` at fs -40 °C, and a weak gate adds at most 0.15 ns to it (`sg13g2_nor4_1` at sf 125 °C, 528 ps against 377 ps).

With the `strong_feedback` pair the weak gates do lose the fight. The table gives the errors, and where the run with `sg13g2_inv_1` passes, also the A level that misses its rail by the most.

| corner | inv_1 | nor4_1 | nand4_1 |
|---|---|---|---|
| ss_1p08V_m40C | 0 | 20, A high at 0.905 V | 20, A low at 0.142 V |
| ss_1p08V_125C | 42 | 49 | 49 |
| tt_1p20V_25C | 34 | 42 | 47 |
| ff_1p32V_m40C | 42 | 49 | 49 |
| sf_1p20V_m40C | 42 | 49 | 49 |
| sf_1p20V_125C | 42 | 49 | 49 |
| fs_1p20V_m40C | 0 | 20, A high at 0.981 V | 20, A low at 0.209 V |
| fs_1p20V_125C | 0 | 22, A high at 0.955 V | 20, A low at 0.244 V |

Case 5 does not hold for bagel_fa14_1 as sized, because with `sg13g2_nor4_1` or `sg13g2_nand4_1` on A the pin reaches its rail and S and CO are right at all eight corners, although the slower NOR edge adds up to 0.15 ns to the worst delay. The middle level of the case appears only with the strongest feedback pair, which already fails with `sg13g2_inv_1` at five of the eight corners.

## Not covered

The runs are schematic only, without layout parasitics or mismatch. Chains of more than two cells were not run, both cells of a chain have the same sizes, and no weak gate drove a chain. In case 5 only A was driven by the weak gates, only through the input at the supply end of the series stack, and only with the drawn and `strong_feedback` sizes. Case 1 was not run again.
