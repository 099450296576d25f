# BAGEL

BAGEL (Bit-Adder Generator for Efficient Layout) is a library of arithmetic standard cells for the IHP SG13G2 process at 1.2 V. Every cell is generated from source: a stick diagram is compacted into a layout by the project's own geometry core, and the cells abut the kit's sg13g2_stdcell rows on CoreSite. The central cell is bagel_fa14_1, the 14-transistor full adder of "A Low-Power Small-Area 1-bit Full Adder Cell in a 0.35 um CMOS Technology for Biomedical-Oriented System-on-Chip Applications" (Section II), re-sized for sg13_lv_nmos and sg13_lv_pmos.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, CMake with gcc, OpenROAD-flow-scripts in `$FLOW_HOME`, Icarus Verilog, and the sign-off command `signoff` on your PATH. The sign-off is the project's judge of a cell: only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items that stand in `signoff/pending`.

    make -j8                  # geometry core, every cell's GDS and LEF, extraction, typical Liberty, Verilog and CDL
    . build/venv/bin/activate # puts bagel on your PATH
    make -j8 ci               # build, unit tests, Liberty at every corner and its last-slew check, the block, the sign-offs, then the open items

Every inner step takes its width from your `-j`: the ngspice jobs of the characteriser, the compiler jobs of the geometry core and the `NUM_CORES` of the place-and-route flow. Without `-j` they run one at a time. `make` makes `build/venv` from `$PYTHON_EXE` and installs the package `bagel` into it, and the command `bagel` is on your PATH once you have sourced `build/venv/bin/activate` (or call it as `build/venv/bin/bagel`). The geometry core itself is `build/core/bagel-geo`.

`.ci/run` installs what CI uses, makes `build/venv` from `$PYTHON_EXE` and runs `make -j$(nproc) ci`. It prints the wall time and core-minutes of each stage.

## Commands

| command | does |
|---|---|
| `make -j8` | builds `build/core/bagel-geo`, each cell's `build/gds/CELL.gds`, `build/views/lef/CELL.lef` and `build/shapes/CELL.tsv`, the extracted netlist `build/extracted/CELL.spice`, the typical Liberty, the Verilog views and the library CDL under `build/views/` |
| `make test` | the core's ctest tests and the pytest tests |
| `make -j8 corners` | Liberty at the four corners of the specification |
| `make -j8 last-slew` | runs `scripts/check_last_slew.py`, which simulates every arc of the committed Liberty at the last slew index and the least load at every corner, with a 20 ps step, and fails when a delay or slew of `views/lib` lies outside 5% or 2 ps of it |
| `make -j8 kitref` | Liberty of three kit cells from the kit's netlist, for `signoff/kitref.toml` |
| `make views` | copies the built LEF, signed-off Liberty, Verilog and CDL into `views/` for a commit |
| `make benches` | writes the bench decks `benches/davis_CELL.sp` and `benches/power_CELL.sp` of both adders and `benches/swing_CELL.sp` |
| `make datasheets` | after `make signoff`, the layout picture under `build/datasheets/` and `doc/datasheets/CELL.md` |
| `build/venv/bin/python scripts/chain_search.py` | finds the allowed drivers and the max_capacitance of bagel_fa14_1 and writes them under `cells/bagel_fa14_1/` |
| `build/venv/bin/python scripts/check_drivers.py NETLIST --drivers LIST --liberty LIB... [--spice SPICE...] [--receivers CELL...]` | names every BAGEL input in a Verilog or SPICE netlist whose driver is not on the allowed list, and every pass output that does not load exactly one input of a receiver cell (sg13g2_inv_1 unless `--receivers` names others) |
| `build/venv/bin/python scripts/count_pass_stages.py NETLIST --liberty LIB... [--max-stages N]` | counts the pass cells in a row on every path of a Verilog netlist and names each path longer than N (default 1) and each cycle |
| `make block` | the library block through OpenROAD-flow-scripts into `build/block/`, then the pass-stage and driver checks on its final netlist |
| `make -j8 signoff` | Liberty at every corner and the block, then `signoff run signoff/bagel.toml`, recording the commit in `build/signoff/bagel.provenance` |
| `bagel lib --views lib --corner typ [--cells LIST]` | one corner's Liberty through ngspice (`--views v,cdl` for the other views) |
| `bagel cell fa14 --drive 1 --out build/gds/bagel_fa14_1.gds` | one cell's GDS and, without `--lef`, its LEF beside the GDS, through bagel-geo |
| `bagel prim tgate --wn 0.5 --wp 0.8 --out build/tg.gds` | a primitive: tgate, mosstack (`--fingers N`, 1 to 16), xpair (the cross-coupled pass pair), each with `--wn` and `--wp` and a gate length `--l` of 0.13 um unless you give one, or tap (`--sites N`, 2 to 64); `--name` names its cell |
| `make prims` | the six primitive instances of `signoff/prims.toml` under `build/prims/` |
| `build/core/bagel-geo cell STICK --out GDS --lef LEF --shapes TSV` | the geometry core itself |
| `klayout -zz -r scripts/place.py` | after `make`, places every PCell of the KLayout library BAGEL in `build/place/place.gds` and prints each instance with its width in sites |
| `$PYTHON_EXE scripts/measure_template.py --check` | measures the kit's row again and compares it with `core/template/sg13g2_row.tsv` |
| `$PYTHON_EXE scripts/pin_access.py --lef LEF --cell CELL [--on-track] [--orient MY]` | places the cell at seven consecutive sites in OpenROAD and looks for an access point, or one on a Metal2 track, on every pin |

## Cells

| cell | function | transistors | width | status |
|---|---|---|---|---|
| bagel_fa14_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 14 | 12 sites (5.76 um) | drawn; DRC, LVS, extraction, LEF, abutment and originality pass; Liberty and Verilog pass logic, liberty and arcs at the four corners; the davis, power, driver and chain timing rows are met; datasheet `doc/datasheets/bagel_fa14_1.md` |
| bagel_fa28_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 28 | 19 sites (9.12 um) | drawn; every layout check, logic, liberty and arcs pass at the four corners; the davis and power rows are met; datasheet `doc/datasheets/bagel_fa28_1.md` |
| bagel_xor2tf_1 | X = A ^ B | 6 | 8 sites (3.84 um) | drawn; every layout check, logic, liberty and arcs pass at the four corners; the swing rows are met; datasheet `doc/datasheets/bagel_xor2tf_1.md` |
| bagel_xnor2tf_1 | X = !(A ^ B) | 6 | 7 sites (3.36 um) | the same; datasheet `doc/datasheets/bagel_xnor2tf_1.md` |
| bagel_mux2pg_1 | X = S ? A1 : A0 | 6 | 8 sites (3.84 um) | the same; datasheet `doc/datasheets/bagel_mux2pg_1.md` |

The width was measured by `signoff run signoff/bagel.toml --only drc,lvs,pex,lef,original,abutment`, whose lef item reads a size of 5.76 by 3.78 um. Note that the sign-off's figure bagel_fa14_1.width_um is taken over the bounding box, which includes the NWell's 0.24 um overhang on each side, so it reads 6.24 um. The transistor sizes and the sweep that chose them are in `doc/fa14_sizing.md`. The kit reference adder (two sg13g2_xor2_1, one sg13g2_a21o_1 and one sg13g2_and2_1) takes 28 sites. Each cell compares with the nearest kit cell as follows (LEF sizes):

| cell | sites | nearest kit cell | its sites |
|---|---|---|---|
| bagel_fa14_1 | 12 | kit reference adder | 28 |
| bagel_fa28_1 | 19 | kit reference adder | 28 |
| bagel_xor2tf_1 | 8 | sg13g2_xor2_1 | 8 |
| bagel_xnor2tf_1 | 7 | sg13g2_xnor2_1 | 8 |
| bagel_mux2pg_1 | 8 | sg13g2_mux2_1 | 10 |

bagel_fa28_1 is the in-house reference: a static mirror adder with inverters on S and CO, sized 0.35/0.30 um with 0.13 um gates. It restores its own outputs, so its Liberty leaves it free for synthesis. The three adders compare as follows, the delays from `signoff run signoff/bagel.toml` in `make -j8 signoff` of commit 031c3bd (benches davis_fa14_1 and davis_fa28_1, worst delay over the survey sequence) and the power from the same run (benches power_fa14_1 and power_fa28_1, cell and input drivers over 1000 random states at typ_1p20V_25C only, as the specification gives power there). Each bench runs its cell beside the kit reference adder, and both give the same reference figures.

| adder | sites | worst delay typ_1p20V_25C (ps) | slow_1p08V_125C (ps) | slow_1p08V_m40C (ps) | fast_1p32V_m40C (ps) | power with input drivers (uW) |
|---|---|---|---|---|---|---|
| bagel_fa14_1 | 12 | 963 | 1713 | 6527 | 476 | 0.783 |
| bagel_fa28_1 | 19 | 454 | 740 | 759 | 291 | 0.884 |
| kit reference adder | 28 | 345 | 546 | 553 | 226 | 1.65 |

bagel_xor2tf_1, bagel_xnor2tf_1 and bagel_mux2pg_1 drive X through pass devices, as bagel_fa14_1 drives S and CO, and carry `dont_touch` and `dont_use`. bagel_xnor2tf_1 is bagel_xor2tf_1 with A and AN exchanged, and it is one site narrower because A runs under the NMOS row. Their max_capacitance is still the last load of their tables, because the chain search has not been run for them (`signoff/pending`). The other cells of the plan are not built yet. Each one stands in `signoff/pending` with its reason.

## Views

The committed views in `views/` are copies of what `make` and `make corners` build under `build/views/`, and the sign-off's rebuilt check holds them equal. Each file says in its first lines which command made it.

| view | file |
|---|---|
| LEF | `views/lef/CELL.lef` |
| Liberty | `views/lib/bagel_CORNER.lib` for typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_m40C and fast_1p32V_m40C |
| Verilog | `views/verilog/CELL.v`, a functional model with a specify block from the typical Liberty |
| CDL | `views/cdl/bagel.cdl`, the hand-written schematics |

The Liberty files are made by the project's own ngspice runs on the extracted netlists. The method, the time step study and the energy definition are in `doc/characterisation.md`. Cells with pass outputs, such as bagel_fa14_1, carry `dont_touch` and `dont_use`, so you must instantiate them by hand. Drive every input of bagel_fa14_1 with a cell of `cells/bagel_fa14_1/allowed_drivers.tsv` (sg13g2_inv_1 for now) and restore every S and CO next to the cell. Their max_capacitance (S 1.5 to 2.5 fF, CO 1.5 to 3 fF over the four corners) holds with both outputs loaded at once, so each limit holds only while the other output stays within its own. It is below every pass input of the library (3.35 fF or more), but X of bagel_xor2tf_1, bagel_xnor2tf_1 and bagel_mux2pg_1 keeps the 30 fF of its last table load. So the Liberty alone does not keep every pass output off another pass input: `scripts/count_pass_stages.py` does, on your netlist, and `make block` runs it. Note that one sg13g2_inv_1 on S or CO breaks its max_capacitance at every corner (`signoff/pending`, views/restoring_load). `doc/benches.md` gives the chain timing that sets these limits.

Characterising the five cells takes 325 ngspice jobs a corner, 75 of them for bagel_fa14_1. On an 8-core machine, `bagel lib --views lib --corner CORNER --jobs 8` took the following time on the tree of commit c983344, one corner after another (core-minutes are user and system time from `/usr/bin/time`):

| corner | wall time (s) | core-minutes |
|---|---|---|
| typ_1p20V_25C | 46.5 | 5.86 |
| slow_1p08V_125C | 45.2 | 5.72 |
| slow_1p08V_m40C | 55.9 | 7.21 |
| fast_1p32V_m40C | 42.7 | 5.51 |
| three kit cells (kitref) at typ_1p20V_25C | 24.2 | 2.77 |

Note that cold jobs need the longest transients, because the feedback pair of bagel_fa14_1 settles slowly at ss, 1.08 V and -40 C.

## How a cell is drawn

A cell is written as a stick diagram in `cells/CELL/CELL.stick` next to its schematic `cells/CELL/CELL.cdl`, which is written by hand and never derived from the layout. The stick file lists the columns of a two-row cell from left to right (`diff` and `gate`, each with its PMOS and NMOS nets, and `break` where a diffusion ends), then the connections:

| line | meaning |
|---|---|
| `rail d0.p` | the column's PMOS contacts go up to VDD (`.n`: down to VSS) |
| `strap d5` | the column's PMOS and NMOS contacts are joined by a Metal1 strap across the channel |
| `wire top NET m1 TERMINALS` | a Metal1 track between the PMOS row and the VDD rail (`bottom`: between the NMOS row and VSS) |
| `wire channel NET poly TERMINALS` | a poly jumper in the channel, which may pass under the Metal1 straps of other nets |
| `wire channel NET m1 TERMINALS [span=A..B] [pin]` | a Metal1 track in the channel; `pin` makes it the pin bar |
| `wire over NET m2 TERMINALS` | Metal2 over the rows under OBS, landing by Via1 on the contacts of one row's side of several diff columns, or joining the two sides of one column |

The rows sit between two outer Metal1 tracks, one under each rail, which carry the nets that must pass the output straps (H and HN in bagel_fa14_1). The channel holds four Metal1 levels between 0.40/0.30 um rows and three between 0.60/0.40 (core/tests/test_compactor.cpp), and a rail stops both outer tracks, so a cell with many inner nodes, such as the mirror adder, joins them in Metal2 over the rows instead. A diffusion between two series gates whose net is used nowhere else gets no contact. Note that the channel between the rows must hold every channel wire, so the device widths and the channel share the height of the cell. When a stick asks for more, bagel-geo reports how many nanometres the channel lacks and at which column.

bagel-geo places the columns at the least x that the rule table allows (a longest path over every spacing rule between the shapes of two columns), assigns the channel wires to levels with a constrained left-edge algorithm, splits wires into doglegs where the vertical constraints form a cycle, and rounds the width up to whole sites. It fails with the names of the nets that it cannot place. Before it writes anything, it checks its own layout for connectivity (one piece a net, one net a piece) and for the spacing rules that it uses.

Every layout rule value comes from `core/rules/sg13g2.rules`, which a test compares with the kit's own KLayout rule values. The row frame (height, rails, tap strips under both rails, NWell and pSD) comes from `core/template/sg13g2_row.tsv`, which is measured from the kit's cell layouts. Cells tie their wells in every cell, as the kit's cells do, so no tap cell is needed.

## KLayout library

The KLayout library BAGEL (`klayout/bagel_pcells.py`) holds a PCell for each primitive and for each cell. A PCell runs bagel-geo into a temporary folder and copies the layout into its own cell, so its shapes are those that `bagel prim` or `bagel cell` writes for the same values. Parameters are strings, as in the kit's PCells. A length can be written as 0.5u, 0.5 or 500n and must lie on the 5 nm grid, and a count is a whole number. The library runs `build/core/bagel-geo` of the repository that holds the library file (or `$BAGEL_GEO` when it is set), so you must run `make` first.

To use the library in the KLayout GUI, start KLayout in edit mode with the file as a startup macro, and the PCells appear under the library BAGEL in the instance dialog:

    klayout -e -rm klayout/bagel_pcells.py

In a script run by `klayout -zz` or by a Python that has the klayout module, load the file and place a PCell by its name:

    import importlib.util
    import pya
    spec = importlib.util.spec_from_file_location("bagel_pcells", "klayout/bagel_pcells.py")
    spec.loader.exec_module(importlib.util.module_from_spec(spec))
    layout = pya.Layout()
    cell = layout.create_cell("TGate", "BAGEL", {"wn": "0.5u", "wp": "0.8u"})

| PCell | draws | parameters (default) | range |
|---|---|---|---|
| MosStack | `bagel prim mosstack` | wn (0.5u), wp (0.8u), l (0.13u), fingers (1) | wn 0.3u to 0.7u, wp 0.3u to 0.975u, l 0.13u to 10u, fingers 1 to 16 |
| TGate | `bagel prim tgate` | wn (0.5u), wp (0.8u), l (0.13u) | as MosStack |
| XCoupledPair | `bagel prim xpair` | wn (0.5u), wp (0.8u), l (0.13u) | as MosStack |
| Tap | `bagel prim tap` | sites (2) | 2 to 64 |
| FA14 | bagel_fa14_DRIVE | drive (1) | 1 |
| FA28 | bagel_fa28_DRIVE | drive (1) | 1 |
| XOR2TF | bagel_xor2tf_DRIVE | drive (1) | 1 |
| MUX2PG | bagel_mux2pg_DRIVE | drive (1) | 1 |

The widths are bounded by the row template. The NMOS row must stay NW.d below the NWell, and the PMOS row must stay NW.c inside it. The gate length stops at 10 um, as in the kit's nmos and pmos PCells. In XCoupledPair and in a MosStack of one finger, the two rows also share the cell's height with the channel tracks, so a wide wn leaves less room for wp. XCoupledPair takes wp up to 0.89u at wn 0.5u and only up to 0.635u from wn 0.64u, and a one-finger MosStack takes wp up to 0.865u at wn 0.64u and 0.855u at wn 0.7u. A new drive of a cell is one more row of the table CELLS in the library file, once its stick file exists.

When a value does not parse, lies outside its range or cannot be drawn, the PCell draws nothing and KLayout shows the error text on the instance. The text names the parameter and its range, and when the channel is too short, it also gives the largest wp for the given wn and the largest wn for the given wp, which the PCell finds by trial with bagel-geo.

`klayout -zz -r scripts/place.py` places every PCell at its defaults and each primitive at a second set of values, in three rows, and writes `build/place/place.gds` (`-rd out=PATH` writes another file). It prints each instance with its width in sites of 0.48 um, taken from the prBoundary (or from the bounding box, when a cell has no prBoundary, which the line then says). It exits with an error, and writes nothing, when any PCell reports an error. The picture below is made by `klayout -zz -r scripts/layout_picture.py -rd gds=build/place/place.gds -rd png=build/place/place.png` and is not committed.

![BAGEL PCells placed by scripts/place.py](build/place/place.png)

## Benches

The proof benches run inside the sign-off on the extracted netlists, with every input driven through a sg13g2_inv_1 and every output loading a sg13g2_inv_1 with 20 fF, as in the paper's bench. Their design, the power step study and the figures are in `doc/benches.md`, and the datasheet `doc/datasheets/bagel_fa14_1.md` collects them.

| bench | what it runs | rows |
|---|---|---|
| davis_fa14_1 | the survey's 57 input states, with the kit reference adder in the same deck | fa14_1_errors, fa14_1_swing, fa14_1_delay_ratio |
| power_fa14_1 | 1000 random states at the typical corner | fa14_1_power_ratio, fa14_1_power_ratio_goal |
| davis_fa28_1, power_fa28_1 | the same for bagel_fa28_1, each with the kit reference adder in its deck | fa28_1_errors, fa28_1_swing, fa28_1_delay_ratio, fa28_1_power_ratio |
| driver_fa14_1 | weak gates on every input, chains of one to three cells with CO into CI, and one stage behind each allowed driver against its Liberty sum, with the other output at the least load and at its max_capacitance | fa14_1_required_drive, fa14_1_weak_drivers, fa14_1_chain, fa14_1_chain_timing, fa14_1_chain_timing_both_loaded |
| chain_fa14_1 | two cells with S into A, or into B, of the next cell | fa14_1_chain_into_ab |
| swing_xor2tf_1, swing_mux2pg_1 | every input state and transition of bagel_xor2tf_1 and bagel_mux2pg_1 | xor2tf_1_errors, xor2tf_1_swing, mux2pg_1_errors, mux2pg_1_swing |

The decks `benches/davis_CELL.sp`, `benches/power_CELL.sp` and `benches/swing_CELL.sp` are written by `make benches` (`benches/adders.py`), and a test holds them equal to what the generator writes. The driver bench is a script that the sign-off runs once a corner. Timed one at a time with `/usr/bin/time signoff sim signoff/bagel.toml BENCH` on an 8-core machine, on the tree of commit 2b5615f, the davis and power benches took 1.69 and 3.25 core-minutes over their corners and the chain bench 2.87, and the driver bench took 6.07 over the four corners on the tree of commit 021882e. Inside the driver bench, the chain timing deck took 38 to 48 s a corner in `make -j8 signoff` of commit 031c3bd (the times of its files in the run folders), 2.75 core-minutes at the four corners. Every binding row of the five drawn cells is met at the four corners. The rows of the cells and blocks not built yet stand in `signoff/pending`. The delay ratio of bagel_fa14_1, a stretch row, is 2.79 at typ_1p20V_25C, 3.14 at slow_1p08V_125C, 11.80 at slow_1p08V_m40C and 2.11 at fast_1p32V_m40C against a goal of 2. bagel_fa28_1 meets both of its stretch rows, with a delay ratio of 1.32, 1.36, 1.37 and 1.29 at the four corners and a power ratio of 0.537.

The survey's input sequence and its printed Sum and cout lists are copied from "Survey and Evaluation of Low-Power Full-Adder Cells", Section 3, by `scripts/survey_lists.py` into `tests/fixtures/survey_lists.json`. The benches check the outputs against the Boolean equations (`bagel/survey.py`, written out in `tests/cases/davis_expected.tsv`), and `doc/survey_lists.md` lists where the printed lists differ from them.

The chain bench matters because the sum reaches the next cell's feedback pair through two pass stages. The sign-off runs it at typ_1p20V_25C and slow_1p08V_125C, each at -40 C and 125 C, as the row fa14_1_chain_into_ab. Its deck holds the next cell's other addend at 1. With that addend and CI at 0, a rising S leaves the next cell in a wrong state at slow_1p08V_m40C, so S must never drive A or B of another cell. The cold corner would repeat the slow corner at -40 C, so the row leaves it out. `benches/sizing/` holds the schematic sizing sweep and `benches/review2/` the runs behind `doc/review2_cases.md`.

## Blocks

The library block `blocks/bagel_block/bagel_block.v` places the cells in a routed design. It holds an 8-bit ripple-carry adder (`blocks/rca8/rca8.v`), a 4x4 array multiplier (`blocks/mul4x4/mul4x4.v`) and one bagel_fa28_1, one bagel_xor2tf_1, one bagel_xnor2tf_1 and one bagel_mux2pg_1, all written by hand as structural Verilog. Every input and output of the block is registered in sg13g2_dfrbpq_1, so the block has register-to-register paths, and every result appears two clock cycles after its operands.

| block | BAGEL cells | sg13g2_inv_1 | sg13g2_dfrbpq_1 | other kit cells |
|---|---|---|---|---|
| rca8 | 8 bagel_fa14_1 | 46 | 26 | none |
| mul4x4 | 8 bagel_fa14_1 | 37 | 16 | 19 sg13g2_and2_1, 4 sg13g2_xor2_1 and 1 sg13g2_nor2_1 |
| bagel_block | the 16 above, 1 bagel_fa28_1, 1 bagel_xor2tf_1, 1 bagel_xnor2tf_1 and 1 bagel_mux2pg_1 | 100 | 57 | 24 |

Every BAGEL input is driven by an sg13g2_inv_1 of its own, and every S, CO and X drives exactly one sg13g2_inv_1, which is the limit of one pass stage from the datasheet of bagel_fa14_1. bagel_fa28_1 restores its outputs and needs neither rule, but it is wired the same way so that one check covers every BAGEL cell. A full adder is self-dual, so the carry passes a single inverter from bit to bit and its polarity alternates. The operands of each bit take one or two inverters to match, and the comment at the top of each module gives the polarity. `tests/test_blocks.py` simulates the three netlists in Icarus Verilog with the cells' Verilog views and the kit's models, mul4x4 over all 256 operand pairs and rca8 over 2000 operand sets of a fixed seed plus the corner cases.

`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on the platform ihp-sg13g2, with its work folder in `build/block/`. It then runs `scripts/count_pass_stages.py` and `scripts/check_drivers.py` on the final netlist and leaves `build/block/6_final.odb` and `6_final.gds`, which the sign-off's routed check reads, and a picture of the layout in `build/block/bagel_block.png`. The flow's own LVS target is not used, because the routed check runs the kit's DRC and LVS on the block.

To use the cells in your own ORFS design, copy these settings from `blocks/bagel_block/config.mk`:

| variable | value |
|---|---|
| `ADDITIONAL_LEFS` | `views/lef/CELL.lef` for each cell |
| `ADDITIONAL_GDS` | `build/gds/CELL.gds`, made by `make` |
| `ADDITIONAL_TYP_LIBS` and `ADDITIONAL_LIBS` | `views/lib/bagel_typ_1p20V_25C.lib` |
| `ADDITIONAL_SLOW_LIBS` | `views/lib/bagel_slow_1p08V_125C.lib` |
| `ADDITIONAL_FAST_LIBS` | `views/lib/bagel_fast_1p32V_m40C.lib` |
| `DONT_USE_CELLS` | every BAGEL cell with a pass output (all but bagel_fa28_1), so that synthesis never maps logic onto it |
| `PRE_FLOORPLAN_TCL` | `blocks/bagel_block/dont_touch.tcl` |

Synthesis keeps the hand-placed instances, but the resizer would buffer a pass output or resize the inverters around a pass cell. `dont_touch.tcl` marks every BAGEL instance, its signal nets and the cells on those nets dont_touch. Note that `global_connect` skips dont_touch instances, so the script connects VDD and VSS before it marks them, and it stops the flow if a marked cell is left without a supply.

With a 5.0 ns clock the flow's final report (`build/block/reports/ihp-sg13g2/bagel_block/base/6_finish.rpt`) gave a worst setup slack of 2.08 ns and a least period of 2.92 ns at the typical corner in `make -j8 signoff` of commit 031c3bd, and the flow's log gives a design area of 4850 um^2 at 50% utilization. The block fills with sg13g2_fill_1 and sg13g2_fill_2 alone, because a sg13g2_decap_4 beside a sg13g2_and2_1 broke M1.b in the routed DRC. `/usr/bin/time make block` took 133 s of wall time and 5.82 core-minutes on an 8-core machine, with the cells and the fast Liberty already built. In a clean run of `.ci/run` on commit a69f387 the block stage took 104 s and 4.40 core-minutes, and the stages of `make ci` together took 65.8 core-minutes in 14.5 minutes of wall time on 8 cores: build 6.19 (the typical Liberty included), test 3.27, characterise 22.91 (three corners, the kit cells and the last-slew check), block 4.40, the sign-off of the library 27.86, kitref 0.24 and the primitives 0.89, within the 80 that the design review allows CI. Note that the platform times the block at the typical corner only. The max_capacitance of S (1.5 to 2.5 fF) and CO (1.5 to 3 fF) lies below the input of sg13g2_inv_1 at every corner, which `signoff/pending` lists as views/restoring_load.

## Sign-off

`signoff/bagel.toml` names the cells, views, corners and faults, and includes the locked specification `signoff/bagel.limits.toml`. Keep that file equal to the lock with `rsync -rl --exclude pending ../shared/lock/ .` in a working copy. The fault fa14_cut_h (`tests/faults/fa14_cut_h.patch`) cuts node H in the stick file only, and the sign-off must catch it in lvs. The fault fa14_no_feedback (`tests/faults/fa14_no_feedback.patch`) removes MP5 and MN6 from the stick file and the schematic alike, so LVS still matches and the row fa14_1_swing must catch it. The fault mux2pg_swapped_pins (`tests/faults/mux2pg_swapped_pins.patch`) swaps A0 and S of bagel_mux2pg_1 in both files, so logic must catch it. The fault fa28_cut_con (`tests/faults/fa28_cut_con.patch`) drops the Metal2 join of CON in the stick file of bagel_fa28_1, so the NMOS side of the carry network leaves CON, and lvs must catch it.

A second configuration, `signoff/kitref.toml`, tests the characteriser against something that nobody here wrote: it characterises sg13g2_inv_1, sg13g2_xor2_1 and sg13g2_mux2_1 from the kit's netlist and holds the tables to the kit's own Liberty at the typical corner. A third, `signoff/prims.toml` (kind analog), signs off six primitive instances drawn by `make prims`: TGate at its least and largest widths, MosStack of one and four fingers, XCoupledPair and Tap, each with a hand-written schematic in `cells/prims/` and a bench of its on-resistance, drive current or levels at the four corners. `doc/primitives.md` gives the instances, the limits and what that configuration cannot judge. `make ci` runs all three configurations.

`signoff/pending` lists every item that is not met yet, and every cell, specification row and fault of the plan that is not built yet. No release is made while it holds a row.
