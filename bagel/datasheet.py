# Cell datasheet

import argparse
import json
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from bagel import char
from bagel.libparse import LibertyError, read_liberty, read_table

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C")
TYPICAL = "typ_1p20V_25C"
COLD = "slow_1p08V_m40C"

DEFAULT_LEF_DIRS = (ROOT / "views" / "lef", ROOT / "build" / "views" / "lef")

SITE_UM = 0.48
ROW_UM = 3.78
SIGNOFF_RUN = "signoff run signoff/bagel.toml"
LOG_NAMES = ("post.log", "command.log")

# Take the excerpt at 18.6 ps, because the cold corner's slew index has no 96.6 ps point
DEFAULT_SLEW_PS = 18.6
DEFAULT_LOAD_FF = 7.0

DAVIS_FIGURES = ("errors", "swing_loss_pct", "delay_max_ps", "reference_delay_max_ps", "delay_ratio")
SWING_FIGURES = ("errors", "swing_loss_pct", "delay_max_ps")
POWER_FIGURES = ("power_uw", "buffer_power_uw", "input_power_uw", "reference_power_uw", "power_ratio")
DRIVER_FIGURES = ("required_drive", "chain_stages", "weak_gate_errors", "chain_liberty_optimism_pct")
BENCH_RUNS = {"davis": (CORNERS, DAVIS_FIGURES), "power": ((TYPICAL,), POWER_FIGURES),
              "driver": (CORNERS, DRIVER_FIGURES), "swing": (CORNERS, SWING_FIGURES)}
WHOLE_FIGURES = {"errors", "required_drive", "chain_stages", "weak_gate_errors"}

# The driver bench prints this when no inverter up to sg13g2_inv_8 holds the outputs
NO_DRIVER = 99


# Pins of a full adder, and the cells that synthesis maps one to
FULL_ADDER = {
    "inputs": {"A": "addend", "B": "addend", "CI": "carry in"},
    "outputs": {"S": "sum", "CO": "carry out"},
    "reference": ("sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_a21o_1", "sg13g2_and2_1"),
    "reference_name": "kit reference adder",
    "reference_note": ("The kit reference adder is sg13g2_xor2_1, sg13g2_xor2_1, sg13g2_a21o_1 and sg13g2_and2_1, "
                       "the cells that synthesis maps a full adder to."),
}


# Datasheet facts by cell
@dataclass(frozen=True)
class Sheet:
    description: str
    inputs: dict
    outputs: dict
    pass_inputs: tuple
    reference: tuple
    reference_name: str
    reference_note: str
    benches: tuple
    restoring: bool = False


CELLS = {
    "bagel_fa14_1": Sheet(
        description=(
            "bagel_fa14_1 is a 14-transistor full adder with S = A ^ B ^ CI and CO = maj(A, B, CI). "
            "Four pass transistors form the inner node H = A ^ B and its inverse HN from A and B, and S and CO "
            "are driven from H, HN, CI and A through pass devices, so neither output is restored inside the cell. "
            "The feedback pair MP5 and MN6 pulls HN and H back to full rail levels."),
        pass_inputs=("A", "B", "CI"),
        **FULL_ADDER,
        benches=("davis", "power", "driver")),
    "bagel_fa28_1": Sheet(
        description=(
            "bagel_fa28_1 is the 28-transistor mirror adder, the in-house reference for bagel_fa14_1, with "
            "S = A ^ B ^ CI and CO = maj(A, B, CI). A static carry network forms CON = !CO from A, B and CI, a "
            "static sum network forms SN = !S from A, B, CI and CON, and two inverters drive S and CO, so both "
            "outputs are restored inside the cell. The inner nodes of both networks and the two sides of CON "
            "and SN are joined in Metal2 over the rows."),
        pass_inputs=(),
        **FULL_ADDER,
        benches=("davis", "power"),
        restoring=True),
    "bagel_xor2tf_1": Sheet(
        description=(
            "bagel_xor2tf_1 is a 6-transistor XOR gate with X = A ^ B. An inverter makes AN from A, and X is "
            "formed by a transmission-function XOR, the structure that forms S in bagel_fa14_1. A transmission "
            "gate passes B to X while A = 0, and B switches A (while B = 0) or AN (while B = 1) onto X, so X is "
            "driven through pass devices only and is not restored inside the cell."),
        inputs={"A": "operand", "B": "operand"},
        outputs={"X": "exclusive or"},
        pass_inputs=("A", "B"),
        reference=("sg13g2_xor2_1",),
        reference_name="sg13g2_xor2_1",
        reference_note="The nearest kit cell is sg13g2_xor2_1.",
        benches=("swing",)),
    "bagel_mux2pg_1": Sheet(
        description=(
            "bagel_mux2pg_1 is a 6-transistor 2:1 multiplexer with X = S ? A1 : A0. An inverter makes SN from S, "
            "and two transmission gates pass A0 to X while S = 0 and A1 while S = 1, so X is driven through "
            "pass devices only and is not restored inside the cell."),
        inputs={"A0": "data, selected by S = 0", "A1": "data, selected by S = 1", "S": "select"},
        outputs={"X": "selected data"},
        pass_inputs=("A0", "A1"),
        reference=("sg13g2_mux2_1",),
        reference_name="sg13g2_mux2_1",
        reference_note="The nearest kit cell is sg13g2_mux2_1.",
        benches=("swing",)),
}


class DatasheetError(Exception):
    pass


@dataclass
class Figure:
    value: float
    where: str


# Number formats

def ps(value):
    return f"{value:.1f}"


def femtofarads(value):
    return f"{value:.2f}"


def significant(value, digits=3):
    if value == 0:
        return "0"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, places)
    places = digits - 1 - math.floor(math.log10(abs(rounded)))
    return f"{rounded:.{max(places, 0)}f}"


def ratio(value):
    return f"{value:.2f}"


def whole(value):
    return str(int(value))


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Liberty

def liberty_cell(path, cell):
    try:
        library = read_liberty(path)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    if library.get("time_unit") != "1ns":
        raise DatasheetError(f"{path}: time_unit is {library.get('time_unit')!r}, expected 1ns")
    unit = library.get("capacitive_load_unit")
    if unit != ["1", "pf"]:
        raise DatasheetError(f"{path}: capacitive_load_unit is {unit!r}, expected (1, pf)")
    group = library.subgroup("cell", cell)
    if group is None:
        raise DatasheetError(f"{path}: no cell {cell}")
    return group


def number_of(group, name):
    text = group.get(name)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{group.where}: {group.type} {group.name} has no number for {name}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{group.where}: {name} of {group.type} {group.name} is {text}")
    return value


def point_index(index, value, name, where):
    for position, entry in enumerate(index):
        if abs(entry - value) <= 1e-9 + 1e-6 * abs(value):
            return position
    points = ", ".join(f"{entry:g}" for entry in index)
    raise DatasheetError(f"{where}: {name} {value:g} is not a table point ({points})")


def unconditional_delays(cell_group, sheet, slew_ns, load_pf):
    """Return cell_rise and cell_fall in ps of every arc without a when condition, and each output's last table load."""
    delays, last_loads = {}, {}
    for output in sheet.outputs:
        pin = cell_group.subgroup("pin", output)
        if pin is None:
            raise DatasheetError(f"{cell_group.where}: no pin {output}")
        for related in sheet.inputs:
            arcs = [timing for timing in pin.subgroups("timing")
                    if timing.get("related_pin") == related and timing.get("when") is None]
            if len(arcs) != 1:
                raise DatasheetError(f"{pin.where}: {len(arcs)} unconditional arcs from {related} to {output}")
            for kind in ("cell_rise", "cell_fall"):
                group = arcs[0].subgroup(kind)
                if group is None:
                    raise DatasheetError(f"{arcs[0].where}: arc from {related} to {output} has no {kind}")
                try:
                    table = read_table(group)
                except LibertyError as error:
                    raise DatasheetError(str(error)) from None
                row = point_index(table.index_1, slew_ns, "input slew (ns)", table.where)
                column = point_index(table.index_2, load_pf, "load (pF)", table.where)
                delays[(output, related, kind)] = table.values[row][column] * 1000
                last_loads.setdefault(output, set()).add(table.index_2[-1] * 1000)
    return delays, last_loads


def read_corner(path, cell, sheet, slew_ns, load_pf):
    group = liberty_cell(path, cell)
    flags = {name: group.get(name) for name in ("dont_touch", "dont_use")}
    if sheet.restoring and any(value is not None for value in flags.values()):
        raise DatasheetError(f"{group.where}: {cell} restores its outputs, so it must not carry dont_touch or "
                             f"dont_use, found {flags}")
    if not sheet.restoring and any(value != "true" for value in flags.values()):
        raise DatasheetError(f"{group.where}: {cell} must carry dont_touch and dont_use, found {flags}")
    pins = {}
    for pin in group.subgroups("pin"):
        direction = pin.get("direction")
        entry = {"direction": direction}
        if direction == "input":
            entry["capacitance_ff"] = number_of(pin, "capacitance") * 1000
        elif direction == "output":
            entry["function"] = pin.get("function")
            entry["max_load_ff"] = number_of(pin, "max_capacitance") * 1000
        pins[pin.name] = entry
    expected = list(sheet.inputs) + list(sheet.outputs)
    if set(pins) != set(expected):
        raise DatasheetError(f"{group.where}: pins {', '.join(sorted(pins))}, expected {', '.join(expected)}")
    delays, last_loads = unconditional_delays(group, sheet, slew_ns, load_pf)
    return {"pins": pins, "delays": delays, "last_loads_ff": last_loads, "where": group.where}


# LEF

def read_macro(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such LEF file")
    text = path.read_text(errors="replace")
    block = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not block:
        raise DatasheetError(f"{path}: no MACRO {cell}")
    body = block.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise DatasheetError(f"{path}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise DatasheetError(f"{path}: SIZE of {cell} is garbled: {size.group(0).strip()}") from None
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)", pin.group(2))
        use = re.search(r"USE\s+(\w+)", pin.group(2))
        pins[pin.group(1)] = {"direction": direction.group(1).lower() if direction else None,
                              "use": use.group(1).lower() if use else "signal"}
    return {"width_um": width, "height_um": height, "pins": pins}


def sites_of(width_um, where):
    sites = width_um / SITE_UM
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{where}: width {width_um} um is not a whole number of {SITE_UM} um sites")
    return round(sites)


def sites_narrower(narrow, wide, lef_dir):
    # Sites by which one cell is narrower than another, from their LEF sizes
    sizes = {}
    for cell in (narrow, wide):
        path = Path(lef_dir) / f"{cell}.lef"
        sizes[cell] = sites_of(read_macro(path, cell)["width_um"], path)
    return sizes[wide] - sizes[narrow]


def kit_lef_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the kit's LEF can't be found (or pass --kit-lef)")
    return Path(root, KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


def reference_sites(kit_lef, names):
    return sum(sites_of(read_macro(kit_lef, name)["width_um"], f"{kit_lef}: {name}") for name in names)


def cell_lef_path(cell, lef_dir):
    # Take the build's LEF while views/lef lacks the cell, because make writes the same file to both
    if lef_dir is not None:
        return Path(lef_dir) / f"{cell}.lef"
    found = [Path(folder) / f"{cell}.lef" for folder in DEFAULT_LEF_DIRS if (Path(folder) / f"{cell}.lef").is_file()]
    return found[0] if found else Path(DEFAULT_LEF_DIRS[0]) / f"{cell}.lef"


# Characterisation results

def capacitance_growth(results, vdd, slew_index=0):
    """Return {(input, output): {load_pf: capacitance_ff}} from the runs in which that output carries the load."""
    charges = {}
    jobs = results.get("jobs") if isinstance(results, dict) else None
    if not isinstance(jobs, list) or not jobs:
        raise DatasheetError("results have no jobs")
    for job in jobs:
        try:
            if job["slew_index"] != slew_index:
                continue
            pin, load = job["pin"], float(job["load_pf"])
            records = job["records"]
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"garbled job in results: {str(job)[:120]}") from None
        for record in records:
            try:
                output, edge, charge = record["output"], record["edge"], float(record["pin_charge_pc"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"garbled record of job {pin} at {load} pF: {str(record)[:120]}") from None
            if output is None:
                continue
            if edge not in ("rise", "fall") or not math.isfinite(charge):
                raise DatasheetError(f"garbled record of job {pin} at {load} pF: edge {edge!r}, charge {charge}")
            charges.setdefault((pin, output), {}).setdefault(load, {"rise": [], "fall": []})[edge].append(charge)
    if not charges:
        raise DatasheetError(f"results have no output runs at slew index {slew_index}")

    # Average the rise and fall capacitance, as Liberty's capacitance is taken
    growth = {}
    for key, by_load in charges.items():
        growth[key] = {}
        for load, edges in sorted(by_load.items()):
            if not edges["rise"] or not edges["fall"]:
                raise DatasheetError(f"results lack a {'rise' if not edges['rise'] else 'fall'} run of {key[0]} "
                                     f"with {key[1]} at {load} pF")
            rise = sum(abs(charge) for charge in edges["rise"]) / len(edges["rise"]) / vdd
            fall = sum(abs(charge) for charge in edges["fall"]) / len(edges["fall"]) / vdd
            growth[key][load] = (rise + fall) / 2 * 1000
    loads = {tuple(by_load) for by_load in growth.values()}
    if len(loads) != 1:
        raise DatasheetError("results do not hold the same loads for every input and output")
    return growth


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no characterisation results (run bagel lib --views lib --corner {TYPICAL})")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable results: {error}") from None


# Bench figures

def read_figures(folder, names):
    """Return {name: Figure} for each of names, from the post.log or command.log of one run folder."""
    folder = Path(folder)
    logs = [folder / name for name in LOG_NAMES if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no {' or '.join(LOG_NAMES)} (run {SIGNOFF_RUN})")
    figures = {}
    for log in logs:
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            word = re.match(r"\s*(\w+)", line)
            if not word or word.group(1) not in names:
                continue
            name, where = word.group(1), f"{log}:{number}"
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            try:
                value = float(match.group(2)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or (name in WHOLE_FIGURES and value != int(value)):
                raise DatasheetError(f"{where}: garbled figure line: {line.strip()!r}")
            if name in figures and figures[name].value != value:
                earlier = figures[name]
                raise DatasheetError(f"{where}: {name} = {value:g}, but {earlier.where} gave {earlier.value:g}")
            figures[name] = Figure(value, where)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{folder}: no figure {', '.join(missing)} in {', '.join(log.name for log in logs)}")
    return figures


def bench_figures(spec, bench, corners, names):
    """Return {corner: {name: Figure}} of one bench, from its run folders spec/BENCH/CORNER."""
    figures = {}
    for corner in corners:
        folder = Path(spec) / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"bench {bench} has no run at {corner}: {folder} is missing (run {SIGNOFF_RUN})")
        figures[corner] = read_figures(folder, names)
    return figures


# Page

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def pin_section(data):
    sheet = data["sheet"]
    typical = data["liberty"][TYPICAL]["pins"]
    lib = data["lib_paths"][TYPICAL]
    rows = []
    for name, role in sheet.inputs.items():
        rows.append([name, "input", role, femtofarads(typical[name]["capacitance_ff"])])
    for name, role in sheet.outputs.items():
        # Escape the pipes of the function, which would split the table cell
        function = typical[name]["function"].replace("|", "\\|")
        rows.append([name, "output", f"{role}, `{function}`", ""])
    for name, pin in data["lef"]["pins"].items():
        if pin["use"] in ("power", "ground"):
            rows.append([name, pin["direction"], pin["use"], ""])
    max_load = min(typical[name]["max_load_ff"] for name in sheet.outputs)

    growth = data["growth"]
    loads = sorted(next(iter(growth.values())))
    growth_rows = [[pin, output] + [femtofarads(growth[(pin, output)][load]) for load in loads]
                   for pin in sheet.inputs for output in sheet.outputs if (pin, output) in growth]
    lines = ["## Pins", "",
             f"Pin capacitance at {TYPICAL} (bagel lib --views lib --corner {TYPICAL}, Liberty {shown(lib)}):", ""]
    lines += table(["pin", "direction", "function", "capacitance (fF)"], rows)
    if sheet.restoring:
        lines += ["",
                  f"The outputs are characterised up to {max_load:g} fF. The Liberty capacitance of an input is taken "
                  "with both outputs at 1 fF. The inputs drive only transistor gates, so the table below, which "
                  "gives each input's capacitance at every table load on each output, changes little with the load."]
    elif len(sheet.outputs) > 1:
        lines += ["",
                  f"The outputs are characterised up to {max_load:g} fF. The Liberty capacitance of an input "
                  f"is taken with both outputs at 1 fF. Because {listing(sheet.pass_inputs)} pass current on to "
                  f"{listing(sheet.outputs)}, the charge that an input takes grows with the load of the output that "
                  "it passes through, so you should budget the capacitance at your own load from the table below. "
                  "Each entry is the mean of the rise and fall capacitance over the runs in which that output "
                  "carries the load and the other output carries 1 fF."]
    else:
        output = listing(sheet.outputs)
        lines += ["",
                  f"{output} is characterised up to {max_load:g} fF. The Liberty capacitance of an input is taken "
                  f"with {output} at 1 fF. The table below gives the capacitance of each input at every table load "
                  f"on {output}, and each entry is the mean of the rise and fall capacitance over the runs in which "
                  f"{output} carries that load."]
    lines += ["",
              f"Input capacitance (fF) at {TYPICAL} and {ps(data['fastest_slew_ps'])} ps input slew against the "
              f"output load (bagel lib --views lib --corner {TYPICAL}, results {shown(data['results_path'])}):", ""]
    lines += table(["input", "output"] + [f"{load * 1000:g} fF" for load in loads], growth_rows)
    return lines


def size_section(data):
    sheet = data["sheet"]
    lef = data["lef"]
    sites = sites_of(lef["width_um"], data["lef_path"])
    reference = data["reference_sites"]
    rows = [[data["cell"], str(sites), femtofarads(lef["width_um"]), f"LEF {shown(data['lef_path'])}, SIZE"],
            [sheet.reference_name, str(reference), femtofarads(reference * SITE_UM), "kit LEF sg13g2_stdcell, SIZE"]]
    lines = ["## Size", "",
             f"The cell is placed on CoreSite rows of {ROW_UM} um. {sheet.reference_note}", ""]
    return lines + table(["cell", "sites", "width (um)", "source"], rows)


def timing_section(data):
    sheet = data["sheet"]
    header = ["output", "related pin"]
    for corner in CORNERS:
        header += [f"{corner} rise", f"{corner} fall"]
    rows = []
    for output in sheet.outputs:
        for related in sheet.inputs:
            row = [output, related]
            for corner in CORNERS:
                delays = data["liberty"][corner]["delays"]
                row += [ps(delays[(output, related, "cell_rise")]), ps(delays[(output, related, "cell_fall")])]
            rows.append(row)
    lines = ["## Timing", "",
             "The Liberty views hold an arc for each sensitising state and an unconditional arc that covers all "
             "of them. Use the Liberty tables for timing. The excerpt gives cell_rise and cell_fall of the "
             f"unconditional arcs in ps at {ps(data['slew_ps'])} ps input slew and "
             f"{data['load_ff']:g} fF load (bagel lib --views lib --corner CORNER, Liberty "
             f"{shown(data['lib_paths'][TYPICAL].parent)}/bagel_CORNER.lib):", ""]
    return lines + table(header, rows)


def power_section(data):
    figures = data["power"][TYPICAL]
    rows = [[f"{data['cell']} cell", significant(figures["power_uw"].value)],
            ["its sg13g2_inv_1 input drivers", significant(figures["input_power_uw"].value)],
            ["its sg13g2_inv_1 output loads", significant(figures["buffer_power_uw"].value)],
            ["kit reference adder with its input drivers", significant(figures["reference_power_uw"].value)]]
    lines = ["## Power", "",
             "The power bench drives the cell and the kit reference adder through 1000 random input states, "
             "each input from an sg13g2_inv_1 and each output into an sg13g2_inv_1 with 20 fF, with a supply "
             "of its own for the cell, the input drivers and the output loads. "
             + ("The ratio compares the cell and its input drivers together with the reference adder and its "
                "drivers, as for bagel_fa14_1, whose inputs pass current to its outputs. "
                if data["sheet"].restoring else
                "Because the inputs pass current to the outputs, part of the cell's power is drawn through its "
                "input drivers, so the ratio compares the cell and its input drivers together with the reference "
                "adder and its drivers. ")
             + f"Average power at {TYPICAL} ({SIGNOFF_RUN}, bench {data['benches']['power']}):", ""]
    lines += table(["supply", "power (uW)"], rows)
    lines += ["", f"The power ratio is {ratio(figures['power_ratio'].value)}."]
    return lines


def driver_label(drive):
    if drive == NO_DRIVER:
        return "none up to sg13g2_inv_8"
    return f"sg13g2_inv_{whole(drive)}"


def read_allowed(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no allowed driver list (run scripts/chain_search.py)")
    allowed = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line.startswith("cell\t"):
            continue
        fields = line.split("\t")
        if len(fields) != 3:
            raise DatasheetError(f"{path}:{number}: garbled line {line!r}")
        allowed.append(tuple(fields))
    if not allowed:
        raise DatasheetError(f"{path}: lists no driver")
    return allowed


def driver_section(data):
    figures = data["driver"]
    liberty = data["liberty"]
    rows = [[corner, driver_label(figures[corner]["required_drive"].value),
             whole(figures[corner]["weak_gate_errors"].value), whole(figures[corner]["chain_stages"].value),
             f"{figures[corner]['chain_liberty_optimism_pct'].value:.2f}",
             femtofarads(liberty[corner]["pins"]["S"]["max_load_ff"]),
             femtofarads(liberty[corner]["pins"]["CO"]["max_load_ff"])]
            for corner in CORNERS]
    stages = min(int(figures[corner]["chain_stages"].value) for corner in CORNERS)

    # A pass output may feed another pass input only where that input fits under its max_capacitance
    least_input = min(pin["capacitance_ff"] for corner in CORNERS for name, pin in liberty[corner]["pins"].items()
                      if pin["direction"] == "input")
    largest_load = max(pin["max_load_ff"] for corner in CORNERS for pin in liberty[corner]["pins"].values()
                       if pin["direction"] == "output")
    allowed = data["allowed_drivers"]
    names = ", ".join(cell for cell, _, _ in allowed)
    admitted = "; ".join(sorted({run for _, _, run in allowed}))
    refused = [cell for cell in ("sg13g2_nand4_1", "sg13g2_nor4_1") if cell not in names]
    lines = ["## Driving and chaining", "",
             f"The inputs of {data['cell']} carry current to its outputs, so each input must be driven by a cell "
             "that can hold its level and whose Liberty arc stays true into the input's load. The required driver "
             "is the smallest sg13g2_inv that drives every input with no wrong output and the levels within 2% of "
             "the rails, with sg13g2_inv_1 and 20 fF on each output. The weak-gate errors count the wrong outputs "
             "over the survey sequence when every input is driven by sg13g2_nor4_1 or sg13g2_nand4_1 instead. "
             "The chain stages are the longest chain of cells, CO into CI, that works. The optimism is how far "
             "the sum of the Liberty arcs, driver included, lies below the simulated delay of one stage behind "
             "each allowed driver, worst over S and CO from every input and side state, at the least load and at "
             f"max_capacitance (0 where the sum is not below). The limit is 5% ({SIGNOFF_RUN}, bench "
             f"{data['benches']['driver']}, and the Liberty views for max_capacitance):", ""]
    lines += table(["corner", "required driver", "weak-gate errors", "chain stages", "optimism (%)",
                    "max_capacitance S (fF)", "max_capacitance CO (fF)"], rows)
    lines += ["", f"The allowed drivers are {names}, admitted by `{admitted}`, which simulates one stage behind "
              "each candidate into loads from 1 fF up and keeps the drivers whose sums stay within 5% at the least "
              "load. It sets max_capacitance at each corner to the largest load that stays within 5% behind every "
              "allowed driver, and `scripts/check_drivers.py` holds a netlist to the list."]
    if refused:
        lines.append(f"{' and '.join(refused)} drive the cell without errors but their sums are more than 5% "
                     "optimistic even at 1 fF, so they are not allowed.")
    if least_input > largest_load:
        lines += ["", f"Every input of {data['cell']} ({least_input:.2f} fF or more) exceeds the max_capacitance of "
                  f"S and CO ({largest_load:.2f} fF or less), so no pass output may drive another pass input. "
                  "The allowed chain length is one: restore every S and CO with an allowed driver placed next to "
                  f"it, before any wire. The function alone would allow {stages} cells CO into CI."]
    else:
        lines += ["", f"The function allows {stages} cells CO into CI, and max_capacitance decides how many "
                  "the timing allows."]
    return lines


def survey_section(data):
    figures = data["davis"]
    rows = [[corner, whole(figures[corner]["errors"].value), significant(figures[corner]["swing_loss_pct"].value),
             ps(figures[corner]["delay_max_ps"].value), ps(figures[corner]["reference_delay_max_ps"].value),
             ratio(figures[corner]["delay_ratio"].value)] for corner in CORNERS]
    cold = figures[COLD]
    slowest = max(CORNERS, key=lambda corner: figures[corner]["delay_max_ps"].value)
    if data["sheet"].restoring:
        note = (f"At the slow and cold corner, {COLD}, the worst delay of {data['cell']} is "
                f"{ps(cold['delay_max_ps'].value)} ps against {ps(cold['reference_delay_max_ps'].value)} ps for "
                f"the kit reference adder, and the slowest corner for the cell is {slowest}.")
    else:
        note = (f"Note the slow and cold corner, {COLD}, where the feedback pair settles slowly. There the worst "
                f"delay of {data['cell']} is {ps(cold['delay_max_ps'].value)} ps against "
                f"{ps(cold['reference_delay_max_ps'].value)} ps for the kit reference adder")
        note += ", the longest of the three corners." if slowest == COLD else "."
    lines = ["## Survey sequence", "",
             "The survey bench steps the cell and the kit reference adder through every transition between the "
             "eight input states, with sg13g2_inv_1 drivers and sg13g2_inv_1 with 20 fF on each output. The "
             "swing loss is the settled level short of either rail as a share of the supply, and the worst "
             "delay is taken over the whole sequence "
             f"({SIGNOFF_RUN}, bench {data['benches']['davis']}):", ""]
    lines += table(["corner", "errors", "swing loss (%)", "worst delay (ps)", "kit reference (ps)", "ratio"], rows)
    return lines + ["", note]


def swing_section(data):
    figures = data["swing"]
    rows = [[corner, whole(figures[corner]["errors"].value), significant(figures[corner]["swing_loss_pct"].value),
             ps(figures[corner]["delay_max_ps"].value)] for corner in CORNERS]
    inputs = listing(data["sheet"].inputs)
    output = listing(data["sheet"].outputs)
    lines = ["## Swing bench", "",
             "The swing bench steps the cell through every input state and every transition between them, with "
             f"{inputs} each driven by an sg13g2_inv_1 and {output} loading an sg13g2_inv_1 with 20 fF. The errors "
             "count the sampled outputs that differ from the function, and the swing loss is the settled level "
             "short of either rail as a share of the supply. The worst delay is taken from the source edge to the "
             "buffered output over the whole sequence and is given for information only "
             f"({SIGNOFF_RUN}, bench {data['benches']['swing']}):", ""]
    return lines + table(["corner", "errors", "swing loss (%)", "worst delay (ps)"], rows)


def limit_section(data):
    sheet = data["sheet"]
    limits = {(output, corner): data["liberty"][corner]["pins"][output]["max_load_ff"]
              for output in sheet.outputs for corner in CORNERS}
    if len(set(limits.values())) == 1:
        limit = f"{next(iter(limits.values())):g} fF at every corner"
    else:
        limit = listing(f"{value:g} fF at {corner}" + (f" on {output}" if len(sheet.outputs) > 1 else "")
                        for (output, corner), value in limits.items())
    passing = sheet.pass_inputs
    gates = [name for name in sheet.inputs if name not in passing]
    if sheet.restoring:
        return ["## Load limit and driving", "",
                f"The max_capacitance of {listing(sheet.outputs)} is {limit}, the last load of the Liberty tables. "
                "The outputs are driven by inverters inside the cell, so the tables hold up to that load, and "
                "any cell may drive the inputs, which drive only transistor gates."]
    lines = ["## Load limit and driving", "",
             f"The max_capacitance of {listing(sheet.outputs)} is {limit}. That is the last load of the Liberty "
             "tables and not a measured limit, because the chain search (scripts/chain_search.py) that sets "
             f"max_capacitance for bagel_fa14_1 has not been run for {data['cell']}. No simulated stage behind a "
             "driver has checked the Liberty arcs of the cell, and it has no allowed driver list and no power, "
             "driver or survey bench.", "",
             f"Like the inputs of bagel_fa14_1, {listing(passing)} pass current on to {listing(sheet.outputs)}, "
             "so the charge that each takes grows with the output load. You should budget the input capacitance "
             "at your own load from the table under Pins."]
    if gates:
        lines[-1] += f" {listing(gates)} {'drives' if len(gates) == 1 else 'drive'} only transistor gates."
    return lines


def layout_section(data):
    link = os.path.relpath(data["picture"], data["out"].resolve().parent)
    command = (f"klayout -zz -r scripts/layout_picture.py -rd gds=build/gds/{data['cell']}.gds "
               f"-rd png={shown(data['picture'])}")
    return ["## Layout", "",
            f"![{data['cell']} layout]({link})", "",
            f"The picture is built by `{command}` with the kit's layer colours, and it is not committed."]


BENCH_SECTIONS = (("power", power_section), ("driver", driver_section), ("davis", survey_section),
                  ("swing", swing_section))


def render(data):
    lines = [f"<!-- Generated by '{data['command']}'; do not edit. -->", "",
             f"# {data['cell']}", "",
             data["sheet"].description + (
                 " Its inputs drive only transistor gates, so the Liberty views leave it free for synthesis and "
                 "any kit cell may drive it." if data["sheet"].restoring else
                 " The Liberty views mark the cell dont_touch and dont_use, so synthesis never picks it and you "
                 "must instantiate it by hand."), ""]
    benches = data["benches"]
    sections = [pin_section, size_section, timing_section]
    sections += [section for kind, section in BENCH_SECTIONS if kind in benches]
    if "driver" not in benches:
        sections.append(limit_section)
    for section in sections + [layout_section]:
        lines += section(data) + [""]
    return "\n".join(lines)


# Inputs of the page

def collect(cell, out, lib_dir, lef_dir, char_dir, spec_dir, kit_lef, picture, slew_ps=DEFAULT_SLEW_PS,
            load_ff=DEFAULT_LOAD_FF, command=None, progress=print, allowed=None):
    """Read every source of the page and return what render needs."""
    if cell not in CELLS:
        raise DatasheetError(f"no datasheet text for cell {cell} (known: {', '.join(CELLS)})")
    sheet = CELLS[cell]
    if allowed and "driver" not in sheet.benches:
        raise DatasheetError(f"{cell} has no driver bench, so an allowed driver list does not apply")
    short = cell.removeprefix("bagel_")
    benches = {kind: f"{kind}_{short}" for kind in sheet.benches}
    data = {"cell": cell, "sheet": sheet, "out": Path(out), "picture": Path(picture).resolve(), "benches": benches,
            "slew_ps": slew_ps, "load_ff": load_ff,
            "command": command or f"python -m bagel.datasheet --cell {cell} --out {out}"}

    # Read Liberty at every corner
    data["lib_paths"] = {corner: Path(lib_dir) / f"bagel_{corner}.lib" for corner in CORNERS}
    data["liberty"] = {corner: read_corner(path, cell, sheet, slew_ps / 1000, load_ff / 1000)
                       for corner, path in data["lib_paths"].items()}
    progress(f"datasheet: read Liberty at {', '.join(CORNERS)}")

    # Check that max_capacitance is the last table load where no chain search set it
    if "driver" not in sheet.benches:
        for corner, liberty in data["liberty"].items():
            for output in sheet.outputs:
                limit, last = liberty["pins"][output]["max_load_ff"], liberty["last_loads_ff"][output]
                if len(last) != 1 or abs(limit - max(last)) > 1e-6:
                    loads = ", ".join(f"{load:g}" for load in sorted(last))
                    raise DatasheetError(f"{liberty['where']}: max_capacitance of {output} at {corner} is {limit:g} "
                                         f"fF, but the last table load is {loads} fF, and the page says that no "
                                         "chain search has set it")

    # Read the LEF of the cell and of the kit reference
    data["lef_path"] = cell_lef_path(cell, lef_dir)
    data["lef"] = lef = read_macro(data["lef_path"], cell)
    if abs(lef["height_um"] - ROW_UM) > 1e-6:
        raise DatasheetError(f"{data['lef_path']}: height {lef['height_um']} um is not one row of {ROW_UM} um")
    signal_pins = {name for name, pin in lef["pins"].items() if pin["use"] == "signal"}
    if signal_pins != set(sheet.inputs) | set(sheet.outputs):
        raise DatasheetError(f"{data['lef_path']}: signal pins {', '.join(sorted(signal_pins))} differ from Liberty")
    data["reference_sites"] = reference_sites(Path(kit_lef) if kit_lef else kit_lef_path(), sheet.reference)
    progress(f"datasheet: read LEF of {cell} ({shown(data['lef_path'])}) and of "
             f"{', '.join(sorted(set(sheet.reference)))} in the kit")

    # Take the capacitance growth at the fastest slew
    data["results_path"] = Path(char_dir) / TYPICAL / cell / "results.json"
    data["growth"] = capacitance_growth(read_results(data["results_path"]), char.CORNERS[TYPICAL].vdd)
    expected = {(pin, output) for pin in sheet.inputs for output in sheet.outputs}
    if set(data["growth"]) != expected:
        raise DatasheetError(f"{data['results_path']}: runs cover the input and output pairs "
                             f"{sorted(data['growth'])}, expected {sorted(expected)}")
    data["fastest_slew_ps"] = char.CORNERS[TYPICAL].slews_ns[0] * 1000
    progress(f"datasheet: read characterisation results at {TYPICAL}")

    # Read the bench figures
    for kind, bench in benches.items():
        corners, names = BENCH_RUNS[kind]
        data[kind] = bench_figures(spec_dir, bench, corners, names)
    read = ", ".join(benches.values())
    if "driver" in sheet.benches:
        data["allowed_drivers"] = read_allowed(Path(allowed or ROOT / "cells" / cell / "allowed_drivers.tsv"))
        read += " and the allowed drivers"
    progress(f"datasheet: read figures of {read}")
    return data


def write_datasheet(out, text):
    # Write beside the page and rename, so that a failed run leaves no partial page
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(out.name + ".part")
    scratch.write_text(text)
    os.replace(scratch, out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's Markdown datasheet from its views and runs.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, help="page to write (default doc/datasheets/CELL.md)")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "views" / "lib", help="Liberty files bagel_CORNER.lib")
    parser.add_argument("--lef-dir", type=Path, help="LEF files CELL.lef (default views/lef, then build/views/lef)")
    parser.add_argument("--char-dir", type=Path, default=ROOT / "build" / "char",
                        help="characterisation results CORNER/CELL/results.json")
    parser.add_argument("--spec-dir", type=Path, default=ROOT / "build" / "signoff" / "bagel" / "spec",
                        help="sign-off run folders BENCH/CORNER")
    parser.add_argument("--kit-lef", type=Path, help="kit standard cell LEF (default from PDK_ROOT)")
    parser.add_argument("--picture", type=Path, help="layout picture to link (default build/datasheets/CELL.png)")
    parser.add_argument("--slew-ps", type=float, default=DEFAULT_SLEW_PS, help="input slew of the delay excerpt")
    parser.add_argument("--load-ff", type=float, default=DEFAULT_LOAD_FF, help="load of the delay excerpt")
    parser.add_argument("--allowed", type=Path, help="allowed driver list (default cells/CELL/allowed_drivers.tsv)")
    args = parser.parse_args(argv)

    out = args.out or ROOT / "doc" / "datasheets" / f"{args.cell}.md"
    picture = args.picture or ROOT / "build" / "datasheets" / f"{args.cell}.png"
    command = shlex.join(["python", "-m", "bagel.datasheet"] + (sys.argv[1:] if argv is None else list(argv)))
    try:
        data = collect(args.cell, out, args.lib_dir, args.lef_dir, args.char_dir, args.spec_dir, args.kit_lef,
                       picture, args.slew_ps, args.load_ff, command, allowed=args.allowed)
        path = write_datasheet(out, render(data))
    except (OSError, DatasheetError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
