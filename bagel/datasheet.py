# Cell datasheet

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from bagel import chains, char
from bagel.libparse import LibertyError, read_liberty, read_table

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C")
TYPICAL = "typ_1p20V_25C"
COLD = "slow_1p08V_m40C"

DEFAULT_LEF_DIRS = (ROOT / "views" / "lef", ROOT / "build" / "views" / "lef")

SITE_UM = 0.48
ROW_UM = 3.78
SIGNOFF_RUN = "signoff run signoff/bagel.toml"
RUN_NAME = "bagel"
LOG_NAMES = ("post.log", "command.log")
SHORT_COMMIT = 12

# signoff opens this lock file afresh when a run starts, so its mtime is the start of the last run
RUN_MARK = ".signoff"

# make writes the provenance just before it starts the run, so a longer lead means a later run without one
PROVENANCE_LEAD_S = 300

RESTORING_INVERTER = "sg13g2_inv_1"
ORFS_CONFIG = ROOT / "blocks" / "bagel_block" / "config.mk"
ORFS_VARIABLES = ("ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_LIBS",
                  "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS", "DONT_USE_CELLS", "PRE_FLOORPLAN_TCL")
ORFS_ROOT = "BAGEL_ROOT"

# Take the excerpt at 18.6 ps, because the cold corner's slew index has no 96.6 ps point
DEFAULT_SLEW_PS = 18.6
DEFAULT_LOAD_FF = 7.0

DAVIS_FIGURES = ("errors", "swing_loss_pct", "delay_max_ps", "reference_delay_max_ps", "delay_ratio")
SWING_FIGURES = ("errors", "swing_loss_pct", "delay_max_ps")
POWER_FIGURES = ("power_uw", "buffer_power_uw", "input_power_uw", "reference_power_uw", "power_ratio")
DRIVER_FIGURES = ("required_drive", "chain_stages", "weak_gate_errors", "chain_liberty_optimism_pct",
                  "chain_liberty_optimism_both_loaded_pct")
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
    example: tuple
    example_note: str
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
        benches=("davis", "power", "driver"),
        example=("blocks/rca8/rca8.v", ("u_cin_inv", "u_a_inv0", "u_b_inv0", "u_fa0", "u_s_inv0", "u_co_inv0")),
        example_note=(
            "Bit 0 of rca8 drives A, B and CI each from an sg13g2_inv_1 of its own and restores S and CO with one "
            "sg13g2_inv_1 each. The carry polarity of rca8 alternates from bit to bit, as the comment at the top "
            "of the module explains. Bit 0 adds the inverted operands and carry, so its inverters give the true "
            "sum (s_d[0]) and carry (ci[1]).")),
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
        example=("blocks/bagel_block/bagel_block.v",
                 ("u_fa_a_inv", "u_fa_b_inv", "u_fa_ci_inv", "u_fa28", "u_fa_s_inv", "u_fa_co_inv")),
        example_note=(
            "The library block wires its bagel_fa28_1 like a bit of rca8, with an sg13g2_inv_1 on each input and "
            "one on S and on CO, so that one netlist check covers every BAGEL cell. It adds the inverted operands "
            "and carry, so the inverters give the true sum and carry. The cell restores its own outputs, so your "
            "design needs neither the input drivers nor the output inverters."),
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
        benches=("swing",),
        example=("blocks/bagel_block/bagel_block.v", ("u_xor_a_inv", "u_xor_b_inv", "u_xor", "u_xor_x_inv")),
        example_note=(
            "The library block drives A and B each from an sg13g2_inv_1 of its own and restores X with one "
            "sg13g2_inv_1. It takes both operands inverted, which leaves X true, so the inverter gives the "
            "inverted result (xor_x_n).")),
    "bagel_xnor2tf_1": Sheet(
        description=(
            "bagel_xnor2tf_1 is a 6-transistor XNOR gate with X = !(A ^ B). An inverter makes AN from A, and X "
            "is formed by the transmission-function XOR of bagel_xor2tf_1 with A and AN exchanged. A "
            "transmission gate passes B to X while A = 1, and B switches AN (while B = 0) or A (while B = 1) "
            "onto X, so X is driven through pass devices only and is not restored inside the cell."),
        inputs={"A": "operand", "B": "operand"},
        outputs={"X": "exclusive nor"},
        pass_inputs=("A", "B"),
        reference=("sg13g2_xnor2_1",),
        reference_name="sg13g2_xnor2_1",
        reference_note="The nearest kit cell is sg13g2_xnor2_1.",
        benches=("swing",),
        example=("blocks/bagel_block/bagel_block.v", ("u_xnor_a_inv", "u_xnor_b_inv", "u_xnor", "u_xnor_x_inv")),
        example_note=(
            "The library block drives A and B each from an sg13g2_inv_1 of its own and restores X with one "
            "sg13g2_inv_1. It takes both operands inverted, which leaves X true, so the inverter gives the "
            "inverted result (xnor_x_n).")),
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
        benches=("swing",),
        example=("blocks/bagel_block/bagel_block.v",
                 ("u_mux_a0_inv", "u_mux_a1_inv", "u_mux_sel_inv", "u_mux", "u_mux_x_inv")),
        example_note=(
            "The library block drives A0, A1 and S each from an sg13g2_inv_1 of its own and restores X with one "
            "sg13g2_inv_1. It takes the inverted select and the inverted data with A0 and A1 crossed (A0 from "
            "mux_a1_n), so X is the inverted multiplexer output and the inverter gives the true value "
            "(mux_x_d).")),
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


# Provenance of the figures

def commit_words(commit, modified):
    return f"commit {commit[:SHORT_COMMIT]}" + (" with uncommitted changes" if modified else "")


@dataclass(frozen=True)
class Provenance:
    commit: str
    modified: bool
    command: str

    def source(self):
        return f"{self.command} on {commit_words(self.commit, self.modified)}"


def read_provenance(path, run_dir):
    """Return the commit and tree state that make recorded for the sign-off run in run_dir."""
    path, run_dir = Path(path), Path(run_dir)
    if not path.is_file():
        raise DatasheetError(f"{path}: no provenance of the sign-off run (run make signoff)")
    lines = path.read_text(errors="replace").splitlines()
    pairs = [line.split(" ", 1) for line in lines]
    if len(pairs) != 3 or any(len(pair) != 2 for pair in pairs) or \
            [pair[0] for pair in pairs] != ["commit", "tree", "command"]:
        raise DatasheetError(f"{path}: garbled provenance, expected the lines commit, tree and command, "
                             f"found {lines[:4]!r}")
    commit, tree, command = (pair[1] for pair in pairs)
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise DatasheetError(f"{path}: garbled provenance, commit {commit!r} is not 40 hex digits")
    if tree not in ("clean", "modified"):
        raise DatasheetError(f"{path}: garbled provenance, tree {tree!r} is neither clean nor modified")
    if command != SIGNOFF_RUN:
        raise DatasheetError(f"{path}: the run was {command!r}, but the figures are read from {SIGNOFF_RUN}")

    # Read the report of the run
    report = run_dir / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no report of the sign-off run (run make signoff)")
    try:
        name = json.loads(report.read_text())["name"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: unreadable report: {error!r}") from None
    if name != RUN_NAME:
        raise DatasheetError(f"{report}: report of the run {name!r}, expected {RUN_NAME}")
    mark = run_dir / RUN_MARK
    if not mark.is_file():
        raise DatasheetError(f"{mark}: no run mark, so the start of the sign-off run is unknown")

    # Hold the provenance to the run: written before it started, and not long before
    written, started, finished = (file.stat().st_mtime for file in (path, mark, report))
    if written > finished:
        raise DatasheetError(f"{path} is newer than {report}, so it belongs to a later run than the figures "
                             "(run make signoff)")
    if written > started:
        raise DatasheetError(f"{path} was written after the run of {report} started, so it may belong to "
                             "another run (run make signoff)")
    if started - written > PROVENANCE_LEAD_S:
        raise DatasheetError(f"{path} is {started - written:.0f} s older than the start of the run of {report}, "
                             f"more than the {PROVENANCE_LEAD_S} s allowed, so it belongs to an earlier run "
                             "(run make signoff)")
    return Provenance(commit, tree == "modified", command)


def read_rebuilt(run_dir):
    """Return {view: (status, text)} of the run's rebuilt check, which compares each committed view with the build."""
    report = Path(run_dir) / "report.json"
    try:
        items = json.loads(report.read_text())["checks"]["rebuilt"]["items"]
        return {item["name"]: (item["status"], item.get("text", "")) for item in items}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: no readable rebuilt check: {error!r}") from None


def run_git(arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git can't run: {error}") from None
    if result.returncode != 0:
        raise DatasheetError(f"git {shlex.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


@dataclass(frozen=True)
class Committed:
    path: Path
    commit: str
    modified: bool

    def source(self):
        return f"{shown(self.path)} of {commit_words(self.commit, self.modified)}"


def committed(path, git, rebuilt):
    # Name the last commit of a view only where the sign-off's rebuilt check found it equal to the one built
    path = Path(path).resolve()
    status, text = rebuilt.get(shown(path), (None, ""))
    if status != "pass":
        found = "has no entry for it" if status is None else f"gave {status} ({text})"
        raise DatasheetError(f"{shown(path)}: the sign-off's rebuilt check {found}, so its commit does not name "
                             "the run behind its figures")
    commit = git(["log", "-1", "--format=%H", "--", str(path)]).strip()
    if not commit:
        raise DatasheetError(f"{path}: no commit holds this file, so its figures can't name their run")
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise DatasheetError(f"{path}: git gave {commit!r} as its last commit")
    modified = bool(git(["status", "--porcelain", "--", str(path)]).strip())
    return Committed(path, commit, modified)


# Liberty

def read_library(path):
    try:
        library = read_liberty(path)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    if library.get("time_unit") != "1ns":
        raise DatasheetError(f"{path}: time_unit is {library.get('time_unit')!r}, expected 1ns")
    unit = library.get("capacitive_load_unit")
    if unit != ["1", "pf"]:
        raise DatasheetError(f"{path}: capacitive_load_unit is {unit!r}, expected (1, pf)")
    return library


def liberty_cell(path, cell):
    library = read_library(path)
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
    """Return cell_rise and cell_fall in ps of every arc without a when condition, and each output's load ranges."""
    delays, load_ranges = {}, {}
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
                load_ranges.setdefault(output, set()).add((table.index_2[0] * 1000, table.index_2[-1] * 1000))
    return delays, load_ranges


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
    delays, load_ranges = unconditional_delays(group, sheet, slew_ns, load_pf)
    return {"pins": pins, "delays": delays, "load_ranges_ff": load_ranges, "where": group.where}


def kit_liberty(corner):
    try:
        return Path(chains.kit_liberty(corner))
    except char.CharError as error:
        raise DatasheetError(f"{error}, so the kit's Liberty can't be found") from None


def inverter_load(path):
    """Return the larger of the rise and fall capacitance of the restoring inverter's pin A in fF."""
    library = read_library(path)
    try:
        loads = [chains.pin_capacitance(library, RESTORING_INVERTER, "A", edge) for edge in ("rise", "fall")]
    except (chains.ChainError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not all(math.isfinite(load) and load > 0 for load in loads):
        raise DatasheetError(f"{path}: capacitance of {RESTORING_INVERTER} pin A is {loads} pF")
    return max(loads) * 1000


def fits(limit_ff, load_ff):
    return load_ff <= limit_ff + 1e-9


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


def largest_capacitance(results, vdd, slew_index=0, load_index=0):
    """Return {input: capacitance_ff}, the largest charge over side states and edges at the least load."""
    largest = {}
    for job in results["jobs"]:
        try:
            if job["slew_index"] != slew_index or job["load_index"] != load_index:
                continue
            pin = job["pin"]
            charges = [abs(float(record["pin_charge_pc"])) for record in job["records"]]
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"garbled job in results: {str(job)[:120]}") from None
        if charges:
            largest[pin] = max(largest.get(pin, 0.0), max(charges) / vdd * 1000)
    return largest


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


# Instantiation

def blanked_comments(text):
    # Blank comments but keep every offset, so a match can be cut from the original text
    return re.sub(r"//[^\n]*|/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)


def cut_instances(path, names, cell):
    """Return the statements of the named instances, in the order of the file, and fail unless each is there once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such Verilog file")
    text = path.read_text(errors="replace")
    plain = blanked_comments(text)
    found = []
    for name in names:
        matches = list(re.finditer(rf"^[ \t]*([A-Za-z_]\w*)[ \t]+{re.escape(name)}[ \t]*\(.*?\)[ \t]*;[ \t]*$",
                                   plain, re.M | re.S))
        if not matches:
            raise DatasheetError(f"{path}: no instance named {name}")
        if len(matches) > 1:
            raise DatasheetError(f"{path}: {len(matches)} instances named {name}")
        found.append((matches[0].start(), matches[0].group(1), text[matches[0].start():matches[0].end()]))
    if cell not in {kind for _, kind, _ in found}:
        raise DatasheetError(f"{path}: none of the instances {', '.join(names)} is a {cell}")
    return textwrap.dedent("\n".join(statement for _, _, statement in sorted(found)))


def cut_settings(path, names, root=ORFS_ROOT):
    """Return the lines of a make file that set each of names, with the lines of the variables that they use."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such flow configuration")
    lines = path.read_text(errors="replace").replace("\\\n", "\\\x00").splitlines()

    def setting(name):
        return re.compile(rf"^\s*(export\s+)?{re.escape(name)}\s*(\+=|:=|\?=|=)")

    chosen = set()
    wanted = list(names)
    while wanted:
        name = wanted.pop()
        numbers = [number for number, line in enumerate(lines) if setting(name).match(line)]
        if not numbers:
            raise DatasheetError(f"{path}: no setting of {name}")
        for number in numbers:
            if number not in chosen:
                chosen.add(number)
                wanted += [used for used in re.findall(r"\$\((\w+)[:)]", lines[number]) if used != root]
    return "\n".join(lines[number].replace("\x00", "\n") for number in sorted(chosen))


# Page

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def liberty_sources(data):
    sources = data["lib_sources"]
    states = {(source.commit, source.modified) for source in sources.values()}
    if len(states) == 1:
        folder = shown(data["lib_paths"][TYPICAL].parent)
        return f"{folder}/bagel_CORNER.lib of {commit_words(*next(iter(states)))}"
    return listing(sources[corner].source() for corner in CORNERS)


def pin_section(data):
    sheet = data["sheet"]
    typical = data["liberty"][TYPICAL]["pins"]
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

    growth = data["growth"]
    loads = sorted(next(iter(growth.values())))
    growth_rows = [[pin, output] + [femtofarads(growth[(pin, output)][load]) for load in loads]
                   for pin in sheet.inputs for output in sheet.outputs if (pin, output) in growth]
    least = f"{loads[0] * 1000:g} fF"
    first, last = data["table_loads_ff"]
    outputs = listing(sheet.outputs)
    lines = ["## Pins", "",
             f"Pin capacitance at {TYPICAL} (`bagel lib --views lib --corner {TYPICAL}`, Liberty "
             f"{data['lib_sources'][TYPICAL].source()}):", ""]
    lines += table(["pin", "direction", "function", "capacitance (fF)"], rows)

    # Load range of the tables, then the two kinds of input capacitance
    lines += ["", f"The Liberty tables of {outputs} hold loads from {first:g} fF to {last:g} fF at every corner. "
              "The max_capacitance of each output is a separate limit and is given under Output load."]
    liberty = ("The Liberty capacitance of an input is the largest charge that the pin takes over its side states "
               f"and both edges, divided by the supply, with every output at {least} (the load of the sign-off's "
               "own capacitance runs) and at the fastest slew, because a driver timed with less charge than a side "
               "state draws is optimistic.")
    mean = ("Each entry of the table below is the mean of the rise and fall capacitance, each averaged over the "
            "side states in which that output switches")
    if sheet.restoring:
        middle = "The inputs drive only transistor gates, so their capacitance changes little with the output load."
    else:
        middle = (f"Because {listing(sheet.pass_inputs)} pass current on to {outputs}, the charge that an input "
                  "takes grows with the load of the output that it passes through, so you should budget the "
                  "capacitance at your own load from the table below.")
    mean += f", with that output at the load and the other at {least}." if len(sheet.outputs) > 1 else "."
    lines += ["", f"{liberty} {middle} {mean} A mean is never above the largest value, so the {least} column lies "
              "at or below the Pins table."]
    lines += ["",
              f"Input capacitance (fF) at {TYPICAL} and {ps(data['fastest_slew_ps'])} ps input slew against the "
              f"output load (`bagel lib --views lib --corner {TYPICAL}`, results {shown(data['results_path'])}, "
              "whose largest charges give the Liberty capacitance above):", ""]
    lines += table(["input", "output"] + [f"{load * 1000:g} fF" for load in loads], growth_rows)
    return lines


def size_section(data):
    sheet = data["sheet"]
    lef = data["lef"]
    sites = sites_of(lef["width_um"], data["lef_path"])
    reference = data["reference_sites"]
    name, drive = data["cell"].removeprefix("bagel_").rsplit("_", 1)
    rows = [[data["cell"], str(sites), femtofarads(lef["width_um"]), f"LEF {data['lef_source'].source()}, SIZE"],
            [sheet.reference_name, str(reference), femtofarads(reference * SITE_UM), "kit LEF sg13g2_stdcell, SIZE"]]
    lines = ["## Size", "",
             f"The cell is placed on CoreSite rows of {ROW_UM} um, and its LEF is written by "
             f"`bagel cell {name} --drive {drive}`. {sheet.reference_note}", ""]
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
             f"{data['load_ff']:g} fF load (`bagel lib --views lib --corner CORNER`, Liberty "
             f"{liberty_sources(data)}):", ""]
    return lines + table(header, rows)


def load_section(data):
    sheet = data["sheet"]
    outputs = list(sheet.outputs)
    limits = {(output, corner): data["liberty"][corner]["pins"][output]["max_load_ff"]
              for output in outputs for corner in CORNERS}
    source = f"`bagel lib --views lib --corner CORNER`, Liberty {liberty_sources(data)}"
    header = ["corner"] + [f"max_capacitance {output} (fF)" for output in outputs]
    if sheet.restoring:
        rows = [[corner] + [femtofarads(limits[(output, corner)]) for output in outputs] for corner in CORNERS]
        lines = ["## Output load", "", f"The max_capacitance of {listing(outputs)} at each corner ({source}):", ""]
        lines += table(header, rows)
        return lines + ["", "That is the last load of the Liberty tables. The outputs are driven by inverters inside "
                        "the cell, so the tables hold up to that load, and any cell may drive the inputs, which drive "
                        "only transistor gates."]

    # Each pass output against the one inverter that restores it
    rows, breaks = [], []
    for corner in CORNERS:
        kit_path, load = data["kit_inverter"][corner]
        row = [corner] + [femtofarads(limits[(output, corner)]) for output in outputs]
        row += [femtofarads(load), kit_corner(kit_path)]
        for output in outputs:
            held = fits(limits[(output, corner)], load)
            row.append("fits" if held else "breaks max_capacitance")
            if not held:
                breaks.append((output, corner, limits[(output, corner)], load))
        rows.append(row)
    header += [f"{RESTORING_INVERTER} A (fF)", "kit Liberty"] + [f"one {RESTORING_INVERTER} on {output}"
                                                                 for output in outputs]
    stand_ins = [f"The kit has no Liberty at {corner}, so its {kit_corner(data['kit_inverter'][corner][0])} "
                 "Liberty stands in there as the nearest."
                 for corner in CORNERS if kit_corner(data["kit_inverter"][corner][0]) != corner]
    lines = ["## Output load", ""]
    if "driver" in sheet.benches:
        lines += [f"The max_capacitance of {listing(outputs)} is the largest pair of loads up to which one stage "
                  "behind every allowed driver stays within 5% of its Liberty sum, with both outputs loaded at "
                  "once (see Driving and chaining). A Liberty arc cannot see the load on the other output, so "
                  "each limit holds only while the other output stays within its own."]
    else:
        lines += [f"The max_capacitance of {listing(outputs)} is {data['table_loads_ff'][1]:g} fF at every corner. "
                  "That is the last load of the Liberty tables and not a measured limit, because the chain "
                  "search (scripts/chain_search.py) that sets max_capacitance for bagel_fa14_1 has not been run for "
                  f"{data['cell']}. No simulated stage behind a driver has checked the Liberty arcs of the cell, "
                  "and it has no allowed driver list and no power, driver or survey bench."]
    lines += ["", " ".join([f"Every pass output must be restored by one {RESTORING_INVERTER} placed next to it, "
                            "before any wire. The table compares each max_capacitance with the input capacitance of "
                            "that inverter, the larger of the rise_capacitance and fall_capacitance of its pin A in "
                            "the kit's Liberty, and the wire to the inverter adds to that load."] + stand_ins)
              + f" The limits come from Liberty {liberty_sources(data)} (`bagel lib --views lib --corner CORNER`), "
              "and the inverter from the kit's sg13g2_stdcell_CORNER.lib:", ""]
    lines += table(header, rows)

    # What the comparison means
    held = [corner for corner in CORNERS if not any(entry[1] == corner for entry in breaks)]
    if not breaks:
        lines += ["", f"One {RESTORING_INVERTER} fits under the max_capacitance of {listing(outputs)} at every "
                  "corner."]
    else:
        broken = listing(f"{output} at {corner} ({femtofarads(limit)} fF against {femtofarads(load)} fF)"
                         for output, corner, limit, load in breaks)
        text = f"One {RESTORING_INVERTER} fits at {listing(held)}. It" if held else f"One {RESTORING_INVERTER}"
        lines += ["", f"{text} breaks the max_capacitance of {broken}. There a timing run reports a "
                  "max_capacitance violation on that output, and no bench holds the Liberty arcs of the cell into "
                  "the inverter to simulation."]
    if "driver" not in sheet.benches:
        passing = sheet.pass_inputs
        gates = [name for name in sheet.inputs if name not in passing]
        lines += ["", f"Like the inputs of bagel_fa14_1, {listing(passing)} pass current on to "
                  f"{listing(outputs)}, so the charge that each takes grows with the output load. You should budget "
                  "the input capacitance at your own load from the table under Pins."]
        if gates:
            lines[-1] += f" {listing(gates)} {'drives' if len(gates) == 1 else 'drive'} only transistor gates."
    return lines


def kit_corner(path):
    return Path(path).stem.removeprefix("sg13g2_stdcell_")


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
             + f"Average power at {TYPICAL} ({data['provenance'].source()}, bench {data['benches']['power']}):", ""]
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
             f"{figures[corner]['chain_liberty_optimism_both_loaded_pct'].value:.2f}"]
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
             "each allowed driver, worst over S and CO from every input and side state, with the end load and "
             "the load on the other output each at the least load and at max_capacitance (0 where the sum is not "
             "below). The last column takes only the cases whose other output carries its max_capacitance. The "
             f"limit is 5% ({data['provenance'].source()}, bench {data['benches']['driver']}):", ""]
    lines += table(["corner", "required driver", "weak-gate errors", "chain stages", "optimism (%)",
                    "both loaded (%)"], rows)
    lines += ["", f"The allowed drivers are {names}, admitted by `{admitted}`, which simulates one stage behind "
              "each candidate into loads from 1 fF up, with the other output at 1 fF, and keeps the drivers whose "
              "sums stay within 5% at the least load. It then loads both outputs at once behind the allowed "
              "drivers and sets max_capacitance of S and CO at each corner to the largest pair of loads within "
              "which every stage stays within 5%, and `scripts/check_drivers.py` holds a netlist to the list."]
    if refused:
        lines.append(f"{' and '.join(refused)} drive the cell without errors but their sums are more than 5% "
                     "optimistic even at 1 fF, so they are not allowed.")
    if least_input > largest_load:
        lines += ["", f"Every input of {data['cell']} ({least_input:.2f} fF or more) exceeds the max_capacitance of "
                  f"S and CO ({largest_load:.2f} fF or less), so no pass output may drive another pass input. "
                  "The allowed chain length is one: restore every S and CO with an allowed driver placed next to "
                  f"it, before any wire. The function alone would allow {stages} cell{'s' * (stages != 1)} CO "
                  "into CI."]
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
        note += ", the longest at any corner." if slowest == COLD else "."
    lines = ["## Survey sequence", "",
             "The survey bench steps the cell and the kit reference adder through every transition between the "
             "eight input states, with sg13g2_inv_1 drivers and sg13g2_inv_1 with 20 fF on each output. The "
             "swing loss is the settled level short of either rail as a share of the supply, and the worst "
             "delay is taken over the whole sequence "
             f"({data['provenance'].source()}, bench {data['benches']['davis']}):", ""]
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
             f"({data['provenance'].source()}, bench {data['benches']['swing']}):", ""]
    return lines + table(["corner", "errors", "swing loss (%)", "worst delay (ps)"], rows)


def instantiation_section(data):
    sheet = data["sheet"]
    lines = ["## Instantiation", "",
             f"{sheet.example_note} The lines below are cut from {shown(data['example_path'])} (instances "
             f"{listing(sheet.example[1])}).", "", "```verilog", data["example"], "```", "",
             f"To place the cells in a design of OpenROAD-flow-scripts, copy these lines of "
             f"{shown(data['orfs_config'])} into your own config.mk and set {ORFS_ROOT} to your BAGEL checkout:", "",
             "```make", data["settings"], "```", ""]
    notes = []
    if "/build/" in data["settings"]:
        notes.append("Paths under build/ name files that `make` writes in that checkout, and they are not "
                     "committed.")
    notes.append("DONT_USE_CELLS keeps synthesis from mapping logic onto the cells with a pass output. The script "
                 "named by PRE_FLOORPLAN_TCL marks every BAGEL instance, its signal nets and the cells on those nets "
                 "dont_touch, so the resizer neither buffers a pass output nor resizes the inverters around a pass "
                 "cell. It connects VDD and VSS before it marks them, because global_connect skips dont_touch "
                 "instances.")
    return lines + [" ".join(notes)]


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
    sections = [pin_section, size_section, timing_section, load_section]
    sections += [section for kind, section in BENCH_SECTIONS if kind in benches]
    for section in sections + [instantiation_section, layout_section]:
        lines += section(data) + [""]
    return "\n".join(lines)


# Inputs of the page

def collect(cell, out, picture, lib_dir, lef_dir, char_dir, run_dir, provenance, kit_lef, example=None,
            orfs_config=ORFS_CONFIG, slew_ps=DEFAULT_SLEW_PS, load_ff=DEFAULT_LOAD_FF, command=None, progress=print,
            allowed=None, git=run_git):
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

    # Tie the figures to the sign-off run
    data["provenance"] = read_provenance(provenance, run_dir)
    rebuilt = read_rebuilt(run_dir)
    progress(f"datasheet: figures of {data['provenance'].source()}")

    # Read Liberty at every corner
    data["lib_paths"] = {corner: Path(lib_dir) / f"bagel_{corner}.lib" for corner in CORNERS}
    data["liberty"] = {corner: read_corner(path, cell, sheet, slew_ps / 1000, load_ff / 1000)
                       for corner, path in data["lib_paths"].items()}
    data["lib_sources"] = {corner: committed(path, git, rebuilt) for corner, path in data["lib_paths"].items()}
    progress(f"datasheet: read Liberty at {', '.join(CORNERS)}")

    # Take one load range for every table
    ranges = {pair for liberty in data["liberty"].values() for found in liberty["load_ranges_ff"].values()
              for pair in found}
    if len(ranges) != 1:
        shown_ranges = ", ".join(f"{first:g} to {last:g} fF" for first, last in sorted(ranges))
        raise DatasheetError(f"{cell}: the Liberty tables hold the load ranges {shown_ranges}, and the page "
                             "gives one range for every table")
    data["table_loads_ff"] = next(iter(ranges))

    # Check that max_capacitance is the last table load where no chain search set it
    if "driver" not in sheet.benches:
        last = data["table_loads_ff"][1]
        for corner, liberty in data["liberty"].items():
            for output in sheet.outputs:
                limit = liberty["pins"][output]["max_load_ff"]
                if abs(limit - last) > 1e-6:
                    raise DatasheetError(f"{liberty['where']}: max_capacitance of {output} at {corner} is {limit:g} "
                                         f"fF, but the last table load is {last:g} fF, and the page says that no "
                                         "chain search has set it")

    # Read the restoring inverter's load from the kit
    if not sheet.restoring:
        loads = {}
        data["kit_inverter"] = {}
        for corner in CORNERS:
            path = kit_liberty(corner)
            if path not in loads:
                loads[path] = inverter_load(path)
            data["kit_inverter"][corner] = (path, loads[path])
        progress(f"datasheet: read {RESTORING_INVERTER} from the kit's Liberty at "
                 f"{', '.join(sorted({kit_corner(path) for path, _ in data['kit_inverter'].values()}))}")

    # Read the LEF of the cell and of the kit reference
    data["lef_path"] = cell_lef_path(cell, lef_dir)
    data["lef"] = lef = read_macro(data["lef_path"], cell)
    data["lef_source"] = committed(data["lef_path"], git, rebuilt)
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
    results = read_results(data["results_path"])
    vdd = char.CORNERS[TYPICAL].vdd
    data["growth"] = capacitance_growth(results, vdd)
    expected = {(pin, output) for pin in sheet.inputs for output in sheet.outputs}
    if set(data["growth"]) != expected:
        raise DatasheetError(f"{data['results_path']}: runs cover the input and output pairs "
                             f"{sorted(data['growth'])}, expected {sorted(expected)}")
    data["fastest_slew_ps"] = char.CORNERS[TYPICAL].slews_ns[0] * 1000

    # Hold the results to the Liberty, so the growth table shares its commit
    largest = largest_capacitance(results, vdd)
    typical = data["liberty"][TYPICAL]["pins"]
    for pin in sheet.inputs:
        liberty_ff = typical[pin]["capacitance_ff"]
        if pin not in largest or abs(largest[pin] - liberty_ff) > 1e-5 * liberty_ff:
            found = f"{largest[pin]:.6g} fF" if pin in largest else "nothing"
            raise DatasheetError(f"{data['results_path']}: the largest charge of {pin} at the least load gives "
                                 f"{found}, but {shown(data['lib_paths'][TYPICAL])} has {liberty_ff:.6g} fF, so "
                                 "the results are not the run behind the Liberty")
    progress(f"datasheet: read characterisation results at {TYPICAL}")

    # Read the bench figures
    for kind, bench in benches.items():
        corners, names = BENCH_RUNS[kind]
        data[kind] = bench_figures(Path(run_dir) / "spec", bench, corners, names)
    read = ", ".join(benches.values())
    if "driver" in sheet.benches:
        data["allowed_drivers"] = read_allowed(Path(allowed or ROOT / "cells" / cell / "allowed_drivers.tsv"))
        read += " and the allowed drivers"
    progress(f"datasheet: read figures of {read}")

    # Cut the examples
    data["example_path"] = Path(example or ROOT / sheet.example[0])
    data["example"] = cut_instances(data["example_path"], sheet.example[1], cell)
    data["orfs_config"] = Path(orfs_config)
    data["settings"] = cut_settings(orfs_config, ORFS_VARIABLES)
    progress(f"datasheet: cut the example from {shown(data['example_path'])} and the flow settings from "
             f"{shown(orfs_config)}")
    return data


def write_datasheet(out, text):
    # Write beside the page and rename, so that a failed run leaves no partial page
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(out.name + ".part")
    scratch.write_text(text)
    os.replace(scratch, out)
    return out


def main(argv=None, git=run_git):
    parser = argparse.ArgumentParser(description="Write a cell's Markdown datasheet from its views and runs.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, help="page to write (default doc/datasheets/CELL.md)")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "views" / "lib", help="Liberty files bagel_CORNER.lib")
    parser.add_argument("--lef-dir", type=Path, help="LEF files CELL.lef (default views/lef, then build/views/lef)")
    parser.add_argument("--char-dir", type=Path, default=ROOT / "build" / "char",
                        help="characterisation results CORNER/CELL/results.json")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "signoff" / RUN_NAME,
                        help="sign-off run folder, with report.json and the bench runs spec/BENCH/CORNER")
    parser.add_argument("--provenance", type=Path, default=ROOT / "build" / "signoff" / f"{RUN_NAME}.provenance",
                        help="commit and tree state of the sign-off run, written by make signoff")
    parser.add_argument("--kit-lef", type=Path, help="kit standard cell LEF (default from PDK_ROOT)")
    parser.add_argument("--picture", type=Path, help="layout picture to link (default build/datasheets/CELL.png)")
    parser.add_argument("--example", type=Path, help="Verilog to cut the instantiation example from "
                        "(default the cell's block)")
    parser.add_argument("--orfs-config", type=Path, default=ORFS_CONFIG, help="flow configuration to cut settings from")
    parser.add_argument("--slew-ps", type=float, default=DEFAULT_SLEW_PS, help="input slew of the delay excerpt")
    parser.add_argument("--load-ff", type=float, default=DEFAULT_LOAD_FF, help="load of the delay excerpt")
    parser.add_argument("--allowed", type=Path, help="allowed driver list (default cells/CELL/allowed_drivers.tsv)")
    args = parser.parse_args(argv)

    out = args.out or ROOT / "doc" / "datasheets" / f"{args.cell}.md"
    picture = args.picture or ROOT / "build" / "datasheets" / f"{args.cell}.png"
    command = shlex.join(["python", "-m", "bagel.datasheet"] + (sys.argv[1:] if argv is None else list(argv)))
    try:
        data = collect(args.cell, out, picture, args.lib_dir, args.lef_dir, args.char_dir, args.run_dir,
                       args.provenance, args.kit_lef, args.example, args.orfs_config, args.slew_ps, args.load_ff,
                       command, allowed=args.allowed, git=git)
        path = write_datasheet(out, render(data))
    except (OSError, DatasheetError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
