#!/usr/bin/env python3
# bagel_fa14_1 sizing sweep

import argparse
import csv
import json
import os
import shutil
import string
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

HERE = os.path.dirname(os.path.abspath(__file__))

# shared chain and wave code of benches/review2
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "review2"))
from fa14_sim import (CHAINS, BenchError, adder, chain_failures, copy_spiceinit, crossings,
                      euler_states, ramp, read_wave, run_chain, run_ngspice, state_bits, value_at)

TEMPLATE = os.path.join(HERE, "fa14_bench.sp.tpl")
CELL_TEMPLATE = os.path.join(HERE, "fa14_cell.sp.tpl")

# name, .lib section, VDD, temperature
CORNERS = [
    ("tt_1p20V_25C", "mos_tt", 1.20, 25),
    ("ss_1p08V_m40C", "mos_ss", 1.08, -40),
    ("ss_1p08V_125C", "mos_ss", 1.08, 125),
    ("ff_1p32V_m40C", "mos_ff", 1.32, -40),
    ("sf_1p20V_m40C", "mos_sf", 1.20, -40),
    ("fs_1p20V_m40C", "mos_fs", 1.20, -40),
]
SLOW_CORNER = "ss_1p08V_m40C"

# sweep grid
SPLITS = [(0.30, 0.30), (0.30, 0.40), (0.30, 0.45), (0.35, 0.40)]
MP5_CHOICES = [(0.30, 0.13), (0.50, 0.13), (0.50, 0.25), (0.60, 0.25), (0.60, 0.30), (0.70, 0.13),
               (0.70, 0.25), (0.70, 0.35), (0.70, 0.40), (0.70, 0.50)]
MN6_CHOICES = [(0.30, 0.13), (0.30, 0.20), (0.30, 0.30), (0.50, 0.20)]

L_MAIN = 0.13
MAX_SWING_LOSS_PCT = 2.0
DELAY_NEAR_BEST = 0.05
CHOICE_RULE = ("zero errors and swing loss under %g %% at every corner, Wn + Wp within the "
               "row budget, then the smallest gate area whose %s delay is within %g %% of the "
               "best such point" % (MAX_SWING_LOSS_PCT, SLOW_CORNER, 100 * DELAY_NEAR_BEST))
CHAIN_RULE = ("every chain run (%s) at every corner with S, CO, S', CO' right and the pins "
              "of the second cell at their rails at the end of each state"
              % ", ".join(c[0] for c in CHAINS))

REF_BLOCK = """
* kit reference adder, own drivers and loads
XRDA ra ina vdd 0 sg13g2_inv_1
XRDB rb inb vdd 0 sg13g2_inv_1
XRDC rci inci vdd 0 sg13g2_inv_1
XRX1 rh ra rb vdd 0 sg13g2_xor2_1
XRX2 rs rh rci vdd 0 sg13g2_xor2_1
XRAN rab ra rb vdd 0 sg13g2_and2_1
XRAO rco rh rci rab vdd 0 sg13g2_a21o_1
XRLS rsl rs vdd 0 sg13g2_inv_1
XRLC rcol rco vdd 0 sg13g2_inv_1
CRLS rsl 0 20f
CRLC rcol 0 20f
"""


class BenchError(Exception):
    pass


def on_grid(x):
    return abs(round(x / 0.005) * 0.005 - x) < 1e-9


def check_point(p):
    wn, wp, w5, l5, w6, l6 = p
    ok = (wn >= 0.30 - 1e-9 and wp >= 0.30 - 1e-9 and wn + wp <= 0.75 + 1e-9
          and 0.30 - 1e-9 <= w5 <= 0.70 + 1e-9 and 0.30 - 1e-9 <= w6 <= 0.70 + 1e-9
          and 0.13 - 1e-9 <= l5 <= 0.50 + 1e-9 and 0.13 - 1e-9 <= l6 <= 0.50 + 1e-9
          and all(on_grid(x) for x in p))
    if not ok:
        raise BenchError("point %s breaks the layout constraints" % (p,))


def gate_area(p):
    wn, wp, w5, l5, w6, l6 = p
    return 6 * wn * L_MAIN + 6 * wp * L_MAIN + w5 * l5 + w6 * l6


def tag_of(p):
    return "n%03d_p%03d_f%03dx%03d_k%03dx%03d" % tuple(round(x * 1000) for x in p)


def expected(s):
    return adder(*state_bits(s))


def cell_text(p):
    wn, wp, w5, l5, w6, l6 = p
    with open(CELL_TEMPLATE) as f:
        tpl = string.Template(f.read())
    return tpl.substitute(tag=tag_of(p), wn="%.3f" % wn, wp="%.3f" % wp, w5="%.3f" % w5, l5="%.3f" % l5,
                          w6="%.3f" % w6, l6="%.3f" % l6)


def write_deck(rundir, p, corner, period, ref, seq, tmax):
    name, lib, vdd, temp = corner
    with open(TEMPLATE) as f:
        tpl = string.Template(f.read())
    vectors = ["v(a)", "v(b)", "v(ci)", "v(s)", "v(co)"]
    if ref:
        vectors += ["v(ra)", "v(rb)", "v(rci)", "v(rs)", "v(rco)"]
    levels = [[state_bits(s)[idx] for s in seq] for idx in range(3)]
    deck = tpl.substitute(
        tag=tag_of(p), corner=name, mos_lib=lib, temp=temp, vdd=vdd, cell=cell_text(p),
        pwl_a=ramp(levels[0], vdd, period), pwl_b=ramp(levels[1], vdd, period),
        pwl_ci=ramp(levels[2], vdd, period),
        ref_block=REF_BLOCK if ref else "",
        tstep="5p", tstop="%.6g" % (len(seq) * period), tmax="%gp" % tmax,
        datafile="wave.dat", vectors=" ".join(vectors))
    with open(os.path.join(rundir, "bench.sp"), "w") as f:
        f.write(deck)
    copy_spiceinit(rundir)


def measure(wave, prefix, seq, vdd, period):
    t = wave["time"]
    sig = {k: wave["v(%s%s)" % (prefix, k)] for k in ("a", "b", "ci", "s", "co")}
    errors, swing, delay, missing, worst = 0, 0.0, 0.0, [], ""
    good = []

    # sample both outputs at the end of every state
    for k, s in enumerate(seq):
        ts = (k + 1) * period
        exp = expected(s)
        ok = {}
        for o in ("s", "co"):
            v = value_at(t, sig[o], ts)
            swing = max(swing, (vdd - v) / vdd if exp[o] else v / vdd)
            ok[o] = (v > 0.9 * vdd) if exp[o] else (v < 0.1 * vdd)
            errors += int(not ok[o])
        good.append(ok)

    # time each output change from the earliest switching input
    for k in range(1, len(seq)):
        s, prev = seq[k], seq[k - 1]
        t_from, t_to = k * period, (k + 1) * period
        for o in ("s", "co"):
            if expected(prev)[o] == expected(s)[o] or not (good[k][o] and good[k - 1][o]):
                continue
            t_in = []
            for idx, name in enumerate(("a", "b", "ci")):
                if state_bits(prev)[idx] != state_bits(s)[idx]:
                    c = crossings(t, sig[name], vdd / 2, t_from, t_to)
                    if not c:
                        missing.append("%s%s edge in state %d" % (prefix, name, k))
                    else:
                        t_in.append(c[0])
            c_out = crossings(t, sig[o], vdd / 2, t_from, t_to)
            if not c_out or not t_in:
                missing.append("%s%s crossing in state %d" % (prefix, o, k))
                continue
            if c_out[-1] - min(t_in) > delay:
                delay = c_out[-1] - min(t_in)
                worst = "%s %d->%d" % (o.upper(), prev, s)
    return {"errors": errors, "swing_loss_pct": 100.0 * swing,
            "delay_ps": 1e12 * delay, "worst": worst, "missing": missing}


def run_one(job):
    p, corner, period, ref, seq, outdir, tmax = job
    name, _, vdd, _ = corner
    rundir = os.path.join(outdir, "runs", tag_of(p), name)
    os.makedirs(rundir, exist_ok=True)
    write_deck(rundir, p, corner, period, ref, seq, tmax)
    datafile = os.path.join(rundir, "wave.dat")
    if os.path.exists(datafile):
        os.remove(datafile)
    wall = run_ngspice(rundir, "bench.sp")

    # check the run
    if not os.path.exists(datafile):
        raise BenchError("ngspice wrote no data in %s" % rundir)
    wave = read_wave(datafile)
    tstop = len(seq) * period
    if "time" not in wave or not wave["time"] or wave["time"][-1] < tstop * (1 - 1e-6):
        raise BenchError("run stopped short of %.3g s in %s" % (tstop, rundir))

    # measure the cell and the reference
    res = {"tag": tag_of(p), "wn": p[0], "wp": p[1], "w5": p[2], "l5": p[3],
           "w6": p[4], "l6": p[5], "gate_area_um2": round(gate_area(p), 5),
           "corner": name, "period_ns": period * 1e9, "sim_s": round(wall, 1)}
    m = measure(wave, "", seq, vdd, period)
    if m["missing"]:
        raise BenchError("missing measure in %s: %s" % (rundir, "; ".join(m["missing"])))
    res.update(errors=m["errors"], swing_loss_pct=round(m["swing_loss_pct"], 3),
               delay_ps=round(m["delay_ps"], 1), worst=m["worst"])
    if ref:
        r = measure(wave, "r", seq, vdd, period)
        if r["missing"]:
            raise BenchError("missing measure in %s: %s" % (rundir, "; ".join(r["missing"])))
        res.update(ref_errors=r["errors"], ref_swing_loss_pct=round(r["swing_loss_pct"], 3),
                   ref_delay_ps=round(r["delay_ps"], 1), ref_worst=r["worst"],
                   delay_ratio=round(m["delay_ps"] / r["delay_ps"], 3))
    os.remove(datafile)
    return res


def run_chain_job(job):
    p, corner, run, sink, fixed, outdir = job
    rundir = os.path.join(outdir, "runs", tag_of(p), corner[0], "chain_" + run)
    rows = run_chain(rundir, corner, cell_text(p), sink, fixed, keep_wave=False)
    head = {"tag": tag_of(p), "wn": p[0], "wp": p[1], "w5": p[2], "l5": p[3], "w6": p[4], "l6": p[5],
            "gate_area_um2": round(gate_area(p), 5), "corner": corner[0], "run": run}
    return [dict(head, failed=chain_failures(row), **row) for row in rows]


def within_budget(wn, wp, budget):
    return budget is None or wn + wp <= budget + 1e-9


def chain_verdict(rows, corners):
    # A chain run that is missing from the rows counts as failed.
    failed_corners, failures, delays = [], 0, {}
    for corner in corners:
        mine = [r for r in rows if r["corner"] == corner]
        failures += sum(r["failed"] for r in mine)
        complete = {(r["run"], r["edge"]) for r in mine} >= {(c[0], e) for c in CHAINS
                                                               for e in ("A fall", "A rise")}
        if not complete or any(r["failed"] for r in mine):
            failed_corners.append(corner)
        times = [r[k] for r in mine for k in ("s2_delay_ps", "co2_delay_ps") if r[k] != ""]
        if times:
            delays[corner] = max(times)
    return {"chain_pass": not failed_corners, "chain_failures": failures,
            "chain_failed_corners": failed_corners, "chain_delay_ps": delays}


def choose(rows, budget=None, chain_rows=None):
    by_point, chain_by_point = {}, {}
    for r in rows:
        by_point.setdefault(r["tag"], []).append(r)
    for r in chain_rows or []:
        chain_by_point.setdefault(r["tag"], []).append(r)

    # summarize each point over its corners
    summary = []
    for tag, rs in sorted(by_point.items()):
        ok = all(r["errors"] == 0 and r["swing_loss_pct"] < MAX_SWING_LOSS_PCT for r in rs)
        d = {r["corner"]: r["delay_ps"] for r in rs}
        point = {"tag": tag, "pass": ok, "single_pass": ok,
                 "within_row_budget": within_budget(rs[0]["wn"], rs[0]["wp"], budget),
                 "gate_area_um2": rs[0]["gate_area_um2"],
                 "sizes": [rs[0][k] for k in ("wn", "wp", "w5", "l5", "w6", "l6")],
                 "delay_ps": d,
                 "worst_swing_loss_pct": max(r["swing_loss_pct"] for r in rs),
                 "errors": sum(r["errors"] for r in rs)}
        if chain_rows is not None:
            point.update(chain_verdict(chain_by_point.get(tag, []), list(d)))
            point["pass"] = ok and point["chain_pass"]
        summary.append(point)

    # apply the choice rule
    eligible = [s for s in summary
                if s["pass"] and s["within_row_budget"] and SLOW_CORNER in s["delay_ps"]]
    chosen = None
    if eligible:
        best = min(s["delay_ps"][SLOW_CORNER] for s in eligible)
        near = [s for s in eligible if s["delay_ps"][SLOW_CORNER] <= best * (1 + DELAY_NEAR_BEST)]
        chosen = min(near, key=lambda s: (s["gate_area_um2"], s["delay_ps"][SLOW_CORNER]))
    return summary, chosen


def read_results(path, need):
    rows = []
    with open(path, newline="") as f:
        for raw in csv.DictReader(f):
            row = {}
            for key, text in raw.items():
                for kind in (int, float):
                    try:
                        row[key] = kind(text)
                        break
                    except (TypeError, ValueError):
                        row[key] = text
            rows.append(row)
    if not rows or need - set(rows[0]):
        raise BenchError("%s has no rows or lacks columns %s"
                         % (path, ", ".join(sorted(need - set(rows[0] if rows else {})))))
    return rows


SINGLE_COLUMNS = {"tag", "wn", "wp", "w5", "l5", "w6", "l6", "gate_area_um2", "corner",
                  "errors", "swing_loss_pct", "delay_ps"}
CHAIN_COLUMNS = {"tag", "corner", "run", "edge", "failed", "s2_delay_ps", "co2_delay_ps"}


def write_rows(path, rows):
    keys = []
    for r in rows:
        keys += [k for k in r if k not in keys]
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=keys)
        w.writeheader()
        w.writerows(rows)


def report_single(r):
    extra = ""
    if "ref_delay_ps" in r:
        extra = " ref_delay=%.1fps ratio=%.3f" % (r["ref_delay_ps"], r["delay_ratio"])
    return ("%s %s errors=%d swing=%.2f%% delay=%.1fps (%s)%s (%.0fs)"
            % (r["tag"], r["corner"], r["errors"], r["swing_loss_pct"], r["delay_ps"], r["worst"],
               extra, r["sim_s"]))


def report_chain(rows):
    edges = "  ".join("%s: %s'=%.3fV S' %s CO' %s" % (
        r["edge"], r["sink"][:-1], r["sink_v"], r["s2_delay_ps"] or "-", r["co2_delay_ps"] or "-")
        for r in rows)
    return ("%s %s chain %s %s failed=%d (%.0fs)"
            % (rows[0]["tag"], rows[0]["corner"], rows[0]["run"], edges,
               sum(r["failed"] for r in rows), rows[0]["sim_s"]))


def simulate(args, points, corners, seq):
    jobs = []
    for p in points:
        for c in corners:
            period = (args.slow_period if c[0] == SLOW_CORNER else args.period) * 1e-9
            jobs.append((run_one, (p, c, period, args.ref, seq, args.out, args.tmax)))
    singles = len(jobs)
    if args.chain:
        for p in points:
            for c in corners:
                for run, sink, fixed in CHAINS:
                    jobs.append((run_chain_job, (p, c, run, sink, fixed, args.out)))
    if len(jobs) > args.max_runs:
        raise SystemExit("%d runs exceed --max-runs %d" % (len(jobs), args.max_runs))
    os.makedirs(args.out, exist_ok=True)
    print("fa14_sweep: %d points x %d corners = %d runs, %d chain runs, %d at once, sequence %s"
          % (len(points), len(corners), singles, len(jobs) - singles, args.jobs,
             "".join(map(str, seq))), flush=True)

    # run the jobs and report each as it ends
    rows, chain_rows, failed = [], [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futs = {pool.submit(func, job): job for func, job in jobs}
        for n, fut in enumerate(as_completed(futs), 1):
            p, c = futs[fut][0], futs[fut][1]
            try:
                r = fut.result()
            except BenchError as e:
                failed.append(str(e))
                print("[%d/%d] %s %s FAILED: %s" % (n, len(jobs), tag_of(p), c[0], e), flush=True)
                continue
            if isinstance(r, list):
                chain_rows += r
                print("[%d/%d] %s" % (n, len(jobs), report_chain(r)), flush=True)
            else:
                rows.append(r)
                print("[%d/%d] %s" % (n, len(jobs), report_single(r)), flush=True)

    # write results.csv and chain.csv
    order = {c[0]: i for i, c in enumerate(CORNERS)}
    chain_order = {c[0]: i for i, c in enumerate(CHAINS)}
    rows.sort(key=lambda r: (r["tag"], order[r["corner"]]))
    chain_rows.sort(key=lambda r: (r["tag"], order[r["corner"]], chain_order[r["run"]], r["edge"] != "A fall"))
    if rows:
        write_rows(os.path.join(args.out, "results.csv"), rows)
    if chain_rows:
        write_rows(os.path.join(args.out, "chain.csv"), chain_rows)
    return rows, chain_rows if args.chain else None, failed, len(jobs)


EPILOG = """\
Each run walks a fixed Eulerian sequence of 57 input states, which covers all
56 ordered transitions between the 8 states, with the cell behind kit
sg13g2_inv_1 drivers and each output loading a kit sg13g2_inv_1 with 20 fF.
Per run it records:
  errors          samples of S or CO at the end of a state that are not above
                  90 %% of VDD for a 1, or not below 10 %% of VDD for a 0
  swing_loss_pct  largest share of VDD by which a sampled output misses its rail
  delay_ps        worst delay from the 50 %% crossing of the earliest switching
                  input at the cell pin to the last 50 %% crossing of each output
                  that changes

With --chain every point and corner also runs four two-cell chains from the
decks of benches/review2, in which S of the first cell drives A' or B' of the
second while A of the first cell falls and rises again, 20 ns per state at every
corner. The other pin of the second cell sits at 1 (the S falling edge fights
MP5') or at 0 (the S rising edge fights MN6'). Each chain run gives one row per
edge in OUT/chain.csv, and its column failed counts the samples at the end of the
state with S, CO, S' or CO' wrong or with A', B' or CI' off its rail.

The choice rule keeps the points with zero errors and under 2 %% swing loss at
every corner, with no failed chain sample at any corner when --chain is given,
and with Wn + Wp within --row-budget. Among them it takes the smallest gate
area whose ss_1p08V_m40C delay is within 5 %% of the best.

Without --point the script runs the full grid (160 points x 6 corners, and
4 chain runs for each with --chain). Every ngspice process runs with one thread
and no time limit, and --max-runs bounds the number of runs, chain runs
included. A sweep writes OUT/results.csv, OUT/chain.csv with --chain, and
OUT/summary.json. With --from-results only OUT/summary.json is written, and
--chain then reads the chain rows as well. The script exits non-zero when
ngspice fails, a run stops short of its end time, a measure is missing, or a
--from-results file cannot be read.

Examples, from the repository root, with PDK_ROOT set:
  %(prog)s --out build/sizing/grid --chain --max-runs 4800
  %(prog)s --from-results build/sizing/grid/results.csv --chain --row-budget 0.72 \\
      --out build/sizing/choice
  %(prog)s --out build/sizing/chosen --point 0.30,0.40,0.50,0.25,0.30,0.30 \\
      --period 20 --ref --chain
"""


def main():
    ap = argparse.ArgumentParser(description="Schematic sizing sweep of bagel_fa14_1 in ngspice "
                                 "over the IHP SG13G2 corners.", epilog=EPILOG,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default="build/sizing", help="folder for decks and results")
    ap.add_argument("--jobs", type=int, default=6, help="ngspice processes at once (1..6)")
    ap.add_argument("--period", type=float, default=5.0,
                    help="ns per state for every corner but ss_1p08V_m40C")
    ap.add_argument("--slow-period", type=float, default=20.0,
                    help="ns per state at ss_1p08V_m40C")
    ap.add_argument("--point", action="append",
                    help="a point Wn,Wp,W5,L5,W6,L6 in um instead of the grid (repeatable)")
    ap.add_argument("--corners", help="comma list of corner names (default all)")
    ap.add_argument("--ref", action="store_true", help="add the kit reference adder")
    ap.add_argument("--tmax", type=float, default=20.0, help="largest time step in ps")
    ap.add_argument("--max-runs", type=int, default=1000, help="refuse more runs than this")
    ap.add_argument("--row-budget", type=float, metavar="UM",
                    help="largest Wn + Wp that the layout takes (default none); points above it "
                    "stay in the results and the summary but are never chosen")
    ap.add_argument("--from-results", metavar="CSV",
                    help="skip simulation and apply the choice rule to an existing results.csv")
    ap.add_argument("--chain", action="store_true",
                    help="also run the two-cell chains (OUT/chain.csv) and require them to pass; "
                    "with --from-results, read the chain rows instead")
    ap.add_argument("--chain-results", metavar="CSV",
                    help="chain rows for --from-results --chain (default chain.csv beside the "
                    "results file)")
    args = ap.parse_args()

    # check the options
    if not 1 <= args.jobs <= 6:
        ap.error("--jobs must be 1..6")
    if args.row_budget is not None and args.row_budget <= 0:
        ap.error("--row-budget must be positive")
    if args.chain_results and not (args.chain and args.from_results):
        ap.error("--chain-results needs --chain and --from-results")
    seq = euler_states()

    # read or simulate the rows
    if args.from_results:
        if not os.path.isfile(args.from_results):
            ap.error("--from-results: no file %s" % args.from_results)
        chain_path = None
        if args.chain:
            chain_path = args.chain_results or os.path.join(os.path.dirname(args.from_results),
                                                            "chain.csv")
            if not os.path.isfile(chain_path):
                ap.error("--chain: no file %s" % chain_path)
        try:
            rows = read_results(args.from_results, SINGLE_COLUMNS)
            chain_rows = read_results(chain_path, CHAIN_COLUMNS) if chain_path else None
        except (BenchError, OSError, csv.Error) as e:
            raise SystemExit("fa14_sweep: %s" % e)
        failed, runs = [], len(rows)
        os.makedirs(args.out, exist_ok=True)
        print("fa14_sweep: read %d runs from %s" % (runs, args.from_results), flush=True)
        if chain_rows is not None:
            runs += len(chain_rows) // 2
            print("fa14_sweep: read %d chain runs from %s" % (len(chain_rows) // 2, chain_path),
                  flush=True)
    else:
        if not os.environ.get("PDK_ROOT"):
            raise SystemExit("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise SystemExit("ngspice not on PATH")
        # build the points and corners
        if args.point:
            points = [tuple(float(x) for x in pt.split(",")) for pt in args.point]
            if any(len(p) != 6 for p in points):
                ap.error("--point needs six numbers")
        else:
            points = [(wn, wp) + f5 + f6 for wn, wp in SPLITS for f5 in MP5_CHOICES
                      for f6 in MN6_CHOICES]
        for p in points:
            try:
                check_point(p)
            except BenchError as e:
                ap.error(str(e))
        corners = CORNERS
        if args.corners:
            want = args.corners.split(",")
            corners = [c for c in CORNERS if c[0] in want]
            if len(corners) != len(want):
                ap.error("unknown corner in %s" % args.corners)
        rows, chain_rows, failed, runs = simulate(args, points, corners, seq)

    # choose and write summary.json
    summary, chosen = choose(rows, args.row_budget, chain_rows)
    over = [s["tag"] for s in summary if not s["within_row_budget"]]
    record = {"runs": runs, "failed": failed, "choice_rule": CHOICE_RULE,
              "chain_rule": CHAIN_RULE if args.chain else None,
              "row_budget_um": args.row_budget, "over_row_budget": over,
              "points": summary, "chosen": chosen, "sequence": seq}
    if args.from_results:
        record["from_results"] = os.path.abspath(args.from_results)
        if args.chain:
            record["chain_results"] = os.path.abspath(chain_path)
    with open(os.path.join(args.out, "summary.json"), "w") as f:
        json.dump(record, f, indent=1)

    # report the choice
    npass = sum(s["single_pass"] for s in summary)
    print("fa14_sweep: %d of %d points pass every single-cell corner run" % (npass, len(summary)))
    if args.chain:
        print("fa14_sweep: %d of %d points pass every chain run as well"
              % (sum(s["pass"] for s in summary), len(summary)))
    if args.row_budget is not None:
        print("fa14_sweep: %d points exceed the row budget Wn + Wp <= %.3f um and are not chosen"
              % (len(over), args.row_budget))
    if chosen:
        print("fa14_sweep: chosen %s  Wn,Wp,W5,L5,W6,L6 = %s  gate area %.4f um2  delays(ps) %s"
              % (chosen["tag"], chosen["sizes"], chosen["gate_area_um2"],
                 json.dumps(chosen["delay_ps"])))
        if args.chain:
            print("fa14_sweep: chosen point chain delays(ps) %s" % json.dumps(chosen["chain_delay_ps"]))
    else:
        print("fa14_sweep: no point meets the choice rule")
    if failed:
        print("fa14_sweep: %d runs failed" % len(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
