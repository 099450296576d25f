# Cell characterisation with ngspice

import json
import math
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from bagel import boolexpr

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

# Kit thresholds, as the kit's Liberty files give them
DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80

# Output must end this close to its rail in every window
SETTLED_PCT = 5

# Input edges start here, after the DC state
EDGE_START_NS = 0.1

# KLU, Gear and a 1 nA abstol: with the defaults, ngspice stops on timestep failures at some edges.
# trtol 0.15 and reltol 1e-4: with the defaults, a 50% crossing on a slow plateau of CO lands 4 ps late.
# chgtol 1e-15 C: the default 1e-14 C exceeds the charge on a cell's nodes, so the truncation control let the
# step grow to its bound on a slow ramp and placed the crossings up to 7% early.
SPICE_OPTIONS = "klu abstol=1e-9 method=gear trtol=0.15 reltol=1e-4 chgtol=1e-15"


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    slews_ns: tuple
    settle_ns: float
    settle_ns_per_pf: float

    def window_ns(self, ramp, load_pf):
        return EDGE_START_NS + ramp + self.settle_ns + self.settle_ns_per_pf * load_pf


# Five of the kit's seven slew index values
LIBRARY_SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)

# The sum output of bagel_fa14_1 has a slew of about 5 ns at the cold corner, so its index reaches 10 ns
CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "tt", 1.2, 25, LIBRARY_SLEWS_NS, 3.0, 80),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "ss", 1.08, 125, LIBRARY_SLEWS_NS, 5.0, 150),
    "slow_1p08V_m40C": Corner("slow_1p08V_m40C", "ss", 1.08, -40, (0.0186, 0.1740, 0.6408, 2.5074, 10.0), 18.0, 500),
    "fast_1p32V_m40C": Corner("fast_1p32V_m40C", "ff", 1.32, -40, LIBRARY_SLEWS_NS, 3.0, 80),
}


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: dict
    netlist: str
    lef: str
    loads_pf: tuple
    pass_outputs: tuple = ()
    slews_ns: tuple = None
    limits: str = None

    def slews_at(self, corner):
        return self.slews_ns or corner.slews_ns

    def functions(self):
        return {pin: boolexpr.truth_table(text, self.inputs) for pin, text in self.outputs.items()}


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    return Path(root, KIT, *parts)


# Loads of the BAGEL cells' tables
BAGEL_LOADS_PF = (0.001, 0.003, 0.007, 0.015, 0.03)

# Kit cells take the kit's own 7 by 7 index, so that their tables can be compared with the kit's between points
KIT_INDEX_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

CELLS = {
    "bagel_fa14_1": Cell(
        "bagel_fa14_1", ("A", "B", "CI", "CO", "S", "VDD", "VSS"), ("A", "B", "CI"),
        {"S": "(A^B^CI)", "CO": "((A&B)|(A&CI)|(B&CI))"},
        "build/extracted/bagel_fa14_1.spice", "build/views/lef/bagel_fa14_1.lef", BAGEL_LOADS_PF,
        pass_outputs=("S", "CO"), limits="cells/bagel_fa14_1/chain_limits.tsv"),
    "bagel_fa28_1": Cell(
        "bagel_fa28_1", ("A", "B", "CI", "CO", "S", "VDD", "VSS"), ("A", "B", "CI"),
        {"S": "(A^B^CI)", "CO": "((A&B)|(A&CI)|(B&CI))"},
        "build/extracted/bagel_fa28_1.spice", "build/views/lef/bagel_fa28_1.lef", BAGEL_LOADS_PF),
    "bagel_xor2tf_1": Cell(
        "bagel_xor2tf_1", ("A", "B", "X", "VDD", "VSS"), ("A", "B"), {"X": "(A^B)"},
        "build/extracted/bagel_xor2tf_1.spice", "build/views/lef/bagel_xor2tf_1.lef", BAGEL_LOADS_PF,
        pass_outputs=("X",)),
    "bagel_xnor2tf_1": Cell(
        "bagel_xnor2tf_1", ("A", "B", "X", "VDD", "VSS"), ("A", "B"), {"X": "!(A^B)"},
        "build/extracted/bagel_xnor2tf_1.spice", "build/views/lef/bagel_xnor2tf_1.lef", BAGEL_LOADS_PF,
        pass_outputs=("X",)),
    "bagel_mux2pg_1": Cell(
        "bagel_mux2pg_1", ("A0", "A1", "S", "X", "VDD", "VSS"), ("A0", "A1", "S"), {"X": "((!S&A0)|(S&A1))"},
        "build/extracted/bagel_mux2pg_1.spice", "build/views/lef/bagel_mux2pg_1.lef", BAGEL_LOADS_PF,
        pass_outputs=("X",)),
    "sg13g2_inv_1": Cell(
        "sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), ("A",), {"Y": "!A"},
        "kit:spice", "kit:lef", KIT_LOADS_PF, slews_ns=KIT_INDEX_SLEWS_NS),
    "sg13g2_xor2_1": Cell(
        "sg13g2_xor2_1", ("X", "A", "B", "VDD", "VSS"), ("A", "B"), {"X": "(A^B)"},
        "kit:spice", "kit:lef", KIT_LOADS_PF, slews_ns=KIT_INDEX_SLEWS_NS),
    "sg13g2_mux2_1": Cell(
        "sg13g2_mux2_1", ("X", "A0", "A1", "S", "VDD", "VSS"), ("A0", "A1", "S"), {"X": "(!S&A0)|(S&A1)"},
        "kit:spice", "kit:lef", KIT_LOADS_PF, slews_ns=KIT_INDEX_SLEWS_NS),
}


def netlist_path(cell):
    if cell.netlist == "kit:spice":
        return kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    return ROOT / cell.netlist


def max_capacitance(cell, corner):
    # Pass outputs take the limit that the chain search measured; a corner that it did not run takes the least
    if not cell.limits:
        return {output: cell.loads_pf[-1] for output in cell.outputs}
    path = ROOT / cell.limits
    if not path.is_file():
        raise CharError(f"{cell.name}: no chain limits at {path} (run scripts/chain_search.py)")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line.startswith("corner\t"):
            continue
        fields = line.split("\t")
        try:
            name, pin, value = fields[0], fields[1], float(fields[2])
        except (IndexError, ValueError):
            raise CharError(f"{path}:{number}: garbled line {line!r}") from None
        if len(fields) != 3 or not math.isfinite(value) or value <= 0:
            raise CharError(f"{path}:{number}: garbled line {line!r}")
        if name not in CORNERS:
            raise CharError(f"{path}:{number}: unknown corner {name!r} (known: {', '.join(CORNERS)})")
        limits = found.setdefault(name, {})
        if pin in limits:
            raise CharError(f"{path}:{number}: second limit for {pin} at {name}")
        limits[pin] = value
    if not found:
        raise CharError(f"{path}: no limits")
    chosen = found.get(corner.name)
    if chosen is None:
        chosen = {}
        for output in cell.outputs:
            values = [limits[output] for limits in found.values() if output in limits]
            if values:
                chosen[output] = min(values)
    missing = [output for output in cell.outputs if output not in chosen]
    if missing:
        raise CharError(f"{path}: no limit for {', '.join(missing)} at {corner.name}")
    return chosen


def lef_path(cell):
    if cell.lef == "kit:lef":
        return kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
    return ROOT / cell.lef


# Sensitising side states

def side_states(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    states = []
    for number in range(2 ** len(others)):
        bits = [(number >> (len(others) - 1 - k)) & 1 for k in range(len(others))]
        states.append(dict(zip(others, bits)))
    return states


def outputs_at(cell, values):
    tables = cell.functions()
    bits = tuple(values[name] for name in cell.inputs)
    return {pin: table[bits] for pin, table in tables.items()}


def arcs_of(cell, pin):
    # (side state, output, sense) for every output that follows the pin in that state
    found = []
    for state in side_states(cell, pin):
        low = outputs_at(cell, {**state, pin: 0})
        high = outputs_at(cell, {**state, pin: 1})
        for output in cell.outputs:
            if low[output] != high[output]:
                found.append((state, output, "positive_unate" if high[output] else "negative_unate"))
    return found


def when_of(state):
    return "&".join(name if bit else "!" + name for name, bit in state.items())


# Deck for one job

@dataclass
class Job:
    cell: Cell
    corner: Corner
    pin: str
    slew_index: int
    load_index: int
    step_ps: float
    folder: Path = None
    options: str = SPICE_OPTIONS

    @property
    def slew_ns(self):
        return self.cell.slews_at(self.corner)[self.slew_index]

    @property
    def load_pf(self):
        return self.cell.loads_pf[self.load_index]

    @property
    def name(self):
        return f"{self.pin}_s{self.slew_index}_l{self.load_index}"


def ramp_ns(slew_ns):
    # Straight ramp whose 20-80% time is the index slew
    return slew_ns / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)


def runs_of(job):
    # One transient per output, sensitising state and edge, each from its own DC state.
    # The measured output carries the job's load and every other output the least load.
    runs = []
    found = arcs_of(job.cell, job.pin)
    for output in job.cell.outputs:
        for state, out, _ in found:
            if out == output:
                runs += [{"output": output, "state": state, "edge": edge} for edge in ("rise", "fall")]
    if job.load_index == 0:
        switching = {tuple(sorted(state.items())) for state, _, _ in found}
        for state in side_states(job.cell, job.pin):
            if tuple(sorted(state.items())) not in switching:
                runs += [{"output": None, "state": state, "edge": edge} for edge in ("rise", "fall")]
    ramp = ramp_ns(job.slew_ns)
    for run in runs:
        run["ramp"] = ramp
        run["input_50"] = EDGE_START_NS + ramp / 2
        run["end"] = job.corner.window_ns(ramp, job.load_pf if run["output"] else job.cell.loads_pf[0])
    return runs


def pwl_text(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def source_points(run, name, pin, vdd):
    if name != pin:
        level = run["state"][name] * vdd
        return [(0, level), (1000, level)]
    before = 0 if run["edge"] == "rise" else vdd
    start = EDGE_START_NS * 1e-9
    return [(0, before), (start, before), (start + run["ramp"] * 1e-9, vdd - before), (1000, vdd - before)]


def model_lines(corner):
    library = kit_path("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    return [f".lib {library} mos_{corner.process}"]


def standalone_header(corner, cells):
    # Models, the cells' netlists and the kit's cells, as the sign-off gives them to a bench
    lines = model_lines(corner) + [f".param vdd={corner.vdd}", f".temp {corner.temp}"]
    lines += [f".include {netlist_path(cell)}" for cell in cells]
    lines.append(f".include {kit_path('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}")
    return lines


def cell_line(cell, nodes):
    return "X1 " + " ".join(nodes[port] for port in cell.ports) + " " + cell.name


def node_names(cell):
    nodes = {name: name.lower() for name in cell.inputs + tuple(cell.outputs)}
    nodes.update({"VDD": "vdd", "VSS": "vss"})
    return nodes


def deck_text(job, runs):
    cell, corner, vdd = job.cell, job.corner, job.corner.vdd
    nodes = node_names(cell)
    least = cell.loads_pf[0]
    lines = [f"{cell.name} {job.pin} slew {job.slew_ns} ns load {job.load_pf} pF at {corner.name}"]
    lines += model_lines(corner)
    lines += [f".include {netlist_path(cell)}", f".temp {corner.temp}",
              f".option {job.options}",
              f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for name in cell.inputs:
        lines.append(f"V{name.lower()} {nodes[name]} 0 pwl(0 0 1000 0)")
    lines.append(cell_line(cell, nodes))
    for output in cell.outputs:
        lines.append(f"CL{output.lower()} {nodes[output]} 0 {least}p")
    vectors = [f"v({nodes[name]})" for name in cell.inputs + tuple(cell.outputs)]
    vectors += ["i(vdd)"] + [f"i(v{name.lower()})" for name in cell.inputs]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors)]
    for number, run in enumerate(runs):
        for name in cell.inputs:
            lines.append(f"alter @v{name.lower()}[pwl] = {pwl_text(source_points(run, name, job.pin, vdd))}")
        for output in cell.outputs:
            load = job.load_pf if output == run["output"] else least
            lines.append(f"alter cl{output.lower()} = {load * 1e-12:.6g}")
        lines += [f"tran {job.step_ps:g}p {run['end']:.6g}n 0 {job.step_ps:g}p",
                  f"wrdata run{number}.dat " + " ".join(vectors), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner):
    nodes = node_names(cell)
    lines = [f"{cell.name} leakage at {corner.name}"]
    lines += model_lines(corner)
    lines += [f".include {netlist_path(cell)}", f".temp {corner.temp}",
              f"VDD vdd 0 {corner.vdd}", "VSS vss 0 0"]
    for name in cell.inputs:
        lines.append(f"V{name.lower()} {nodes[name]} 0 0")
    lines.append(cell_line(cell, nodes))
    lines += [".control", "set num_threads=1"]
    currents = "i(vdd) " + " ".join(f"i(v{name.lower()})" for name in cell.inputs)
    for number in range(2 ** len(cell.inputs)):
        for k, name in enumerate(cell.inputs):
            bit = (number >> (len(cell.inputs) - 1 - k)) & 1
            lines.append(f"alter v{name.lower()} {bit * corner.vdd}")
        lines += ["op", f"echo state {number}", f"print {currents}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run ngspice

def spiceinit():
    return kit_path("libs.tech", "ngspice", ".spiceinit")


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "job.sp"
    deck.write_text(text)
    (folder / "job.out").unlink(missing_ok=True)
    try:
        shutil.copy(spiceinit(), folder / ".spiceinit")
    except OSError as error:
        raise CharError(f"{deck}: cannot copy the kit's .spiceinit ({error})") from None
    environment = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    try:
        with open(folder / "job.out", "w") as log:
            result = subprocess.run(["ngspice", "-b", "job.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise CharError(f"{deck}: cannot run ngspice ({error})") from None
    output = (folder / "job.out").read_text(errors="replace")
    if result.returncode != 0:
        raise CharError(f"{deck}: ngspice exited {result.returncode}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "singular matrix" in lowered:
            raise CharError(f"{deck}: ngspice reported: {line.strip()}")
    return output


def read_wrdata(path, deck):
    if not path.is_file():
        raise CharError(f"{deck}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CharError(f"{deck}: {path.name} is empty")
    header = lines[0].split()
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise CharError(f"{deck}: {path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise CharError(f"{deck}: {path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise CharError(f"{deck}: {path.name} line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


def parse_leakage(output, cell, corner, deck):
    states = {}
    current = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "state":
            current = int(words[1])
            states[current] = {}
        elif current is not None and len(words) == 3 and words[1] == "=" and words[0].startswith("i("):
            try:
                value = float(words[2])
            except ValueError:
                raise CharError(f"{deck}: garbled current line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise CharError(f"{deck}: current that is not finite in {line.strip()!r}")
            states[current][words[0]] = value
    expected = {"i(vdd)"} | {f"i(v{name.lower()})" for name in cell.inputs}
    if sorted(states) != list(range(2 ** len(cell.inputs))) or any(set(v) != expected for v in states.values()):
        raise CharError(f"{deck}: leakage output lacks states or currents")
    power = {}
    for number, currents in states.items():
        watts = -corner.vdd * currents["i(vdd)"]
        for k, name in enumerate(cell.inputs):
            bit = (number >> (len(cell.inputs) - 1 - k)) & 1
            watts += -bit * corner.vdd * currents[f"i(v{name.lower()})"]
        power[number] = watts * 1e12
    return power


# Measurements from waveforms

def crossing(times, values, level, start, end, rising):
    # Last crossing of level in the given sense inside [start, end]
    found = None
    for k in range(1, len(times)):
        if times[k] < start:
            continue
        if times[k - 1] > end:
            break
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            found = times[k - 1] + (level - before) * (times[k] - times[k - 1]) / (after - before)
    return found


def integral(times, values, start, end):
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], end)
        if right <= left:
            continue
        span = times[k] - times[k - 1]
        value_left = values[k - 1] + (values[k] - values[k - 1]) * (left - times[k - 1]) / span
        value_right = values[k - 1] + (values[k] - values[k - 1]) * (right - times[k - 1]) / span
        total += (value_left + value_right) / 2 * (right - left)
    return total


def measure_output(times, wave, run, vdd, rising, deck, label):
    start, end = 0.0, run["end"] * 1e-9
    settle = SETTLED_PCT / 100 * vdd
    initial, final = wave[0], wave[-1]
    target, origin = (vdd, 0.0) if rising else (0.0, vdd)
    if abs(initial - origin) > settle:
        raise CharError(f"{deck}: {label} starts at {initial:.3f} V, not at its rail")
    if abs(final - target) > settle:
        raise CharError(f"{deck}: {label} ends at {final:.3f} V, not within {SETTLED_PCT}% of its rail")
    marks = {}
    for pct in (DELAY_PCT, SLEW_LOW_PCT, SLEW_HIGH_PCT):
        moment = crossing(times, wave, pct / 100 * vdd, start, end, rising)
        if moment is None:
            raise CharError(f"{deck}: {label} never crosses {pct}%")
        marks[pct] = moment
    delay = marks[DELAY_PCT] - run["input_50"] * 1e-9
    slew = abs(marks[SLEW_HIGH_PCT] - marks[SLEW_LOW_PCT])
    return delay * 1e9, slew * 1e9


def measure_run(job, run, columns, deck):
    cell, vdd = job.cell, job.corner.vdd
    nodes = node_names(cell)

    def column(name):
        if name not in columns:
            raise CharError(f"{deck}: waveform has no column {name}")
        return columns[name]

    times = column("time")
    end = run["end"] * 1e-9
    if abs(times[-1] - end) > 1e-12 * max(1.0, end * 1e9):
        raise CharError(f"{deck}: waveform ends at {times[-1]:.4g} s, not at {end:.4g} s")
    state, edge = run["state"], run["edge"]
    before = {**state, job.pin: 0 if edge == "rise" else 1}
    after = {**state, job.pin: 1 - before[job.pin]}
    out_before, out_after = outputs_at(cell, before), outputs_at(cell, after)
    switched = {output: out_after[output] == 1 for output in cell.outputs
                if out_before[output] != out_after[output]}
    record = {"output": run["output"], "state": state, "edge": edge, "rising": switched,
              "duration_ns": run["end"]}
    if run["output"] is not None:
        output = run["output"]
        label = f"{output} ({job.pin} {edge}, {when_of(state) or 'no side input'})"
        delay, slew = measure_output(times, column(f"v({nodes[output]})"), run, vdd, switched[output], deck, label)
        record.update({"delay_ns": delay, "slew_ns": slew})
    supply_charge = -integral(times, column("i(vdd)"), 0.0, end)
    record["supply_charge_pc"] = supply_charge * 1e12
    record["supply_energy_pj"] = supply_charge * vdd * 1e12
    record["pin_charge_pc"] = -integral(times, column(f"i(v{job.pin.lower()})"), 0.0, end) * 1e12
    record["input_energy_pj"] = {
        name: -integral(times, [v * i for v, i in zip(column(f"v({nodes[name]})"), column(f"i(v{name.lower()})"))],
                        0.0, end) * 1e12
        for name in cell.inputs}
    return record


def run_job(job):
    runs = runs_of(job)
    deck = job.folder / "job.sp"
    for stale in job.folder.glob("run*.dat") if job.folder.is_dir() else []:
        stale.unlink()
    run_deck(job.folder, deck_text(job, runs))
    records = [measure_run(job, run, read_wrdata(job.folder / f"run{number}.dat", deck), deck)
               for number, run in enumerate(runs)]
    result = {"pin": job.pin, "slew_index": job.slew_index, "load_index": job.load_index,
              "slew_ns": job.slew_ns, "load_pf": job.load_pf, "records": records}
    (job.folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def run_leakage(cell, corner, folder):
    deck = folder / "job.sp"
    output = run_deck(folder, leakage_deck(cell, corner))
    return parse_leakage(output, cell, corner, deck)


# Whole cell at one corner

def characterise(cells, corner, step_ps, slots, build=None, progress=print):
    build = Path(build or ROOT / "build" / "char")
    plans = {}
    for cell in cells:
        if not netlist_path(cell).is_file():
            raise CharError(f"{cell.name}: no netlist {netlist_path(cell)} (run signoff extract first)")
        jobs = []
        for pin in cell.inputs:
            for slew_index in range(len(cell.slews_at(corner))):
                for load_index in range(len(cell.loads_pf)):
                    job = Job(cell, corner, pin, slew_index, load_index, step_ps)
                    job.folder = build / corner.name / cell.name / job.name
                    jobs.append(job)
        plans[cell.name] = jobs
    results = {name: {"jobs": [], "leakage": None} for name in plans}
    remaining = {name: len(jobs) + 1 for name, jobs in plans.items()}
    started = time.monotonic()

    def guarded(function, *arguments):
        with slots:
            return function(*arguments)

    with ThreadPoolExecutor(max_workers=slots.width) as pool:
        futures = {}
        for cell in cells:
            folder = build / corner.name / cell.name / "leakage"
            futures[pool.submit(guarded, run_leakage, cell, corner, folder)] = (cell.name, "leakage")
            for job in plans[cell.name]:
                futures[pool.submit(guarded, run_job, job)] = (cell.name, "job")
        failure = None
        for future in as_completed(futures):
            name, kind = futures[future]
            try:
                value = future.result()
            except Exception as error:
                failure = failure or error
                for other in futures:
                    other.cancel()
                continue
            if kind == "leakage":
                results[name]["leakage"] = value
            else:
                results[name]["jobs"].append(value)
            remaining[name] -= 1
            if remaining[name] == 0:
                progress(f"char: {name} at {corner.name} done, {len(plans[name])} jobs, "
                         f"{time.monotonic() - started:.0f} s")
        if failure:
            raise failure if isinstance(failure, CharError) else CharError(str(failure))
    return results


# Tables from job results

def least_squares_slope(xs, ys):
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise CharError("load sweep needs at least two loads")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def state_key(state):
    return tuple(sorted(state.items()))


def assemble(cell, corner, raw, capacitance_load_pf):
    vdd = corner.vdd
    leakage = {int(number): value for number, value in raw["leakage"].items()}
    slews, loads = cell.slews_at(corner), cell.loads_pf
    least = loads[0]
    by_point = {(job["pin"], job["slew_index"], job["load_index"]): job["records"] for job in raw["jobs"]}
    expected = {(pin, i, j) for pin in cell.inputs for i in range(len(slews)) for j in range(len(loads))}
    if set(by_point) != expected:
        raise CharError(f"{cell.name} at {corner.name}: {len(expected - set(by_point))} jobs have no result")
    if abs(least - capacitance_load_pf) > 1e-12:
        raise CharError(f"{cell.name}: capacitance load {capacitance_load_pf} pF is not the least load {least} pF")

    def leak_pj(values, duration_ns):
        number = 0
        for name in cell.inputs:
            number = number * 2 + values[name]
        return leakage[number] * 1e-12 * duration_ns * 1e-9 * 1e12

    # Share of a load's charge that the supplies delivered: extra supply charge per unit load
    sweeps = {}
    for (pin, i, j), records in by_point.items():
        for record in records:
            if record["output"] is not None:
                key = (pin, i, record["output"], state_key(record["state"]), record["edge"])
                sweeps.setdefault(key, []).append((loads[j], record["supply_charge_pc"]))
    shares = {}
    for key, points in sweeps.items():
        if len(points) != len(loads):
            raise CharError(f"{cell.name}: load sweep of {key} has {len(points)} points")
        share = least_squares_slope([p[0] for p in points], [p[1] for p in points]) / vdd
        shares[key] = min(max(share, 0.0), 1.0)

    arcs, energies, passive = {}, {}, {}
    capacitance = {pin: {"rise": {}, "fall": {}} for pin in cell.inputs}
    for (pin, i, j), records in by_point.items():
        for record in records:
            state, edge, output = record["state"], record["edge"], record["output"]
            before = {**state, pin: 0 if edge == "rise" else 1}
            after = {**state, pin: 1 - before[pin]}
            internal = record["supply_energy_pj"] - (leak_pj(before, record["duration_ns"])
                                                     + leak_pj(after, record["duration_ns"])) / 2
            for switched, rising in record["rising"].items():
                if rising:
                    load = loads[j] if switched == output else least
                    share = shares[(pin, i, switched, state_key(state), edge)]
                    internal -= share * load * vdd * vdd
            if i == 0 and j == 0:
                capacitance[pin][edge][state_key(state)] = abs(record["pin_charge_pc"]) / vdd
            if output is None:
                passive.setdefault((pin, state_key(state), edge), {})[i] = internal
                continue
            direction = "rise" if record["rising"][output] else "fall"
            key = (output, pin, state_key(state), direction)
            arcs.setdefault(key, {})[(i, j)] = (record["delay_ns"], record["slew_ns"], edge)
            energies.setdefault(key, {})[(i, j)] = internal / len(record["rising"])
    for pin, edges in capacitance.items():
        if not edges["rise"] or not edges["fall"]:
            raise CharError(f"{cell.name}: no run at {least} pF for the capacitance of {pin}")
        capacitance[pin] = {edge: list(values.values()) for edge, values in edges.items()}
    return {"arcs": arcs, "energies": energies, "passive": passive, "capacitance": capacitance,
            "leakage": {str(number): value for number, value in leakage.items()}, "shares": shares}


def save_results(cell, corner, raw, build):
    path = Path(build) / corner.name / cell.name / "results.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    raw = {"jobs": raw["jobs"], "leakage": {str(k): v for k, v in raw["leakage"].items()}}
    path.write_text(json.dumps(raw))
    return path
