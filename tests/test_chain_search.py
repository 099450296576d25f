# Chain search admission and limits

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from bagel import chains

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("chain_search", ROOT / "scripts" / "chain_search.py")
search = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(search)

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
INV, NAND, NOR = "sg13g2_inv_1", "sg13g2_nand4_1", "sg13g2_nor4_1"

# Largest passing load of each corner, driver and output, None where the least load fails.
# The least over the drivers is the inverter's at some points and the NAND's at others.
# The NOR fails S at the slow corner only, so it must be left out.
LARGEST = {
    (TYP, INV, "CO"): 0.005, (TYP, INV, "S"): 0.003, (SLOW, INV, "CO"): 0.002, (SLOW, INV, "S"): 0.007,
    (TYP, NAND, "CO"): 0.003, (TYP, NAND, "S"): 0.007, (SLOW, NAND, "CO"): 0.004, (SLOW, NAND, "S"): 0.002,
    (TYP, NOR, "CO"): 0.001, (TYP, NOR, "S"): 0.001, (SLOW, NOR, "CO"): 0.001, (SLOW, NOR, "S"): None,
}
LEAST = {(TYP, "CO"): 0.003, (TYP, "S"): 0.003, (SLOW, "CO"): 0.002, (SLOW, "S"): 0.002}


def test_outputs_take_every_kind():
    assert search.OUTPUTS == {"CO": ("co_ci", "co_a", "co_b"), "S": ("s_a", "s_b", "s_ci")}


# Admission

def test_admission_needs_every_corner_and_output():
    assert search.admitted(LARGEST, [TYP, SLOW]) == [INV, NAND]
    assert search.admitted(LARGEST, [TYP]) == [INV, NAND, NOR]


@pytest.mark.parametrize("corner", [TYP, SLOW])
@pytest.mark.parametrize("output", ["CO", "S"])
def test_one_failing_corner_excludes_a_driver(corner, output):
    largest = {**LARGEST, (corner, INV, output): None}
    assert search.admitted(largest, [TYP, SLOW]) == [NAND]


def test_admission_without_a_result_fails():
    largest = {key: value for key, value in LARGEST.items() if key != (SLOW, NAND, "S")}
    with pytest.raises(KeyError):
        search.admitted(largest, [TYP, SLOW])


# Limits over the allowed drivers

def test_least_over_the_allowed_drivers():
    assert search.least_limits(LARGEST, [TYP, SLOW], [INV, NAND]) == LEAST
    assert search.least_limits(LARGEST, [TYP, SLOW], [NAND, INV]) == LEAST
    assert search.least_limits(LARGEST, [TYP], [INV]) == {(TYP, "CO"): 0.005, (TYP, "S"): 0.003}


# Whole search on made-up gaps

def gap(largest, load):
    # Passes up to the largest load and fails past it, where 5% itself passes
    if largest is None:
        return 5.01 if load == search.LOADS_PF[0] else 1.0
    if load == largest:
        return 5.0
    return 1.0 if load < largest else 5.01


def made_up_rows(corner, largest=LARGEST):
    rows = []
    for driver in chains.DRIVERS:
        for output, kinds in search.OUTPUTS.items():
            for kind in kinds:
                for side in chains.side_states(kind):
                    for load in search.LOADS_PF:
                        case = chains.Case(driver, kind, side, 1, load)
                        for edge in ("rise", "fall"):
                            rows.append((case, edge, 0.1, 0.1, gap(largest[(corner, driver, output)], load)))
    return rows


def test_limits_of_made_up_rows():
    found = search.limits_of(made_up_rows(SLOW))
    assert found == {key[1:]: value for key, value in LARGEST.items() if key[0] == SLOW}


def test_limits_of_rows_without_an_output():
    rows = [row for row in made_up_rows(TYP) if row[0].kind != "s_ci" or row[0].driver != NOR]
    assert search.limits_of(rows)[(NOR, "S")] == 0.001
    rows = [row for row in rows if row[0].kind not in search.OUTPUTS["S"] or row[0].driver != NOR]
    with pytest.raises(chains.ChainError, match="no load to judge"):
        search.limits_of(rows)


@pytest.fixture
def fake_search(tmp_path, monkeypatch):
    # Replace the ngspice runs by made-up gaps and send the tables to the test's folder
    largest = dict(LARGEST)

    def rows_of(corner, build, jobs):
        (build / corner).mkdir(parents=True, exist_ok=True)
        print(f"made-up rows at {corner}")
        return made_up_rows(corner, largest)

    def loaded_rows_of(corner, build, jobs, drivers, limits):
        # Both outputs loaded: every case passes, so the one-sided limits stand
        print(f"made-up loaded rows at {corner} for {drivers}")
        return [(chains.Case(driver, kind, side, 1, load, other), edge, 0.1, 0.1, 1.0)
                for driver in drivers for output, kinds in search.OUTPUTS.items() for kind in kinds
                for side in chains.side_states(kind)
                for load in search.LOADS_PF if load <= limits[output]
                for other in search.LOADS_PF if chains.OTHER_PF < other <= limits[chains.OTHER_OUTPUT[output]]
                for edge in ("rise", "fall")]

    monkeypatch.setattr(search, "search", rows_of)
    monkeypatch.setattr(search, "search_loaded", loaded_rows_of)
    monkeypatch.setattr(search, "LIMITS", tmp_path / "chain_limits.tsv")
    monkeypatch.setattr(search, "DRIVERS", tmp_path / "allowed_drivers.tsv")
    return tmp_path, largest


def table_rows(path):
    return [line.split("\t") for line in path.read_text().splitlines() if not line.startswith("#")][1:]


def test_main_writes_the_least_limits_of_the_allowed_drivers(fake_search):
    folder, _ = fake_search
    assert search.main(["--corners", f"{TYP},{SLOW}", "--build", str(folder / "build")]) == 0

    limits = table_rows(folder / "chain_limits.tsv")
    assert {(corner, output): float(value) for corner, output, value in limits} == LEAST
    assert [corner for corner, _, _ in limits] == [TYP, TYP, SLOW, SLOW]
    drivers = table_rows(folder / "allowed_drivers.tsv")
    assert [row[:2] for row in drivers] == [[INV, "Y"], [NAND, "Y"]]
    assert (folder / "build" / SLOW / "gaps.tsv").is_file()


def test_main_without_an_allowed_driver(fake_search):
    folder, largest = fake_search
    largest.update({(TYP, INV, "CO"): None, (SLOW, NAND, "CO"): None})

    assert search.main(["--corners", f"{TYP},{SLOW}", "--build", str(folder / "build")]) == 1
    assert not (folder / "chain_limits.tsv").exists()
    assert not (folder / "allowed_drivers.tsv").exists()


# Limits with both outputs loaded

def grid_rows(gap_of, limits):
    # One case a kind, end load and other load on the search's grid, with its gap from gap_of(output, end, other)
    rows = []
    for output, kinds in search.OUTPUTS.items():
        for kind in kinds:
            side = chains.side_states(kind)[0]
            for end in search.LOADS_PF:
                if end > limits[output]:
                    continue
                for other in search.LOADS_PF:
                    if other > limits[chains.OTHER_OUTPUT[output]]:
                        continue
                    case = chains.Case(INV, kind, side, 1, end, other)
                    rows.append((case, "rise", 0.1, 0.1, gap_of(output, end, other)))
    return rows


ONE_SIDED = {"CO": 0.0025, "S": 0.004}


def test_joint_limits_stand_where_every_case_passes():
    assert search.joint_limits(grid_rows(lambda output, end, other: 4.9, ONE_SIDED), ONE_SIDED) == ONE_SIDED


def test_load_on_s_cuts_the_limit_of_s():
    # CO slows with the load on S, as in the extracted cell, and passes only up to 2 fF on S
    def gap(output, end, other):
        return 5.0 if output == "CO" and other <= 0.002 else (5.01 if output == "CO" else 1.0)

    assert search.joint_limits(grid_rows(gap, ONE_SIDED), ONE_SIDED) == {"CO": 0.0025, "S": 0.002}


@pytest.mark.parametrize("first, second", [(5.01, 1.0), (1.0, 5.01)])
def test_joint_limits_take_the_worse_of_two_cases_in_either_order(first, second):
    # Two cases at one grid point, CO into 1.5 fF with 3 fF on S: the worse one decides
    rows = grid_rows(lambda output, end, other: 1.0, ONE_SIDED)
    for gap in (first, second):
        rows.append((chains.Case(INV, "co_a", chains.side_states("co_a")[1], 1, 0.0015, 0.003), "fall", 0.1, 0.1,
                     gap))
    assert search.joint_limits(rows, ONE_SIDED) == {"CO": 0.0025, "S": 0.0025}


def test_joint_limits_keep_the_larger_share_of_both():
    # CO passes to 2.5 fF only with S at 1 fF, and to 1.5 fF with S up to 3 fF: 0.6 of CO beats 0.25 of S
    def gap(output, end, other):
        if output == "CO":
            return 1.0 if end <= 0.0015 or other <= 0.001 else 5.01
        return 1.0 if end <= 0.003 or other <= 0.001 else 5.01

    assert search.joint_limits(grid_rows(gap, ONE_SIDED), ONE_SIDED) == {"CO": 0.0015, "S": 0.003}


def test_joint_limits_without_a_pass_at_the_least_loads():
    assert search.joint_limits(grid_rows(lambda output, end, other: 5.01, ONE_SIDED), ONE_SIDED) is None


def test_joint_limits_with_a_missing_grid_point_fail():
    rows = [row for row in grid_rows(lambda output, end, other: 1.0, ONE_SIDED)
            if not (row[0].kind.startswith("s") and row[0].load_pf == 0.002 and row[0].other_pf == 0.0015)]
    with pytest.raises(chains.ChainError, match="no case of S into 2 fF with 1.5 fF on CO"):
        search.joint_limits(rows, ONE_SIDED)


def test_main_writes_the_joint_limits(fake_search, monkeypatch):
    folder, _ = fake_search

    def loaded_rows_of(corner, build, jobs, drivers, limits):
        # Past 2 fF on S, every CO case fails
        return [(chains.Case(driver, kind, side, 1, load, other), "rise", 0.1, 0.1,
                 5.01 if output == "CO" and other > 0.002 else 1.0)
                for driver in drivers for output, kinds in search.OUTPUTS.items() for kind in kinds
                for side in chains.side_states(kind)
                for load in search.LOADS_PF if load <= limits[output]
                for other in search.LOADS_PF if chains.OTHER_PF < other <= limits[chains.OTHER_OUTPUT[output]]]

    monkeypatch.setattr(search, "search_loaded", loaded_rows_of)
    assert search.main(["--corners", f"{TYP},{SLOW}", "--build", str(folder / "build")]) == 0
    limits = {(corner, output): float(value) for corner, output, value in table_rows(folder / "chain_limits.tsv")}
    assert limits == {(TYP, "CO"): 0.003, (TYP, "S"): 0.002, (SLOW, "CO"): 0.002, (SLOW, "S"): 0.002}
    assert (folder / "build" / SLOW / "gaps_loaded.tsv").is_file()


def test_loaded_cases_reach_each_limit(monkeypatch):
    captured = {}
    monkeypatch.setattr(search, "run_groups", lambda corner, build, jobs, groups: captured.update(groups) or [])
    search.search_loaded(TYP, Path("unused"), 1, [INV], {"CO": 0.0025, "S": 0.002})
    cases = [case for group in captured.values() for case in group]
    for output, other in (("CO", 0.002), ("S", 0.0025)):
        mine = [case for case in cases if chains.KINDS[case.kind][1] == output]
        print(f"{output}: {len(mine)} cases in {len({case.other_pf for case in mine})} decks")
        assert max(case.load_pf for case in mine) == {"CO": 0.0025, "S": 0.002}[output]
        assert sorted({case.other_pf for case in mine}) == [load for load in (0.0015, 0.002, 0.0025) if load <= other]
    assert len(cases) == 6 * 4 * 2 + 12 * 3 * 3


def test_unknown_corner_fails_before_any_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "chain_search.py"), "--corners",
                             "typ_1p20V_25C,nokit_1p20V_25C", "--build", str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "unknown corner nokit_1p20V_25C" in result.stderr
    assert not any(tmp_path.iterdir())
