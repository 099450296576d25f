# Last-slew check of the Liberty files

import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest
from test_char_sim import RC_CELL, RC_INSIDE_PF, RC_OHMS, ramp_response

from bagel import char, libparse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("check_last_slew", ROOT / "scripts" / "check_last_slew.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)

CELL = char.CELLS["bagel_xor2tf_1"]
CORNER = char.CORNERS["typ_1p20V_25C"]


def case_library(old=None, new=None):
    text = (CASES / "last_slew.lib").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return libparse.parse_liberty(text, "last_slew.lib")


def result(delay_ns, slew_ns, edge="rise", rising=True, state=None):
    # One job's result for A with B = 0 at the last slew and least load
    record = {"output": "X", "state": state if state is not None else {"B": 0}, "edge": edge,
              "rising": {"X": rising}, "delay_ns": delay_ns, "slew_ns": slew_ns}
    return {"pin": "A", "slew_ns": 2.5074, "load_pf": 0.001, "records": [record]}


# Table entries and rows

def test_rows_take_the_entry_at_the_last_slew_and_least_load():
    rows = check.compare(case_library(), CELL, CORNER, result(0.1, 0.2))
    assert [(row["quantity"], row["liberty_ps"]) for row in rows] == [("delay", 100.0), ("slew", 200.0)]
    rows = check.compare(case_library(), CELL, CORNER, result(0.04, 0.21, edge="fall", rising=False))
    assert [(row["quantity"], row["liberty_ps"]) for row in rows] == [("delay", 40.0), ("slew", 210.0)]
    assert all(check.gap_ratio(row) == pytest.approx(0) for row in rows)


@pytest.mark.parametrize("simulated_ns, passes", [(0.1000 / 0.95 - 1e-6, True), (0.1000 / 0.95 + 1e-6, False),
                                                  (0.1000 / 1.05 + 1e-6, True), (0.1000 / 1.05 - 1e-6, False)])
def test_five_percent_of_the_simulation(simulated_ns, passes):
    # Liberty gives 100 ps: 5% of the simulated delay is the bound, on either side
    row = check.compare(case_library(), CELL, CORNER, result(simulated_ns, 0.2))[0]
    print(f"simulated {simulated_ns * 1000:.4f} ps: {check.gap_ratio(row):.5f} of the allowed gap")
    assert (check.gap_ratio(row) <= 1) is passes


@pytest.mark.parametrize("simulated_ns, passes", [(0.0380, True), (0.03799, False), (0.03801, True)])
def test_two_picoseconds_where_five_percent_is_less(simulated_ns, passes):
    # Liberty gives 40 ps on the fall, and below 40 ps 5% of the simulation is less than 2 ps
    row = check.compare(case_library(), CELL, CORNER, result(simulated_ns, 0.21, edge="fall", rising=False))[0]
    assert (check.gap_ratio(row) <= 1) is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_either_order(order):
    rows = check.compare(case_library(), CELL, CORNER, result(0.104, 0.2))
    rows[1]["simulated_ps"] = 230.0
    chosen = check.worst([rows[k] for k in order])
    assert chosen["quantity"] == "slew"


def test_passive_runs_are_skipped_and_nothing_left_fails():
    passive = result(0.1, 0.2)
    passive["records"][0]["output"] = None
    with pytest.raises(check.CheckError, match="no arc measured"):
        check.compare(case_library(), CELL, CORNER, passive)
    with pytest.raises(check.CheckError, match="no row"):
        check.worst([])


# Missing and garbled views

def test_missing_arc_fails():
    with pytest.raises(check.CheckError, match="no arc A to X when B"):
        check.compare(case_library(), CELL, CORNER, result(0.1, 0.2, state={"B": 1}))


def test_missing_index_point_fails():
    library = case_library('index_1 ("0.0186, 2.5074") ;\n          index_2 ("0.001, 0.03") ;\n          '
                           'values ("0.0200, 0.0900"',
                           'index_1 ("0.0186, 2.5") ;\n          index_2 ("0.001, 0.03") ;\n          '
                           'values ("0.0200, 0.0900"')
    with pytest.raises(check.CheckError, match="no index point at 2.5074 ns"):
        check.compare(library, CELL, CORNER, result(0.1, 0.2))


def test_garbled_table_fails():
    with pytest.raises(libparse.LibertyError, match="not a number"):
        check.compare(case_library('"0.1000, 0.3000"', '"0.1000, fast"'), CELL, CORNER, result(0.1, 0.2))


def test_unknown_cell_fails():
    with pytest.raises(check.CheckError, match="unknown cell bagel_nokit_1"):
        check.library_cells(case_library("cell (bagel_xor2tf_1)", "cell (bagel_nokit_1)"))
    assert [cell.name for cell in check.library_cells(case_library())] == ["bagel_xor2tf_1"]


def test_main_without_a_liberty_file_fails(tmp_path, capsys):
    assert check.main(["--corners", "typ_1p20V_25C", "--liberty", str(tmp_path), "--build", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_with_an_unknown_corner_fails(tmp_path, capsys):
    assert check.main(["--corners", "nokit_1p20V_25C", "--build", str(tmp_path)]) == 1
    assert "unknown corner 'nokit_1p20V_25C'" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    cell = char.Cell("test_rc_1", ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "A"}, str(tmp_path / "none.spice"), "",
                     (0.001, 0.006))
    with pytest.raises(check.CheckError, match="no netlist"):
        check.jobs_of([cell], CORNER, tmp_path)


# The check's own run against the closed form

def test_rc_cell_at_the_last_slew_matches_the_closed_form(tmp_path):
    # 20 kohm into 4 fF and the 1 fF load behind a 4.18 ns ramp, with the check's step and options
    cell = replace(RC_CELL, slews_ns=(0.0186, 2.5074))
    job = check.jobs_of([cell], CORNER, tmp_path)[0]
    assert (job.slew_ns, job.load_pf, job.step_ps, job.options) == (2.5074, 0.001, check.CHECK_STEP_PS,
                                                                     check.CHECK_OPTIONS)
    rc = RC_OHMS * (RC_INSIDE_PF + 0.001) * 1e-3
    ramp = char.ramp_ns(2.5074)
    delay = ramp_response(rc, ramp, 0.5) - ramp / 2
    slew = ramp_response(rc, ramp, 0.8) - ramp_response(rc, ramp, 0.2)
    for record in char.run_job(job)["records"]:
        print(f"RC {record['edge']}: delay {record['delay_ns'] * 1e3:.2f} ps against {delay * 1e3:.2f} ps, "
              f"slew {record['slew_ns'] * 1e3:.2f} ps against {slew * 1e3:.2f} ps")
        assert record["delay_ns"] == pytest.approx(delay, rel=0.01)
        assert record["slew_ns"] == pytest.approx(slew, rel=0.01)
