#!/usr/bin/env python3
"""Review cases 2 and 5 of bagel_fa14_1"""

import argparse
import bisect
import csv
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CDL = os.path.join(ROOT, "cells", "bagel_fa14_1", "bagel_fa14_1.cdl")
KIT = "ihp-sg13g2"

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

PERIOD = 20e-9
EDGE = 50e-12
EDGE_START = 0.1e-9

# chain runs: name, deck, pin of the second cell that S drives, fixed values of its other pins
CHAINS = [
    ("s_to_a_ci0", "chain_s_to_a.sp", "a", {"b": 1, "ci": 0}),
    ("s_to_a_ci1", "chain_s_to_a.sp", "a", {"b": 1, "ci": 1}),
    ("s_to_b_ci0", "chain_s_to_b.sp", "b", {"a": 1, "ci": 0}),
    ("s_to_b_ci1", "chain_s_to_b.sp", "b", {"a": 1, "ci": 1}),
    ("s_to_ci", "chain_s_to_ci.sp", "ci", {"a": 1, "b": 0}),
]
# first cell: A = B = CI = 1, then A falls, then A rises
CHAIN_SEQUENCE = [(1, 1, 1), (0, 1, 1), (1, 1, 1)]
CHAIN_COLUMNS = ["time", "a", "b", "ci", "s", "co", "h", "hn",
                 "a2", "b2", "ci2", "s2", "co2", "h2", "hn2"]

DRIVERS = [("inv_1", "driver_inv1.sp"), ("nor4_1", "driver_nor4.sp"), ("nand4_1", "driver_nand4.sp")]
DRIVER_COLUMNS = ["time", "ina", "a", "b", "ci", "s", "co", "h", "hn"]

# Run the strongest feedback pair that the sizing limits allow (W up to 0.70 um, L down to 0.13 um)
# and, for the chain only, the MP5 sizes of the sizing grid plus 0.40/0.13, because the sizes are not frozen yet.
# name, sizes that replace the drawn ones, cases
VARIANTS = [("drawn", None, "25"), ("strong_feedback", {"MP5": (0.70, 0.13), "MN6": (0.70, 0.13)}, "25")]
for width, gate in [(0.30, 0.13), (0.40, 0.13), (0.50, 0.13), (0.50, 0.25), (0.70, 0.13), (0.70, 0.25), (0.70, 0.35)]:
    VARIANTS.append(("mp5_%03dx%03d" % (round(width * 1000), round(gate * 1000)), {"MP5": (width, gate)}, "2"))


class BenchError(Exception):
    pass


def adder(a, b, ci):
    h = a ^ b
    return {"h": h, "hn": 1 - h, "s": h ^ ci, "co": ci if h else a}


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


def ramp(levels, vdd):
    """PWL text of an inverting driver's source for a list of cell-pin values, one per state."""
    points = [(0.0, vdd * (1 - levels[0]))]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * PERIOD + EDGE_START
            points.append((start, vdd * (1 - levels[k - 1])))
            points.append((start + EDGE, vdd * (1 - levels[k])))
    return "PWL(%s)" % " ".join("%.6g %.6g" % p for p in points)


def euler_sequence():
    """Fixed Eulerian circuit over the 56 ordered transitions of the 8 states of A, B, CI."""
    unused = {u: [v for v in range(8) if v != u] for u in range(8)}
    stack, order = [0], []
    while stack:
        u = stack[-1]
        if unused[u]:
            stack.append(unused[u].pop(0))
        else:
            order.append(stack.pop())
    order.reverse()
    assert len(order) == 57 and len(set(zip(order, order[1:]))) == 56
    return [((s >> 2) & 1, (s >> 1) & 1, s & 1) for s in order]


def read_wave(path, columns):
    data = [[] for _ in columns]
    with open(path) as f:
        f.readline()
        for line in f:
            values = line.split()
            if len(values) != len(columns):
                raise BenchError("%s: %d columns, expected %d" % (path, len(values), len(columns)))
            for column, value in zip(data, values):
                column.append(float(value))
    return dict(zip(columns, data))


def value_at(t, y, when):
    i = bisect.bisect_left(t, when)
    if i <= 0:
        return y[0]
    if i >= len(t):
        return y[-1]
    t0, t1 = t[i - 1], t[i]
    return y[i - 1] + (y[i] - y[i - 1]) * (when - t0) / (t1 - t0) if t1 > t0 else y[i]


def crossings(t, y, level, start, stop):
    found = []
    for i in range(max(1, bisect.bisect_left(t, start)), min(bisect.bisect_right(t, stop) + 1, len(t))):
        y0, y1 = y[i - 1] - level, y[i] - level
        if (y0 < 0 <= y1) or (y0 > 0 >= y1):
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-y0) / (y1 - y0) if y1 != y0 else t[i]
            if start <= tc <= stop:
                found.append(tc)
    return found


def is_right(v, bit, vdd):
    return v > 0.9 * vdd if bit else v < 0.1 * vdd


def simulate(rundir, deck, corner, cell_text, sources, columns, states):
    lib, vdd, temp = CORNERS[corner]
    os.makedirs(rundir, exist_ok=True)
    shutil.copy(os.path.join(HERE, deck), os.path.join(rundir, deck))
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(rundir, ".spiceinit"))
    with open(os.path.join(rundir, "corner.inc"), "w") as f:
        f.write("* corner %s\n.lib cornerMOSlv.lib %s\n.temp %g\n.param vdd=%g\n" % (corner, lib, temp, vdd))
    with open(os.path.join(rundir, "bagel_fa14_1.inc"), "w") as f:
        f.write(cell_text)
    with open(os.path.join(rundir, "stimulus.inc"), "w") as f:
        for node, text in sources.items():
            f.write("V%s %s 0 %s\n" % (node.upper(), node, text))

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    wave_path = os.path.join(rundir, "wave.dat")
    if os.path.exists(wave_path):
        os.remove(wave_path)
    start = time.time()
    with open(os.path.join(rundir, "ngspice.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", deck], cwd=rundir, env=env, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.time() - start
    if code != 0:
        raise BenchError("ngspice exit %d in %s" % (code, rundir))
    if not os.path.exists(wave_path):
        raise BenchError("no wave.dat in %s" % rundir)
    wave = read_wave(wave_path, columns)
    if not wave["time"] or wave["time"][-1] < len(states) * PERIOD * (1 - 1e-6):
        raise BenchError("run stopped short in %s" % rundir)
    return wave, vdd, wall


def run_chain(job):
    variant, name, deck, sink, fixed, corner, cell_text, outdir = job
    _, vdd, _ = CORNERS[corner]

    # Work out both cells in every state
    stages = []
    for a, b, ci in CHAIN_SEQUENCE:
        first = adder(a, b, ci)
        pins = dict(fixed)
        pins[sink] = first["s"]
        stages.append((first, pins, adder(pins["a"], pins["b"], pins["ci"])))

    # Simulate
    sources = {
        "ina": ramp([s[0] for s in CHAIN_SEQUENCE], vdd),
        "inb": ramp([s[1] for s in CHAIN_SEQUENCE], vdd),
        "inci": ramp([s[2] for s in CHAIN_SEQUENCE], vdd),
    }
    for pin in ("a", "b", "ci"):
        sources["in%s2" % pin] = "DC %g" % (vdd * (1 - fixed.get(pin, 0)))
    rundir = os.path.join(outdir, variant, "chain", name, corner)
    wave, vdd, wall = simulate(rundir, deck, corner, cell_text, sources, CHAIN_COLUMNS, CHAIN_SEQUENCE)
    t = wave["time"]

    # Sample the outputs at the end of every state
    settled = []
    for k, (first, pins, second) in enumerate(stages):
        end = (k + 1) * PERIOD
        settled.append({out: is_right(value_at(t, wave[out + "2"], end), second[out], vdd)
                        for out in ("s", "co")})

    # Measure the falling and the rising state
    rows = []
    for k in (1, 2):
        first, pins, second = stages[k]
        end = (k + 1) * PERIOD
        sink_level = value_at(t, wave[sink + "2"], end)
        hn_level = value_at(t, wave["hn2"], end)
        row = {"variant": variant, "run": name, "corner": corner, "edge": "A fall" if k == 1 else "A rise",
               "sink": sink.upper() + "'", "sink_v": round(sink_level, 3) + 0.0,
               "sink_ok": is_right(sink_level, pins[sink], vdd),
               "hn2_expected": second["hn"], "hn2_v": round(hn_level, 3) + 0.0,
               "hn2_ok": is_right(hn_level, second["hn"], vdd),
               "hn2_drift_mv": round(1e3 * abs(hn_level - value_at(t, wave["hn2"], end - PERIOD / 2)), 1),
               "errors": 0, "sim_s": round(wall, 1)}
        edge = crossings(t, wave["a"], vdd / 2, k * PERIOD, end)
        if not edge:
            raise BenchError("no A edge in state %d of %s" % (k, rundir))

        # Time S of the first cell
        row["s1_delay_ps"] = ""
        if all(is_right(value_at(t, wave["s"], (j + 1) * PERIOD), stages[j][0]["s"], vdd) for j in (k - 1, k)):
            cross = crossings(t, wave["s"], vdd / 2, k * PERIOD, end)
            if not cross:
                raise BenchError("no S crossing in state %d of %s" % (k, rundir))
            row["s1_delay_ps"] = round(1e12 * (cross[-1] - edge[0]), 1)

        # Time HN' from the A edge until it last enters its 10 % or 90 % band
        row["hn2_settle_ps"] = ""
        hn_before = value_at(t, wave["hn2"], k * PERIOD)
        if second["hn"] != stages[k - 1][2]["hn"] and is_right(hn_before, 1 - second["hn"], vdd):
            band = crossings(t, wave["hn2"], (0.9 if second["hn"] else 0.1) * vdd, k * PERIOD, end)
            if band and row["hn2_ok"]:
                row["hn2_settle_ps"] = round(1e12 * (band[-1] - edge[0]), 1)

        # Check and time S and CO of the second cell
        for out in ("s", "co"):
            level = value_at(t, wave[out + "2"], end)
            ok = is_right(level, second[out], vdd)
            row["errors"] += int(not ok)
            row[out + "2_v"] = round(level, 3) + 0.0
            row[out + "2_ok"] = ok
            row[out + "2_delay_ps"] = ""
            if second[out] != stages[k - 1][2][out] and ok and settled[k - 1][out]:
                cross = crossings(t, wave[out + "2"], vdd / 2, k * PERIOD, end)
                if not cross:
                    raise BenchError("no %s' crossing in state %d of %s" % (out.upper(), k, rundir))
                row[out + "2_delay_ps"] = round(1e12 * (cross[-1] - edge[0]), 1)

        # Check the first cell
        for out in ("s", "co"):
            level = value_at(t, wave[out], end)
            row["errors"] += int(not is_right(level, first[out], vdd))
        rows.append(row)
    return rows


def run_driver(job):
    variant, driver, deck, corner, cell_text, outdir = job
    _, vdd, _ = CORNERS[corner]

    # Simulate
    states = euler_sequence()
    sources = {node: ramp([s[i] for s in states], vdd) for i, node in enumerate(("ina", "inb", "inci"))}
    rundir = os.path.join(outdir, variant, "driver", driver, corner)
    wave, vdd, wall = simulate(rundir, deck, corner, cell_text, sources, DRIVER_COLUMNS, states)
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
    shown = ["s_to_a_ci0", "s_to_b_ci0", "s_to_ci"]
    lines += ["Chain with the drawn sizes (CI' = 0 where S drives A' or B'), delays in ps from A of the first cell", "",
              "| corner | S drives | A falls: pin (V) | HN' (V) | S (ps) | S' (ps) | CO' (ps) "
              "| A rises: S (ps) | S' (ps) | CO' (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for run in shown:
            fall, rise = by_key.get(("drawn", run, corner, "A fall")), by_key.get(("drawn", run, corner, "A rise"))
            if not fall or not rise:
                continue
            lines.append("| %s | %s | %.2f | %.2f | %s | %s | %s | %s | %s | %s |" % (
                corner, fall["sink"], fall["sink_v"], fall["hn2_v"], first_cell(fall),
                chain_cell(fall, "s"), chain_cell(fall, "co"), first_cell(rise),
                chain_cell(rise, "s"), chain_cell(rise, "co")))
    variants = [v[0] for v in VARIANTS if any(r["variant"] == v[0] for r in rows)]
    lines += ["", "Highest A' or B' level (V) after A falls, every chain run; ok means every sample right", "",
              "| sizes | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for variant in variants:
        cells = []
        for corner in CORNERS:
            mine = [r for r in rows if r["variant"] == variant and r["corner"] == corner]
            if not mine:
                cells.append("")
                continue
            level = max(r["sink_v"] for r in mine if r["edge"] == "A fall" and r["run"] != "s_to_ci")
            errors = sum(r["errors"] for r in mine)
            cells.append("ok" if errors == 0 else "%d errors, %.2f" % (errors, level))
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
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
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
            for name, deck, sink, fixed in CHAINS:
                for corner in CHAIN_CORNERS:
                    jobs.append((run_chain, (variant, name, deck, sink, fixed, corner, cell_text, outdir),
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
                    "%s: %s'=%.3f V HN'=%.3f V S' %s CO' %s ps errors=%d" % (
                        r["edge"], r["sink"][:-1], r["sink_v"], r["hn2_v"], r["s2_delay_ps"] or "-",
                        r["co2_delay_ps"] or "-", r["errors"]) for r in rows)) + " %.0f s" % rows[0]["sim_s"], flush=True)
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
