# Driver check for BAGEL inputs

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_drivers.py"
CASES = ROOT / "tests" / "cases"
CASE_LIST = CASES / "allowed_drivers_case.tsv"
CASE_LIBERTY = [CASES / "check_drivers_bagel.lib", CASES / "check_drivers_kit.lib"]
CASE_SPICE = [CASES / "check_drivers_kit.spice", ROOT / "cells" / "bagel_fa14_1" / "bagel_fa14_1.cdl"]
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def run_check(netlist, drivers=CASE_LIST, liberty=CASE_LIBERTY, spice=CASE_SPICE):
    command = [sys.executable, str(SCRIPT), str(netlist), "--drivers", str(drivers), "--liberty", *map(str, liberty)]
    if spice:
        command += ["--spice", *map(str, spice)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="", flush=True)
    return result


def reports(result):
    return [line for line in result.stdout.splitlines() if not line.startswith("check_drivers:")]


def test_forbidden_driver_is_named():
    result = run_check(CASES / "drivers_forbidden.v")

    assert result.returncode == 1
    assert reports(result) == ["u_add[0]/CI is driven by u_drive_ci/Y (sg13g2_nor4_1), which is not an allowed driver"]
    assert "found 7 cell instances, 2 of BAGEL cells" in result.stdout
    assert result.stdout.splitlines()[-1] == "check_drivers: 1 of 6 BAGEL inputs are not driven by an allowed driver"
    assert result.stderr == ""


def test_allowed_driver_passes():
    # Make sure the two netlists differ only in the cell that drives CI
    forbidden = (CASES / "drivers_forbidden.v").read_text().splitlines()
    allowed = (CASES / "drivers_allowed.v").read_text().splitlines()
    changed = [(old, new) for old, new in zip(forbidden[1:], allowed[1:]) if old != new]
    assert len(forbidden) == len(allowed)
    assert changed == [(line, line.replace("sg13g2_nor4_1", "sg13g2_nand4_1"))
                       for line in forbidden if line.lstrip().startswith("sg13g2_nor4_1 u_drive_ci")]

    result = run_check(CASES / "drivers_allowed.v")
    assert result.returncode == 0
    assert reports(result) == []
    assert result.stdout.splitlines()[-1] == "check_drivers: 6 BAGEL inputs, every driver allowed"


def test_pass_output_is_not_an_allowed_driver():
    result = run_check(CASES / "drivers_chain.v")
    assert result.returncode == 1
    assert reports(result) == [
        "u_bit1/u_add/CI is driven by u_bit0/u_add/CO (bagel_fa14_1), which is not an allowed driver"
    ]


def test_spice_deck_matches_verilog():
    result = run_check(CASES / "drivers_forbidden.sp")
    assert result.returncode == 1
    assert reports(result) == ["Xu_add0/CI is driven by Xu_drive_ci/Y (sg13g2_nor4_1), which is not an allowed driver"]
    assert "2 .include or .lib lines ignored" in result.stdout


def test_sources_on_inputs_are_reported():
    # Take the ports from the deck's own subcircuits
    result = run_check(CASES / "drivers_source.sp", spice=[])
    assert result.returncode == 1
    assert reports(result) == [
        "Xu_add/A has no driving cell (net a, voltage source Va)",
        "Xu_add/B has no driving cell (net b, voltage source Vb)",
    ]


def test_missing_and_extra_drivers_are_reported():
    result = run_check(CASES / "drivers_undriven.v")
    assert result.returncode == 1
    assert reports(result) == [
        "u_add0/A has no driving cell (net a, top-level input)",
        "u_add0/CI has no driving cell (tied to 1'b0)",
        "u_add1/A is driven by more than one cell: u_drive_a/Y (sg13g2_inv_1), u_drive_a_twin/Y (sg13g2_inv_1)",
        "u_add1/B has no driving cell (unconnected)",
    ]


@pytest.mark.parametrize("netlist, options, message", [
    ("drivers_unclosed.v", {}, "drivers_unclosed.v:7: expected ')' to close the connections of instance u_drive_a"),
    ("drivers_allowed.v", {"drivers": CASES / "allowed_drivers_garbled.tsv"}, "allowed_drivers_garbled.tsv:4:"),
    ("drivers_unknown_cell.v", {}, "unknown cell sg13g2_nand5_1 (instance u_drive_ci)"),
    ("drivers_bad_pin.v", {}, "cell sg13g2_inv_1 has no pin Z (instance u_drive_ci)"),
    ("drivers_node_count.sp", {}, "instance Xu_add has 6 nodes, bagel_fa14_1 has 7 ports"),
    ("drivers_no_bagel.v", {}, "no BAGEL cell instances"),
    ("drivers_allowed.v", {"liberty": [CASES / "drivers_kit.sp"]}, "drivers_kit.sp:1: expected ':' or '('"),
    ("drivers_kit.sp", {"spice": [CASES / "drivers_chain.v"]}, "drivers_chain.v: no .subckt definitions"),
])
def test_bad_input_fails(netlist, options, message):
    result = run_check(CASES / netlist, **options)
    assert result.returncode == 2
    assert message in result.stderr
    assert reports(result) == []


def test_missing_netlist_fails(tmp_path):
    result = run_check(tmp_path / "missing.v")
    assert result.returncode == 2
    assert f"netlist {tmp_path / 'missing.v'}: no such file" in result.stderr


def test_kit_views():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must point at the PDK that holds the kit views"
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    liberty = kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = kit / "spice" / "sg13g2_stdcell.spice"
    assert liberty.is_file() and spice.is_file(), f"kit views not found under {kit}"

    # Use the kit inverter, whose output comes first among its ports
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in spice.read_text().splitlines()
    result = run_check(CASES / "drivers_kit.sp", liberty=[liberty, CASES / "check_drivers_bagel.lib"],
                       spice=[spice, CASE_SPICE[1]])
    assert result.returncode == 0
    assert reports(result) == []
    assert f"read Liberty {liberty}" in result.stdout
    assert result.stdout.splitlines()[-1] == "check_drivers: 3 BAGEL inputs, every driver allowed"


# Project benches against the project's list

@pytest.mark.parametrize("deck, expected", [
    ("davis_fa14_1.sp", []),
    ("power_fa14_1.sp", []),
    ("chain_fa14_1.sp", ["XA2/A is driven by XA1/S (bagel_fa14_1), which is not an allowed driver",
                         "XB2/B is driven by XB1/S (bagel_fa14_1), which is not an allowed driver"]),
])
def test_bench_decks_against_the_allowed_drivers(deck, expected):
    # The chain bench puts S into A on purpose, to prove the function of an unrestored pair
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    result = run_check(ROOT / "benches" / deck, drivers=ROOT / "cells" / "bagel_fa14_1" / "allowed_drivers.tsv",
                       liberty=[kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
                                ROOT / "views" / "lib" / "bagel_typ_1p20V_25C.lib"],
                       spice=[kit / "spice" / "sg13g2_stdcell.spice", CASE_SPICE[1]])
    assert result.returncode == (1 if expected else 0)
    assert reports(result) == expected
