# Chain sums, gaps and limits

import os
import re
import subprocess
from pathlib import Path

import pytest

from bagel import chains, libparse
from bagel.chains import ChainError

CASES = Path(__file__).resolve().parent / "cases"
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
KIT_TYPICAL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def linear_table(function):
    return libparse.Table("case", SLEWS, LOADS, [[function(slew, load) for load in LOADS] for slew in SLEWS], "case")


def rc_stage(name, ohms_k, intrinsic):
    # Delay and slew linear in input slew and load, so the table lookup is exact between points
    return chains.Arc(name, "A", "Y", "positive_unate", {
        "cell_rise": linear_table(lambda slew, load: intrinsic + 0.5 * slew + ohms_k * load),
        "cell_fall": linear_table(lambda slew, load: intrinsic + 0.5 * slew + ohms_k * load),
        "rise_transition": linear_table(lambda slew, load: 0.01 + 0.2 * slew + 2.2 * ohms_k * load),
        "fall_transition": linear_table(lambda slew, load: 0.01 + 0.2 * slew + 2.2 * ohms_k * load),
    })


def hand_sum(first, second, slew, loads):
    # Two stages worked out from the stage model
    (first_k, first_intrinsic), (second_k, second_intrinsic) = first, second
    first_delay = first_intrinsic + 0.5 * slew + first_k * loads[0]
    first_slew = 0.01 + 0.2 * slew + 2.2 * first_k * loads[0]
    return first_delay + second_intrinsic + 0.5 * first_slew + second_k * loads[1]


# Path sums

def test_two_rc_stages_sum_as_worked_out_and_order_matters():
    strong, weak = (2.0, 0.02), (10.0, 0.05)
    loads = [0.004, 0.02]
    forward, _ = chains.path_sum([rc_stage("strong", *strong), rc_stage("weak", *weak)], loads, "rise", 0.05)
    backward, _ = chains.path_sum([rc_stage("weak", *weak), rc_stage("strong", *strong)], loads, "rise", 0.05)
    print(f"strong then weak {forward * 1000:.2f} ps, weak then strong {backward * 1000:.2f} ps")
    assert forward == pytest.approx(hand_sum(strong, weak, 0.05, loads), rel=1e-9)
    assert backward == pytest.approx(hand_sum(weak, strong, 0.05, loads), rel=1e-9)
    assert abs(forward - backward) > 0.05


def test_a_negative_unate_stage_turns_the_edge():
    stage = rc_stage("inverting", 2.0, 0.02)
    stage.sense = "negative_unate"
    assert chains.path_sum([stage, stage], [0.004, 0.004], "rise", 0.05)[1] == "rise"
    assert chains.path_sum([stage], [0.004], "rise", 0.05)[1] == "fall"


def test_path_needs_one_load_a_stage():
    with pytest.raises(ChainError, match="one load a stage"):
        chains.path_sum([rc_stage("one", 2.0, 0.02)], [0.001, 0.002], "rise", 0.05)


def test_lookup_extrapolates_beyond_the_table():
    table = linear_table(lambda slew, load: 0.1 + slew + 5 * load)
    assert chains.lookup(table, 2.0, 0.2) == pytest.approx(0.1 + 2.0 + 1.0)
    assert chains.lookup(table, 0.001, 0.0005) == pytest.approx(0.1 + 0.001 + 0.0025)


@pytest.mark.parametrize("index", [[], [0.1]])
def test_segment_needs_two_points(index):
    with pytest.raises(ChainError, match="at least two points"):
        chains.segment(index, 0.1)


def test_segment_of_two_points():
    assert chains.segment([0.1, 0.2], 0.05) == (0, 1)
    assert chains.segment([0.1, 0.2], 0.3) == (0, 1)
    assert chains.segment([0.1, 0.2, 0.4], 0.3) == (1, 2)


def test_lookup_of_a_one_point_index():
    table = libparse.Table("case", [0.1], LOADS, [[0.1, 0.2, 0.3]], "case")
    with pytest.raises(ChainError, match="at least two points"):
        chains.lookup(table, 0.1, 0.01)


def test_lookup_matches_opensta_on_the_kit_inverter(tmp_path):
    # OpenSTA's own delay calculation of sg13g2_inv_1 at 30 ps and 5 fF
    (tmp_path / "net.v").write_text("module top (in, out);\n  input in;\n  output out;\n"
                                    "  sg13g2_inv_1 u1 (.A(in), .Y(out));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(f"read_liberty {KIT_TYPICAL}\nread_verilog net.v\nlink_design top\n"
                                      "set_input_transition 0.03 [get_ports in]\nset_load 0.005 [get_ports out]\n"
                                      "report_dcalc -from u1/A -to u1/Y -digits 6\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    # OpenSTA prints the falling output first (A ^ -> Y v), then the rising one
    edges = re.findall(r"^A (\S) -> Y (\S)$", result.stdout, re.M)
    delays = re.findall(r"^Delay = (\S+)", result.stdout, re.M)
    assert result.returncode == 0 and len(delays) == 2 and len(edges) == 2, result.stdout[-2000:]
    inverter = chains.arc(libparse.read_liberty(KIT_TYPICAL), "sg13g2_inv_1", "A", "Y")
    for (_, output), delay in zip(edges, delays):
        kind = "cell_rise" if output == "^" else "cell_fall"
        ours = chains.lookup(inverter.tables[kind], 0.03, 0.005)
        print(f"sg13g2_inv_1 {kind} at 30 ps and 5 fF: {ours:.6f} ns, OpenSTA {delay} ns")
        assert ours == pytest.approx(float(delay), abs=2e-6)


# Arcs and pins from a Liberty file

@pytest.fixture(scope="module")
def case_library():
    return libparse.read_liberty(CASES / "chains_arcs.lib")


def test_conditional_and_default_arcs(case_library):
    conditional = chains.arc(case_library, "case_fa_1", "A", "S", "!B&!CI")
    default = chains.arc(case_library, "case_fa_1", "A", "S")

    assert conditional.sense == "positive_unate" and default.sense == "non_unate"
    assert sorted(conditional.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert conditional.step("fall", 0.055, 0.0055) == (pytest.approx(0.026), pytest.approx(0.028), "fall")
    assert chains.lookup(default.tables["cell_rise"], 0.055, 0.0055) == pytest.approx(0.035)


@pytest.mark.parametrize("cell, related, output, when, fragment", [
    ("case_nand_1", "A", "S", None, "no cell case_nand_1"),
    ("case_fa_1", "A", "Q", None, "case_fa_1: no pin Q"),
    ("case_fa_1", "B", "S", None, "case_fa_1: no arc B to S"),
    ("case_fa_1", "A", "S", "B&CI", "case_fa_1: no arc A to S when B&CI"),
    ("case_fa_1", "CI", "CO", None, "case_fa_1: arc CI to CO lacks a delay or transition table"),
])
def test_missing_arcs(case_library, cell, related, output, when, fragment):
    with pytest.raises(ChainError, match=re.escape(fragment)):
        chains.arc(case_library, cell, related, output, when)


def test_non_unate_arc_needs_a_side_state(case_library):
    default = chains.arc(case_library, "case_fa_1", "A", "S")
    for edge in ("rise", "fall"):
        with pytest.raises(ChainError, match="case_fa_1 A to S is non-unate"):
            default.out_edge(edge)
        with pytest.raises(ChainError, match="non-unate"):
            default.step(edge, 0.05, 0.005)


def test_unate_out_edges():
    stage = rc_stage("case", 2.0, 0.02)
    assert [stage.out_edge(edge) for edge in ("rise", "fall")] == ["rise", "fall"]
    stage.sense = "negative_unate"
    assert [stage.out_edge(edge) for edge in ("rise", "fall")] == ["fall", "rise"]


def test_pin_capacitance(case_library):
    assert chains.pin_capacitance(case_library, "case_fa_1", "A", "rise") == 0.0031
    assert chains.pin_capacitance(case_library, "case_fa_1", "A", "fall") == 0.0027
    assert chains.pin_capacitance(case_library, "case_fa_1", "B", "fall") == 0.0029


@pytest.mark.parametrize("cell, pin, fragment", [
    ("case_fa_1", "CI", "case_fa_1: pin CI has no capacitance"),
    ("case_fa_1", "D", "case_fa_1: no pin D"),
    ("case_nand_1", "A", "no cell case_nand_1"),
])
def test_missing_pin_capacitance(case_library, cell, pin, fragment):
    with pytest.raises(ChainError, match=re.escape(fragment)):
        chains.pin_capacitance(case_library, cell, pin, "rise")


# Gaps and the worst case

def test_gap_is_signed_optimism():
    assert chains.gap_pct(100.0, 90.0) == pytest.approx(10.0)
    assert chains.gap_pct(100.0, 110.0) == pytest.approx(-10.0)
    with pytest.raises(ChainError, match="not positive"):
        chains.gap_pct(0.0, 1.0)


@pytest.mark.parametrize("gaps", [[1.0, 5.01, -3.0], [-3.0, 5.01, 1.0]])
def test_worst_gap_in_either_order(gaps):
    assert chains.optimism_pct(gaps) == pytest.approx(5.01)
    assert chains.optimism_pct(gaps) > chains.OPTIMISM_LIMIT_PCT


def test_pessimistic_sums_count_as_zero():
    assert chains.optimism_pct([-3.0, -10.0]) == 0.0
    with pytest.raises(ChainError, match="no chain case"):
        chains.optimism_pct([])


# max_capacitance search

def test_largest_passing_load_stops_at_the_first_failing_load():
    results = [(0.001, 1.0), (0.002, 4.9), (0.003, 5.1), (0.004, 2.0)]
    assert chains.largest_passing_load(results) == 0.002
    assert chains.largest_passing_load(list(reversed(results))) == 0.002


@pytest.mark.parametrize("results", [
    [(0.001, 1.0), (0.002, 5.5), (0.002, 1.0), (0.003, 1.0)],
    [(0.001, 1.0), (0.002, 1.0), (0.002, 5.5), (0.003, 1.0)],
])
def test_largest_passing_load_with_the_larger_gap_in_either_order(results):
    assert chains.largest_passing_load(results) == 0.001


@pytest.mark.parametrize("gap, largest", [(5.0, 0.002), (5.01, 0.001)])
def test_largest_passing_load_at_the_limit(gap, largest):
    assert chains.largest_passing_load([(0.001, 4.0), (0.002, gap), (0.003, 6.0)]) == largest


def test_largest_passing_load_takes_the_worst_case_at_each_load():
    results = [(0.001, 1.0), (0.002, 1.0), (0.002, 5.5), (0.003, 1.0)]
    assert chains.largest_passing_load(results) == 0.001
    assert chains.largest_passing_load([(0.001, 5.2)]) is None
    with pytest.raises(ChainError, match="no load"):
        chains.largest_passing_load([])


# Cases and measures

def test_side_states_are_the_sensitising_ones():
    assert chains.side_states("co_ci") == [(("A", 0), ("B", 1)), (("A", 1), ("B", 0))]
    assert len(chains.side_states("s_a")) == 4


# States in which the pin switches the output, worked out from the full adder's truth table by hand.
# S follows every input in every state, and CO follows an input only while the other two differ.
SENSITISING = {
    "co_ci": [(("A", 0), ("B", 1)), (("A", 1), ("B", 0))],
    "co_a": [(("B", 0), ("CI", 1)), (("B", 1), ("CI", 0))],
    "co_b": [(("A", 0), ("CI", 1)), (("A", 1), ("CI", 0))],
    "s_a": [(("B", 0), ("CI", 0)), (("B", 0), ("CI", 1)), (("B", 1), ("CI", 0)), (("B", 1), ("CI", 1))],
    "s_b": [(("A", 0), ("CI", 0)), (("A", 0), ("CI", 1)), (("A", 1), ("CI", 0)), (("A", 1), ("CI", 1))],
    "s_ci": [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1))],
}


def test_every_kind_has_its_pin_and_output():
    assert chains.KINDS == {"co_ci": ("CI", "CO"), "co_a": ("A", "CO"), "co_b": ("B", "CO"),
                            "s_a": ("A", "S"), "s_b": ("B", "S"), "s_ci": ("CI", "S")}


@pytest.mark.parametrize("kind", sorted(SENSITISING))
def test_side_states_of_every_kind(kind):
    print(f"{kind}: {chains.side_states(kind)}")
    assert chains.side_states(kind) == SENSITISING[kind]


def test_missing_and_garbled_measures_fail():
    case = chains.Case("sg13g2_inv_1", "co_ci", (("A", 1), ("B", 0)), 1, 0.001)
    with pytest.raises(ChainError, match="no measure"):
        chains.read_measures(f"r_{case.name} = 1e-10\n", [case])
    with pytest.raises(ChainError, match="garbled"):
        chains.read_measures(f"r_{case.name} = 1e-10\nf_{case.name} = failed\n", [case])
    assert chains.read_measures(f"r_{case.name} = 1e-10\nf_{case.name} = 2e-10\n", [case])[(case, "fall")] == \
        pytest.approx(0.2)
