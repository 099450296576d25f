# Sizing bagel_fa14_1

`bagel_fa14_1` is the 14-transistor full adder of the library. Its sizes were
chosen by a schematic sweep in ngspice over six corners, limited to what the
cell's layout can hold. The hand netlist `cells/bagel_fa14_1/bagel_fa14_1.cdl`
and the stick file `cells/bagel_fa14_1/bagel_fa14_1.stick` carry these sizes.
Each figure below names the run that made it, and the runs are listed under
Reproducing.

## Chosen sizes

| devices | role | W (um) | L (um) |
| --- | --- | --- | --- |
| MP1, MP2 | H = A^B | 0.40 | 0.13 |
| MN3, MN4 | HN = !(A^B) | 0.30 | 0.13 |
| MP5 | feedback pull-up of HN, gate H | 0.70 | 0.25 |
| MN6 | feedback pull-down of H, gate HN | 0.30 | 0.20 |
| MP7, MP9, MP12, MP14 | S and CO pass gates | 0.40 | 0.13 |
| MN8, MN10, MN11, MN13 | S and CO pass gates | 0.30 | 0.13 |

All devices are `sg13_lv_nmos` or `sg13_lv_pmos` with ng=1 and m=1. The total
gate area (sum of W x L) is 0.781 um², and the cell compacts into 12 sites
(layout check).

## Why these sizes

The device widths share the cell height with the channel between the rows, so
the layout sets a budget on Wn + Wp. With Wn = 0.30 um, bagel-geo compacts the
cell into 12 sites at Wp = 0.40 um and refuses Wp = 0.45 um because the channel
is 25 nm too short (layout check). The choice therefore uses a row budget of
Wn + Wp <= 0.72 um. Points above the budget stay in the results and the summary,
but the rule never picks them.

Without the budget the rule would pick Wp = 0.45 um with the same feedback pair.
From the grid run, that point has 0.820 um² of gate area and worst delays of
511.3 ps at tt 25 °C, 4414.3 ps at ss -40 °C and 923.9 ps at ss 125 °C. The
chosen point uses 5 % less gate area and is 5 % to 6 % slower at these corners.

The slowest case is at ss, 1.08 V, -40 °C, when A and B go from unequal to
equal. In 4->0 (A falls while B is 0, and states are numbered 4·A + 2·B + CI at
the cell pins), MP1 and MP2 pull H down only to about |Vtp|, and HN is pulled up
only by MP5, whose gate sits at that weak level. In 3->7 the same happens the
other way round, with MN6 pulling H down from a gate near VDD - Vtn. These two
feedback devices set the worst delay, and the grid run shows their effect:

- A wider MP5 helps. A longer MP5 helps as well, up to 0.25 um. At 0.35 um it
  is slower again.
- MN6 at 0.13 um leaves 3->7 slow at ss -40 °C. At 0.20 um or 0.30 um it is fast
  enough, and a wider MN6 only loads H.
- A larger Wp is faster. Wn stays at its 0.30 um minimum, and 0.40 um is the
  largest Wp of the grid within the budget.
- Too strong a feedback pair locks the cell. With Wn = Wp = 0.30 um, MP5
  0.70/0.13 and MN6 0.50/0.20, MN3 and MN4 can no longer overpower MP5 at
  sf -40 °C, and that point gives 42 errors. Every other point of the grid
  passes every corner.

The rule keeps the points with zero errors and under 2 % swing loss at every
corner and within the budget. Among them, it takes the smallest gate area whose
worst delay at ss -40 °C is within 5 % of the best. In the summary of the
choice run the best is 4527.7 ps, with MN6 at 0.30/0.30 and 0.811 um². The
chosen point gives 4690.1 ps with 0.781 um².

The table shows the effect of each size from the grid run, with the other sizes
as chosen (worst delay in ps, 5 ns per state, 20 ns at ss -40 °C).

| change from the chosen point | gate area (um²) | tt 25 °C | ss -40 °C | ss 125 °C |
| --- | --- | --- | --- | --- |
| none (chosen) | 0.781 | 536.2 | 4690.1 | 969.7 |
| MP5 0.30/0.13 | 0.645 | 574.7 | 10658.8 | 1181.4 |
| MP5 0.70/0.13 | 0.697 | 397.8 | 5819.6 | 793.6 |
| MP5 0.70/0.35 | 0.851 | 611.8 | 4893.1 | 1107.1 |
| MN6 0.30/0.13 | 0.760 | 536.8 | 8475.8 | 1093.7 |
| MN6 0.30/0.30 | 0.811 | 540.0 | 4527.7 | 974.4 |
| Wp 0.30 | 0.703 | 603.4 | 5521.2 | 1100.3 |
| Wp 0.45 (over the budget) | 0.820 | 511.3 | 4414.3 | 923.9 |
| Wn 0.35 (over the budget) | 0.820 | 564.4 | 4874.2 | 1019.5 |

If you weigh tt and ss 125 °C over ss -40 °C, MP5 at 0.70/0.13 is the other
candidate. It gives a 26 % shorter delay at tt and an 18 % shorter delay at
ss 125 °C, but 24 % more at ss -40 °C.

## Figures at the chosen point

The chosen-point run uses 20 ns per state at every corner and places the kit
reference adder in the same deck. The reference is two `sg13g2_xor2_1`, one
`sg13g2_and2_1` and one `sg13g2_a21o_1` behind their own copies of the same
drivers and loads. The ratio is the cell's worst delay over the reference's.

| corner | errors | swing loss | worst delay (ps) | worst transition | reference worst delay (ps) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt 1.20 V 25 °C | 0 | < 0.01 % | 536.1 | S 4->0 | 255.3 | 2.099 |
| ss 1.08 V -40 °C | 0 | < 0.01 % | 4690.2 | CO 5->1 | 407.3 | 11.516 |
| ss 1.08 V 125 °C | 0 | < 0.01 % | 970.2 | S 4->0 | 400.6 | 2.422 |
| ff 1.32 V -40 °C | 0 | < 0.01 % | 256.5 | CO 5->1 | 170.8 | 1.502 |
| sf 1.20 V -40 °C | 0 | < 0.01 % | 769.4 | CO 2->6 | 245.0 | 3.141 |
| fs 1.20 V -40 °C | 0 | < 0.01 % | 948.6 | S 4->0 | 256.0 | 3.705 |

The reference adder has zero errors and under 0.01 % swing loss at every corner.

## The sweep

The bench is `benches/sizing/fa14_sweep.py` with the deck template
`benches/sizing/fa14_bench.sp.tpl`. Its `--help` describes every option.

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
- Each run uses ngspice with one thread, the KLU solver and abstol = 100 pA,
  because with the defaults some runs stop at an input edge with "timestep too
  small". The largest time step is 20 ps. With 5 ps, the worst delays at the
  chosen point change by 1 % or less (time-step run).

The corners come from `cornerMOSlv.lib`.

| corner | .lib section | VDD (V) | temperature (°C) |
| --- | --- | --- | --- |
| tt_1p20V_25C | mos_tt | 1.20 | 25 |
| ss_1p08V_m40C | mos_ss | 1.08 | -40 |
| ss_1p08V_125C | mos_ss | 1.08 | 125 |
| ff_1p32V_m40C | mos_ff | 1.32 | -40 |
| sf_1p20V_m40C | mos_sf | 1.20 | -40 |
| fs_1p20V_m40C | mos_fs | 1.20 | -40 |

The grid is a full cross of these choices, 96 points x 6 corners = 576 runs.
Every other device has L = 0.13 um, with one Wn for the six NMOS and one Wp for
the six PMOS.

| knob | values (um) |
| --- | --- |
| (Wn, Wp) | (0.30, 0.30), (0.30, 0.40), (0.30, 0.45), (0.35, 0.40) |
| MP5 W/L | 0.30/0.13, 0.50/0.13, 0.50/0.25, 0.70/0.13, 0.70/0.25, 0.70/0.35 |
| MN6 W/L | 0.30/0.13, 0.30/0.20, 0.30/0.30, 0.50/0.20 |

## Reproducing

Run these from the repository root. The choice run reads the grid's results and
does not simulate again.

```
# grid run
PDK_ROOT=/opt/pdk $PYTHON_EXE benches/sizing/fa14_sweep.py --out build/sizing/grid

# choice run
$PYTHON_EXE benches/sizing/fa14_sweep.py --from-results build/sizing/grid/results.csv \
    --row-budget 0.72 --out build/sizing/choice

# chosen-point run
PDK_ROOT=/opt/pdk $PYTHON_EXE benches/sizing/fa14_sweep.py --out build/sizing/chosen \
    --point 0.30,0.40,0.70,0.25,0.30,0.20 --period 20 --ref

# time-step run
PDK_ROOT=/opt/pdk $PYTHON_EXE benches/sizing/fa14_sweep.py --out build/sizing/tmax5 \
    --point 0.30,0.40,0.70,0.25,0.30,0.20 --period 20 --tmax 5

# layout check
build/core/bagel-geo cell cells/bagel_fa14_1/bagel_fa14_1.stick --out build/sizing/fa14_wp040.gds
sed 's/wp=0.40 wn=0.30 l=0.13/wp=0.45 wn=0.30 l=0.13/' \
    cells/bagel_fa14_1/bagel_fa14_1.stick > build/sizing/fa14_wp045.stick
build/core/bagel-geo cell build/sizing/fa14_wp045.stick --out build/sizing/fa14_wp045.gds
```

A sweep writes each run's deck, a copy of the kit's `.spiceinit` and the ngspice
log under `OUT/runs/POINT/CORNER/`. The figures go to `OUT/results.csv`, and the
per-point pass or fail, the row budget and the choice go to `OUT/summary.json`.
The choice run writes only `OUT/summary.json`. The script exits non-zero if
ngspice fails, if a run stops short of its end time, if a measure is missing or
if the `--from-results` file cannot be read. Use `--jobs` to run fewer than 6
ngspice processes at once.
