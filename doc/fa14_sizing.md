# Sizing bagel_fa14_1

`bagel_fa14_1` is the 14-transistor full adder of the library. Its sizes were
chosen by a schematic sweep in ngspice over six corners, limited to what the
cell's layout can hold. Each point of the sweep must work as a single cell and
also when its S output drives A or B of a second copy of itself. The hand
netlist `cells/bagel_fa14_1/bagel_fa14_1.cdl` and the stick file
`cells/bagel_fa14_1/bagel_fa14_1.stick` carry these sizes. Each figure below
names the run that made it, and the runs are listed under Reproducing.

## Chosen sizes

| devices | role | W (um) | L (um) |
| --- | --- | --- | --- |
| MP1, MP2 | H = A^B | 0.40 | 0.13 |
| MN3, MN4 | HN = !(A^B) | 0.30 | 0.13 |
| MP5 | feedback pull-up of HN, gate H | 0.60 | 0.30 |
| MN6 | feedback pull-down of H, gate HN | 0.30 | 0.20 |
| MP7, MP9, MP12, MP14 | S and CO pass gates | 0.40 | 0.13 |
| MN8, MN10, MN11, MN13 | S and CO pass gates | 0.30 | 0.13 |

All devices are `sg13_lv_nmos` or `sg13_lv_pmos` with ng=1 and m=1. The total
gate area (sum of W x L) is 0.786 um², and the cell compacts into 12 sites
(layout check).

## Why these sizes

The device widths share the cell height with the channel between the rows, so
the layout sets a budget on Wn + Wp. With Wn = 0.30 um, bagel-geo compacts the
cell into 12 sites at Wp = 0.40 um and refuses Wp = 0.45 um because the channel
is 25 nm too short (layout check). The choice therefore uses a row budget of
Wn + Wp <= 0.72 um. Points above the budget stay in the results and the summary,
but the rule never picks them.

The feedback pair sets both the speed and the robustness of the cell. The
slowest single-cell case is at ss, 1.08 V, -40 °C, when A and B go from unequal
to equal. In 4->0 (A falls while B is 0, and states are numbered 4·A + 2·B + CI
at the cell pins), MP1 and MP2 pull H down only to about |Vtp|, and HN is pulled
up only by MP5, whose gate sits at that weak level. In 3->7 the same happens the
other way round, with MN6 pulling H down from a gate near VDD - Vtn. A strong
MP5 is therefore fast.

The same MP5 must lose every fight in which HN is pulled low through an input
pin. When S of one cell drives A' of the next and falls while B' = 1, HN' is
pulled down through the NMOS of the first cell's A driver, MN4, MN10 and MN4',
four devices in series, against MP5' of the second cell. If MP5' wins, A' and
S stay at a middle level and the second cell keeps its old outputs. This stall
was found in design review case 2 (`doc/review2_cases.md`) with the earlier
MP5 of 0.70/0.25 um, at ss -40 °C, ff -40 °C and fs -40 °C. The single-cell runs
never showed it, because every input there is driven straight from an inverter.
The sweep now runs the chain at every point and corner and keeps only the
points that pass it.

The grid run shows the effect of each size:

- Every point with MP5 at 0.50/0.13 or 0.70/0.13 fails the chain. At a given
  width a longer MP5 is weaker in the chain fight. With MN6 at 0.30/0.20, MP5
  0.50/0.25, 0.60/0.30, 0.70/0.40 and 0.70/0.50 pass, while 0.60/0.25 and
  0.70/0.35 still fail at ss -40 °C.
- Beyond L = 0.25 um a longer MP5 is slower as a single cell. The chosen
  0.60/0.30 is 6 % slower at ss -40 °C than the earlier 0.70/0.25, and 12 %
  slower at tt and ss 125 °C.
- MN6 at 0.13 um leaves 3->7 slow at ss -40 °C. A wide MN6 (0.50/0.20) also
  holds H low in the chain fight and fails at five corners.
- A larger Wp is faster and helps the chain. With Wp = 0.30 um the chosen
  feedback pair fails the chain at ss -40 °C.
- The chain runs with the other pin of the second cell at 0, in which S rises
  against MN6', fail at 32 points of the grid. Each of these points also fails
  the runs in which S falls against MP5'.

The rule keeps the points with zero errors and under 2 % swing loss at every
corner, no failed chain sample at any corner, and Wn + Wp within the budget.
Among them, it takes the smallest gate area whose single-cell worst delay at
ss -40 °C is within 5 % of the best. In the summary of the choice run the best
is 4822.0 ps, with MN6 at 0.30/0.30 and 0.816 um². The chosen point gives
4993.8 ps with 0.786 um². MP5 at 0.50/0.25 would save 0.025 to 0.055 um² but
gives 5182.2 ps or more, outside the 5 % window. Of the 160 points, 159 pass the
single-cell runs and 70 also pass the chain.

Without the budget the rule would pick Wp = 0.45 um with MP5 0.60/0.30 and MN6
0.30/0.30. From the grid run, that point has 0.855 um² of gate area and worst
delays of 573.2 ps at tt 25 °C, 4536.1 ps at ss -40 °C and 1041.0 ps at
ss 125 °C.

The table shows the effect of each size from the grid run, with the other sizes
as chosen (single-cell worst delay in ps, 5 ns per state, 20 ns at ss -40 °C).

| change from the chosen point | gate area (um²) | tt 25 °C | ss -40 °C | ss 125 °C | chain |
| --- | --- | --- | --- | --- | --- |
| none (chosen) | 0.786 | 600.7 | 4993.8 | 1090.7 | passes |
| MP5 0.50/0.25 | 0.731 | 597.8 | 5294.3 | 1091.2 | passes |
| MP5 0.60/0.25 | 0.756 | 562.4 | 4932.7 | 1021.0 | fails at ss -40 °C |
| MP5 0.70/0.25 (earlier sizes) | 0.781 | 536.2 | 4690.1 | 969.7 | fails at ss, ff and fs -40 °C |
| MP5 0.70/0.35 | 0.851 | 611.8 | 4893.1 | 1107.1 | fails at ss -40 °C |
| MP5 0.70/0.40 | 0.886 | 648.7 | 5057.3 | 1175.8 | passes |
| MN6 0.30/0.13 | 0.765 | 601.3 | 8275.6 | 1095.5 | passes |
| MN6 0.30/0.30 | 0.816 | 604.6 | 4822.0 | 1095.2 | passes |
| MN6 0.50/0.20 | 0.826 | 635.0 | 5226.2 | 1151.1 | fails at every corner but tt |
| Wp 0.30 | 0.708 | 676.7 | 5887.8 | 1237.3 | fails at ss -40 °C |
| Wp 0.45 (over the budget) | 0.825 | 570.9 | 4694.0 | 1037.9 | passes |
| Wn 0.35 (over the budget) | 0.825 | 633.1 | 5193.9 | 1148.5 | passes |

## Figures at the chosen point

The chosen-point run uses 20 ns per state at every corner and places the kit
reference adder in the same deck. The reference is two `sg13g2_xor2_1`, one
`sg13g2_and2_1` and one `sg13g2_a21o_1` behind their own copies of the same
drivers and loads. The ratio is the cell's worst delay over the reference's.

| corner | errors | swing loss | worst delay (ps) | worst transition | reference worst delay (ps) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt 1.20 V 25 °C | 0 | < 0.01 % | 600.5 | S 4->0 | 255.3 | 2.352 |
| ss 1.08 V -40 °C | 0 | < 0.01 % | 4993.9 | CO 5->1 | 407.3 | 12.262 |
| ss 1.08 V 125 °C | 0 | < 0.01 % | 1091.2 | S 4->0 | 400.6 | 2.724 |
| ff 1.32 V -40 °C | 0 | < 0.01 % | 279.9 | S 4->0 | 170.8 | 1.639 |
| sf 1.20 V -40 °C | 0 | < 0.01 % | 768.4 | CO 2->6 | 245.0 | 3.137 |
| fs 1.20 V -40 °C | 0 | < 0.01 % | 1054.0 | S 4->0 | 256.0 | 4.117 |

The reference adder has zero errors and under 0.01 % swing loss at every corner.

The same run gives the chain figures below. Every chain sample is right at
every corner, and A' or B' ends each state at its rail. Times run from A of the
first cell, so they include the first cell's own delay. The HN' columns give
the time until HN' of the second cell enters its 10 % or 90 % band, when S
falls against MP5' and when S rises against MN6'.

| corner | failed samples | worst S' or CO' delay (ps) | worst run and edge | HN', S falls (ps) | HN', S rises (ps) |
| --- | --- | --- | --- | --- | --- |
| tt 1.20 V 25 °C | 0 | 1051.2 | s_to_a_b0_ci1, A rises | 944.2 | 1115.4 |
| ss 1.08 V -40 °C | 0 | 7253.9 | s_to_b_a1_ci0, A rises | 2953.9 | 5715.4 |
| ss 1.08 V 125 °C | 0 | 1906.2 | s_to_a_b0_ci1, A rises | 1596.0 | 2003.0 |
| ff 1.32 V -40 °C | 0 | 716.1 | s_to_a_b1_ci0, A falls | 696.7 | 635.5 |
| sf 1.20 V -40 °C | 0 | 1625.7 | s_to_a_b0_ci1, A rises | 1087.9 | 1682.0 |
| fs 1.20 V -40 °C | 0 | 1224.9 | s_to_a_b0_ci1, A falls | 1060.2 | 1069.8 |

The worst chain delay at ss -40 °C follows the slow 3->7 edge of the first
cell, whose S crosses 50 % 4.4 ns after its A.

## The sweep

The bench is `benches/sizing/fa14_sweep.py` with the deck template
`benches/sizing/fa14_bench.sp.tpl` and the cell template
`benches/sizing/fa14_cell.sp.tpl`. The chain reuses the decks and the measuring
code of `benches/review2` (`fa14_sim.py`). Its `--help` describes every option.

### Single cell

- Each input A, B and CI is a straight ramp with 50 ps edges into a kit
  `sg13g2_inv_1`, whose output drives the cell pin. The cell therefore sees the
  inverted source.
- S and CO each load a kit `sg13g2_inv_1` that drives 20 fF.
- The sequence is a fixed Eulerian walk of 57 states that covers all 56 ordered
  transitions between the 8 input states. No random numbers are used.
- The state time is 5 ns, and 20 ns at ss -40 °C.
- An error is a sample of S or CO at the end of a state that is not above 90 %
  of VDD for a 1, or not below 10 % for a 0.
- Swing loss is the largest share of VDD by which a sampled output misses its
  rail.
- Delay runs from the 50 % crossing of the switching input at the cell pin to
  the last 50 % crossing of each output that changes. When several inputs
  switch, the delay starts at the earliest one.

### Chain

With `--chain` each point and corner also runs four two-cell chains, both cells
at the point's sizes. S of the first cell drives A' (`chain_s_to_a.sp`) or B'
(`chain_s_to_b.sp`) of the second cell, next to its own inverter load. The
other pins of the second cell sit behind `sg13g2_inv_1` at fixed values. The
first cell starts at A = B = CI = 1, so S = 1. Then A falls, and then A rises
again, 20 ns per state at every corner.

| run | S drives | other pin | CI' | fight |
| --- | --- | --- | --- | --- |
| s_to_a_b1_ci0 | A' | B' = 1 | 0 | S falls against MP5' |
| s_to_a_b0_ci1 | A' | B' = 0 | 1 | S rises against MN6' |
| s_to_b_a1_ci0 | B' | A' = 1 | 0 | S falls against MP5' |
| s_to_b_a0_ci1 | B' | A' = 0 | 1 | S rises against MN6' |

CI' is set so that both S' and CO' switch on both edges. At the end of the
states in which A falls and rises, S and CO of the first cell, S' and CO' of the
second, and the pins A', B' and CI' are sampled with the same 10 % and 90 %
bands. A sample off its band fails the chain run, so a pin left at a middle
level fails it even if the outputs happen to be right.

### Runs

Each run uses ngspice with one thread, the KLU solver and abstol = 100 pA,
because with the defaults some runs stop at an input edge with "timestep too
small". The largest time step is 20 ps. With 5 ps, the single-cell worst delays
at the chosen point change by 0.9 % or less (time-step run).

The corners come from `cornerMOSlv.lib`.

| corner | .lib section | VDD (V) | temperature (°C) |
| --- | --- | --- | --- |
| tt_1p20V_25C | mos_tt | 1.20 | 25 |
| ss_1p08V_m40C | mos_ss | 1.08 | -40 |
| ss_1p08V_125C | mos_ss | 1.08 | 125 |
| ff_1p32V_m40C | mos_ff | 1.32 | -40 |
| sf_1p20V_m40C | mos_sf | 1.20 | -40 |
| fs_1p20V_m40C | mos_fs | 1.20 | -40 |

The grid is a full cross of these choices, 160 points x 6 corners = 960
single-cell runs, and 3840 chain runs with `--chain`. Every other device has
L = 0.13 um, with one Wn for the six NMOS and one Wp for the six PMOS.

| knob | values (um) |
| --- | --- |
| (Wn, Wp) | (0.30, 0.30), (0.30, 0.40), (0.30, 0.45), (0.35, 0.40) |
| MP5 W/L | 0.30/0.13, 0.50/0.13, 0.50/0.25, 0.60/0.25, 0.60/0.30, 0.70/0.13, 0.70/0.25, 0.70/0.35, 0.70/0.40, 0.70/0.50 |
| MN6 W/L | 0.30/0.13, 0.30/0.20, 0.30/0.30, 0.50/0.20 |

## Reproducing

Run these from the repository root. The choice run reads the grid's results and
does not simulate again. Wall times are from runs with 6 ngspice processes at
once on 8 cores.

```
# grid run (4800 runs, 2225 s)
$PYTHON_EXE benches/sizing/fa14_sweep.py --out build/sizing/grid \
    --chain --max-runs 4800

# choice run (under 1 s)
$PYTHON_EXE benches/sizing/fa14_sweep.py --from-results build/sizing/grid/results.csv \
    --chain --row-budget 0.72 --out build/sizing/choice

# chosen-point run (30 runs, 49 s)
$PYTHON_EXE benches/sizing/fa14_sweep.py --out build/sizing/chosen \
    --point 0.30,0.40,0.60,0.30,0.30,0.20 --period 20 --ref --chain

# time-step run (6 runs, 60 s)
$PYTHON_EXE benches/sizing/fa14_sweep.py --out build/sizing/tmax5 \
    --point 0.30,0.40,0.60,0.30,0.30,0.20 --period 20 --tmax 5

# layout check
build/core/bagel-geo cell cells/bagel_fa14_1/bagel_fa14_1.stick --out build/sizing/fa14_wp040.gds
sed 's/wp=0.40 wn=0.30 l=0.13/wp=0.45 wn=0.30 l=0.13/' \
    cells/bagel_fa14_1/bagel_fa14_1.stick > build/sizing/fa14_wp045.stick
build/core/bagel-geo cell build/sizing/fa14_wp045.stick --out build/sizing/fa14_wp045.gds
```

A sweep writes each run's deck, a copy of the kit's `.spiceinit` and the ngspice
log under `OUT/runs/POINT/CORNER/`, and each chain run under
`OUT/runs/POINT/CORNER/chain_RUN/`. The single-cell figures go to
`OUT/results.csv`, the chain figures to `OUT/chain.csv` (one row per edge, with
the failed samples in column `failed`), and the per-point pass or fail, the row
budget and the choice go to `OUT/summary.json`. The choice run writes only
`OUT/summary.json`. Without `--chain` it applies the single-cell rule alone,
and with `--chain` it reads `chain.csv` beside the results file, or the file
named by `--chain-results`. The script exits non-zero if ngspice fails, if a
run stops short of its end time, if a measure is missing or if a
`--from-results` file cannot be read. Use `--jobs` to run fewer than 6 ngspice
processes at once.
