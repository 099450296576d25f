# Review cases 2 and 5 of bagel_fa14_1

bagel_fa14_1 forms H = A^B and HN = !(A^B) with a pass pair and holds them with a feedback pair. MP5 pulls HN up while H is low, and MN6 pulls H down while HN is high. Every input edge that flips H and HN must overpower one device of that pair through the input pin. Cases 2 and 5 of the second design review ask whether a long or weak driving path can lose that fight, so that the pin stops at a middle level and the cell keeps its old state. This page gives the schematic simulations that answer both cases.

## Running the benches

The decks are in `benches/review2/`. The runner copies each deck into its own run folder with three includes (corner, cell and sources), runs ngspice on it with one thread, and prints one line per run.

    PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 /opt/eda/bin/python3 benches/review2/run_cases.py --out /tmp/review2/final

Every figure on this page comes from that command, which made 408 runs in 270 s of wall time with 6 ngspice processes. Without `--out` the results go to `build/review2`, and `--case 2` or `--case 5` runs one case only. The tables are written to `summary.md` in the output folder, and every measure is in `chain.csv` and `driver.csv`. The runner exits non-zero when ngspice fails, a run stops short of its end or a measure is missing.

## Sizes and set-up

The runner reads `cells/bagel_fa14_1/bagel_fa14_1.cdl` at its start and turns each M line into a call of the `sg13_lv_nmos` or `sg13_lv_pmos` subcircuit of the IHP SG13G2 kit. The figures were made with the schematic whose SHA-256 begins with `cf12dce42167`.

| devices | W (um) | L (um) |
|---|---|---|
| MP1, MP2, MP7, MP9, MP12, MP14 | 0.40 | 0.13 |
| MN3, MN4, MN8, MN10, MN11, MN13 | 0.30 | 0.13 |
| MP5 | 0.70 | 0.25 |
| MN6 | 0.30 | 0.20 |

Because the feedback pair may still change, the runner repeats the runs with other sizes for it. The set `strong_feedback` has MP5 and MN6 both at 0.70/0.13, the strongest pair that the layout limits allow. For case 2 only, the sets `mp5_WWWxLLL` change MP5 alone to each size of the sizing grid and to 0.40/0.13 (W and L in nm).

Every driven input is fed by a kit cell whose own input is a ramp with 50 ps edges, 0.1 ns into the state. The cell pin therefore carries the inverse of the source. Every S and CO loads a `sg13g2_inv_1` that drives 20 fF. Each state lasts 20 ns. S and CO are sampled at the end of each state and count as right above 90 % of VDD for a 1 and below 10 % for a 0. Delays run between 50 % crossings.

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

Two cells are chained. S of the first cell drives A' of the second (`chain_s_to_a.sp`), B' (`chain_s_to_b.sp`) or CI' (`chain_s_to_ci.sp`), in parallel with its own inverter load. The other pins of the second cell sit behind `sg13g2_inv_1` at fixed values. The first cell starts at A = B = CI = 1, so S = 1. Then A falls, and then A rises again. In the A' run B' is 1, and in the B' run A' is 1. CI' is 0 in both, which makes S' and CO' both switch. In the CI' run A' is 1 and B' is 0. When A falls, HN' must be pulled low through the NMOS of the inverter on A, MN4, MN10 and MN4' (MN3' in the B' run) against MP5'.

Pin and HN' levels are taken at the end of the state in which A falls. Delays run from A of the first cell. An entry reads "wrong" with its sampled level when the output kept its old value, and "stays" when the output has no edge to time. A dash means that S of the first cell did not reach its rail.

| corner | S drives | pin (V) | HN' (V) | A falls: S (ps) | S' (ps) | CO' (ps) | A rises: S (ps) | S' (ps) | CO' (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ss_1p08V_m40C | A' | 0.19 | 0.95 | - | wrong (0.00 V) | wrong (0.19 V) | - | stays | stays |
| ss_1p08V_m40C | B' | 0.19 | 0.95 | - | wrong (0.00 V) | wrong (1.04 V) | - | stays | stays |
| ss_1p08V_m40C | CI' | 0.00 | 0.00 | 407 | 690 | 550 | 4699 | 4942 | 4834 |
| tt_1p20V_25C | A' | 0.00 | 0.00 | 252 | 2423 | 332 | 546 | 816 | 918 |
| tt_1p20V_25C | B' | 0.00 | 0.00 | 208 | 2102 | 2038 | 519 | 798 | 883 |
| tt_1p20V_25C | CI' | 0.00 | 0.00 | 253 | 420 | 321 | 561 | 697 | 624 |
| ff_1p32V_m40C | A' | 0.31 | 1.01 | - | wrong (0.00 V) | wrong (0.31 V) | - | stays | stays |
| ff_1p32V_m40C | CI' | 0.00 | 0.00 | 176 | 285 | 217 | 269 | 355 | 302 |
| sf_1p20V_m40C | A' | 0.00 | 0.00 | 272 | 4614 | 357 | 991 | 1535 | 1628 |
| sf_1p20V_m40C | CI' | 0.00 | 0.00 | 274 | 421 | 350 | 1037 | 1199 | 1107 |
| fs_1p20V_m40C | A' | 0.26 | 0.95 | - | wrong (0.00 V) | wrong (0.26 V) | - | stays | stays |
| fs_1p20V_m40C | CI' | 0.00 | 0.00 | 226 | 408 | 294 | 551 | 670 | 618 |

In every stalled run HN' moved by less than 0.1 mV over the last 10 ns of the state. The second cell is held in its old state and is not merely slow. S of the first cell is held at the same middle level, because it is the node that MP5' pulls up. The B' run stalls at exactly the corners of the A' run, and the runs with CI' = 1 give the same pin and HN' levels. Where the A' path does settle, it is far slower than the CI' path (2.4 ns against 0.42 ns at tt, 4.6 ns against 0.42 ns at sf -40 °C).

The next table gives the result of all five chain runs at each corner for each set of feedback sizes. An entry gives the wrong samples of both cells over the three states and the highest A' or B' level after A falls. In the `strong_feedback` rows that read near VDD, the first cell itself keeps its old state.

| sizes | ss_1p08V_m40C | ss_1p08V_125C | tt_1p20V_25C | ff_1p32V_m40C | sf_1p20V_m40C | sf_1p20V_125C | fs_1p20V_m40C | fs_1p20V_125C |
|---|---|---|---|---|---|---|---|---|
| drawn | 11 errors, 0.19 | ok | ok | 11 errors, 0.31 | ok | ok | 11 errors, 0.26 | ok |
| strong_feedback | 11 errors, 0.19 | 18 errors, 1.08 | 18 errors, 1.20 | 18 errors, 1.32 | 18 errors, 1.20 | 18 errors, 1.20 | 11 errors, 0.27 | 11 errors, 0.31 |
| mp5_300x130 | ok | ok | ok | ok | ok | ok | ok | ok |
| mp5_400x130 | 11 errors, 0.18 | ok | ok | 11 errors, 0.32 | ok | ok | 11 errors, 0.26 | ok |
| mp5_500x130 | 11 errors, 0.19 | 11 errors, 0.22 | 11 errors, 0.26 | 11 errors, 0.32 | 11 errors, 0.23 | 11 errors, 0.27 | 11 errors, 0.26 | 11 errors, 0.30 |
| mp5_500x250 | ok | ok | ok | ok | ok | ok | ok | ok |
| mp5_700x130 | 11 errors, 0.19 | 11 errors, 0.22 | 11 errors, 0.26 | 11 errors, 0.32 | 11 errors, 0.23 | 11 errors, 0.27 | 11 errors, 0.27 | 11 errors, 0.31 |
| mp5_700x250 | 11 errors, 0.19 | ok | ok | 11 errors, 0.31 | ok | ok | 11 errors, 0.26 | ok |
| mp5_700x350 | 11 errors, 0.18 | ok | ok | ok | ok | ok | ok | ok |

Case 2 holds for bagel_fa14_1 as sized, because at ss 1.08 V and -40 °C, ff -40 °C and fs -40 °C the pin A' or B' stays between 0.19 and 0.31 V and the second cell keeps its old outputs, while the path into CI' settles at every corner. Of the MP5 sizes that were run, only 0.30/0.13 and 0.50/0.25 pass every corner of this chain.

## Case 5, weak drive-1 gates on A

One cell is driven with A behind `sg13g2_inv_1` (`driver_inv1.sp`), `sg13g2_nor4_1` (`driver_nor4.sp`) or `sg13g2_nand4_1` (`driver_nand4.sp`). The NOR is driven on its input A with B, C and D at VSS, and a rising output then passes all four series PMOS from VDD. The NAND is driven on its input D with A, B and C at VDD, and a falling output then passes all four series NMOS from VSS. B and CI are behind `sg13g2_inv_1`. The sequence is the fixed walk of 57 states that covers all 56 ordered transitions between the 8 states of A, B and CI, the same walk as in the sizing sweep.

Errors count the wrong samples of S and CO out of 114. The A levels are taken at the cell pin at the end of each state, as the lowest level in states with A = 1 and the highest in states with A = 0. The driver delay is the worst delay from the source ramp to the cell pin. The worst delay runs from the first switching pin at the cell to the last crossing of an output that changes, and the arc gives A, B and CI before and after.

| corner | driver of A | errors | A high, lowest (V) | A low, highest (V) | driver delay (ps) | worst delay (ps) | worst arc |
|---|---|---|---|---|---|---|---|
| ss_1p08V_m40C | inv_1 | 0 | 1.080 | 0.000 | 44 | 4690 | CO 101->001 |
| ss_1p08V_m40C | nor4_1 | 0 | 1.080 | 0.000 | 273 | 4661 | CO 101->001 |
| ss_1p08V_m40C | nand4_1 | 0 | 1.080 | 0.000 | 190 | 4627 | CO 101->001 |
| ss_1p08V_125C | inv_1 | 0 | 1.080 | 0.000 | 44 | 970 | S 100->000 |
| ss_1p08V_125C | nor4_1 | 0 | 1.080 | 0.000 | 281 | 1180 | S 000->100 |
| ss_1p08V_125C | nand4_1 | 0 | 1.080 | 0.000 | 202 | 973 | CO 101->001 |
| tt_1p20V_25C | inv_1 | 0 | 1.200 | 0.000 | 32 | 536 | S 100->000 |
| tt_1p20V_25C | nor4_1 | 0 | 1.200 | 0.000 | 182 | 759 | S 000->100 |
| tt_1p20V_25C | nand4_1 | 0 | 1.200 | 0.000 | 126 | 544 | CO 101->001 |
| ff_1p32V_m40C | inv_1 | 0 | 1.320 | 0.000 | 25 | 257 | CO 101->001 |
| ff_1p32V_m40C | nor4_1 | 0 | 1.320 | 0.000 | 119 | 485 | S 000->100 |
| ff_1p32V_m40C | nand4_1 | 0 | 1.320 | 0.000 | 91 | 362 | S 110->010 |

The four skewed corners also give no errors and A at the rail with every driver. Their worst delay is 1021 ps with `sg13g2_nor4_1` at sf -40 °C, against 769 ps with `sg13g2_inv_1`.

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

Case 5 does not hold for bagel_fa14_1 as sized, because with `sg13g2_nor4_1` or `sg13g2_nand4_1` on A the pin reaches its rail and S and CO are right at all eight corners, although the slower NOR edge adds up to 0.29 ns to the worst delay. The middle level of the case appears only with the strongest feedback pair, which already fails with `sg13g2_inv_1` at five of the eight corners.

## Not covered

The runs are schematic only, without layout parasitics or mismatch. Chains of more than two cells were not run, and neither were weak gates driving S or CO chains. In case 5 only A was driven by the weak gates, only through the input at the supply end of the series stack, and only with the drawn and `strong_feedback` sizes. Case 1 was not run again.
