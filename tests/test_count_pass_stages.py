# Pass stage count

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "count_pass_stages.py"
CASES = ROOT / "tests" / "cases"
CASE_LIBERTY = [CASES / "check_drivers_bagel.lib", CASES / "check_drivers_kit.lib", CASES / "stages_fill.lib"]
LONG_CHAIN = ("u_long0 (bagel_fa14_1) CO -> net long[0] -> CI u_long1 (bagel_fa14_1) "
              "CO -> net long[1] -> CI u_long2 (bagel_fa14_1)")


def run_count(netlist, *options, liberty=CASE_LIBERTY):
    command = [sys.executable, str(SCRIPT), str(netlist), "--liberty", *map(str, liberty), *options]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="", flush=True)
    return result


def reports(result):
    return [line for line in result.stdout.splitlines() if not line.startswith("count_pass_stages:")]


def last_line(result):
    return result.stdout.splitlines()[-1]


# Chains past the limit

@pytest.mark.parametrize("netlist, options, expected", [
    ("stages_two_fa.v", [],
     "2 pass stages, limit 1: u_add0 (bagel_fa14_1) CO -> net carry -> CI u_add1 (bagel_fa14_1)"),
    ("stages_three_fa.v", ["--max-stages", "2"],
     "3 pass stages, limit 2: u_add0 (bagel_fa14_1) CO -> net carry[0] -> CI u_add1 (bagel_fa14_1) "
     "CO -> net carry[1] -> CI u_add2 (bagel_fa14_1)"),
    ("stages_sum_into_a.v", [],
     "2 pass stages, limit 1: u_add0 (bagel_fa14_1) S -> net sum -> A u_add1 (bagel_fa14_1)"),
])
def test_chain_past_the_limit_fails(netlist, options, expected):
    result = run_count(CASES / netlist, *options)
    assert result.returncode == 1
    assert reports(result) == [expected]
    assert result.stderr == ""


def test_xor_into_mux_fails_with_the_views():
    # Use the committed Liberty, so the test also proves which cells it marks
    liberty = [ROOT / "views" / "lib" / "bagel_typ_1p20V_25C.lib", CASES / "check_drivers_kit.lib"]
    result = run_count(CASES / "stages_xor_into_mux.v", liberty=liberty)
    assert result.returncode == 1
    assert "count_pass_stages: pass cells: bagel_fa14_1, bagel_mux2pg_1, bagel_xnor2tf_1, bagel_xor2tf_1" in result.stdout
    assert reports(result) == [
        "2 pass stages, limit 1: u_xor (bagel_xor2tf_1) X -> net diff -> A1 u_mux (bagel_mux2pg_1)"
    ]


def test_hierarchy_is_followed():
    result = run_count(CASES / "drivers_chain.v")
    assert result.returncode == 1
    assert reports(result) == [
        "2 pass stages, limit 1: u_bit0/u_add (bagel_fa14_1) CO -> net carry -> CI u_bit1/u_add (bagel_fa14_1)"
    ]


def test_routed_netlist_with_alias_and_escaped_names():
    result = run_count(CASES / "stages_routed.v")
    assert result.returncode == 1
    assert "found 7 cell instances, 2 of pass cells, 3 fill or tap cells left out" in result.stdout
    assert reports(result) == [
        "2 pass stages, limit 1: u_add[0] (bagel_fa14_1) CO -> net carry_in[1] -> CI u_add[1] (bagel_fa14_1)"
    ]


# Chains at the limit

@pytest.mark.parametrize("netlist, options, expected", [
    ("stages_restored.v", [], "longest pass path has 1 stage, within the limit of 1: u_add0 (bagel_fa14_1)"),
    ("stages_two_fa.v", ["--max-stages", "2"],
     "longest pass path has 2 stages, within the limit of 2: "
     "u_add0 (bagel_fa14_1) CO -> net carry -> CI u_add1 (bagel_fa14_1)"),
])
def test_chain_at_the_limit_passes(netlist, options, expected):
    result = run_count(CASES / netlist, *options)
    assert result.returncode == 0
    assert reports(result) == []
    assert last_line(result) == f"count_pass_stages: {expected}"


@pytest.mark.parametrize("netlist", ["stages_long_first.v", "stages_long_last.v"])
def test_longer_chain_is_reported(netlist):
    result = run_count(CASES / netlist, "--max-stages", "2")
    assert result.returncode == 1
    assert reports(result) == [f"3 pass stages, limit 2: {LONG_CHAIN}"]

    result = run_count(CASES / netlist, "--max-stages", "3")
    assert result.returncode == 0
    expected = f"count_pass_stages: longest pass path has 3 stages, within the limit of 3: {LONG_CHAIN}"
    assert last_line(result) == expected


def test_cycle_fails():
    result = run_count(CASES / "stages_cycle.v", "--max-stages", "5")
    assert result.returncode == 1
    assert reports(result) == [
        "cycle of 2 pass stages: u_add0 (bagel_fa14_1) CO -> net carry[0] -> CI u_add1 (bagel_fa14_1) "
        "CO -> net carry[1] -> CI u_add0 (bagel_fa14_1)"
    ]
    assert last_line(result) == "count_pass_stages: 1 cycle through pass cells"


# Input that cannot be checked

@pytest.mark.parametrize("netlist, liberty, message", [
    ("missing.v", CASE_LIBERTY, "netlist tests/cases/missing.v: no such file"),
    ("stages_two_fa.v", [CASES / "missing.lib"], "Liberty tests/cases/missing.lib: no such file"),
    ("stages_two_fa.v", [CASES / "stages_two_fa.v"], "stages_two_fa.v:1: expected ':' or '('"),
    ("stages_unclosed.v", CASE_LIBERTY, "stages_unclosed.v:2: module stages_unclosed has no endmodule"),
    ("stages_bad_instance.v", CASE_LIBERTY,
     "stages_bad_instance.v:6: expected ')' to close the connections of instance u_add, found '.'"),
    ("stages_positional.v", CASE_LIBERTY, "instance u_add must use named connections"),
    ("stages_unknown_cell.v", CASE_LIBERTY, "unknown cell sg13g2_xor2_1 (instance u_drive_a)"),
])
def test_bad_input_fails(netlist, liberty, message):
    result = run_count(Path("tests") / "cases" / netlist, liberty=[path.relative_to(ROOT) for path in liberty])
    assert result.returncode == 2
    assert message in result.stderr
    assert reports(result) == []


# Nothing to count

def test_liberty_without_pass_cells_fails():
    # The same two-stage chain, with views that mark no cell as a pass cell
    liberty = [CASES / "stages_unflagged.lib", CASES / "check_drivers_kit.lib"]
    result = run_count(CASES / "stages_two_fa.v", liberty=liberty)
    assert result.returncode == 2
    assert "no pass cell in the Liberty files" in result.stderr


def test_netlist_without_pass_instances_fails():
    result = run_count(CASES / "stages_no_pass.v")
    assert result.returncode == 2
    assert "no pass cell instances, so nothing was counted" in result.stderr


def test_zero_stage_limit_is_refused():
    result = run_count(CASES / "stages_two_fa.v", "--max-stages", "0")
    assert result.returncode == 2
    assert "--max-stages must be 1 or more" in result.stderr
