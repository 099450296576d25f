Design review
=============

BAGEL's central cell, bagel_fa14_1, drives its outputs through pass devices and restores its inner nodes with a feedback pair, and half of the design review's findings follow from those two choices. The plan was changed for each finding before design work began. Each row below names the test or run that covers the change, or, where it says "not yet covered", the part that will cover it once that part is built.

Findings
--------

Severity is critical where the plan could not work as written, major where a stated check or requirement would fail, and minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 26 26 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Crossings in transmission-gate cells
     - critical
     - In bagel_mux2pg_1 the select nets S and SN must cross the Metal1 strap of output X, so a compactor with only horizontal channel tracks shorts one of them to X.
     - The compactor gains poly jumpers under Metal1 straps, Metal1 tracks outside the device rows and doglegs. It names every net that it cannot place and checks its own layout before writing it.
     - core/tests/test_compactor.cpp (ctest): a transmission-gate pair whose strap is crossed in poly passes, the same pair crossed in Metal1 fails with both nets named, and a crossed pair fails as a constraint cycle. A dogleg at a wire's middle terminal resolves a constraint cycle in the same test. Metal2 over the rows, landing on diffusion contacts, joins the inner nodes and the two sides of CON and SN in bagel_fa28_1 (core/tests/test_compactor.cpp, and the cell's drc and lvs), while Metal1 over the rows and a Metal2 strap onto a gate are not built (both in ``signoff/pending``). bagel_mux2pg_1, the failing case, is drawn with S reaching both transmission gates on the outer tracks and SN passing under the X strap in poly, and it passes drc and lvs in ``signoff run signoff/bagel.toml``, as does bagel_xor2tf_1.
   * - 2
     - Negative internal energy on pass-gate arcs
     - major
     - On the arc A0 to X of bagel_mux2pg_1 the load is charged from the A0 source, so subtracting the load's CV\ :sup:`2` in every case makes the internal energy negative.
     - The characteriser integrates the current of every input source as well as the supplies, and subtracts the load's CV\ :sup:`2` only for the share that the supplies delivered.
     - tests/test_char_sim.py: on an RC cell, where the input charges the load, the internal energy is zero to within 1% of the load's CV\ :sup:`2`, and on sg13g2_inv_1 it is positive and within 5% of a second ngspice deck that integrates the supply. The energy items of the arcs check in ``signoff run signoff/bagel.toml`` and ``signoff run signoff/kitref.toml`` pass at every corner (doc/characterisation.md). On the restoring arc A to CO of bagel_fa28_1 at 30 fF the supplies deliver the whole load charge (share 1.000) and the internal energy is 3.10 fJ, positive and well under the load's C V\ :sup:`2` of 43.2 fJ, as tests/test_char_sim.py printed them on the tree of commit 02164a3.
   * - 3
     - Input capacitance at max_capacitance defeats chains of pass-gate cells
     - major
     - With A unequal to B, CI is joined to CO, so a CI capacitance taken at the max_capacitance of CO exceeds the max_capacitance of the CO that drives it on every carry net of rca8.
     - Input capacitance is measured at the sign-off's comparison load, the max_capacitance of a pass-gate output counts the pass-through load of the next stage, and the blocks restore carry and sum paths after the number of pass stages that the driver bench allows.
     - Partly covered. Pin capacitance is taken with every output at 1 fF, the load of the sign-off's own capacitance runs, as the largest charge over the side states, and the capacitance items of the arcs check pass at the three corners. The max_capacitance of S (2.5 to 5 fF) and CO (1.5 to 3 fF) from scripts/chain_search.py on the tree of commit 0e9c3cd lies below every input of bagel_fa14_1 (5.76 fF or more), but not below A0 and A1 of bagel_mux2pg_1 or B of bagel_xor2tf_1 (3.35 to 3.67 fF), and X of those cells keeps 30 fF. So the Liberty alone does not keep a pass output off another pass input. scripts/count_pass_stages.py does, on a netlist (tests/test_count_pass_stages.py), and ``signoff/pending`` lists the gap as views/pass_cell_limits. The chain case of the driver_fa14_1 bench (row fa14_1_chain) passes chains of three cells, CO into CI, functionally at the three corners (doc/benches.md). The blocks rca8 and mul4x4 restore every S and CO with one sg13g2_inv_1 and drive every input through one of its own (tests/test_blocks.py), and ``make block`` runs scripts/count_pass_stages.py and scripts/check_drivers.py on the routed netlist of bagel_block, which passes the routed item of ``signoff run signoff/bagel.toml``.
   * - 4
     - Pins sized for a routing grid that the platform does not have
     - major
     - The platform's Metal2 tracks lie every 0.42 um against the 0.48 um site, so a narrow vertical pin meets an on-track Via1 in only about one placement of seven.
     - Layer directions and pitches are read from the technology LEF and the platform's make_tracks.tcl, and every signal pin is a horizontal Metal1 bar at least 0.63 um long.
     - tests/test_pin_access.py places bagel_fa14_1 at seven consecutive site positions in OpenROAD, upright and mirrored (MY), and finds an on-track access point on every pin. Pin bars are 0.29 um tall, as tall as an upright Via1 pad, because 0.16 um bars lost their on-track access in some phases (tests/test_pin_access.py on the tree of commit dd423ef) and 0.21 um bars in one (the same test on the tree of commit 392027b).
   * - 5
     - CI budget on a 2-core machine
     - critical
     - Characterising every view at every corner in CI needs more parallel work than a 2-core machine can finish within its 60 minutes.
     - CI is held to 10 minutes of serial work and 80 core-minutes of parallel work. It characterises only the corners that it signs off, one ngspice job serves one cell, corner, pin and table point with every side state and both edges, and the time step is the largest that agrees with a 2 ps run.
     - The per-stage print of wall time and core-minutes in ``make ci``. Characterising bagel_fa14_1 at the three signed-off corners took 5.1 core-minutes and the kit cells of signoff/kitref.toml 2.8, timed with ``/usr/bin/time bagel lib`` on the tree of commit 2df8b71 (README, Views), with the 200 ps largest step that scripts/step_study.py chose against a 2 ps run on the same tree (doc/characterisation.md). A clean run of ``.ci/run`` on 02164a3, with the routed block and bagel_fa28_1, took 68.7 core-minutes over the stages of ``make ci``, 6.0 of them in the block's flow and 22.2 in characterisation (README, Blocks).
   * - 6
     - Planted faults patch files that the sign-off never reads
     - major
     - The sign-off builds nothing, so a patch to the stick file alone leaves the old GDS in place and lvs passes, while a build of the whole library stops on the fault, which is a crash and not a catch.
     - Each fault's build remakes only the patched cell's GDS and LEF, and the fault names the item that must fail.
     - The faults fa14_cut_h, fa14_no_feedback, mux2pg_swapped_pins and fa28_cut_con in signoff/bagel.toml, whose builds run bagel-geo on the patched stick file alone. The fault fa28_cut_con drops the Metal2 join of CON in the stick file of bagel_fa28_1 (README, Sign-off). The faults check of ``signoff run signoff/bagel.toml`` catches the first in lvs, the second in the row fa14_1_swing, the third in logic and the fourth in lvs (doc/benches.md). It passed 4 of 4 in ``make -j8 signoff`` on commit c3ec48d.
   * - 7
     - Feedback pair slow at the slow process when cold
     - major
     - When A = B = 0 follows A unequal to B, MP5 pulls HN up with a gate drive of VDD less \|Vtp\|, which is close to zero at ss, 1.08 V and -40 C, and no corner of the plan was cold.
     - The davis, swing and driver rows run at -40 C and 125 C at every corner, MP5 and MN6 are sized at ss and -40 C, and the datasheet states the cold delay.
     - MP5 and MN6 were sized by the schematic sweep of doc/fa14_sizing.md at ss, 1.08 V and -40 C, with the contention checked at ff, sf and fs at -40 C. On the extracted cell the davis_fa14_1 bench (rows fa14_1_errors and fa14_1_swing) passes at slow_1p08V_m40C in ``signoff run signoff/bagel.toml`` of commit c3ec48d, and the datasheet states that run's cold worst delay, 6527 ps against 553 ps for the kit reference (doc/benches.md).
   * - 8
     - Abutment junction limit passed by the full library
     - minor
     - With the sign-off's three kit neighbours, ten BAGEL cells give 640 junctions against the 500 of a normal run.
     - Once the library passes 500 junctions, the user guide states which pairs the normal run leaves out, and a release run, whose limit is 5,000, takes every pair.
     - Not yet covered. A release run will cover it once the ninth cell is added.

   * - 9
     - A two-sided 5% chain rule admits no length at the slow corners
     - critical
     - One stage of bagel_fa14_1 behind sg13g2_inv_1 is 7.0% pessimistic at ss and 125 C and two stages are 9.6% optimistic, so no length lies within plus or minus 5%.
     - The row fa14_1_chain_timing bounds only the optimistic side, and a pessimistic sum counts as zero.
     - The driver_fa14_1 bench prints chain_liberty_optimism_pct, in which a pessimistic sum counts as zero (bagel/chains.py, tests/test_chains.py). In ``signoff run signoff/bagel.toml`` of commit 0e9c3cd, with all six chain kinds, the row fa14_1_chain_timing was met at 4.35%, 4.51%, 4.76% and 3.93% at the four corners (doc/benches.md, Chain timing).
   * - 10
     - The benches alone spend the CI parallel budget
     - major
     - A driver deck of eleven survey runs at six corner and temperature pairs takes 76 core-minutes, so the benches need 86 to 125 of the 80 core-minutes of CI. The run that made these figures is not recorded.
     - Every row runs at the three corners and not at two temperatures on each, power runs at the typical corner only, one davis deck holds every adder, and the driver bench is split. The benches get 40 core-minutes.
     - The specification states the rows so (signoff/bagel.limits.toml, checked by the lock item of ``signoff run``), and the own row fa14_1_chain_into_ab runs at two corners because it already runs at -40 C and 125 C. The davis, power and driver benches took 11.1 core-minutes at their corners, timed with ``/usr/bin/time signoff sim`` on the tree of commit 2b5615f, and characterisation 5.1, timed with ``/usr/bin/time bagel lib`` on the tree of commit 2df8b71 (doc/benches.md, README).
   * - 11
     - Chain timing behind a weak driver into a real wire is 29% short
     - major
     - One stage behind sg13g2_nor4_1 into sg13g2_inv_1 and 10 fF is 418.5 ps simulated against 295.6 ps summed at typical.
     - Chain timing runs behind every listed driver and with end loads up to max_capacitance, which is set from one stage behind the weakest driver.
     - scripts/chain_search.py simulates one stage behind sg13g2_inv_1, sg13g2_nand4_1 and sg13g2_nor4_1 into 1 to 10 fF. Only sg13g2_inv_1 stays within 5% at the least load, and max_capacitance is 2.5 to 5 fF for S and 1.5 to 3 fF for CO in the Liberty views of the four corners (the search on the tree of commit 0e9c3cd, over A, B and CI into both outputs). The chain timing of the driver_fa14_1 bench checks one stage behind every allowed driver into the least load and into max_capacitance (doc/benches.md, Chain timing).
   * - 12
     - The sum output at the cold corner is slower than any kit table
     - major
     - At ss, 1.08 V and -40 C the 20-80% slew of S is 4.96 ns behind sg13g2_inv_1, while every kit slew index ends at 2.5074 ns.
     - The slew index reaches 10 ns at slow_1p08V_m40C, and a sum that reaches a kit pin in a block timed cold is restored first or its violation is listed.
     - Partly covered. views/lib/bagel_slow_1p08V_m40C.lib has a slew index up to 10 ns, its largest output slew at the fastest input and least load is 5.9 ns (S falling from A), and its tables pass the arcs check in ``signoff run signoff/bagel.toml``. In the blocks every S drives one sg13g2_inv_1 and nothing else (tests/test_blocks.py). The flow times the block at the typical corner only, and at slow_1p08V_m40C the max_capacitance of S (2.5 fF) lies below the input of that inverter, as does that of CO at every corner, which ``signoff/pending`` lists as views/restoring_load.
   * - 13
     - The driver check rejects the block's own restoring cells
     - minor
     - The block restores chains with bagel_fa14_2, but a check that admits only kit cells fails it.
     - The datasheet lists the restoring BAGEL outputs as drivers, each with the run that admits it.
     - Partly covered. The allowed drivers are a list (cells/bagel_fa14_1/allowed_drivers.tsv) with the run that admits each, which the datasheet states and scripts/check_drivers.py reads, so a restoring BAGEL output joins it as a line with its own run. bagel_fa14_2 does not exist yet.
   * - 14
     - Width rows compared two different measures
     - minor
     - bagel_xor2tf_1 is 8 sites like sg13g2_xor2_1, yet missed its width row at 4.32 um against 3.84 in ``signoff run signoff/bagel.toml`` on the tree of commit fab5123, because the sign-off's width is the bounding box with the NWell overhang of 0.24 um on each side. A goal that read width_um found no figure.
     - The width limits are on the bounding box (xor2 and xnor2 4.32 um, mux2 5.28 um, bagel_fa14_1 5.76 um for 11 sites), and the goals read area_um2, which lvs records on the cell boundary.
     - ``signoff run signoff/bagel.toml`` of commit c3ec48d, the first on the synced specification: the goal fa14_1_narrower_sites reads 7 against at least 1, xor2tf_1_width is met at 4.32 um and mux2pg_1_width at 4.32 um, and the stretch row fa14_1_width is missed at 6.24 um for 12 sites (``signoff/pending``).
   * - 15
     - The library block can never be clean while it must hold bagel_fa14_1
     - critical
     - At slow_1p08V_m40C the max_capacitance of S is 2 fF, while sg13g2_inv_1 draws 2.70 fF before its wire (the kit's slow_1p08V_125C Liberty, which stands in at -40 C) and every BAGEL input 3.41 fF or more (``bagel lib --views lib --corner slow_1p08V_m40C`` in the clean CI run of commit f5210cd), so bagel_block, which must use every row cell, breaks a limit whatever it restores S with.
     - Limit breaks are counted apart for rca8 and mul4x4 on bagel_fa14_2 (blocks_limit_violations) and for the rest of bagel_block (library_block_limit_violations), and the study of bagel_fa14_2's output stage also gives bagel_fa14_1 a receiver or a resize.
     - Not yet covered. The receiver study belongs to the bagel_fa14_2 issue and both limit rows to the blocks issue. Until then both rows and views/restoring_load stand in ``signoff/pending``.
   * - 16
     - The budgets rested on the wrong machine's figures
     - major
     - The fast corner was admitted on 18.5 core-minutes measured on a faster machine, while the same commit took 54.6 on the developers' machine, and ten cells at four corners need about 43 core-minutes of characterisation. The runs that made these figures are not recorded.
     - Budgets are kept in the figures of the machine that CI runs on, every issue gives its stage figures, and a clean run past 80 core-minutes stands in ``signoff/pending``.
     - The stage lines that ``make ci`` prints (wall time and core-minutes of build, test, characterise, block, signoff and kitref) in each clean run. The README's Blocks section gives the figures of the last clean run with its commit.
   * - 17
     - Chain timing of bagel_fa14_2 never drove A or B
     - major
     - In rca8 on bagel_fa14_2 the operand registers drive A and B, and a driver into A with B = CI = 0 was the worst case of the fa14 core's chain search, yet a row over CO-into-CI chains alone would pass a layout whose register-into-A stage is 10% optimistic.
     - The row fa14_2_chain_timing covers one stage behind each listed driver into A, B and CI, chains with CO on the next CI, and S on A or B of the next cell.
     - Not yet covered. The row fa14_2_chain_timing is in the specification and stands in ``signoff/pending`` until bagel_fa14_2 and its driver_fa14_2 bench are built.
   * - 18
     - The block power ratio compared activity of different delay models
     - major
     - The BAGEL Verilog views carry delays from A to S, so S of the upper bits of rca8 glitches, while every path of the kit's Verilog models has zero delay, and OpenSTA would charge glitch power to the BAGEL block alone.
     - Both blocks are simulated with the delays of an SDF that OpenSTA writes from each flow's SPEF, and the ngspice check of power runs on the adder logic of rca8 and of rca8_kit.
     - Not yet covered. The row rca8_power_ratio stands in ``signoff/pending`` until the block_compare bench and its power check are built.
   * - 19
     - The compressor's characterisation was costed by job, not by simulated edge
     - major
     - Every pin of bagel_cmp42_1 has 16 sensitising side states against 4 for an adder, so twelve cells at four corners come to about 114 core-minutes of parallel work, past the 106 at which two cores break 60 minutes.
     - The budget counts simulated edges, and the compressor joins CI only with a measured lever that keeps the parallel work under 80 core-minutes.
     - Not yet covered. bagel_cmp42_1 is not designed yet (``signoff/pending``, cell/bagel_cmp42_1).
   * - 20
     - The receiver came after the cells that wait for the block
     - major
     - bagel_block must use bagel_fa14_1, whose outputs allow less than one sg13g2_inv_1, so the block cannot meet its limits without bagel_invrx_1.
     - bagel_invrx_1 is a central cell, taken before the rest of bagel_fa14_2.
     - Not yet covered. bagel_invrx_1 and its rows stand in ``signoff/pending``.
   * - 21
     - The compressor's chain row asked for a ripple that cannot exist
     - major
     - CO of bagel_cmp42_1 does not depend on CI, so a chain of three compressors has no edge that reaches the third cell.
     - cmp42_1_chain_timing covers CO on CI of the next cell, S and CY on each input of the next level, and a two-level reduction of an 8x8 multiplier.
     - Not yet covered. The row stands in ``signoff/pending`` until bagel_cmp42_1 and its driver bench exist.
   * - 22
     - Both width goals compared cells of different drive
     - major
     - bagel_fa14_2 keeps the devices of sg13g2_inv_2 and bagel_fa28_1 has drive-1 output inverters, and a drive-1 compressor would meet a goal against two bagel_fa14_2 on drive alone.
     - fa14_2_width binds bagel_fa14_2 to the kit reference adder's 28 sites, and cmp42_1_margin_sites compares the compressor with its kit twin of the same drive.
     - Not yet covered. Both rows stand in ``signoff/pending`` until the cells are drawn.
   * - 23
     - The receiver rule left pass-to-pass nets and the wire on CO open
     - major
     - Every BAGEL pass input breaks the max_capacitance of CO, and at slow_1p08V_m40C the receiver leaves 0.34 fF of CO's 1.5 fF for the wire.
     - In bagel_block every pass output loads one bagel_invrx_1 and nothing else, placed against CO's pin at the cell's edge.
     - Not yet covered. bagel_invrx_1 is not built (``signoff/pending``, views/restoring_load).
   * - 24
     - Liberty sums are blind to the load on the other output
     - major
     - With S at its max_capacitance, one stage into CO behind sg13g2_inv_1 was up to 12% slower than its sum.
     - Both limits are searched together.
     - The row fa14_1_chain_timing_both_loaded.
   * - 25
     - Liberty short at the largest slew index
     - major
     - At the last slew index, delays of the pass cells were up to 7% short of a converged run, because ngspice's default chgtol hid the nodes' charge.
     - chgtol 1e-15 C, by the extended step study.
     - ``make last-slew`` in CI.

Second review
-------------

A second review of the plan gave five cases, found by reading and not by simulation. Each was run on the schematic where a simulation could show it. The runs are described in doc/review2_cases.md and doc/fa14_sizing.md.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Case
     - Finding
     - Status and the part that takes it
   * - 1
     - Liberty has no corner at ss, 1.08 V and -40 C, although the adder is far slower there than at the slow corner.
     - Holds. The sizing sweep gives a worst delay of 4994 ps at ss, 1.08 V and -40 C against 1091 ps at ss, 1.08 V and 125 C, in the chosen-point run of ``benches/sizing/fa14_sweep.py`` on the tree of commit e571570.
     - Fixed. The specification gained slow_1p08V_m40C, and views/lib/bagel_slow_1p08V_m40C.lib passes logic, liberty and arcs in ``signoff run signoff/bagel.toml``. The block's flow times it at the typical corner only, so timing a block with it next to the kit's slow corner is not done yet.
   * - 2
     - The chain limit is measured from CO into CI only, but S also drives A or B of the next adder.
     - Held for the first sizing (MP5 0.70/0.25). S into A or B stalled at a middle level at ss, ff and fs at -40 C, because MN4, MN10 and MN4' in series could not beat MP5 of the next cell.
     - Not fixed. S into A or B still fails at slow_1p08V_m40C when the next cell's other addend and CI are 0. The datasheet allows a chain of one pass stage, and scripts/count_pass_stages.py holds a netlist to it. MP5 is 0.60/0.30 from the sizing sweep, and the row fa14_1_chain_into_ab runs benches/chain_fa14_1.sp at both corners, at -40 C and 125 C.
   * - 3
     - Liberty times legal chains of pass stages optimistically, and the driver bench ignores delay.
     - Holds. In scripts/chain_search.py one stage into S behind sg13g2_nand4_1 or sg13g2_nor4_1 is more than 5% optimistic even at 1 fF, and one stage behind sg13g2_inv_1 is past 5% above 1.5 to 5 fF, depending on the output and corner, because the driver charges the load through the pass devices (the search on the tree of commit 0e9c3cd).
     - Fixed for bagel_fa14_1. Pin capacitance takes the worst side state, only sg13g2_inv_1 may drive an input, max_capacitance keeps the outputs of bagel_fa14_1 off its own inputs, and the row fa14_1_chain_timing holds one stage of each of the six kinds within 5% at the four corners (doc/benches.md, Chain timing). The pass inputs of bagel_xor2tf_1 and bagel_mux2pg_1 are kept off pass outputs by scripts/count_pass_stages.py alone until the chain search covers them (``signoff/pending``, views/pass_cell_limits).
   * - 4
     - max_capacitance cannot limit the number of pass stages.
     - Holds for the plan as written, because one pin capacitance is the same on every carry net of a chain.
     - Fixed. scripts/count_pass_stages.py follows every path through pass outputs in a netlist and fails where successive pass stages exceed the datasheet's limit of one (tests/test_count_pass_stages.py). ``make block`` runs it on the final netlist of bagel_block, and the pass-output cells are marked dont_use for synthesis and named in the flow's DONT_USE_CELLS.
   * - 5
     - The required driver is found with inverters only, while weaker drive-1 gates such as sg13g2_nor4_1 may drive the inputs.
     - Does not hold for bagel_fa14_1 as sized. Behind sg13g2_nor4_1 and sg13g2_nand4_1 on A, the pin reaches its rail and S and CO are right at all eight corners of the runs (``benches/review2/run_cases.py`` on the tree of commit e571570).
     - Kept as a row. The driver_fa14_1 bench drives every input of one cell with sg13g2_nor4_1 and of another with sg13g2_nand4_1, and the row fa14_1_weak_drivers found no error at the four corners in ``signoff run signoff/bagel.toml`` of commit c3ec48d (doc/benches.md).
