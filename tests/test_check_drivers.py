# Driver and load check for BAGEL cells

import os
import subprocess
import sys
from pathlib import Path

import pytest

from bagel.libparse import read_liberty

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_drivers.py"
CASES = ROOT / "tests" / "cases"
CASE_LIST = CASES / "allowed_drivers_case.tsv"
CASE_LIBERTY = [CASES / "check_drivers_bagel.lib", CASES / "check_drivers_kit.lib"]
CASE_SPICE = [CASES / "check_drivers_kit.spice", ROOT / "cells" / "bagel_fa14_1" / "bagel_fa14_1.cdl"]
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
VIEWS_LIBERTY = ROOT / "views" / "lib" / "bagel_typ_1p20V_25C.lib"
LOAD_RULE = "must load exactly one input of"


def run_check(netlist, drivers=CASE_LIST, liberty=CASE_LIBERTY, spice=CASE_SPICE, receivers=None, top=None):
    command = [sys.executable, str(SCRIPT), str(netlist), "--drivers", str(drivers), "--liberty", *map(str, liberty)]
    if spice:
        command += ["--spice", *map(str, spice)]
    if receivers:
        command += ["--receivers", *receivers]
    if top:
        command += ["--top", top]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="", flush=True)
    return result


def reports(result):
    return [line for line in result.stdout.splitlines() if not line.startswith("check_drivers:")]


def driver_reports(result):
    return [line for line in reports(result) if LOAD_RULE not in line]


def load_reports(result):
    return [line for line in reports(result) if LOAD_RULE in line]


def kit_views():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must point at the PDK that holds the kit views"
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    liberty = kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = kit / "spice" / "sg13g2_stdcell.spice"
    assert liberty.is_file() and spice.is_file(), f"kit views not found under {kit}"
    return liberty, spice


def on_port(pin, net):
    return f"{pin} (bagel_fa14_1) on net {net} must load exactly one input of sg13g2_inv_1, found top-level output"


# Driver rule

def test_forbidden_driver_is_named():
    result = run_check(CASES / "drivers_forbidden.v")

    assert result.returncode == 1
    assert driver_reports(result) == [
        "u_add[0]/CI is driven by u_drive_ci/Y (sg13g2_nor4_1), which is not an allowed driver"
    ]
    assert "found 7 cell instances, 2 of BAGEL cells" in result.stdout
    assert result.stdout.splitlines()[-1] == "check_drivers: 1 of 6 BAGEL inputs are not driven by an allowed driver"
    assert result.stderr == ""


def test_allowed_driver_is_accepted():
    # Make sure the two netlists differ only in the cell that drives CI
    forbidden = (CASES / "drivers_forbidden.v").read_text().splitlines()
    allowed = (CASES / "drivers_allowed.v").read_text().splitlines()
    changed = [(old, new) for old, new in zip(forbidden[1:], allowed[1:]) if old != new]
    assert len(forbidden) == len(allowed)
    assert changed == [(line, line.replace("sg13g2_nor4_1", "sg13g2_nand4_1"))
                       for line in forbidden if line.lstrip().startswith("sg13g2_nor4_1 u_drive_ci")]

    # The case leaves S and CO on ports, which only the load rule refuses
    result = run_check(CASES / "drivers_allowed.v")
    assert result.returncode == 1
    assert driver_reports(result) == []
    assert load_reports(result) == [on_port("u_add[0]/S", "sum[0]"), on_port("u_add[1]/CO", "carry"),
                                    on_port("u_add[1]/S", "sum[1]")]
    assert result.stdout.splitlines()[-1] == "check_drivers: 6 BAGEL inputs, every driver allowed"


def test_pass_output_is_not_an_allowed_driver():
    result = run_check(CASES / "drivers_chain.v")
    assert result.returncode == 1
    assert driver_reports(result) == [
        "u_bit1/u_add/CI is driven by u_bit0/u_add/CO (bagel_fa14_1), which is not an allowed driver"
    ]
    assert load_reports(result)[0] == ("u_bit0/u_add/CO (bagel_fa14_1) on net carry must load exactly one input "
                                       "of sg13g2_inv_1, found u_bit1/u_add/CI (bagel_fa14_1)")


def test_spice_deck_matches_verilog():
    result = run_check(CASES / "drivers_forbidden.sp")
    assert result.returncode == 1
    assert driver_reports(result) == [
        "Xu_add0/CI is driven by Xu_drive_ci/Y (sg13g2_nor4_1), which is not an allowed driver"
    ]
    assert "2 .include or .lib lines ignored" in result.stdout


def test_sources_on_inputs_are_reported():
    # Take the ports from the deck's own subcircuits
    result = run_check(CASES / "drivers_source.sp", spice=[])
    assert result.returncode == 1
    assert driver_reports(result) == [
        "Xu_add/A has no driving cell (net a, voltage source Va)",
        "Xu_add/B has no driving cell (net b, voltage source Vb)",
    ]


def test_missing_and_extra_drivers_are_reported():
    result = run_check(CASES / "drivers_undriven.v")
    assert result.returncode == 1
    assert driver_reports(result) == [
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
    ("loads_one_inverter.v", {"receivers": ["sg13g2_inv1"]}, "receiver sg13g2_inv1 is in no Liberty file given"),
    ("loads_one_inverter.v", {"receivers": ["sg13g2_inv_1", "bagel_fa14_1"]},
     "receiver bagel_fa14_1 is a pass cell"),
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
    liberty, spice = kit_views()

    # Use the kit inverter, whose output comes first among its ports
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in spice.read_text().splitlines()
    result = run_check(CASES / "drivers_kit.sp", liberty=[liberty, CASES / "check_drivers_bagel.lib"],
                       spice=[spice, CASE_SPICE[1]])
    assert result.returncode == 1
    assert driver_reports(result) == []
    assert f"read Liberty {liberty}" in result.stdout
    assert result.stdout.splitlines()[-1] == "check_drivers: 3 BAGEL inputs, every driver allowed"

    # The deck leaves both outputs open
    assert load_reports(result) == [
        "Xu_add/CO (bagel_fa14_1) on net co must load exactly one input of sg13g2_inv_1, found nothing",
        "Xu_add/S (bagel_fa14_1) on net s must load exactly one input of sg13g2_inv_1, found nothing",
    ]


# Load rule

FANOUT_S = ("u_add/S (bagel_fa14_1) on net s must load exactly one input of sg13g2_inv_1, found u_load_s/A "
            "(sg13g2_inv_1), u_load_s_copy/A (sg13g2_inv_1), u_load_s_strong/A (sg13g2_inv_4)")
FANOUT_CO = ("u_add/CO (bagel_fa14_1) on net co must load exactly one input of sg13g2_inv_1, "
             "found u_load_co/A (sg13g2_buf_8)")


def in_deck(line):
    return "X" + line.replace("u_load", "Xu_load")


def test_fanout_names_s_and_co():
    result = run_check(CASES / "loads_fanout.v")
    assert result.returncode == 1
    assert reports(result) == [FANOUT_CO, FANOUT_S]
    assert "check_drivers: pass cells: bagel_fa14_1, receivers: sg13g2_inv_1" in result.stdout
    assert "check_drivers: 2 of 2 pass outputs do not load exactly one input of sg13g2_inv_1" in result.stdout
    assert result.stdout.splitlines()[-1] == "check_drivers: 3 BAGEL inputs, every driver allowed"
    assert result.stderr == ""


def test_one_inverter_passes():
    # Make sure the twin keeps the drivers and the adder of the fanout case
    def shared(name):
        lines = (CASES / name).read_text().split("// Loads")[0].splitlines()
        return [line for line in lines if line.lstrip().startswith(("sg13g2_", "bagel_"))]
    assert shared("loads_one_inverter.v") == shared("loads_fanout.v")

    result = run_check(CASES / "loads_one_inverter.v")
    assert result.returncode == 0
    assert reports(result) == []
    assert "check_drivers: 2 pass outputs, each loading exactly one input of sg13g2_inv_1" in result.stdout
    assert result.stdout.splitlines()[-1] == "check_drivers: 3 BAGEL inputs, every driver allowed"


@pytest.mark.parametrize("netlist, expected", [
    ("loads_open.v", [
        "u_add/CO (bagel_fa14_1) must load exactly one input of sg13g2_inv_1, found nothing (unconnected)",
        "u_add/S (bagel_fa14_1) on net s must load exactly one input of sg13g2_inv_1, found nothing",
    ]),
    ("loads_port.v", [on_port("u_add/S", "s")]),
    ("loads_two.v", [
        "u_add/CO (bagel_fa14_1) on net co must load exactly one input of sg13g2_inv_1, "
        "found u_load_co/A (sg13g2_inv_1), top-level output",
        "u_add/S (bagel_fa14_1) on net s must load exactly one input of sg13g2_inv_1, "
        "found u_load_s/A (sg13g2_inv_1), u_load_s_copy/A (sg13g2_inv_1)",
    ]),
    ("loads_inv_4.v", [
        "u_add/S (bagel_fa14_1) on net s must load exactly one input of sg13g2_inv_1, found u_load_s/A (sg13g2_inv_4)"
    ]),
])
def test_wrong_load_fails(netlist, expected):
    result = run_check(CASES / netlist)
    assert result.returncode == 1
    assert reports(result) == expected
    assert f"check_drivers: {len(expected)} of 2 pass outputs do not load" in result.stdout


@pytest.mark.parametrize("netlist, receivers, expected", [
    ("loads_inv_4.v", ["sg13g2_inv_1", "sg13g2_inv_4"], []),
    ("loads_inv_4.v", ["sg13g2_inv_4"], [
        "u_add/CO (bagel_fa14_1) on net co must load exactly one input of sg13g2_inv_4, "
        "found u_load_co/A (sg13g2_inv_1)"
    ]),
    ("loads_fanout.v", ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_8"], [
        FANOUT_S.replace("input of sg13g2_inv_1,", "input of sg13g2_inv_1 or sg13g2_inv_4 or sg13g2_buf_8,")
    ]),
])
def test_receivers_option(netlist, receivers, expected):
    # A listed cell is taken, but still only as the one load
    result = run_check(CASES / netlist, receivers=receivers)
    assert result.returncode == (1 if expected else 0)
    assert reports(result) == expected
    assert f"receivers: {', '.join(receivers)}" in result.stdout


def test_restoring_adder_is_exempt():
    # Use the committed Liberty, in which bagel_fa28_1 carries no dont_use
    result = run_check(CASES / "loads_restoring.v", liberty=[VIEWS_LIBERTY, CASES / "check_drivers_kit.lib"])
    assert result.returncode == 0
    assert reports(result) == []
    assert ("check_drivers: pass cells: bagel_fa14_1, bagel_mux2pg_1, bagel_xnor2tf_1, bagel_xor2tf_1, "
            "receivers: sg13g2_inv_1") in result.stdout
    assert "check_drivers: no pass outputs, so no load to check" in result.stdout


def test_spice_deck_matches_verilog_for_loads():
    result = run_check(CASES / "loads_fanout.sp")
    assert result.returncode == 1
    assert reports(result) == [in_deck(FANOUT_CO), in_deck(FANOUT_S)]

    result = run_check(CASES / "loads_one_inverter.sp")
    assert result.returncode == 0
    assert reports(result) == []


@pytest.mark.parametrize("deck, expected", [
    ("loads_fanout.sp", [in_deck(FANOUT_S), in_deck(FANOUT_CO)]),
    ("loads_one_inverter.sp", []),
])
def test_load_decks_with_kit_views(deck, expected):
    # The deck's own ports of sg13g2_inv_4 and sg13g2_buf_8 must agree with the kit's
    liberty, spice = kit_views()
    result = run_check(CASES / deck, drivers=ROOT / "cells" / "bagel_fa14_1" / "allowed_drivers.tsv",
                       liberty=[liberty, VIEWS_LIBERTY], spice=[spice, CASE_SPICE[1]])
    assert result.returncode == (1 if expected else 0)
    assert reports(result) == expected


@pytest.mark.parametrize("block, sources, outputs", [
    ("rca8", ["rca8"], 16),
    ("mul4x4", ["mul4x4"], 16),
    ("bagel_block", ["rca8", "mul4x4", "bagel_block"], 35),
])
def test_block_outputs_each_load_one_inverter(block, sources, outputs, tmp_path):
    # Join the block with the modules it instantiates
    netlist = tmp_path / f"{block}_all.v"
    netlist.write_text("".join((ROOT / "blocks" / name / f"{name}.v").read_text() for name in sources))
    liberty, _ = kit_views()
    result = run_check(netlist, drivers=ROOT / "cells" / "bagel_fa14_1" / "allowed_drivers.tsv",
                       liberty=[VIEWS_LIBERTY, liberty], spice=None, top=block)
    assert result.returncode == 0
    assert reports(result) == []
    assert f"check_drivers: {outputs} pass outputs, each loading exactly one input of sg13g2_inv_1" in result.stdout


def test_case_liberty_copies_the_kit():
    # Hold the two cells appended to the case Liberty to the kit's own groups
    liberty, _ = kit_views()
    kit = {cell.name: cell for cell in read_liberty(liberty).subgroups("cell")}
    case = {cell.name: cell for cell in read_liberty(CASES / "check_drivers_kit.lib").subgroups("cell")}
    for name in ("sg13g2_buf_8", "sg13g2_inv_4"):
        print(f"comparing {name} with {liberty}", flush=True)
        assert case[name].get("area") == kit[name].get("area")
        for pin in kit[name].subgroups("pin"):
            copied = case[name].subgroup("pin", pin.name)
            assert copied is not None, f"{name} lacks pin {pin.name}"
            for attribute in ("direction", "capacitance", "function"):
                assert copied.get(attribute) == pin.get(attribute), f"{name}/{pin.name} {attribute}"


# Project benches against the project's list

@pytest.mark.parametrize("deck, expected", [
    ("davis_fa14_1.sp", []),
    ("power_fa14_1.sp", []),
    ("chain_fa14_1.sp", [
        "XA1/S (bagel_fa14_1) on net s1 must load exactly one input of sg13g2_inv_1, "
        "found XA2/A (bagel_fa14_1), XL1/A (sg13g2_inv_1)",
        "XB1/S (bagel_fa14_1) on net s3 must load exactly one input of sg13g2_inv_1, "
        "found XB2/B (bagel_fa14_1), XL5/A (sg13g2_inv_1)",
        "XA2/A is driven by XA1/S (bagel_fa14_1), which is not an allowed driver",
        "XB2/B is driven by XB1/S (bagel_fa14_1), which is not an allowed driver",
    ]),
])
def test_bench_decks_against_the_allowed_drivers(deck, expected):
    # The chain bench puts S into A on purpose, to prove the function of an unrestored pair
    liberty, spice = kit_views()
    result = run_check(ROOT / "benches" / deck, drivers=ROOT / "cells" / "bagel_fa14_1" / "allowed_drivers.tsv",
                       liberty=[liberty, VIEWS_LIBERTY], spice=[spice, CASE_SPICE[1]])
    assert result.returncode == (1 if expected else 0)
    assert reports(result) == expected


def test_views_without_pass_cells_fail():
    # The same netlist, with views that mark no cell as a pass cell, must not pass on nothing checked
    result = run_check(CASES / "loads_fanout.v", liberty=[CASES / "stages_unflagged.lib", CASES / "check_drivers_kit.lib"])
    assert result.returncode == 2
    assert "no pass cell in the Liberty files" in result.stderr
