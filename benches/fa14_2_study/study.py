#!/usr/bin/env python3
# bagel_fa14_2 output stage study

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE.parent))

from bagel import char  # noqa: E402

import adders  # noqa: E402

OPTIONS_FILE = HERE / "options.cir"
OPTIONS = ("fa14_2_a", "fa14_2_b", "fa14_2_c", "fa14_2_cs", "fa14_2_d", "fa14_2_e")
BASELINES = ("bagel_fa14_1", "bagel_fa28_1")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C")
JOBS = 3
GEO = ROOT / "build" / "core" / "bagel-geo"
DAVIS_STEP_PS = 200

# Pass nodes whose edges the output stage receives, and the pass outputs of bagel_fa14_1
PASS_NODES = {
    "fa14_2_a": ("x{tag}.sp", "x{tag}.cop"),
    "fa14_2_b": ("x{tag}.sn", "x{tag}.cop"),
    "fa14_2_c": ("x{tag}.sp", "x{tag}.cob"),
    "fa14_2_cs": ("x{tag}.sp", "x{tag}.cob"),
    "fa14_2_d": ("x{tag}.sn", "x{tag}.cob"),
    "fa14_2_e": ("x{tag}.sn", "x{tag}.cob"),
    "bagel_fa14_1": ("{tag}_s", "{tag}_co"),
    "bagel_fa28_1": (),
}

# Receiver candidates (wp, wn in um), and the kit inverter that sets the crowbar bound
RECEIVERS = {"rx40": (0.40, 0.30), "rx30": (0.30, 0.30)}
RECEIVER_SLEWS_NS = (0.0186, 0.3294, 2.5074, 5.0, 10.0)
RECEIVER_LOADS_FF = (3.0, 7.0, 15.0, 30.0)
KIT_MAX_TRANSITION_NS = 2.5074
RECEIVER_HOLD_NS = 40.0
CROWBAR_MARGIN_NS = 0.5

# Device rows of each option for the width trial, left to right: chains of diffusion and gate columns
# in turn, "p/n" where the two rows differ. The inv_2 devices exceed the widest row that the template
# allows (0.975/0.70 um), so they fold into three fingers of 0.75/0.495 um, or two of the widest.
ROW_SIZES = {"feedback": "wp=0.60 wn=0.30 lp=0.30 ln=0.20", "row": "wp=0.40 wn=0.30 l=0.13",
             "fa28": "wp=0.35 wn=0.30 l=0.13", "inv2": "wp=0.75 wn=0.495 l=0.13",
             "inv2wide": "wp=0.975 wn=0.70 l=0.13"}
FEEDBACK = ("feedback", "VDD/H H/HN HN/VSS")
MODULE_1 = ("row", "B A H/HN B A")
FA14_PASS = "H/HN CI {s} H/HN CI HN/H {co} H/HN A B H/HN A B"
INV2 = {"inv2": "{s} {sg} VDD/VSS {sg} {s} {sg} VDD/VSS {cg} {co} {cg} VDD/VSS {cg} {co}",
        "inv2wide": "VDD/VSS {sg} {s} {sg} VDD/VSS {cg} {co} {cg} VDD/VSS"}
ROWS = {
    "bagel_fa14_1": [FEEDBACK, ("row", FA14_PASS.format(s="S", co="CO"))],
    "bagel_fa28_1": [("fa28", "S SN VDD/VSS A Z2/W2 B Z3/W3 CI SN CON Z1/W1 CI VDD/VSS B Z1/W1 A VDD/VSS"),
                     ("fa28", "X1/Y1 A VDD/VSS B X1/Y1 CI CON B X2/Y2 A VDD/VSS CON CO")],
    "fa14_2_a": [FEEDBACK, ("row", FA14_PASS.format(s="SP", co="COP")), ("row", "SN SP VDD/VSS COP CON"),
                 ("{inv2}", "S SN CON CO")],
    "fa14_2_b": [FEEDBACK, ("row", "HN/H CI SN HN/H CI HN/H COP H/HN A B H/HN A B"), ("row", "VDD/VSS COP CON"),
                 ("{inv2}", "S SN CON CO")],
    "fa14_2_c": [FEEDBACK, MODULE_1, ("row", "H/HN CI SP H/HN CI"),
                 ("row", "SN SP VDD/VSS A AN H/HN COB HN/H CIN CI VDD/VSS"), ("{inv2}", "S SN COB CO")],
    "fa14_2_cs": [FEEDBACK, MODULE_1, ("row", "H/HN CI SP H/HN CI"),
                  ("row", "SP HN/H COB H/HN AN A VDD/VSS SP SN"), ("{inv2}", "S SN COB CO")],
    "fa14_2_d": [FEEDBACK, MODULE_1, ("row", "H/HN CIN SN H/HN CIN HN/H COB H/HN AN A VDD/VSS CI CIN"),
                 ("{inv2}", "S SN COB CO")],
    "fa14_2_e": [FEEDBACK, MODULE_1, ("row", "CI HN/H SN H/HN CIN HN/H COB H/HN AN A VDD/VSS CI CIN"),
                 ("{inv2}", "S SN COB CO")],
}
FOLDS = ("inv2", "inv2wide")


class StudyError(Exception):
    pass


# Netlists

def subcircuits(text):
    # Device lines of every subcircuit, by name
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise StudyError(f"line {number}: .subckt inside {current} or without a name")
            current = words[1]
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise StudyError(f"line {number}: .ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            found[current].append(words)
    if current is not None:
        raise StudyError(f"subcircuit {current} has no .ends")
    return found


def transistors(devices):
    # Every device line that names a kit MOS model, whatever its finger count
    return [words for words in devices if any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words)]


def device_counts(text):
    return {name: len(transistors(devices)) for name, devices in subcircuits(text).items()}


def schematic_of(cdl):
    # Turn a hand CDL into an ngspice subcircuit: the kit's MOS models are subcircuits there
    lines = []
    for line in cdl.splitlines():
        if line.startswith("*.PININFO"):
            continue
        if line[:1] in ("M", "m"):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def study_netlist():
    parts = [OPTIONS_FILE.read_text()]
    for cell in BASELINES:
        parts.append(schematic_of((ROOT / "cells" / cell / f"{cell}.cdl").read_text()))
    return "\n".join(parts)


def header(corner_name):
    corner = char.CORNERS[corner_name]
    return char.standalone_header(corner, []) + [".include study.cir"], corner.vdd


def with_header(deck, corner_name):
    lines = deck.splitlines()
    cards, vdd = header(corner_name)
    return "\n".join([lines[0], *cards, *lines[1:]]) + "\n", vdd


# Width trial

def chains_of(cell, fold="inv2"):
    # Column tokens of each chain, with the output stage folded as asked
    chains = []
    for size, text in ROWS[cell]:
        if size == "{inv2}":
            s, sg, cg, co = text.split()
            size, text = fold, INV2[fold].format(s=s, sg=sg, cg=cg, co=co)
        chains.append((size, text.split()))
    return chains


def row_devices(cell, fold="inv2"):
    # (kind, gate, source and drain) of every device that the rows draw
    devices = []
    for _, tokens in chains_of(cell, fold):
        for position in range(1, len(tokens), 2):
            left, gate, right = (tokens[position + step].split("/") for step in (-1, 0, 1))
            for kind, side in (("pmos", 0), ("nmos", -1)):
                devices.append((kind, gate[side], tuple(sorted((left[side], right[side])))))
    return sorted(devices)


def netlist_devices(devices, fingers):
    # The same from a netlist, an inv_2 device counted once a finger
    found = []
    for words in transistors(devices):
        kind = "pmos" if "sg13_lv_pmos" in words else "nmos"
        count = fingers if any(word.startswith("ng=") and word != "ng=1" for word in words) else 1
        found += [(kind, words[2], tuple(sorted((words[1], words[3]))))] * count
    return sorted(found)


def trial_stick(cell, fold="inv2"):
    # Device rows, rails and straps only. Every other net takes a name of its own in each column, so
    # nothing joins and the width is the least that this column order can take.
    lines = [f"cell trial_{cell}"]
    rails, straps = [], []
    number = 0
    for index, (size, tokens) in enumerate(chains_of(cell, fold)):
        if index:
            lines.append("break")
        if len(tokens) % 2 == 0:
            raise StudyError(f"{cell}: a chain must start and end with a diffusion column")
        for position, token in enumerate(tokens):
            column = f"c{number}"
            number += 1
            parts = token.split("/")
            if len(parts) > 2 or not all(parts):
                raise StudyError(f"{cell}: garbled column {token!r}")
            top, bottom = parts[0], parts[-1]
            named = [net if net in ("VDD", "VSS") else f"{net}_{column}" for net in (top, bottom)]
            if position % 2:
                lines.append(f"gate {column} p={named[0]} n={named[1]} {ROW_SIZES[size]}")
                continue
            lines.append(f"diff {column} p={named[0]} n={named[1]}")
            if top == "VDD":
                rails.append(f"{column}.p")
            if bottom == "VSS":
                rails.append(f"{column}.n")
            if len(parts) == 1 and top not in ("VDD", "VSS"):
                straps.append(column)
    lines += [f"rail {rail}" for rail in rails] + [f"strap {strap}" for strap in straps]
    return "\n".join(lines) + "\n"


def trial_sites(text):
    match = re.search(r"([0-9.]+) um wide, ([0-9]+) sites", text)
    if not match:
        raise StudyError(f"bagel-geo printed no width: {text.strip()[-200:]!r}")
    return int(match.group(2))


def run_trial(folder, cell, fold):
    folder.mkdir(parents=True, exist_ok=True)
    stick = folder / f"{cell}_{fold}.stick"
    stick.write_text(trial_stick(cell, fold))
    command = [str(GEO), "cell", str(stick), "--out", str(stick.with_suffix(".gds"))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"bagel-geo failed on {stick}: {(result.stdout + result.stderr).strip()[-300:]}")
    return trial_sites(result.stdout)


# Survey sequence

def pass_vectors(cell):
    # Vector and short name of each pass node
    tag = adders.tag_of(cell)
    return [(f"v({node.format(tag=tag)})", re.split(r"[._]", node)[-1]) for node in PASS_NODES[cell]]


def davis_deck(cells):
    # The adders deck, with the pass nodes of each cell saved beside its outputs
    deck = adders.davis_deck(list(cells), DAVIS_STEP_PS)
    lines = []
    for line in deck.splitlines():
        if line.startswith(("save ", "wrdata ")):
            saved = set(line.split())
            line += "".join(f" {vector}" for cell in cells for vector, _ in pass_vectors(cell) if vector not in saved)
        lines.append(line)
    return "\n".join(lines) + "\n"


def worst_step(columns, tag, sequence, vdd):
    # Least prefix of the sequence whose worst delay is the whole run's, found by bisection
    whole = adders.judge(columns, tag, sequence, vdd)["delay_max_ps"]
    low, high = 2, len(sequence)
    while low < high:
        middle = (low + high) // 2
        if adders.judge(columns, tag, sequence[:middle], vdd)["delay_max_ps"] >= whole:
            high = middle
        else:
            low = middle + 1
    return low - 1


def transition_ns(times, values, vdd, start, end):
    # 20-80% time of the last full swing inside the window, either sense, or None
    worst = None
    for rising in (True, False):
        low = char.crossing(times, values, char.SLEW_LOW_PCT / 100 * vdd, start, end, rising)
        high = char.crossing(times, values, char.SLEW_HIGH_PCT / 100 * vdd, start, end, rising)
        if low is None or high is None:
            continue
        first, last = (low, high) if rising else (high, low)
        if last < first:
            continue
        span = (last - first) * 1e9
        worst = span if worst is None else max(worst, span)
    return worst


def slowest_edge(columns, node, sequence, vdd):
    # Longest 20-80% transition of a node over the states of the sequence, with its state step
    values = columns.get(node)
    if values is None:
        raise StudyError(f"the run saved no {node}")
    times = columns["time"]
    worst, where = 0.0, None
    for step in range(1, len(sequence)):
        start = (step * adders.STATE_NS) * 1e-9
        end = ((step + 1) * adders.STATE_NS) * 1e-9
        span = transition_ns(times, values, vdd, start, end)
        if span is not None and span > worst:
            worst, where = span, step
    return worst, where


def davis_figures(folder, cells, vdd):
    sequence = adders.survey_sequence()
    columns = adders.read_columns(Path(folder) / "davis.dat")
    results = {}
    for cell in cells:
        try:
            figures = adders.davis_figures(folder, cell, vdd)
        except adders.BenchError as error:
            raise StudyError(str(error)) from None
        step = worst_step(columns, adders.tag_of(cell), sequence, vdd)
        figures["worst_transition"] = f"{sequence[step - 1]}->{sequence[step]}"
        for vector, node in pass_vectors(cell):
            span, where = slowest_edge(columns, vector, sequence, vdd)
            figures[f"{node}_slew_ns"] = span
            figures[f"{node}_slew_transition"] = f"{sequence[where - 1]}->{sequence[where]}" if where else ""
        results[cell] = figures
    return results


# Input capacitance of each pin over the survey sequence

def pins_deck(cells):
    # Ideal ramps straight on each cell's own pins, so that each source's charge is its pin's
    sequence = adders.survey_sequence()
    stop = len(sequence) * adders.STATE_NS
    # The bench's sources carry each pin inverted for its driver inverter, so give them the complement
    true_levels = [state ^ 7 for state in sequence]
    lines = [f"Pin charge of {', '.join(cells)} over the survey sequence", *adders.DECK_OPTIONS,
             "VDD vdd 0 {vdd}"]
    vectors = []
    for cell in cells:
        tag = adders.tag_of(cell)
        for name, bit in (("a", 2), ("b", 1), ("ci", 0)):
            pwl = adders.source_pwl(true_levels, bit)
            lines.append(f"V{name}_{tag} {tag}_{name} 0 {pwl[0]}")
            lines += pwl[1:]
            vectors.append(f"i(v{name}_{tag})")
        lines.append(f"X{tag} {tag}_a {tag}_b {tag}_ci {tag}_co {tag}_s vdd 0 {cell}")
        lines += adders.load_lines(tag, "vdd")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), f"tran {DAVIS_STEP_PS}p {stop:g}n 0 {DAVIS_STEP_PS}p",
              "wrdata pins.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_capacitance(columns, tag, sequence, vdd):
    # Largest charge over swing of each pin among the states in which it toggles, with that transition
    times = columns["time"]
    found = {}
    for name, bit in (("A", 2), ("B", 1), ("CI", 0)):
        column = f"i(v{name.lower()}_{tag})"
        if column not in columns:
            raise StudyError(f"the pin run saved no {column}")
        worst, where = 0.0, None
        for step in range(1, len(sequence)):
            if (sequence[step] >> bit) & 1 == (sequence[step - 1] >> bit) & 1:
                continue
            start, end = step * adders.STATE_NS * 1e-9, (step + 1) * adders.STATE_NS * 1e-9
            value = abs(char.integral(times, columns[column], start, end)) / vdd * 1e15
            if value > worst:
                worst, where = value, f"{sequence[step - 1]}->{sequence[step]}"
        if where is None:
            raise StudyError(f"{name} never toggles in the sequence")
        found[name] = {"input_ff": worst, "transition": where}
    return found


# Power over the random pattern

def power_results(text, cell, vdd):
    try:
        charges, window = adders.power_figures(text, cell)
    except adders.BenchError as error:
        raise StudyError(str(error)) from None
    tag = adders.tag_of(cell)
    power = {key: adders.power_uw(value, vdd, window) for key, value in charges.items()}
    reference = power["q_ref_cell"] + power["q_ref_in"]
    return {"power_uw": power[f"q_{tag}_cell"], "input_power_uw": power[f"q_{tag}_in"],
            "buffer_power_uw": power[f"q_{tag}_out"], "reference_power_uw": reference,
            "power_ratio": (power[f"q_{tag}_cell"] + power[f"q_{tag}_in"]) / reference}


# Receiver: one inverter behind an ideal ramp into each load

def receiver_deck(corner_name, slew_ns):
    ramp = char.ramp_ns(slew_ns)
    rise = char.EDGE_START_NS
    fall = rise + ramp + RECEIVER_HOLD_NS
    stop = fall + ramp + RECEIVER_HOLD_NS
    lines = [f"Receiver inverters behind a {slew_ns:g} ns ramp at {corner_name}",
             *adders.DECK_OPTIONS,
             ".subckt rx A Y VDD VSS wp=0.4 wn=0.3",
             "XMP Y A VDD VDD sg13_lv_pmos w={wp*1e-6} l=0.13u ng=1 m=1",
             "XMN Y A VSS VSS sg13_lv_nmos w={wn*1e-6} l=0.13u ng=1 m=1",
             ".ends"]
    vectors = []
    names = list(RECEIVERS) + ["inv1"]
    for name in names:
        for load in RECEIVER_LOADS_FF:
            tag = f"{name}_{load:g}"
            lines += [f"VIN_{tag} in_{tag} 0 pwl(0 0 {rise:g}n 0 {rise + ramp:g}n {{vdd}} {fall:g}n {{vdd}} "
                      f"{fall + ramp:g}n 0)",
                      f"VDD_{tag} vdd_{tag} 0 {{vdd}}",
                      f"CL_{tag} out_{tag} 0 {load:g}f"]
            if name == "inv1":
                lines.append(f"X_{tag} out_{tag} in_{tag} vdd_{tag} 0 sg13g2_inv_1")
            else:
                wp, wn = RECEIVERS[name]
                lines.append(f"X_{tag} in_{tag} out_{tag} vdd_{tag} 0 rx wp={wp} wn={wn}")
            vectors += [f"v(out_{tag})", f"i(vin_{tag})", f"i(vdd_{tag})"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), f"tran 10p {stop:g}n 0 50p",
              "wrdata receiver.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", {"rise": rise, "fall": fall, "ramp": ramp, "stop": stop}


def edge_figures(columns, tag, vdd, window, rising_input):
    # Output slew and delay, input charge over the swing, and the supply's crowbar charge and peak
    times = columns["time"]
    start = (window["rise"] if rising_input else window["fall"]) * 1e-9
    end = start + (window["ramp"] + RECEIVER_HOLD_NS) * 1e-9
    output = columns[f"v(out_{tag})"]
    rising = not rising_input
    marks = {}
    for pct in (char.SLEW_LOW_PCT, char.DELAY_PCT, char.SLEW_HIGH_PCT):
        moment = char.crossing(times, output, pct / 100 * vdd, start, end, rising)
        if moment is None:
            raise StudyError(f"out_{tag} never crosses {pct}% after the {'rising' if rising_input else 'falling'} input")
        marks[pct] = moment
    input_50 = start + window["ramp"] * 1e-9 / 2
    charge = -char.integral(times, columns[f"i(vin_{tag})"], start, end)
    supply = [-value for value in columns[f"i(vdd_{tag})"]]
    figures = {"slew_ns": abs(marks[char.SLEW_HIGH_PCT] - marks[char.SLEW_LOW_PCT]) * 1e9,
               "delay_ns": (marks[char.DELAY_PCT] - input_50) * 1e9,
               "input_ff": abs(charge) / vdd * 1e15}
    if rising_input:
        # The output falls, so whatever the supply gives while the input ramps flows straight to ground.
        # Count only current drawn from the supply, because the gate-drain coupling returns some.
        ramp_end = start + (window["ramp"] + CROWBAR_MARGIN_NS) * 1e-9
        drawn = [max(0.0, value) for value in supply]
        inside = [value for time, value in zip(times, drawn) if start <= time <= ramp_end]
        figures["crowbar_fc"] = char.integral(times, drawn, start, ramp_end) * 1e15
        figures["crowbar_peak_ua"] = max(inside) * 1e6 if inside else 0.0
    return figures


def receiver_figures(columns, vdd, window):
    results = {}
    for name in list(RECEIVERS) + ["inv1"]:
        for load in RECEIVER_LOADS_FF:
            tag = f"{name}_{load:g}"
            for column in (f"v(out_{tag})", f"i(vin_{tag})", f"i(vdd_{tag})"):
                if column not in columns:
                    raise StudyError(f"the receiver run saved no {column}")
            up = edge_figures(columns, tag, vdd, window, True)
            down = edge_figures(columns, tag, vdd, window, False)
            results[tag] = {"slew_ns": max(up["slew_ns"], down["slew_ns"]),
                            "delay_ns": max(up["delay_ns"], down["delay_ns"]),
                            "input_ff": max(up["input_ff"], down["input_ff"]),
                            "crowbar_fc": up["crowbar_fc"], "crowbar_peak_ua": up["crowbar_peak_ua"]}
    return results


def largest_load(results, name, limit_ns=KIT_MAX_TRANSITION_NS):
    # Largest load whose output slew stays within the limit, or None when even the least does not
    passing = [load for load in RECEIVER_LOADS_FF if results[f"{name}_{load:g}"]["slew_ns"] <= limit_ns]
    if not passing or passing[0] != RECEIVER_LOADS_FF[0]:
        return None
    largest = passing[0]
    for load in RECEIVER_LOADS_FF:
        if load not in passing:
            break
        largest = load
    return largest


# Truth table at DC

def truth_deck(cells, corner_name="typ_1p20V_25C"):
    lines = [f"DC truth table of {', '.join(cells)}", "VDD vdd 0 {vdd}",
             "VA a 0 0", "VB b 0 0", "VCI ci 0 0"]
    for cell in cells:
        tag = adders.tag_of(cell)
        lines.append(f"X{tag} a b ci co_{tag} s_{tag} vdd 0 {cell}")
    lines += [".control", "set num_threads=1"]
    vdd = char.CORNERS[corner_name].vdd
    for state in range(8):
        lines += [f"alter va {((state >> 2) & 1) * vdd}", f"alter vb {((state >> 1) & 1) * vdd}",
                  f"alter vci {(state & 1) * vdd}", "op", f"echo state {state}"]
        lines += [f"print v(s_{adders.tag_of(cell)}) v(co_{adders.tag_of(cell)})" for cell in cells]
    lines += [".endc", ".end"]
    return with_header("\n".join(lines), corner_name)


def truth_levels(text, cells):
    # Output levels at each state, from the printed operating points
    levels, state = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "state":
            try:
                state = int(words[1])
            except ValueError:
                raise StudyError(f"garbled state line {line.strip()!r}") from None
            levels[state] = {}
        match = re.match(r"^v\((s|co)_(\w+)\)\s*=\s*(\S+)$", line.strip())
        if match and state is not None:
            try:
                levels[state][(match.group(2), match.group(1))] = float(match.group(3))
            except ValueError:
                raise StudyError(f"garbled level {line.strip()!r}") from None
    for state in range(8):
        for cell in cells:
            for output in ("s", "co"):
                if (adders.tag_of(cell), output) not in levels.get(state, {}):
                    raise StudyError(f"no {output} of {cell} at state {state}")
    return levels


def truth_errors(levels, cells, vdd):
    errors = []
    for state, found in sorted(levels.items()):
        wanted = adders.adder(state)
        for cell in cells:
            for output in ("S", "CO"):
                level = found[(adders.tag_of(cell), output.lower())]
                if (level > vdd / 2) != bool(wanted[output]) or min(level, vdd - level) > 0.1 * vdd:
                    errors.append((cell, state, output, level))
    return errors


# Runs

def run(folder, deck, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.cir").write_text(netlist)
    print(f"study: running {folder}", flush=True)
    try:
        return char.run_deck(folder, deck)
    except char.CharError as error:
        raise StudyError(str(error)) from None


def run_davis(build, corners, jobs):
    cells = OPTIONS + BASELINES
    netlist = study_netlist()

    def one(corner_name):
        deck, vdd = with_header(davis_deck(cells), corner_name)
        folder = build / corner_name / "davis"
        run(folder, deck, netlist)
        return corner_name, davis_figures(folder, cells, vdd)

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, corners))


def run_pins(build, corners, jobs):
    cells = OPTIONS + BASELINES
    netlist = study_netlist()
    sequence = adders.survey_sequence()

    def one(corner_name):
        deck, vdd = with_header(pins_deck(cells), corner_name)
        folder = build / corner_name / "pins"
        run(folder, deck, netlist)
        columns = adders.read_columns(folder / "pins.dat")
        return corner_name, {cell: pin_capacitance(columns, adders.tag_of(cell), sequence, vdd) for cell in cells}

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, corners))


def run_power(build, jobs):
    cells = OPTIONS + BASELINES
    netlist = study_netlist()
    corner_name = "typ_1p20V_25C"

    def one(cell):
        deck, vdd = with_header(adders.power_deck(cell, adders.POWER_STEP_PS), corner_name)
        text = run(build / corner_name / f"power_{cell}", deck, netlist)
        return cell, power_results(text, cell, vdd)

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, cells))


def run_receiver(build, corners, jobs):
    cases = [(corner, slew) for corner in corners for slew in RECEIVER_SLEWS_NS]

    def one(case):
        corner_name, slew = case
        deck, window = receiver_deck(corner_name, slew)
        deck, vdd = with_header(deck, corner_name)
        folder = build / corner_name / f"receiver_{slew:g}"
        run(folder, deck, "")
        columns = adders.read_columns(folder / "receiver.dat")
        return f"{corner_name} {slew:g}", receiver_figures(columns, vdd, window)

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, cases))


def count_table(build):
    found = subcircuits(study_netlist())
    rows = {}
    for cell in OPTIONS + BASELINES:
        devices = found[cell]
        row = {"transistors": len(transistors(devices))}
        for fold in FOLDS if cell in OPTIONS else FOLDS[:1]:
            drawn, wanted = row_devices(cell, fold), netlist_devices(devices, 3 if fold == "inv2" else 2)
            if drawn != wanted:
                extra = sorted(set(drawn) - set(wanted)) or sorted(set(wanted) - set(drawn))
                raise StudyError(f"the width trial of {cell} does not hold its devices ({extra[:3]})")
            row[f"{fold}_columns"] = len(drawn) // 2
            row[f"{fold}_sites"] = run_trial(build / "width", cell, fold)
            print(f"study: {cell} with {fold} rows takes at least {row[f'{fold}_sites']} sites", flush=True)
        rows[cell] = row
    return rows


def print_tables(results):
    if "count" in results:
        print("| cell | transistors | gate columns | rows alone (sites) | with two wide fingers (sites) |")
        print("|---|---|---|---|---|")
        for cell, row in results["count"].items():
            print(f"| {cell} | {row['transistors']} | {row['inv2_columns']} | {row['inv2_sites']} | "
                  f"{row.get('inv2wide_sites', '')} |")
    for corner_name, figures in results.get("davis", {}).items():
        print(f"\ndavis at {corner_name}")
        print("| cell | errors | swing loss (%) | worst delay (ps) | at | delay ratio | slowest pass node edge (ns) |")
        print("|---|---|---|---|---|---|---|")
        for cell, row in figures.items():
            nodes = ", ".join(f"{node} {row[f'{node}_slew_ns']:.3f} at {row[f'{node}_slew_transition']}"
                              for _, node in pass_vectors(cell))
            print(f"| {cell} | {row['errors']} | {row['swing_loss_pct']:.2f} | {row['delay_max_ps']:.1f} | "
                  f"{row['worst_transition']} | {row['delay_ratio']:.3f} | {nodes} |")
    for corner_name, figures in results.get("pins", {}).items():
        print(f"\npin capacitance at {corner_name}")
        print("| cell | A (fF) | B (fF) | CI (fF) |")
        print("|---|---|---|---|")
        for cell, row in figures.items():
            print(f"| {cell} | " + " | ".join(f"{row[pin]['input_ff']:.2f} at {row[pin]['transition']}"
                                               for pin in ("A", "B", "CI")) + " |")
    if "power" in results:
        print("\npower at typ_1p20V_25C")
        print("| cell | power (uW) | input inverters (uW) | output loads (uW) | reference (uW) | power ratio |")
        print("|---|---|---|---|---|---|")
        for cell, row in results["power"].items():
            print(f"| {cell} | {row['power_uw']:.3f} | {row['input_power_uw']:.3f} | {row['buffer_power_uw']:.3f} | "
                  f"{row['reference_power_uw']:.3f} | {row['power_ratio']:.3f} |")
    if "receiver" in results:
        print_receiver_summary(results["receiver"])
    for case, figures in results.get("receiver", {}).items():
        print(f"\nreceiver at {case} ns")
        print("| inverter and load | input (fF) | output slew (ns) | delay (ns) | crowbar (fC) | crowbar peak (uA) |")
        print("|---|---|---|---|---|---|")
        for tag, row in figures.items():
            print(f"| {tag} fF | {row['input_ff']:.3f} | {row['slew_ns']:.3f} | {row['delay_ns']:.3f} | "
                  f"{row['crowbar_fc']:.2f} | {row['crowbar_peak_ua']:.2f} |")


def print_receiver_summary(results):
    # Worst figures of each receiver a corner, with the kit inverter at its max_transition as the bound
    print("\nreceivers: least and largest input, largest load within the kit's max_transition, worst crowbar")
    print("| corner | inverter | input (fF) | 5 ns: load (fF) | 10 ns: load (fF) | crowbar at 5 and 10 ns (fC) | "
          "crowbar peak (uA) | sg13g2_inv_1 at 2.5074 ns (fC, uA) |")
    print("|---|---|---|---|---|---|---|---|")
    corners = sorted({case.split()[0] for case in results}, key=CORNERS.index)
    for corner_name in corners:
        kit = results[f"{corner_name} {KIT_MAX_TRANSITION_NS:g}"]
        bound = [max(kit[f"inv1_{load:g}"][key] for load in RECEIVER_LOADS_FF)
                 for key in ("crowbar_fc", "crowbar_peak_ua")]
        for name in RECEIVERS:
            inputs = [results[f"{corner_name} {slew:g}"][f"{name}_{load:g}"]["input_ff"]
                      for slew in RECEIVER_SLEWS_NS for load in RECEIVER_LOADS_FF]
            slow = [results[f"{corner_name} {slew:g}"] for slew in (5.0, 10.0)]
            crowbar = [max(figures[f"{name}_{load:g}"]["crowbar_fc"] for load in RECEIVER_LOADS_FF) for figures in slow]
            peak = max(figures[f"{name}_{load:g}"]["crowbar_peak_ua"] for figures in slow for load in RECEIVER_LOADS_FF)
            loads = [largest_load(figures, name) for figures in slow]
            print(f"| {corner_name} | {name} | {min(inputs):.2f} to {max(inputs):.2f} | {loads[0]} | {loads[1]} | "
                  f"{crowbar[0]:.2f}, {crowbar[1]:.2f} | {peak:.2f} | {bound[0]:.2f}, {bound[1]:.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the output stage options of bagel_fa14_2.")
    parser.add_argument("parts", nargs="+", choices=["count", "davis", "pins", "power", "receiver", "truth"])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "fa14_2_study")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [name for name in corners if name not in char.CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    build = args.build.resolve()

    results = {}
    try:
        if "count" in args.parts:
            results["count"] = count_table(build)
        if "truth" in args.parts:
            deck, vdd = truth_deck(OPTIONS + BASELINES)
            text = run(build / "truth", deck, study_netlist())
            errors = truth_errors(truth_levels(text, OPTIONS + BASELINES), OPTIONS + BASELINES, vdd)
            for cell, state, output, level in errors:
                print(f"study: {cell} state {state}: {output} at {level:.3f} V")
            print(f"study: truth table {'failed' if errors else 'passed'} for {len(OPTIONS + BASELINES)} cells")
            if errors:
                return 1
        if "davis" in args.parts:
            results["davis"] = run_davis(build, corners, args.jobs)
        if "pins" in args.parts:
            results["pins"] = run_pins(build, corners, args.jobs)
        if "power" in args.parts:
            results["power"] = run_power(build, args.jobs)
        if "receiver" in args.parts:
            results["receiver"] = run_receiver(build, corners, args.jobs)
    except (StudyError, adders.BenchError, char.CharError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1

    print_tables(results)
    build.mkdir(parents=True, exist_ok=True)
    for part, values in results.items():
        (build / f"{part}.json").write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
    print(f"study: wrote {', '.join(f'{part}.json' for part in results)} in {build}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
