# Block netlists in simulation and against the driver rules

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "check_drivers.py"
DRIVERS = ROOT / "cells" / "bagel_fa14_1" / "allowed_drivers.tsv"
BAGEL_LIBERTY = ROOT / "views" / "lib" / "bagel_typ_1p20V_25C.lib"
BAGEL_MODELS = sorted((ROOT / "views" / "verilog").glob("bagel_*.v"))
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
TIMEOUT = 60

RCA8 = ROOT / "blocks" / "rca8" / "rca8.v"
MUL4X4 = ROOT / "blocks" / "mul4x4" / "mul4x4.v"
BAGEL_BLOCK = ROOT / "blocks" / "bagel_block" / "bagel_block.v"
NETLISTS = {"rca8": [RCA8], "mul4x4": [MUL4X4], "bagel_block": [RCA8, MUL4X4, BAGEL_BLOCK]}

# Vectors each bench checks, BAGEL cells and their inputs in each block
VECTORS = {"rca8": 2003, "mul4x4": 256, "bagel_block": 16}
BAGEL_CELLS = {"rca8": 8, "mul4x4": 8, "bagel_block": 20}
BAGEL_INPUTS = {"rca8": 24, "mul4x4": 24, "bagel_block": 58}

SPEC = importlib.util.spec_from_file_location("check_drivers", SCRIPT)
check_drivers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check_drivers)


def kit_root():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must point at the PDK that holds the kit views"
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    assert kit.is_dir(), f"kit views not found under {kit}"
    return kit


def kit_liberty():
    return kit_root() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} must be on PATH to simulate the blocks"
    return path


def run(command, what):
    print(" ".join(map(str, command)), flush=True)
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{what} did not finish within {TIMEOUT} s")


def simulate(block, tmp_path, sources=None):
    kit = kit_root() / "verilog"
    models = [*BAGEL_MODELS, kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    bench = CASES / f"tb_{block}.v"
    image = tmp_path / f"tb_{block}.vvp"

    # Compile with the path delays of the BAGEL models
    sources = sources or NETLISTS[block]
    result = run([tool("iverilog"), "-gspecify", "-Wimplicit", "-Wportbind", "-Wselect-range",
                  "-o", image, "-s", f"tb_{block}", bench, *sources, *models], "iverilog")
    ours = [line for line in result.stderr.splitlines()
            if any(line.startswith(f"{path}:") for path in [bench, *sources])]
    print(f"iverilog: exit {result.returncode}, {len(result.stderr.splitlines())} lines of messages, "
          f"{len(ours)} about the block or bench", flush=True)
    print("\n".join(ours), flush=True)
    assert result.returncode == 0, result.stderr
    assert ours == []

    # Run the bench
    result = run([tool("vvp"), "-n", image], f"simulation of {block}")
    print(result.stdout, result.stderr, sep="", flush=True)
    assert result.returncode == 0
    return verdict(block, result.stdout)


def verdict(block, text):
    counts = re.findall(rf"^tb_{block}: (\d+) vectors checked, (\d+) mismatches$", text, re.MULTILINE)
    verdicts = [line for line in text.splitlines() if line in ("PASS", "FAIL")]
    assert len(counts) == 1, f"tb_{block} printed no count of mismatches"
    assert len(verdicts) == 1, f"tb_{block} printed no PASS or FAIL line"
    checked, mismatches = map(int, counts[0])
    return checked, mismatches, verdicts[0]


def check(block, tmp_path):
    netlist = NETLISTS[block][0]
    options = []
    if len(NETLISTS[block]) > 1:
        netlist = tmp_path / f"{block}_all.v"
        netlist.write_text("".join(path.read_text() for path in NETLISTS[block]))
        options = ["--top", block]
    return run([sys.executable, SCRIPT, netlist, *options, "--drivers", DRIVERS,
                "--liberty", BAGEL_LIBERTY, kit_liberty()], "check_drivers")


def flatten(block, text):
    # Read the block as check_drivers does, keeping the modules for their ports
    cells = check_drivers.read_cells([BAGEL_LIBERTY, kit_liberty()])
    source = f"{block}_all.v"
    modules = check_drivers.VerilogParser(check_drivers.tokenize_verilog(text, source), source, set(cells)).modules()
    nets = check_drivers.Nets()
    check_drivers.flatten_module(modules[block], (), modules, cells, nets, [block], {"cells": 0})
    return cells, modules, nets


def structure_problems(block, text):
    cells, modules, nets = flatten(block, text)
    pins = {}
    for node, instance, cell, pin in nets.pins:
        pins.setdefault(nets.find(node), []).append((instance, cell, pin))
    top = modules[block]
    ports = {bit: nets.find(nets.node((), bit, bit))
             for port in top.ports for bit in check_drivers.port_bits(top, port)}
    problems = []

    # Count the cells
    instances = {(instance, cell) for _, instance, cell, _ in nets.pins}
    counts = Counter(cell for _, cell in instances)
    bagel = sum(number for cell, number in counts.items() if cell.startswith("bagel_"))
    inverters, registers = counts["sg13g2_inv_1"], counts["sg13g2_dfrbpq_1"]
    print(f"{block}: {len(instances)} cells, {bagel} BAGEL, {inverters} sg13g2_inv_1, {registers} sg13g2_dfrbpq_1, "
          f"{len(instances) - bagel - inverters - registers} other", flush=True)
    for cell, number in sorted(counts.items()):
        print(f"  {cell} {number}", flush=True)
    if bagel != BAGEL_CELLS[block]:
        problems.append(f"{bagel} BAGEL cells, expected {BAGEL_CELLS[block]}")

    # Keep the netlists free of assigns and behaviour
    if re.search(r"\b(assign|reg|always|initial|function|task)\b", re.sub(r"//[^\n]*", "", text)):
        problems.append("the netlist holds an assign or behavioural code")

    # Clock and reset every register from the ports
    for root, connected in pins.items():
        for instance, cell, pin in connected:
            if cell == "sg13g2_dfrbpq_1" and pin == "CLK" and root != ports["clk"]:
                problems.append(f"{instance}/CLK is not on clk")
            if cell == "sg13g2_dfrbpq_1" and pin == "RESET_B" and root != ports["rst_n"]:
                problems.append(f"{instance}/RESET_B is not on rst_n")

    # Give every BAGEL input its own inverter and every BAGEL output one restoring inverter
    for root, connected in pins.items():
        for instance, cell, pin in connected:
            if not cell.startswith("bagel_"):
                continue
            others = [entry for entry in connected if entry != (instance, cell, pin)]
            if cells[cell].drives(pin):
                if [entry[1:] for entry in others] != [("sg13g2_inv_1", "A")]:
                    problems.append(f"{instance}/{pin} drives {others}, not one sg13g2_inv_1")
            elif [entry[1:] for entry in others] != [("sg13g2_inv_1", "Y")]:
                problems.append(f"{instance}/{pin} shares its net with {others}")
            if root in ports.values():
                problems.append(f"{instance}/{pin} is on a port of {block}")
    print("\n".join(problems), flush=True)
    return problems


# Simulation

@pytest.mark.parametrize("block", ["rca8", "mul4x4", "bagel_block"])
def test_block_simulates(block, tmp_path):
    checked, mismatches, result = simulate(block, tmp_path)
    assert (checked, mismatches, result) == (VECTORS[block], 0, "PASS")


# Each fault swaps two pins of one cell, or puts the xor cell in place of the xnor
@pytest.mark.parametrize("block, original, swapped", [
    ("rca8", ".S(fa_s[3]), .CO(fa_co[3])", ".S(fa_co[3]), .CO(fa_s[3])"),
    ("mul4x4", ".S(fa34_s), .CO(fa34_co)", ".S(fa34_co), .CO(fa34_s)"),
    ("bagel_block", ".A0(mux_a1_n), .A1(mux_a0_n)", ".A0(mux_a0_n), .A1(mux_a1_n)"),
    ("bagel_block", "bagel_xnor2tf_1 u_xnor ", "bagel_xor2tf_1 u_xnor "),
])
def test_bench_catches_swapped_pins(block, original, swapped, tmp_path):
    netlist = NETLISTS[block][-1]
    text = netlist.read_text()
    assert text.count(original) == 1
    faulty = tmp_path / netlist.name
    faulty.write_text(text.replace(original, swapped))
    print(f"swapped {original} for {swapped} in {faulty}", flush=True)

    checked, mismatches, result = simulate(block, tmp_path, NETLISTS[block][:-1] + [faulty])
    assert result == "FAIL"
    assert mismatches > 0


@pytest.mark.parametrize("text", [
    "",
    "tb_rca8: 2003 vectors checked, 0 mismatches\n",
    "PASS\n",
])
def test_silent_bench_fails(text):
    with pytest.raises(AssertionError):
        verdict("rca8", text)


# Driver rules

@pytest.mark.parametrize("block", ["rca8", "mul4x4", "bagel_block"])
def test_drivers_allowed(block, tmp_path):
    result = check(block, tmp_path)
    print(result.stdout, result.stderr, sep="", flush=True)
    assert result.returncode == 0
    assert result.stderr == ""
    assert result.stdout.splitlines()[-1] == \
        f"check_drivers: {BAGEL_INPUTS[block]} BAGEL inputs, every driver allowed"


@pytest.mark.parametrize("block", ["rca8", "mul4x4", "bagel_block"])
def test_netlist_rules(block):
    text = "".join(path.read_text() for path in NETLISTS[block])
    assert structure_problems(block, text) == []


# Each fault loads a BAGEL output twice or shares an input inverter
@pytest.mark.parametrize("block, original, faulty, problem", [
    ("rca8", ".CI(ci[1])", ".CI(fa_co[0])", "u_fa0/CO drives"),
    ("rca8", ".B(b_n[0])", ".B(a_n[0])", "u_fa0/A shares its net"),
    ("mul4x4", ".D(p_d[2])", ".D(fa22_s)", "u_fa22/S drives"),
    ("bagel_block", ".A(xnor_x_n), .Y(xnor_x_d)", ".A(xnor_out), .Y(xnor_x_d)", "u_xnor/X drives"),
])
def test_netlist_rules_catch_faults(block, original, faulty, problem):
    text = "".join(path.read_text() for path in NETLISTS[block])
    assert text.count(original) == 1
    problems = structure_problems(block, text.replace(original, faulty))
    assert any(line.startswith(problem) for line in problems)
