# Chain search admission and limits

import importlib.util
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

    monkeypatch.setattr(search, "search", rows_of)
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
