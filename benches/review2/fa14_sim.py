# bagel_fa14_1 ngspice helpers and two-cell chain

import bisect
import os
import shutil
import subprocess
import time

HERE = os.path.dirname(os.path.abspath(__file__))
KIT = "ihp-sg13g2"

PERIOD = 20e-9
EDGE = 50e-12
EDGE_START = 0.1e-9

# deck for each pin of the second cell that S can drive
CHAIN_DECKS = {"a": "chain_s_to_a.sp", "b": "chain_s_to_b.sp", "ci": "chain_s_to_ci.sp"}

# first cell: A = B = CI = 1, then A falls, then A rises
CHAIN_SEQUENCE = [(1, 1, 1), (0, 1, 1), (1, 1, 1)]
CHAIN_COLUMNS = ["time", "a", "b", "ci", "s", "co", "h", "hn",
                 "a2", "b2", "ci2", "s2", "co2", "h2", "hn2"]

# With the other pin at 1, S falling must pull HN' down against MP5'. With it at 0,
# S rising must pull H' up against MN6'. CI' is picked so that CO' switches as well.
# name, pin of the second cell on S, fixed values of its other pins
CHAINS = [
    ("s_to_a_b1_ci0", "a", {"b": 1, "ci": 0}),
    ("s_to_a_b0_ci1", "a", {"b": 0, "ci": 1}),
    ("s_to_b_a1_ci0", "b", {"a": 1, "ci": 0}),
    ("s_to_b_a0_ci1", "b", {"a": 0, "ci": 1}),
]


class BenchError(Exception):
    pass


def adder(a, b, ci):
    h = a ^ b
    return {"h": h, "hn": 1 - h, "s": h ^ ci, "co": ci if h else a}


def is_right(v, bit, vdd):
    return v > 0.9 * vdd if bit else v < 0.1 * vdd


def euler_states():
    # walk every ordered transition between the 8 states of A, B, CI once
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
    return order


def state_bits(s):
    return (s >> 2) & 1, (s >> 1) & 1, s & 1


def ramp(levels, vdd, period=PERIOD):
    # Drive the inverse of each cell-pin value, because a kit inverter sits
    # between every source and its pin.
    points = [(0.0, vdd * (1 - levels[0]))]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * period + EDGE_START
            points.append((start, vdd * (1 - levels[k - 1])))
            points.append((start + EDGE, vdd * (1 - levels[k])))
    return "PWL(%s)" % " ".join("%.6g %.6g" % p for p in points)


def read_wave(path, columns=None):
    with open(path) as f:
        header = f.readline().split()
        names = columns or [h.lower() for h in header]
        data = [[] for _ in names]
        for line in f:
            values = line.split()
            if not values:
                continue
            if len(values) != len(names):
                raise BenchError("%s: %d columns, expected %d" % (path, len(values), len(names)))
            for column, value in zip(data, values):
                column.append(float(value))
    return dict(zip(names, data))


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


def copy_spiceinit(rundir):
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(rundir, ".spiceinit"))


def run_ngspice(rundir, deck):
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.time()
    with open(os.path.join(rundir, "ngspice.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", deck], cwd=rundir, env=env, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.time() - start
    if code != 0:
        raise BenchError("ngspice exit %d in %s" % (code, rundir))
    return wall


def simulate(rundir, deck, corner, cell_text, sources, columns, tstop):
    """Run a deck of benches/review2 with its corner, cell and stimulus includes."""
    name, lib, vdd, temp = corner
    os.makedirs(rundir, exist_ok=True)
    shutil.copy(os.path.join(HERE, deck), os.path.join(rundir, deck))
    copy_spiceinit(rundir)
    with open(os.path.join(rundir, "corner.inc"), "w") as f:
        f.write("* corner %s\n.lib cornerMOSlv.lib %s\n.temp %g\n.param vdd=%g\n" % (name, lib, temp, vdd))
    with open(os.path.join(rundir, "bagel_fa14_1.inc"), "w") as f:
        f.write(cell_text)
    with open(os.path.join(rundir, "stimulus.inc"), "w") as f:
        for node, text in sources.items():
            f.write("V%s %s 0 %s\n" % (node.upper(), node, text))

    # run and read back
    wave_path = os.path.join(rundir, "wave.dat")
    if os.path.exists(wave_path):
        os.remove(wave_path)
    wall = run_ngspice(rundir, deck)
    if not os.path.exists(wave_path):
        raise BenchError("no wave.dat in %s" % rundir)
    wave = read_wave(wave_path, columns)
    if not wave["time"] or wave["time"][-1] < tstop * (1 - 1e-6):
        raise BenchError("run stopped short in %s" % rundir)
    return wave, wall


def run_chain(rundir, corner, cell_text, sink, fixed, keep_wave=True):
    """Two chained cells with S of the first on pin `sink` of the second, one row per A edge."""
    vdd = corner[2]

    # work out both cells in every state
    stages = []
    for a, b, ci in CHAIN_SEQUENCE:
        first = adder(a, b, ci)
        pins = dict(fixed)
        pins[sink] = first["s"]
        stages.append((first, pins, adder(pins["a"], pins["b"], pins["ci"])))

    # simulate
    sources = {
        "ina": ramp([s[0] for s in CHAIN_SEQUENCE], vdd),
        "inb": ramp([s[1] for s in CHAIN_SEQUENCE], vdd),
        "inci": ramp([s[2] for s in CHAIN_SEQUENCE], vdd),
    }
    for pin in ("a", "b", "ci"):
        sources["in%s2" % pin] = "DC %g" % (vdd * (1 - fixed.get(pin, 0)))
    wave, wall = simulate(rundir, CHAIN_DECKS[sink], corner, cell_text, sources, CHAIN_COLUMNS,
                          len(CHAIN_SEQUENCE) * PERIOD)
    if not keep_wave:
        os.remove(os.path.join(rundir, "wave.dat"))
    t = wave["time"]

    # sample the second cell's outputs at the end of every state
    settled = []
    for k, (first, pins, second) in enumerate(stages):
        end = (k + 1) * PERIOD
        settled.append({out: is_right(value_at(t, wave[out + "2"], end), second[out], vdd)
                        for out in ("s", "co")})

    # measure the falling and the rising state
    rows = []
    for k in (1, 2):
        first, pins, second = stages[k]
        end = (k + 1) * PERIOD
        sink_level = value_at(t, wave[sink + "2"], end)
        hn_level = value_at(t, wave["hn2"], end)
        row = {"edge": "A fall" if k == 1 else "A rise",
               "sink": sink.upper() + "'", "sink_v": round(sink_level, 3) + 0.0,
               "sink_ok": is_right(sink_level, pins[sink], vdd),
               "hn2_expected": second["hn"], "hn2_v": round(hn_level, 3) + 0.0,
               "hn2_ok": is_right(hn_level, second["hn"], vdd),
               "hn2_drift_mv": round(1e3 * abs(hn_level - value_at(t, wave["hn2"], end - PERIOD / 2)), 1),
               "pin_errors": sum(not is_right(value_at(t, wave[pin + "2"], end), pins[pin], vdd)
                               for pin in ("a", "b", "ci")),
               "errors": 0, "first_errors": 0, "sim_s": round(wall, 1)}
        edge = crossings(t, wave["a"], vdd / 2, k * PERIOD, end)
        if not edge:
            raise BenchError("no A edge in state %d of %s" % (k, rundir))

        # time S of the first cell
        row["s1_delay_ps"] = ""
        if all(is_right(value_at(t, wave["s"], (j + 1) * PERIOD), stages[j][0]["s"], vdd) for j in (k - 1, k)):
            cross = crossings(t, wave["s"], vdd / 2, k * PERIOD, end)
            if not cross:
                raise BenchError("no S crossing in state %d of %s" % (k, rundir))
            row["s1_delay_ps"] = round(1e12 * (cross[-1] - edge[0]), 1)

        # time HN' from the A edge until it last enters its 10 % or 90 % band
        row["hn2_settle_ps"] = ""
        hn_before = value_at(t, wave["hn2"], k * PERIOD)
        if second["hn"] != stages[k - 1][2]["hn"] and is_right(hn_before, 1 - second["hn"], vdd):
            band = crossings(t, wave["hn2"], (0.9 if second["hn"] else 0.1) * vdd, k * PERIOD, end)
            if band and row["hn2_ok"]:
                row["hn2_settle_ps"] = round(1e12 * (band[-1] - edge[0]), 1)

        # check and time S' and CO'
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

        # check the first cell
        for out in ("s", "co"):
            row["first_errors"] += int(not is_right(value_at(t, wave[out], end), first[out], vdd))
        rows.append(row)
    return rows


def chain_failures(row):
    return row["errors"] + row["first_errors"] + row["pin_errors"]
