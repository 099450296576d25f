# Characterisation

The timing and power views of BAGEL are made by `bagel.char`, which runs ngspice on the netlist that `signoff extract signoff/bagel.toml CELL` writes (`build/extracted/CELL.spice`). The models are the kit's `cornerMOSlv.lib` at the corner's section, and the kit's `.spiceinit` is copied beside every deck. You build the Liberty of one corner with

    make build/views/lib/bagel_typ_1p20V_25C.lib      # or: bagel lib --views lib --corner typ

and the four corners of the specification with `make -j8 corners`.

## Jobs and runs

One ngspice job covers one cell, corner, related pin and table point (input slew and output load), so bagel_fa14_1 takes 75 jobs a corner. Each job has its own folder under `build/char/CORNER/CELL/`, runs with one thread, and takes a slot from make's jobserver, so `make -j N` bounds the number of ngspice processes. Without make, `--jobs N` sets the width.

Inside a job, one transient is run for every output, every side state that sensitises that output and both edges of the pin. Between transients the deck alters the sources' PWL values, so each transient starts from the DC state of its inputs, as the sign-off's own runs do. The measured output carries the job's load and every other output the least load of the table (1 fF for bagel_fa14_1). Side states in which no output switches are run at the least load only, and give the passive power of the input pin.

Inputs are straight ramps whose 20-80% time is the index slew, so the whole ramp lasts the slew divided by 0.6. Thresholds are the kit's: 50% for delay and 20% and 80% for slew, taken at the last crossing inside the transient. Every output must start within 5% of its first rail and end within 5% of the other one, or the job stops with its deck's path. A failed, empty or garbled ngspice run also stops it, and no Liberty file is written from a partial set of jobs.

| corner | models | VDD (V) | temperature (°C) | slew index (ns) | transient after the ramp |
|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 | 25 | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 | 3 ns + 80 ns/pF |
| slow_1p08V_125C | mos_ss | 1.08 | 125 | as typical | 5 ns + 150 ns/pF |
| slow_1p08V_m40C | mos_ss | 1.08 | -40 | 0.0186, 0.174, 0.6408, 2.5074, 10.0 | 18 ns + 500 ns/pF |
| fast_1p32V_m40C | mos_ff | 1.32 | -40 | as typical | 3 ns + 80 ns/pF |

The cold corner's slew index reaches 10 ns because the sum output of bagel_fa14_1 has a 20-80% slew of 5.9 ns there even at 18.6 ps and 1 fF, so the next pass cell must not be timed by extrapolation. That slew comes from `bagel lib --views lib --corner slow_1p08V_m40C`, which has given it since the first committed Liberty of commit 7661b2f, most recently in the clean CI run of commit f5210cd. Cold jobs need the longest transients, because the feedback pair settles slowly. The load index of bagel_fa14_1 is 1, 3, 7, 15 and 30 fF. Kit cells take the kit's own 7 by 7 index.

## Time step

The deck uses KLU, Gear integration, abstol 1 nA, reltol 1e-4, trtol 0.15 and chgtol 1e-15 C, and the step is bounded by a largest step. With ngspice's defaults a 2 ps step stopped on a timestep failure at fast edges, and the 50% crossing of CO on A falling with B = 1 and CI = 0, where CO rests near half the supply for some tens of picoseconds, landed 4.5 ps late against a 2 ps run. Both come from runs on the tree of commit 2df8b71, whose commands are not recorded.

Note that ngspice's default chgtol of 1e-14 C is larger than the charge on a node of a cell (1 fF at 1.2 V holds 1.2e-15 C), so the truncation error control lets the step grow to its bound wherever the voltages move slowly. On a slow input ramp the output then crossed its thresholds up to 7% early at a 200 ps bound: `scripts/check_last_slew.py` found 16 of 800 delays and slews of the Liberty files of commit 8baf32d outside 5% or 2 ps at the last slew index (bagel_fa14_1, A rising into S with B = 1 and CI = 0 at fast_1p32V_m40C, 34.34 ps against 36.76 ps). A chgtol of 1e-15 C lets the control see those charges, and the step shrinks only where a node moves. It doubles the time points of a transient, all of them where the output switches, and 1e-17 C costs half as much again for no gain that the study below can see.

The largest step is chosen by

    build/venv/bin/python scripts/step_study.py --jobs 8

which runs every pin of every cell at the four corners at the fastest slew and the two least loads, the cells' fastest points, and at the largest slew and the least load, where the ramp is slowest (2,400 delays and slews), with a 2 ps step and with each candidate, and reports the worst gap of each kind of point against the 5% or 2 ps of the sign-off's comparison.

| largest step (ps) | worst gap, fastest slew (ps) | allowed (ps) | where | worst gap, largest slew (ps) | allowed (ps) | where | core-seconds |
|---|---|---|---|---|---|---|---|
| 2 | reference | | 2,400 delays and slews | | | | 1956 |
| 20 | 3.23 | 23.47 | delay bagel_fa14_1 B to S (fall, !A&!CI, 18.6 ps, 1 fF, typ_1p20V_25C): 466.20 against 469.42 ps | 1.29 | 4.33 | delay bagel_xor2tf_1 A to X (fall, !B, 2.5074 ns, 1 fF, fast_1p32V_m40C): 85.31 against 86.60 ps | 313 |
| 50 | 4.59 | 23.47 | delay bagel_fa14_1 B to S (fall, !A&!CI, 18.6 ps, 1 fF, typ_1p20V_25C): 464.83 against 469.42 ps | 0.66 | 2.00 | delay bagel_fa14_1 A to S (rise, B&!CI, 2.5074 ns, 1 fF, fast_1p32V_m40C): 36.35 against 37.01 ps | 206 |
| 100 | 4.59 | 23.47 | the same | 0.66 | 2.00 | the same | 161 |
| 200 | 4.59 | 23.47 | the same | 2.23 | 5.49 | delay bagel_xnor2tf_1 B to X (rise, A, 2.5074 ns, 1 fF, slow_1p08V_125C): 107.67 against 109.90 ps | 155 |

The table is the output of the command above on the tree of commit c983344, on 8 cores, with repeated places shortened to "the same". The core-seconds are the sum of the study's job times. The characteriser uses the largest step that agrees, 200 ps, whose worst gap is 41% of the allowed one at the largest slew (B into X of bagel_xnor2tf_1 at slow_1p08V_125C) and 20% at the fastest. A change of the cells or of the options must repeat the study. With ngspice's default chgtol, `scripts/step_study.py --jobs 2 --options "klu abstol=1e-9 method=gear trtol=0.15 reltol=1e-4" --steps 200 --cells bagel_fa14_1 --corners fast_1p32V_m40C` on the same tree finds no step that agrees: at 200 ps, A into S at the largest slew lies 2.67 ps from its 2 ps reference (34.34 against 37.01 ps), where 2 ps is allowed.

`make ci` holds the committed Liberty to this at every corner with `scripts/check_last_slew.py` (`make last-slew`), which runs every arc of every cell at the last slew index and the least load with a 20 ps step and chgtol 1e-17 C, and fails when a delay or slew of the Liberty lies outside 5% or 2 ps of its run. With those options, `scripts/step_study.py --jobs 8 --options "klu abstol=1e-9 method=gear trtol=0.15 reltol=1e-4 chgtol=1e-17"` on the tree of commit c983344 put a 20 ps step within 0.59 ps of its own 2 ps reference at every largest-slew point, 14% of the allowed gap (bagel_xor2tf_1, A into X at fast_1p32V_m40C).

## Energy, capacitance and leakage

Each transient integrates the current of the VDD source and of every input source. Internal energy is the supply energy less leakage (the mean of the states before and after the edge, over the transient) and less the load's CV² for the share of the load's charge that the supplies delivered. That share is the slope of the supply charge against the load over the job's load sweep, divided by VDD and kept between 0 and 1, taken for each pin, slew, output, side state and edge. An inverter's share is 1, so its rising output loses the whole CV². The outputs of bagel_fa14_1 are charged from A, B and CI through pass devices, so their share is about 0 and nothing is taken off (finding 2 of the design review). When two outputs switch in one transient, the energy is split equally between them, so that a power analysis which adds the pins counts the event once. Each input source's energy is kept in `build/char/CORNER/CELL/*/result.json`.

Pin capacitance is the charge that the switching pin delivers over its swing, with every output at the least load (1 fF, the load of the sign-off's own capacitance runs in `build/signoff/bagel/models/`) and at the fastest slew. `rise_capacitance` and `fall_capacitance` are the largest charge over the side states, and `capacitance` the larger of the two, because a driver timed with less charge than the side state really draws is optimistic, and the chain timing bounds only that side. `rise_capacitance_range` and `fall_capacitance_range` give the spread over side states. The charge of a pass input includes the load that it passes through, so the capacitance of A, B and CI grows with the load on S and CO.

The `max_capacitance` of the pass outputs of bagel_fa14_1 is the largest pair of loads on S and CO within which one stage behind every allowed driver stays within 5% of its Liberty sum, with both outputs loaded at once. `scripts/chain_search.py` finds it and the allowed drivers and writes `cells/bagel_fa14_1/chain_limits.tsv` and `allowed_drivers.tsv`, which the Liberty writer reads (`doc/benches.md`, Chain timing). The search runs at the four corners. A corner missing from that file takes the least limit of the others, and kit cells keep the last load of their table.

Leakage is the power that every source delivers at the DC state, for each input state.

## Liberty

Units and thresholds are the kit's (ns, pF, pW, 50/20/80%), so BAGEL and kit cells mix in one timing run. Every arc has a conditional timing group with `when` and `sdf_cond` for each side state that sensitises it, and an arc without a condition that takes, point by point, the slowest state's delay together with that state's own slew. Internal power has the same conditional groups, and the group without a condition is their mean. Cells with pass outputs carry `dont_touch` and `dont_use`, so synthesis and repair never pick or resize them. The Verilog views are written from the typical Liberty file, and each specify delay is the `cell_rise` or `cell_fall` entry at the second slew and the second load.

## Check against the kit

`signoff/kitref.toml` characterises sg13g2_inv_1, sg13g2_xor2_1 and sg13g2_mux2_1 from the kit's SPICE netlist at typ_1p20V_25C with the same code (`make kitref`) and holds the tables to the kit's own. The kit has no Liberty at the cold corner, so only the typical corner is compared. That Liberty is no part of the library's views.

## Runs

With the committed views of the five cells, `signoff run signoff/bagel.toml` passed logic (57 items), liberty (121) and arcs (3162) at the four corners in `make -j8 signoff` of commit 031c3bd, and rebuilt found every committed Liberty equal to the one just built. The arcs check compares delays and slews with fresh ngspice runs within 5% or 2 ps, and capacitance, leakage and energy within a factor of 1.35.

`signoff run signoff/kitref.toml` ended SIGNOFF PASS in the clean CI run of commit a69f387 (`bash .ci/run` in a fresh clone). The median error of the kit cells' delays and slews against the kit's own tables (the figure kit_median_error_typ_1p20V_25C_plain_pct) was 1.53%, against the 25% that the sign-off allows for a plain netlist.

The tighter checks are in `tests/test_char_sim.py`. On an RC cell of 20 kohm and 4 fF, delay and slew agree with the closed-form ramp response within 1%, the pin capacitance is the 5 fF that the input charges, and the internal energy is zero. On sg13g2_inv_1 at 18.6 ps and 300 fF, each of cell_rise, cell_fall, rise_transition and fall_transition lies within 8% of the kit's table, where rise and fall differ by a quarter. Its rise plus fall energy at 1 fF lies within 5% of a second ngspice deck that integrates the supply current with `meas`, and its leakage within 10% of the kit's.
