# Proof benches of bagel_fa14_1

The benches run bagel_fa14_1 the way the paper and the survey ran their adders: every input is a ramp through a sg13g2_inv_1, and every output loads a sg13g2_inv_1 that drives 20 fF. They are plain ngspice decks (or, for the driver bench, a script that writes its decks) registered as [[bench]] entries in `signoff/bagel.toml`, so `signoff run` simulates them on the extracted netlists at every corner that a row of the specification names. Sources change 0.1 ns into each state with 50 ps edges, states last 20 ns, and each output is sampled 0.5 ns before its state ends.

| bench | written by | stimulus | figures |
|---|---|---|---|
| davis_fa14_1 | `python benches/adders.py davis bagel_fa14_1` | the survey's 57 input states, with the kit reference adder in the same run | errors, swing_loss_pct, delay_max_ps, reference_delay_max_ps, delay_ratio |
| power_fa14_1 | `python benches/adders.py power bagel_fa14_1` | 1000 random states from `random.Random(1)`, typical corner only | power_uw, input_power_uw, buffer_power_uw, reference_power_uw, power_ratio |
| driver_fa14_1 | `benches/driver_fa14_1.py`, run by the sign-off | the survey's states behind weak gates and through carry chains | weak_gate_errors, chain_stages, required_drive |

The kit reference adder is what synthesis maps a full adder to: H = A ^ B and S = H ^ CI in two sg13g2_xor2_1, A & B in a sg13g2_and2_1, and CO = H & CI | A & B in a sg13g2_a21o_1. It has drivers and loads of its own, so its figures come from the same run as the cell's.

## Figures

An error is a sampled S or CO on the wrong side of half the supply. swing_loss_pct is the largest settled distance of a sampled output from its rail, as a share of the supply. delay_max_ps is the longest time over the sequence from the 50% point of a source edge to the 50% crossing of the buffered output that it switches, so the driving inverter and the load inverter are included, as in the survey's set-up. A switch that has not crossed by the sample counts as the whole state. delay_ratio divides the worst delay by the kit reference's figure from the same run.

The power bench feeds the cell, its three input inverters and its two output inverters from separate supplies, and the reference alike. power_uw is the cell's own average power, input_power_uw that of its input inverters, and buffer_power_uw that of its output inverters. power_ratio divides the cell's power plus its input inverters' power by the same sum for the reference, because a pass-gate cell charges its loads from its inputs.

The driver bench runs one transient with the survey sequence. One copy of the cell has sg13g2_nor4_1 drivers on all three inputs and another sg13g2_nand4_1 drivers, each gate with its other inputs at their non-controlling level, and weak_gate_errors counts their errors. Chains of one, two and three cells take A and B from the sequence and pass CO into the next CI, with every S and the last CO loaded as above. A chain passes with no error and a swing loss within the 2% of the swing rows, and chain_stages is the longest chain whose shorter chains pass as well. The chain of one is the cell behind sg13g2_inv_1, so required_drive is 1 when it passes. Only if it fails does the bench run the survey again behind sg13g2_inv_2, sg13g2_inv_4 and sg13g2_inv_8, and it reports the weakest that passes (99 when none does). Note that three stages is the longest chain in the deck, so a chain_stages of 3 means at least 3.

## Time steps

The davis deck and the driver bench's survey deck use KLU, Gear, reltol 1e-4 and trtol 0.15 with a largest step of 200 ps. The driver bench's chain timing deck, whose delays are compared with the Liberty tables, takes the characteriser's own options, chgtol 1e-15 C included (`doc/characterisation.md`, Time step). The power bench is a 20 us transient, which took about 11 minutes with those options on the tree of commit f19523e (the command of that run is not recorded), so it uses reltol 3e-4 and trtol 1. Its largest step is chosen by

    build/venv/bin/python benches/adders.py power-study bagel_fa14_1

which first runs the sign-off's own power bench (`signoff sim signoff/bagel.toml power_fa14_1 --corner typ_1p20V_25C`) and takes the header, the cells and the ngspice start-up file of that run, so that its decks simulate the kit's cells and bagel_fa14_1 as the sign-off extracts them. It then runs the first 100 states of the pattern with the delay options at a 20 ps step and with the power options at each candidate step, two decks at a time, at the typical corner. The study stops with an error when the sign-off's run leaves no header or cells, or when a cell in them is not extracted, and it never falls back to the kit's schematic netlist.

The figures below come from that command on the tree of commit c3ec48d, where it took about 5 minutes.

| largest step (ps) | worst supply gap (%) | power_ratio | gap (%) |
|---|---|---|---|
| 20, delay options | reference | 0.4523 | |
| 200 | 1.47 | 0.4492 | 0.68 |
| 500 | 1.42 | 0.4495 | 0.61 |
| 1000 | 1.40 | 0.4496 | 0.58 |
| 2000 | 1.41 | 0.4498 | 0.55 |

A step agrees when every supply's average power and power_ratio lie within 2% of the finer run. The bench uses the largest, 2000 ps.

## Results

The figures below come from `signoff run signoff/bagel.toml` on the committed views and extracted netlists, in `make -j8 signoff` of commit 031c3bd. The davis and power figures are those of the run of commit c3ec48d, the first with fast_1p32V_m40C in the specification, to the last digit.

| bench | corner | figures |
|---|---|---|
| davis_fa14_1 | typ_1p20V_25C | 0 errors, swing loss 0.00008%, worst delay 962.8 ps against 345.1 ps for the reference, ratio 2.79 |
| davis_fa14_1 | slow_1p08V_125C | 0 errors, swing loss 0.0006%, worst delay 1713.4 ps against 546.2 ps, ratio 3.14 |
| davis_fa14_1 | slow_1p08V_m40C | 0 errors, swing loss 0.000004%, worst delay 6527.2 ps against 553.3 ps, ratio 11.80 |
| davis_fa14_1 | fast_1p32V_m40C | 0 errors, swing loss 0.00008%, worst delay 476.0 ps against 225.8 ps, ratio 2.11 |
| power_fa14_1 | typ_1p20V_25C | cell 0.116 uW, input inverters 0.667 uW, output inverters 1.02 uW, reference with its inverters 1.65 uW, power_ratio 0.476 |
| driver_fa14_1 | typ_1p20V_25C | weak_gate_errors 0, chain_stages 3, required_drive 1, chain_liberty_optimism_pct 3.56, chain_liberty_optimism_both_loaded_pct 3.56 |
| driver_fa14_1 | slow_1p08V_125C | weak_gate_errors 0, chain_stages 3, required_drive 1, chain_liberty_optimism_pct 4.27, chain_liberty_optimism_both_loaded_pct 4.27 |
| driver_fa14_1 | slow_1p08V_m40C | weak_gate_errors 0, chain_stages 3, required_drive 1, chain_liberty_optimism_pct 4.19, chain_liberty_optimism_both_loaded_pct 4.19 |
| driver_fa14_1 | fast_1p32V_m40C | weak_gate_errors 0, chain_stages 3, required_drive 1, chain_liberty_optimism_pct 3.90, chain_liberty_optimism_both_loaded_pct 3.90 |

Every binding row of bagel_fa14_1 that these benches feed is met. The stretch row fa14_1_delay_ratio is missed at every corner, most of all when cold, where the feedback pair pulls H and HN to their rails slowly. The fault fa14_no_feedback, which removes MP5 and MN6 from the stick file and the schematic, was caught by the row fa14_1_swing with a swing loss of 35% to 65% at typ_1p20V_25C, slow_1p08V_125C and slow_1p08V_m40C and of 32% at fast_1p32V_m40C, in the faults check of `make -j8 signoff` on commit c3ec48d. At fast_1p32V_m40C, where the feedback pair's contention is hardest, the cell made no error and its worst delay was 2.11 times the kit reference's.

The sign-off simulates the kit's cells as it extracts them from the kit's layout, just as it does the BAGEL cells. A run with the kit's schematic netlist in their place gives a kit reference about 8% slower. The schematic gives every transistor a whole source and drain of its own, where the layout shares diffusions between neighbours, and that is the likely cause. On the tree of commit c3ec48d, `signoff sim signoff/bagel.toml davis_fa14_1 --corner typ_1p20V_25C` gave a reference_delay_max_ps of 345.1 ps. The same deck run in ngspice with the typical models, build/extracted/bagel_fa14_1.spice and the kit's schematic netlist gave 371.8 ps, and 990.2 ps for bagel_fa14_1, whose drivers and loads are kit inverters too. If you rerun a deck by hand, include what the sign-off includes. `signoff sim signoff/bagel.toml BENCH --corner CORNER` leaves run.sp (the sign-off's models, `.include cells.spice` and the deck) and cells.spice in spec/BENCH/CORNER under the output folder that it prints, and `ngspice -b run.sp` in that folder, with SPICE_USERINIT_DIR set to the spice folder of the same output, gave 345.1 ps again. Note that the driver bench is an exception, because $SIGNOFF_NETLIST holds bagel_fa14_1 alone and its decks take the kit's cells from the kit's schematic netlist.

## Swing benches of the other cells

bagel_xor2tf_1, bagel_xnor2tf_1 and bagel_mux2pg_1 are run through every input state and every ordered transition between states (13, 13 and 57 states, written by `python benches/adders.py swing CELL`), with the same drivers and loads. The figures are errors, swing_loss_pct and, for information, delay_max_ps. In `signoff run signoff/bagel.toml` of commit c3ec48d both cells made no error at the four corners, with a swing loss below 0.0003%, and a worst delay of 208, 336, 333 and 138 ps (bagel_xor2tf_1) and 186, 298, 304 and 123 ps (bagel_mux2pg_1) at typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_m40C and fast_1p32V_m40C. The fault mux2pg_swapped_pins, which swaps A0 and S in the stick file and the schematic alike, was caught by logic. bagel_xnor2tf_1 (bench swing_xnor2tf_1, in `signoff run signoff/bagel.toml` of commit 0e9c3cd) made no error at the four corners either, with a swing loss below 0.00025% and a worst delay of 237, 378, 385 and 154 ps in the same order of corners.

The core time of each bench over its corners was taken with `/usr/bin/time signoff sim signoff/bagel.toml BENCH` on an 8-core machine, one bench at a time (user plus system time), on the tree of commit 2b5615f:

| bench | corners | core-minutes |
|---|---|---|
| davis_fa14_1 | 3 | 1.69 |
| power_fa14_1 | 1 | 3.25 |
| driver_fa14_1 | 3 | 6.14 |
| all three | | 11.1, within their 15 |
| chain_fa14_1 (own row) | 2, each at -40 C and 125 C | 2.87 |

The driver bench now runs at four corners, with the chain timing cases of both outputs loaded and the characteriser's chgtol, and took 6.07 core-minutes (105 s of wall time) in the same way on the tree of commit 021882e. The clean CI run of commit a69f387 spent 27.9 core-minutes in the whole sign-off of the library, benches included.

## Chain timing

A Liberty arc is measured into a capacitor, so the sum of arcs along a path cannot see the load that a driver charges through a pass stage. The driver bench therefore simulates one stage of bagel_fa14_1 behind each allowed driver, for every chain kind and every side state that sensitises it, and compares each delay from the source to the stage output with the sum of the driver's arc and the stage's conditional arc from the Liberty tables. Every input reaches both outputs through pass devices, so there are six kinds: A, B and CI each into S and into CO. The end load is the least load (1 fF) and max_capacitance, and the output that the stage does not pass on carries its own least load and its own max_capacitance, in all four pairs. Each arc is looked up at the slew that the arc before it gives and at the load that it sees (the next pin's capacitance, or the end load), by bilinear interpolation as OpenSTA does, and `tests/test_chains.py` holds the lookup to OpenSTA's own delay calculation at one point. chain_liberty_optimism_pct is the worst amount by which a sum lies below its simulation over every case, and chain_liberty_optimism_both_loaded_pct the same over the cases whose other output carries its max_capacitance. A sum that is not below counts as zero. Every case's signed gap is written to `chain_gaps.tsv` and printed in the bench's log.

Note that a load on S slows every stage that ends on CO. S and CO share the inner nodes H and HN, and no Liberty arc can see the load on another pin, so the limits of the two outputs are found together and each holds only while the other output stays within its own. In use both outputs always carry a load, because each one is restored.

The allowed drivers and max_capacitance come from

    build/venv/bin/python scripts/chain_search.py

which runs the same single stages behind sg13g2_inv_1, sg13g2_nand4_1 and sg13g2_nor4_1 into 1, 1.5, 2, 2.5, 3, 4, 5, 7 and 10 fF at the four corners, with the other output at 1 fF. It admits a driver whose sums stay within 5% at 1 fF for S and CO at every corner, and takes, for each output and corner, the largest load up to which every case behind every allowed driver stays within 5%. It then runs the allowed drivers again with the other output at each load of the same list up to that output's own limit, and sets max_capacitance of S and CO to the largest pair of loads within which every case stays within 5%, whatever the end load and the other output's load. Of the pairs that cannot grow, it takes the one that keeps the larger share of the smaller one-sided limit. It writes `cells/bagel_fa14_1/allowed_drivers.tsv` and `cells/bagel_fa14_1/chain_limits.tsv`. The tables below come from that command on the tree of commit c983344.

| corner | largest load within 5%, other output at 1 fF (fF): sg13g2_inv_1 into S, CO | sg13g2_nand4_1 into S, CO | sg13g2_nor4_1 into S, CO |
|---|---|---|---|
| typ_1p20V_25C | 4, 2.5 | none, 3 | none, 3 |
| slow_1p08V_125C | 3, 2.5 | none, 3 | none, 3 |
| slow_1p08V_m40C | 2.5, 1.5 | none, 4 | none, 2.5 |
| fast_1p32V_m40C | 5, 3 | none, 3 | none, 3 |

Only sg13g2_inv_1 is admitted. Behind sg13g2_nand4_1 and sg13g2_nor4_1 the sum into S is more than 5% optimistic even at 1 fF (A falling with B = CI = 0 is the worst case), although both gates drive the cell without an error. With both outputs loaded behind sg13g2_inv_1, the worst gap of any CO case (%) grows with the load on S and hardly with the load on CO:

| corner | S at 1 fF | 1.5 fF | 2 fF | 2.5 fF | 3 fF | 4 fF | 5 fF | max_capacitance S, CO (fF) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | -0.5 | 1.4 | 3.6 | 5.5 | 7.4 | 10.9 | | 2, 2.5 |
| slow_1p08V_125C | 0.2 | 2.0 | 4.0 | 6.0 | 7.8 | | | 2, 2.5 |
| slow_1p08V_m40C | 1.7 | 4.1 | 6.5 | 8.7 | | | | 1.5, 1.5 |
| fast_1p32V_m40C | 1.6 | 1.6 | 2.0 | 4.0 | 5.8 | 9.2 | 12.2 | 2.5, 3 |

Each figure is the signed worst gap over the CO loads up to max_capacitance of CO. The stages into S, up to max_capacitance of S with CO at its own limit, stay within 3.5%, 4.3%, 3.9% and 3.1% at the four corners. The worst CO case is A falling with B = 0 and CI = 1, where CO follows A through MN13 and MP14 while module 1 moves H and HN, and the load on S hangs on those nodes through module 2.

Every input of the library draws 3.35 fF or more in the committed Liberty at the four corners, above every max_capacitance of S and CO, so no output of bagel_fa14_1 may drive a pass input, and the allowed chain length is one. X of bagel_xor2tf_1, bagel_xnor2tf_1 and bagel_mux2pg_1 keeps the 30 fF of the last table load, so `scripts/count_pass_stages.py` on a netlist keeps those outputs off another pass input, and `signoff/pending` lists the gap (views/pass_cell_limits) until the chain search covers those cells. Note that one sg13g2_inv_1 (2.76 to 3.10 fF) on S or CO is past max_capacitance at every corner, so the sign-off timing of a block reports those outputs until the receiver bagel_invrx_1 exists.

With these limits the driver bench gave chain_liberty_optimism_pct of 3.56% at typ_1p20V_25C, 4.27% at slow_1p08V_125C, 4.19% at slow_1p08V_m40C and 3.90% at fast_1p32V_m40C in `make -j8 signoff` of commit 031c3bd, within the specification's 5%, and the worst case at each corner has its other output at max_capacitance, so chain_liberty_optimism_both_loaded_pct is the same. The chain timing deck of that run at typ_1p20V_25C, with its largest step of 200 ps, agrees with the same deck at 10 ps within 0.03% (0.09 ps) on all 144 delays, run by hand in ngspice on the run folder's files.
