# Sizing bagel_fa14_1

This note gives you the transistor sizes of the 14-transistor full adder
`bagel_fa14_1`, why they were chosen, and how you reproduce the sweep that chose
them. The netlist with these sizes is `cells/bagel_fa14_1/bagel_fa14_1.cdl`.

## Chosen sizes

| devices | role | W (um) | L (um) |
| --- | --- | --- | --- |
| MP1, MP2 | H = A^B | 0.45 | 0.13 |
| MN3, MN4 | HN = !(A^B) | 0.30 | 0.13 |
| MP5 | feedback pull-up of HN, gate H | 0.70 | 0.25 |
| MN6 | feedback pull-down of H, gate HN | 0.30 | 0.20 |
| MP7, MP9, MP12, MP14 | S and CO pass gates | 0.45 | 0.13 |
| MN8, MN10, MN11, MN13 | S and CO pass gates | 0.30 | 0.13 |

All devices are `sg13_lv_nmos` or `sg13_lv_pmos` with ng=1 and m=1. The total
gate area (sum of W x L) is 0.820 um². The sizes meet the layout plan:
Wn + Wp = 0.75 um, and MP5 and MN6 lie inside [0.30, 0.70] x [0.13, 0.50] um.

## Why these sizes

The slowest case is at ss, 1.08 V, -40 °C, when A and B go from unequal to equal.
In 4->0 (A falls while B is 0; states are numbered 4·A + 2·B + CI at the cell
pins), MP1 and MP2 pull H down only to about |Vtp|, and HN is pulled up only by
MP5, whose gate sits at that weak level. In 3->7 the same happens the other way
round, with MN6 pulling H down from a gate near VDD - Vtn. These two feedback
devices set the worst delay.

- A wider MP5 helps. A longer MP5 helps as well, up to about 0.25 um. Near
  threshold the 0.25 um device conducts more than the 0.13 um one in the kit's
  models: at ss -40 °C, with its gate at 0.5 V to 0.7 V, it carries 1.2 to 2.4
  times the current. At 0.35 um it is slower again.
- MN6 at 0.13 um leaves 3->7 slow (8.9 ns). At 0.20 um or 0.30 um it is fast
  enough. A wider MN6 only loads H and slows the cell.
- A larger Wp is faster. Wn stays at the 0.30 um minimum, and Wp takes the rest of
  the 0.75 um budget.
- Too strong a feedback pair locks the cell. With Wn = Wp = 0.30, MP5 0.70/0.13
  and MN6 0.50/0.20, MN3 and MN4 can no longer overpower MP5 at sf -40 °C. H and
  HN stay put, and that point gives 42 errors. Every other point in the grid passes every corner.

The choice rule in the script keeps the points with zero errors and under 2 %
swing loss at every corner. Among them, it takes the smallest gate area whose
worst delay at ss -40 °C is within 5 % of the best. The best is 4.27 ns, with
MN6 at 0.30/0.30 and 0.850 um². The chosen point gives 4.41 ns with 0.820 um².

Effect of each size, with the other sizes as chosen (worst delay in ps, 5 ns per
state, 20 ns at ss -40 °C):

| change from the chosen point | gate area (um²) | tt 25 °C | ss -40 °C | ss 125 °C |
| --- | --- | --- | --- | --- |
| none (chosen) | 0.820 | 511 | 4414 | 924 |
| MP5 0.30/0.13 | 0.684 | 545 | 10048 | 1111 |
| MP5 0.70/0.13 | 0.736 | 392 | 5442 | 799 |
| MP5 0.70/0.35 | 0.890 | 581 | 4608 | 1053 |
| MN6 0.30/0.13 | 0.799 | 517 | 8861 | 1133 |
| MN6 0.30/0.30 | 0.850 | 514 | 4265 | 928 |
| Wn 0.30, Wp 0.30 | 0.703 | 603 | 5521 | 1100 |
| Wn 0.35, Wp 0.40 | 0.820 | 564 | 4874 | 1020 |

If you weigh tt and ss 125 °C over ss -40 °C, MP5 at 0.70/0.13 is the other
candidate. It gives a 23 % shorter delay at tt and a 14 % shorter delay at ss 125 °C, but 23 % more at ss -40 °C.

## The sweep

The bench is `benches/sizing/fa14_sweep.py` with the deck template
`benches/sizing/fa14_bench.sp.tpl`.

- Each input A, B and CI is a straight ramp with 50 ps edges into a kit
  `sg13g2_inv_1`. The inverter output drives the cell pin, so the cell sees the
  inverted source.
- S and CO each load a kit `sg13g2_inv_1` that drives 20 fF.
- The sequence is a fixed Eulerian walk of 57 states that covers all 56 ordered
  transitions between the 8 input states. There are no random numbers.
- The state time is 5 ns per state, and 20 ns at ss -40 °C.
- Errors count the samples of S and CO at the end of each state that are not
  above 90 % of VDD for a 1, or not below 10 % for a 0.
- Swing loss is the largest share of VDD by which a sampled output misses its rail.
- Delay runs from the 50 % crossing of the switching input at the cell pin to the
  last 50 % crossing of each output that changes. When several inputs switch, the
  delay starts at the earliest one.
- Corners come from `cornerMOSlv.lib`:

  | corner | .lib section | VDD (V) | temperature (°C) |
  | --- | --- | --- | --- |
  | tt | mos_tt | 1.20 | 25 |
  | ss | mos_ss | 1.08 | -40 |
  | ss | mos_ss | 1.08 | 125 |
  | ff | mos_ff | 1.32 | -40 |
  | sf | mos_sf | 1.20 | -40 |
  | fs | mos_fs | 1.20 | -40 |

- Each run uses ngspice with one thread, the KLU solver and abstol = 100 pA. With
  the defaults, some runs stop at an input edge with "timestep too small". The
  largest time step is 20 ps. If you rerun the chosen point with `--tmax 5`, the
  delays change by 1 % or less.

The grid is a full cross of these choices, 96 points x 6 corners = 576 runs. It
takes about 14 minutes with 6 ngspice processes.

| knob | values (um) |
| --- | --- |
| (Wn, Wp) | (0.30, 0.30), (0.30, 0.40), (0.30, 0.45), (0.35, 0.40) |
| MP5 W/L | 0.30/0.13, 0.50/0.13, 0.50/0.25, 0.70/0.13, 0.70/0.25, 0.70/0.35 |
| MN6 W/L | 0.30/0.13, 0.30/0.20, 0.30/0.30, 0.50/0.20 |

## Measured figures at the chosen point

These runs use 20 ns per state at every corner, with the kit reference adder in
the same deck: two `sg13g2_xor2_1`, one `sg13g2_and2_1` and one `sg13g2_a21o_1`,
behind their own copies of the same drivers and loads.

| corner | errors | swing loss | worst delay (ps) | worst transition | reference worst delay (ps) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt 1.20 V 25 °C | 0 | < 0.01 % | 511 | S 4->0 | 255 | 2.00 |
| ss 1.08 V -40 °C | 0 | < 0.01 % | 4414 | CO 5->1 | 407 | 10.84 |
| ss 1.08 V 125 °C | 0 | < 0.01 % | 924 | S 4->0 | 401 | 2.31 |
| ff 1.32 V -40 °C | 0 | < 0.01 % | 249 | CO 5->1 | 171 | 1.46 |
| sf 1.20 V -40 °C | 0 | < 0.01 % | 789 | CO 2->6 | 245 | 3.22 |
| fs 1.20 V -40 °C | 0 | < 0.01 % | 904 | S 4->0 | 256 | 3.53 |

The reference adder has zero errors and under 0.01 % swing loss at every corner.

## Reproducing

Run these from the repository root:

```
PDK_ROOT=/opt/pdk $PYTHON_EXE benches/sizing/fa14_sweep.py --out build/sizing
PDK_ROOT=/opt/pdk $PYTHON_EXE benches/sizing/fa14_sweep.py --out build/sizing/chosen \
    --point 0.30,0.45,0.70,0.25,0.30,0.20 --period 20 --ref
```

The first command runs the grid and prints the chosen point. The second gives
the table above. Each run writes its deck, a copy of the kit's `.spiceinit` and
the ngspice log under `OUT/runs/POINT/CORNER/`. The figures go to
`OUT/results.csv`, and the per-point pass or fail and the choice go to
`OUT/summary.json`. The script exits non-zero if ngspice fails, if a run stops
short of its end time, or if a measure is missing. Use `--jobs` to run fewer than
6 ngspice processes at once.
