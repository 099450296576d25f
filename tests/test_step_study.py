# Step study's points and worst gap

import importlib.util
from pathlib import Path

import pytest

from bagel import char

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("step_study", ROOT / "scripts" / "step_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def key(slew_index, kind="delay", pin="A"):
    return ("bagel_fa14_1", "typ_1p20V_25C", pin, slew_index, 0, "S", "B&!CI", "rise", kind)


def test_points_reach_the_largest_slew_of_each_corner():
    cell = char.CELLS["bagel_fa14_1"]
    for name, corner in char.CORNERS.items():
        assert study.points(cell, corner) == [(0, 0), (0, 1), (len(corner.slews_ns) - 1, 0)], name
    assert cell.slews_at(char.CORNERS["slow_1p08V_m40C"])[-1] == 10.0


def test_library_cells_leave_out_the_kit():
    assert study.library_cells() == ["bagel_fa14_1", "bagel_fa28_1", "bagel_xor2tf_1", "bagel_xnor2tf_1",
                                     "bagel_mux2pg_1"]


def test_jobs_carry_the_options(tmp_path):
    jobs = study.jobs_of([char.CELLS["bagel_xor2tf_1"]], [char.CORNERS["fast_1p32V_m40C"]], 20, tmp_path,
                         options="klu")
    assert len(jobs) == 2 * 3
    assert {job.options for job in jobs} == {"klu"}
    assert {job.step_ps for job in jobs} == {20}


@pytest.mark.parametrize("value, ratio", [(105.0, 1.0), (105.01, 1.002), (95.0, 1.0), (94.99, 1.002)])
def test_gap_just_past_five_percent(value, ratio):
    worst = study.worst_gap({key(4): value}, {key(4): 100.0})
    assert worst[0] == pytest.approx(ratio, abs=1e-3)


@pytest.mark.parametrize("value, ratio", [(22.0, 1.0), (22.01, 1.005)])
def test_gap_just_past_two_picoseconds(value, ratio):
    assert study.worst_gap({key(4): value}, {key(4): 20.0})[0] == pytest.approx(ratio, abs=1e-3)


@pytest.mark.parametrize("first, second", [(101.0, 103.0), (103.0, 101.0)])
def test_worst_gap_in_either_order(first, second):
    reference = {key(4, pin="A"): 100.0, key(4, pin="B"): 100.0}
    figures = {key(4, pin="A"): first, key(4, pin="B"): second}
    worst = study.worst_gap(figures, reference)
    assert worst[1] == pytest.approx(3.0)
    assert worst[3][2] == ("B" if second > first else "A")


def test_keep_splits_the_fastest_from_the_largest_slew():
    reference = {key(0): 100.0, key(4): 100.0}
    figures = {key(0): 101.0, key(4): 104.0}
    assert study.worst_gap(figures, reference, lambda found: found[3] == 0)[1] == pytest.approx(1.0)
    assert study.worst_gap(figures, reference, lambda found: found[3] != 0)[1] == pytest.approx(4.0)


def test_runs_with_different_arcs_fail():
    with pytest.raises(SystemExit, match="different arcs"):
        study.worst_gap({key(0): 1.0}, {key(4): 1.0})
