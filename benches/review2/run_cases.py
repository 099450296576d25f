#!/usr/bin/env python3
"""Review cases 2 and 5 of bagel_fa14_1"""

import argparse
import csv
import hashlib
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from fa14_sim import (CHAINS as SIZING_CHAINS, PERIOD, BenchError, adder, chain_failures, crossings,
                      euler_states, is_right, ramp, run_chain as simulate_chain, simulate, state_bits,
                      value_at)

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CDL = os.path.join(ROOT, "cells", "bagel_fa14_1", "bagel_fa14_1.cdl")

# name, .lib section, VDD, temperature
CORNERS = {
    "ss_1p08V_m40C": ("mos_ss", 1.08, -40),
    "ss_1p08V_125C": ("mos_ss", 1.08, 125),
    "tt_1p20V_25C": ("mos_tt", 1.20, 25),
    "ff_1p32V_m40C": ("mos_ff", 1.32, -40),
    "sf_1p20V_m40C": ("mos_sf", 1.20, -40),
    "sf_1p20V_125C": ("mos_sf", 1.20, 125),
    "fs_1p20V_m40C": ("mos_fs", 1.20, -40),
    "fs_1p20V_125C": ("mos_fs", 1.20, 125),
}
# Run the skewed corners too, because both cases are ratio fights between NMOS and PMOS
CHAIN_CORNERS = list(CORNERS)
DRIVER_CORNERS = list(CORNERS)

# chain runs: the sizing sweep's four, CI' = 1 with the other pin at 1, and S into CI'
CHAINS = SIZING_CHAINS + [
    ("s_to_a_b1_ci1", "a", {"b": 1, "ci": 1}),
    ("s_to_b_a1_ci1", "b", {"a": 1, "ci": 1}),
    ("s_to_ci", "ci", {"a": 1, "b": 0}),
]

DRIVERS = [("inv_1", "driver_inv1.sp"), ("nor4_1", "driver_nor4.sp"), ("nand4_1", "driver_nand4.sp")]
DRIVER_COLUMNS = ["time", "ina", "a", "b", "ci", "s", "co", "h", "hn"]

# Run the strongest feedback pair that the sizing limits allow (W up to 0.70 um, L down to 0.13 um)
# and, for the chain only, a range of MP5 sizes that includes the sizes before this review (0.70/0.25).
# name, sizes that replace the drawn ones, cases
VARIANTS = [("drawn", None, "25"), ("strong_feedback", {"MP5": (0.70, 0.13), "MN6": (0.70, 0.13)}, "25")]
for width, gate in [(0.30, 0.13), (0.40, 0.13), (0.50, 0.13), (0.50, 0.25), (0.70, 0.13), (0.70, 0.25), (0.70, 0.35)]:
    VARIANTS.append(("mp5_%03dx%03d" % (round(width * 1000), round(gate * 1000)), {"MP5": (width, gate)}, "2"))


def read_schematic():
    with open(CDL, "rb") as f:
        raw = f.read()
    return raw.decode(), hashlib.sha256(raw).hexdigest()[:12]


def cell_subcircuit(text, override=None):
    """Subcircuit of the CDL with its devices as kit subcircuit calls, and the sizes."""
    lines, sizes, inside = [], [], False
    for line in text.splitlines():
        if line.upper().startswith(".SUBCKT"):
            inside = True
        if inside:
            if line[:1] in "Mm":
                name = line.split()[0]
                w = re.search(r"\bw=([0-9.]+)n", line)
                length = re.search(r"\bl=([0-9.]+)n", line)
                if not (w and length):
                    raise BenchError("no w or l in CDL line: %s" % line)
                width, gate = float(w.group(1)) / 1000, float(length.group(1)) / 1000
                if override and name in override:
                    width, gate = override[name]
                    line = line[:w.start(1)] + "%.2f" % (width * 1000) + line[w.end(1):length.start(1)] \
                        + "%.2f" % (gate * 1000) + line[length.end(1):]
                sizes.append((name, width, gate))
                line = "X" + line
            lines.append(line)
        if line.upper().startswith(".ENDS"):
            inside = False
    if override and not set(override) <= {name for name, _, _ in sizes}:
        raise BenchError("override names a device that %s lacks" % CDL)
    if len(sizes) != 14:
        raise BenchError("expected 14 devices in %s, found %d" % (CDL, len(sizes)))
    return "\n".join(lines) + "\n", sizes


def size_summary(sizes):
    groups = {}
    for name, w, length in sizes:
        kind = name if name in ("MP5", "MN6") else name[:2]
        groups.setdefault((kind, w, length), []).append(name)
    parts = []
    for (_, w, length), names in sorted(groups.items(), key=lambda g: int(g[1][0][2:])):
        parts.append("%s %.2f/%.2f" % (",".join(names), w, length))
    return "; ".join(parts)


def corner_of(name):
    return (name,) + CORNERS[name]


def run_chain(job):
    variant, name, sink, fixed, corner, cell_text, outdir = job
    rundir = os.path.join(outdir, variant, "chain", name, corner)
    rows = simulate_chain(rundir, corner_of(corner), cell_text, sink, fixed)
    return [dict({"variant": variant, "run": name, "corner": corner}, **row) for row in rows]


def run_driver(job):
    variant, driver, deck, corner, cell_text, outdir = job
    _, vdd, _ = CORNERS[corner]

    # Simulate
    states = [state_bits(s) for s in euler_states()]
    sources = {node: ramp([s[i] for s in states], vdd) for i, node in enumerate(("ina", "inb", "inci"))}
    rundir = os.path.join(outdir, variant, "driver", driver, corner)
    wave, wall = simulate(rundir, deck, corner_of(corner), cell_text, sources, DRIVER_COLUMNS,
                          len(states) * PERIOD)
    t = wave["time"]

    # Sample A, S and CO at the end of every state
    errors, a_errors, a_high, a_low = 0, 0, vdd, 0.0
    good = []
    for k, state in enumerate(states):
        end = (k + 1) * PERIOD
        want = adder(*state)
        level_a = value_at(t, wave["a"], end)
        if state[0]:
            a_high = min(a_high, level_a)
        else:
            a_low = max(a_low, level_a)
        a_errors += int(not is_right(level_a, state[0], vdd))
        ok = {out: is_right(value_at(t, wave[out], end), want[out], vdd) for out in ("s", "co")}
        errors += sum(not v for v in ok.values())
        good.append(ok)

    # Time every output edge from the first input edge at the cell
    delay, worst, a_delay = 0.0, "", 0.0
    for k in range(1, len(states)):
        before, after = states[k - 1], states[k]
        start, stop = k * PERIOD, (k + 1) * PERIOD
        edges = []
        for i, pin in enumerate(("a", "b", "ci")):
            if before[i] != after[i]:
                cross = crossings(t, wave[pin], vdd / 2, start, stop)
                if cross:
                    edges.append(cross[0])
                    if pin == "a":
                        source = crossings(t, wave["ina"], vdd / 2, start, stop)
                        if not source:
                            raise BenchError("no source edge in state %d of %s" % (k, rundir))
                        a_delay = max(a_delay, cross[0] - source[0])
        for out in ("s", "co"):
            if adder(*before)[out] == adder(*after)[out] or not (good[k][out] and good[k - 1][out]):
                continue
            cross = crossings(t, wave[out], vdd / 2, start, stop)
            if not cross or not edges:
                raise BenchError("no %s crossing in state %d of %s" % (out.upper(), k, rundir))
            if cross[-1] - min(edges) > delay:
                delay = cross[-1] - min(edges)
                worst = "%s %d%d%d->%d%d%d" % ((out.upper(),) + before + after)
    return [{"variant": variant, "driver": driver, "corner": corner, "errors": errors, "a_errors": a_errors,
             "a_high_min_v": round(a_high, 3), "a_low_max_v": round(a_low, 3),
             "a_pin_delay_ps": round(1e12 * a_delay, 1), "delay_ps": round(1e12 * delay, 1),
             "worst": worst, "sim_s": round(wall, 1)}]


def first_cell(row):
    return "-" if row["s1_delay_ps"] == "" else "%.0f" % row["s1_delay_ps"]


def chain_cell(row, out):
    if row[out + "2_delay_ps"] != "":
        return "%.0f" % row[out + "2_delay_ps"]
    if not row[out + "2_ok"]:
        return "wrong (%.2f V)" % row[out + "2_v"]
    return "stays"


def chain_tables(rows):
    lines = []
    by_key = {(r["variant"], r["run"], r["corner"], r["edge"]): r for r in rows}
    lines += ["Chain with the drawn sizes, levels at the end of each state, delays in ps from A of the first cell", "",
              "| corner | run | A falls: pin (V) | HN' (V) | S (ps) | S' (ps) | CO' (ps) "
              "| A rises: pin (V) | HN' (V) | S (ps) | S' (ps) | CO' (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for run, _, _ in CHAINS:
            fall, rise = by_key.get(("drawn", run, corner, "A fall")), by_key.get(("drawn", run, corner, "A rise"))
            if not fall or not rise:
                continue
            lines.append("| %s | %s | %s |" % (corner, run, " | ".join(
                "%.2f | %.2f | %s | %s | %s" % (r["sink_v"], r["hn2_v"], first_cell(r),
                                               chain_cell(r, "s"), chain_cell(r, "co")) for r in (fall, rise))))
    variants = [v[0] for v in VARIANTS if any(r["variant"] == v[0] for r in rows)]
    lines += ["", "Failed samples over every chain run (wrong S, CO, S', CO' or a pin of the second cell off its "
              "rail) and the pin level furthest from its rail; ok means every sample right", "",
              "| sizes | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for variant in variants:
        cells = []
        for corner in CORNERS:
            mine = [r for r in rows if r["variant"] == variant and r["corner"] == corner]
            if not mine:
                cells.append("")
                continue
            failures = sum(chain_failures(r) for r in mine)
            rail = {"A fall": 0.0, "A rise": corner_of(corner)[2]}
            worst = max(mine, key=lambda r: abs(r["sink_v"] - rail[r["edge"]]))
            cells.append("ok" if failures == 0 else "%d failed, %.2f" % (failures, worst["sink_v"]))
        lines.append("| %s | %s |" % (variant, " | ".join(cells)))
    return lines


def driver_tables(rows):
    lines = []
    for variant in dict.fromkeys(r["variant"] for r in rows):
        lines += ["", "Exhaustive run, sizes %s, delays in ps" % variant, "",
                  "| corner | driver of A | errors | A high, lowest (V) | A low, highest (V) "
                  "| driver delay (ps) | worst delay (ps) | worst arc |",
                  "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            if r["variant"] == variant:
                lines.append("| %s | %s | %d | %.3f | %.3f | %.0f | %.0f | %s |" % (
                    r["corner"], r["driver"], r["errors"], r["a_high_min_v"], r["a_low_max_v"],
                    r["a_pin_delay_ps"], r["delay_ps"], r["worst"]))
    return lines


def write_csv(path, rows):
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="Review cases 2 and 5 of bagel_fa14_1 in ngspice")
    parser.add_argument("--out", default="build/review2", help="folder for runs and results")
    parser.add_argument("--jobs", type=int, default=6, help="ngspice processes at once (1 to 6)")
    parser.add_argument("--case", choices=["2", "5", "all"], default="all")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 6:
        parser.error("--jobs must be 1 to 6")
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice not on PATH")

    # Read the schematic once for every run
    outdir = os.path.abspath(args.out)
    os.makedirs(outdir, exist_ok=True)
    schematic, digest = read_schematic()
    cells, size_lines = {}, []
    for variant, override, _ in VARIANTS:
        cell_text, sizes = cell_subcircuit(schematic, override)
        cells[variant] = cell_text
        size_lines.append("%s: %s" % (variant, size_summary(sizes)))
    print("run_cases: %s (sha256 %s)" % (os.path.relpath(CDL, ROOT), digest), flush=True)
    for line in size_lines:
        print("run_cases: W/L um %s" % line, flush=True)

    # Queue the runs
    jobs = []
    for variant, _, cases in VARIANTS:
        cell_text = cells[variant]
        if args.case in ("2", "all") and "2" in cases:
            for name, sink, fixed in CHAINS:
                for corner in CHAIN_CORNERS:
                    jobs.append((run_chain, (variant, name, sink, fixed, corner, cell_text, outdir),
                                 "%s chain %s %s" % (variant, name, corner)))
        if args.case in ("5", "all") and "5" in cases:
            for driver, deck in DRIVERS:
                for corner in DRIVER_CORNERS:
                    jobs.append((run_driver, (variant, driver, deck, corner, cell_text, outdir),
                                 "%s driver %s %s" % (variant, driver, corner)))
    print("run_cases: %d runs, %d at once" % (len(jobs), args.jobs), flush=True)

    # Run
    start = time.time()
    chain_rows, driver_rows, failed = [], [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(function, job): label for function, job, label in jobs}
        for n, future in enumerate(as_completed(futures), 1):
            label = futures[future]
            try:
                rows = future.result()
            except BenchError as error:
                failed.append(str(error))
                print("[%d/%d] %s FAILED: %s" % (n, len(jobs), label, error), flush=True)
                continue
            if "driver" in rows[0]:
                driver_rows += rows
                r = rows[0]
                print("[%d/%d] %s errors=%d A high min %.3f V, low max %.3f V, delay %.1f ps (%s) %.0f s"
                      % (n, len(jobs), label, r["errors"], r["a_high_min_v"], r["a_low_max_v"],
                         r["delay_ps"], r["worst"], r["sim_s"]), flush=True)
            else:
                chain_rows += rows
                print("[%d/%d] %s %s" % (n, len(jobs), label, "  ".join(
                    "%s: %s'=%.3f V HN'=%.3f V S' %s CO' %s ps failed=%d" % (
                        r["edge"], r["sink"][:-1], r["sink_v"], r["hn2_v"], r["s2_delay_ps"] or "-",
                        r["co2_delay_ps"] or "-", chain_failures(r)) for r in rows)) + " %.0f s" % rows[0]["sim_s"], flush=True)
    wall = time.time() - start

    # Write the tables
    variant_order = {v[0]: i for i, v in enumerate(VARIANTS)}
    chain_order = {c[0]: i for i, c in enumerate(CHAINS)}
    corner_order = {c: i for i, c in enumerate(CORNERS)}
    driver_order = {d[0]: i for i, d in enumerate(DRIVERS)}
    if chain_rows:
        chain_rows.sort(key=lambda r: (variant_order[r["variant"]], chain_order[r["run"]], corner_order[r["corner"]], r["edge"] != "A fall"))
        write_csv(os.path.join(outdir, "chain.csv"), chain_rows)
    if driver_rows:
        driver_rows.sort(key=lambda r: (variant_order[r["variant"]], corner_order[r["corner"]], driver_order[r["driver"]]))
        write_csv(os.path.join(outdir, "driver.csv"), driver_rows)
    summary = ["%s sha256 %s, W/L in um" % (os.path.relpath(CDL, ROOT), digest), ""]
    summary += ["- " + line for line in size_lines]
    if chain_rows:
        summary += [""] + chain_tables(chain_rows)
    if driver_rows:
        summary += driver_tables(driver_rows)
    with open(os.path.join(outdir, "summary.md"), "w") as f:
        f.write("\n".join(summary) + "\n")

    # Warn when the schematic changed under the runs
    if read_schematic()[1] != digest:
        print("run_cases: WARNING %s changed during the runs" % CDL, flush=True)
    print("run_cases: %d runs in %.0f s wall, %.0f s of ngspice" % (
        len(jobs), wall, sum(r["sim_s"] for r in driver_rows) + sum(r["sim_s"] for r in chain_rows[::2])))
    if failed:
        print("run_cases: %d runs failed" % len(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
