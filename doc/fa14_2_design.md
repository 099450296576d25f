# Output stage of bagel_fa14_2

bagel_fa14_2 is the 14-transistor core of bagel_fa14_1 with S and CO restored inside the cell. Both outputs keep their true polarity, and the last inverter of each has the devices of sg13g2_inv_2 (2.24/1.48 um in two fingers), so you can use the cell as a plain full adder. The inner pass nodes load only the cell's own inverters. This study compares output stages on the schematic before the cell is drawn. It picks option e below, and it also gives the receiver that bagel_fa14_1 needs at the slow corners.

Every option keeps the 14 devices of bagel_fa14_1 at their sizes, rewired where the table below says. The small inverters (the first inverter of an output, CIN and AN) take the same row widths, 0.40/0.30 um. The schematics are in `benches/fa14_2_study/options.cir`.

## Options

| option | S | CO | transistors |
|---|---|---|---|
| a | SP = H ^ CI from module 2, a small inverter, an inv_2 | COP from module 3, a small inverter, an inv_2 | 22 |
| b | SN from module 2 with H and HN exchanged, an inv_2 | as in a | 20 |
| c | as in a | COB = H ? CIN : AN from module 3, an inv_2 | 24 |
| cs | as in a | COB = H ? SP : AN from module 3, an inv_2 | 22 |
| d | SN = H ^ CIN from module 2, an inv_2 | as in c | 22 |
| e | SN = H ? CI : CIN from two transmission gates, an inv_2 | as in c | 22 |

A single inverter on CO needs COB = H ? !CI : !A. While H = 1 the core already holds !CI in S, which option cs passes on. While H = 0 no core node equals !A (H is 0, HN is 1 and S equals CI), so every single-inverter CO costs an inverter on A. It also costs either an inverter on CI (option c, 2 more transistors than a) or a second pass stage between CI and CO (option cs). Once CIN exists it gives SN as well, so in d and e each output needs one inverter and the count stays at 22.

Options d and e differ in how SN is made. In d, as in bagel_fa14_1, MP9 and MN10 pass H and HN to SN, so the slow transitions of module 1 must also charge the gate of the inv_2. In e, transmission gates controlled by H and HN select CI or CIN, so H and HN drive only gates and SN is always driven from a restored level.

## Results

Each option runs the survey's 57-state sequence behind sg13g2_inv_1 drivers with each output loading a sg13g2_inv_1 that drives 20 fF, beside the kit reference adder in the same deck, at all four corners. Power is the average over 1000 random states (`random.Random(1)`) at typ_1p20V_25C. The figures are those of the benches of bagel_fa14_1 (see Proof benches of bagel_fa14_1, section Figures). Delay is given in ps with its ratio to the kit reference.

| option | transistors | sites, rows alone | typ_1p20V_25C | slow_1p08V_125C | slow_1p08V_m40C | fast_1p32V_m40C | power with input inverters (uW) | power_ratio |
|---|---|---|---|---|---|---|---|---|
| a | 22 | 20 | 821 (2.21) | 1425 (2.45) | 4948 (8.43) | 428 (1.74) | 1.286 | 0.708 |
| b | 20 | 19 | 971 (2.61) | 1626 (2.80) | 4631 (7.89) | 527 (2.14) | 1.339 | 0.738 |
| c | 24 | 22 | 811 (2.18) | 1404 (2.42) | 4811 (8.20) | 424 (1.73) | 1.242 | 0.684 |
| cs | 22 | 21 | 1113 (2.99) | 1912 (3.29) | 6758 (11.52) | 572 (2.33) | 1.209 | 0.666 |
| d | 22 | 20 | 962 (2.59) | 1656 (2.85) | 5699 (9.71) | 509 (2.07) | 1.182 | 0.651 |
| e | 22 | 21 | 764 (2.05) | 1311 (2.26) | 4302 (7.33) | 414 (1.69) | 1.298 | 0.716 |
| bagel_fa14_1 | 14 | 9 (built: 12) | 800 (2.15) | 1401 (2.41) | 5207 (8.88) | 406 (1.65) | 0.699 | 0.385 |
| bagel_fa28_1 | 28 | 14 (built: 19) | 357 (0.96) | 572 (0.98) | 577 (0.98) | 234 (0.95) | 0.669 | 0.369 |
| kit reference | | 28 (built) | 372 | 581 | 587 | 246 | 1.815 | 1 |

Every option made no error and lost 0.00% of the swing at every corner. The rows of bagel_fa14_1 and bagel_fa28_1 come from their hand CDL in the same runs. The power of the output stage is inside the cell's own, and the power of the bench's load inverters is left out, as in the power bench of bagel_fa14_1. Note that every cell here is a schematic and the kit reference comes from the kit's schematic netlist, so the sign-off's extracted figures will differ.

The worst transition (states numbered 4·A + 2·B + CI) is 4->0 for a and for bagel_fa14_1 (5->1 at slow_1p08V_m40C), 5->1 for b, 2->0 for c, cs and e (3->1 for e at fast_1p32V_m40C), and 3->1 for d (2->0 at slow_1p08V_m40C). Each is the slow feedback of module 1 when A and B become equal, as in bagel_fa14_1. The pass nodes that the output stage receives show the difference between the options at slow_1p08V_m40C: SP of a switches with a 20-80% time of 4.61 ns and SN of d with 5.17 ns, while SN and COB of e switch within 0.34 ns.

The largest charge that each input draws over its swing during the sequence shows what a driver of the cell sees. Here the pins are driven by ideal 50 ps ramps and the outputs have the same loads (typ_1p20V_25C, fF).

| option | A | B | CI |
|---|---|---|---|
| a | 12.9 | 9.7 | 6.9 |
| b | 11.1 | 8.0 | 13.4 |
| c | 11.1 | 9.7 | 5.0 |
| cs | 16.2 | 14.5 | 4.2 |
| d | 17.0 | 15.5 | 1.4 |
| e | 9.3 | 7.9 | 11.5 |
| bagel_fa14_1 | 15.9 | 12.0 | 10.0 |
| bagel_fa28_1 | 4.4 | 4.6 | 3.9 |

At slow_1p08V_m40C each figure is 2% to 11% lower.

## Choice

Option e is the one to draw. It is the fastest option at every corner, 7% faster than a at typical and 13% faster at slow_1p08V_m40C, and faster than bagel_fa14_1 at every corner but fast_1p32V_m40C. Its H and HN carry no pass load, and its inv_2 stages receive edges of 0.34 ns or less at slow_1p08V_m40C. It needs no exchange of H and HN, and it has 22 transistors like a. Its costs are one site more than a in the width trial with three fingers, because module 3 passes AN and can no longer share the A diffusion of module 1, and a power_ratio 1% above that of a.

Note that CI remains a pass input in e: while H = 1 the driver of CI charges SN and the gate of the inv_2 through a transmission gate, so CI draws 11.5 fF against 6.9 fF in a. Option d makes CI a gate input (1.4 fF) but loads H with the inv_2 gate and is 26% slower at typical. The chain timing of bagel_fa14_2 (CO on the next CI, behind every listed driver) must therefore be run on e before its layout is fixed.

## The exchanged module 2

With H and HN exchanged in module 2 (option b), CI joins H through MP7 and MN10 while CI = 1. The transition from state 5 (A = 1, CI = 1) to state 1 (CI = 1 alone) is the worst of b at every corner, 18% slower than the worst of a at typical and 23% at fast_1p32V_m40C. At slow_1p08V_m40C its worst (4631 ps) is below that of a, whose 4->0 transition is slower there. Its output loads also draw 1.119 uW against 0.898 uW for a, which points to glitches at its outputs. Option b saves two transistors and one or two sites, and e is faster at every corner, so b is not chosen.

## Width

The sg13g2_inv_2 devices do not fit a BAGEL row. The rows of every chain start past the outer Metal1 tracks, so a chain holds at most 0.975 um of PMOS and 0.70 um of NMOS before NW.c and NW.d are broken (see Primitive instances, section Instances). The output stage therefore needs folded fingers. Rows of its own, closer to the rails as in the kit's cells, would need the geometry core to drop the outer tracks for that chain. An exact inv_2 is three fingers of 0.75/0.495 um, and two fingers of the widest devices give 1.95/1.40 um (87% and 95% of inv_2).

The width trial compacts each option's device rows with bagel-geo, with its rails and straps but with every other net left unjoined, so it gives the least width that the column order can take. With wiring, bagel_fa14_1 grows from 9 to 12 sites and bagel_fa28_1 from 14 to 19.

| option | three fingers | two wide fingers |
|---|---|---|
| a | 20 | 18 |
| b | 19 | 17 |
| c | 22 | 20 |
| cs | 21 | 19 |
| d | 20 | 18 |
| e | 21 | 18 |

No option meets the goal of fewer sites than bagel_fa28_1 (19) with an exact inv_2, because even the rows alone reach 19 to 22 sites. With the 3 to 5 sites of wiring that the two built cells took, expect 24 to 26 sites for e with three fingers and 21 to 23 with two. Meeting the goal needs a smaller last inverter than inv_2. bagel_fa28_1 is no direct comparison here, because its output inverters are 0.35/0.30 um.

## Receiver for bagel_fa14_1

Options a to cs place a small inverter (0.40/0.30 um) first on a pass node, which makes it a receiver like the one that bagel_fa14_1 needs. Inside option a it receives edges of up to 4.61 ns at slow_1p08V_m40C. Option e has no such inverter, because its inv_2 stages take the pass nodes directly. That inverter and the least that the rows can draw (0.30/0.30 um, the least width that holds a contact) were each driven by ideal ramps with 20-80% times of 0.0186, 0.3294, 2.5074, 5 and 10 ns into 3 to 30 fF. The input capacitance is the charge drawn over the swing. The crowbar charge is the charge drawn from the supply while the input rises, which passes straight to ground. The output slew must stay within the kit's max_transition of 2.5074 ns. The crowbar charge and its peak current must stay within those of sg13g2_inv_1 behind a 2.5074 ns ramp at the same corner and load, because the kit accepts that case.

| corner | S of bagel_fa14_1: max_capacitance, slew | CO: max_capacitance, slew | 0.30/0.30 input | 0.40/0.30 input | 0.30/0.30 behind 10 ns: slew into 30 fF, worst crowbar | sg13g2_inv_1 behind 2.5074 ns: worst crowbar |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 4 fF, 0.70 ns | 2 fF, 0.55 ns | 1.23 fF | 1.41 fF | 2.02 ns, 8.81 fC | 7.50 fC |
| slow_1p08V_125C | 3 fF, 1.24 ns | 2 fF, 0.97 ns | 1.16 fF | 1.34 fF | 2.54 ns, 3.28 fC | 3.13 fC |
| slow_1p08V_m40C | 2 fF, 4.95 ns | 1 fF, 3.89 ns | 1.16 fF | 1.34 fF | 2.36 ns, 0.17 fC | 0.33 fC |
| fast_1p32V_m40C | 5 fF, 0.34 ns | 3 fF, 0.27 ns | 1.30 fF | 1.49 fF | 1.57 ns, 28.8 fC | 21.9 fC |

The slews are the 20-80% times of S and CO of bagel_fa14_1 behind sg13g2_inv_1 in the study's runs, and the max_capacitance values are those of the chain search in `cells/bagel_fa14_1/chain_limits.tsv`. Behind a 10 ns ramp the 0.30/0.30 inverter keeps both bounds only at slow_1p08V_m40C, and so does the 0.40/0.30 one (2.20 ns into 30 fF, 0.23 fC). Behind a 5 ns ramp it keeps them at every corner, with a crowbar charge of at most 3.99, 1.43, 0.11 and 13.7 fC and a peak current of at most 2.8, 1.0, 0.11 and 8.5 uA (in the order of the table, against 10.1, 4.2, 0.71 and 26.6 uA for sg13g2_inv_1), and an output slew of at most 1.63 ns into 30 fF.

The smallest answer is a receiver cell of one 0.30/0.30 um inverter (named here bagel_invrx_1), 3 sites wide, whose Liberty takes the 10 ns slew index at slow_1p08V_m40C and the kit's index elsewhere. Behind a 10 ns ramp at slow_1p08V_m40C its output slew stays at 2.36 ns into 30 fF, within the kit's 2.5074 ns, and its crowbar charge (0.17 fC, peak 0.07 uA) stays below that of sg13g2_inv_1 at 2.5074 ns (0.33 fC, 0.71 uA). At the other corners the slews of bagel_fa14_1 stay under 1.3 ns, where the cell is well within its bound. Its input of 1.16 fF meets the max_capacitance of S at both slow corners with 0.84 fF left for the wire at slow_1p08V_m40C.

With the chain search's loads of 1, 2, 3 fF and up, CO allowed only 1 fF at slow_1p08V_m40C, which the receiver missed by 0.16 fF. The chain search then gained loads of 1.5 and 2.5 fF (commit 0e9c3cd), and CO now allows 1.5 fF at that corner (one stage behind sg13g2_inv_1 is 2.2% below its Liberty sum at 1.5 fF and 12.2% at 2 fF), and S 2.5 fF. The receiver then fits both outputs at slow_1p08V_m40C, with 0.34 fF left for the wire on CO and 1.34 fF on S. The table above keeps the limits that the study ran with.

## Runs

The figures come from these commands, run from the repository root on the working tree of commit 43134f8 with other uncommitted work. Each run used at most three ngspice processes with one thread each.

| figures | command | time |
|---|---|---|
| transistors, width trial, truth table, delays, pass node slews, errors and swing | `build/venv/bin/python benches/fa14_2_study/study.py count truth davis` | about 5 minutes |
| input charge of each pin | `build/venv/bin/python benches/fa14_2_study/study.py pins` | about 3 minutes |
| power | `build/venv/bin/python benches/fa14_2_study/study.py power` | about 7 minutes |
| receivers | `build/venv/bin/python benches/fa14_2_study/study.py receiver` | 9 seconds |
| width of the receiver cell | `build/core/bagel-geo prim mosstack --wn 0.30 --wp 0.30 --fingers 1 --out build/fa14_2_study/rx30.gds --name bagel_invrx_1` | |

Each command prints its tables and writes them as JSON into `build/fa14_2_study`, or into the folder that `--build` names. The runs above gave `--build` a scratch folder, which changes no figure.

## Tests

`tests/test_fa14_2_study.py` checks the figure reading on made-up waveforms (a ramp's 20-80% time, the slowest edge, the worst transition and the largest pin charge in either order, crowbar and input charge against a hand calculation, a load just past the kit's max_transition, a garbled or missing input), the device count of every option as given above, that the width trial draws every device of each option and stays within the built widths of bagel_fa14_1 and bagel_fa28_1, and the truth table of every option at typ_1p20V_25C in one DC operating point a state, so that an inverted output fails. The input capacitance of sg13g2_inv_1 from the receiver runs is compared with the characteriser's own job at 0.3294 ns (3.747 against 3.746 fF). Note that the kit's Liberty lists 2.87 fF for that pin, so the input figures here compare with the characteriser's and not with the kit's tables.
