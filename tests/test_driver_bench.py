# Driver bench figures and error paths

import importlib.util
import sys
from pathlib import Path

import pytest

from bagel import chains, libparse

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches" / "driver_fa14_1.py")
driver = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver)

import adders  # noqa: E402


@pytest.fixture
def clean_run(monkeypatch):
    # Skip ngspice: every chain and weak-gate copy passes
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_1p32V_m40C")
    monkeypatch.setattr(driver, "simulate", lambda name, body, nodes: {"time": [0.0]})
    monkeypatch.setattr(driver, "outputs_judged", lambda columns, stages, sequence, vdd: (0, 0.0))


def test_chain_error_becomes_bench_error(clean_run, monkeypatch):
    def broken(corner):
        raise chains.ChainError(f"bagel_fa14_1: no arc A to S at {corner}")

    monkeypatch.setattr(driver, "chain_timing", broken)
    with pytest.raises(adders.BenchError, match="no arc A to S at fast_1p32V_m40C"):
        driver.main()


def test_figures_printed_after_chain_timing(clean_run, monkeypatch, capsys):
    monkeypatch.setattr(driver, "chain_timing", lambda corner: (4.25, 3.5, 1))
    assert driver.main() == 0
    printed = capsys.readouterr().out
    assert "weak_gate_errors = 0" in printed
    assert "chain_stages = 3" in printed
    assert "required_drive = 1" in printed
    assert "chain_liberty_optimism_pct = 4.25" in printed
    assert "chain_liberty_optimism_both_loaded_pct = 3.5" in printed


def test_garbled_driver_list_fails(tmp_path, monkeypatch):
    listing = tmp_path / "allowed_drivers.tsv"
    listing.write_text("cell\tpin\tadmitted by\nsg13g2_inv_1\tY\n")
    monkeypatch.setattr(driver, "ALLOWED", listing)
    with pytest.raises(adders.BenchError, match="garbled line"):
        driver.allowed_drivers()


def test_missing_driver_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(driver, "ALLOWED", tmp_path / "none.tsv")
    with pytest.raises(adders.BenchError, match="no allowed driver list"):
        driver.allowed_drivers()


# Chains judged against the adder equations

VDD = 1.2
SEQUENCE = [0, 7, 1, 6, 3]
CASES = ROOT / "tests" / "cases"


def full_adder(a, b, carry):
    return a ^ b ^ carry, (a & b) | (a & carry) | (b & carry)


def chain_levels(stages, sequence=SEQUENCE):
    # Every S and CO at its rail, each stage taking its carry from the stage before
    levels = {f"v({tag}_{node})": [] for tag in stages for node in ("s", "co")}
    for state in sequence:
        a, b, carry = (state >> 2) & 1, (state >> 1) & 1, state & 1
        for tag in stages:
            sum_bit, carry = full_adder(a, b, carry)
            levels[f"v({tag}_s)"].append(VDD * sum_bit)
            levels[f"v({tag}_co)"].append(VDD * carry)
    return levels


def held(levels):
    # Each state's level from 1 ns into the state to its end, one shared time axis as wrdata writes it
    count = len(next(iter(levels.values())))
    times = [0.0]
    for step in range(count):
        times += [(step * adders.STATE_NS + 1) * 1e-9, ((step + 1) * adders.STATE_NS - 0.5) * 1e-9]
    columns = {"time": times}
    for node, values in levels.items():
        columns[node] = [values[0]] + [value for value in values for _ in range(2)]
    return columns


def test_chain_levels_by_hand():
    # State 6 is A = B = 1, CI = 0: S = 0 then 1, 1 as the carry stays high; state 1 carries CI = 1 into one stage only
    levels = chain_levels(["x1", "x2", "x3"], [6, 1])
    assert [levels[f"v(x{stage}_s)"][0] for stage in (1, 2, 3)] == [0, VDD, VDD]
    assert [levels[f"v(x{stage}_co)"][0] for stage in (1, 2, 3)] == [VDD, VDD, VDD]
    assert [levels[f"v(x{stage}_s)"][1] for stage in (1, 2, 3)] == [VDD, 0, 0]
    assert [levels[f"v(x{stage}_co)"][1] for stage in (1, 2, 3)] == [0, 0, 0]


def test_clean_chain_has_no_errors():
    for length in (1, 2, 3):
        stages = [f"c{length}x{stage}" for stage in range(1, length + 1)]
        assert driver.outputs_judged(held(chain_levels(stages)), stages, SEQUENCE, VDD) == (0, 0.0)


def judged_chain_swing(bench, high_short=0.12, low_above=0.06):
    # The second S is high in state 6, the third CO low in state 1; 0.12 V short is 10% of the supply
    stages = ["c3x1", "c3x2", "c3x3"]
    levels = chain_levels(stages)
    assert levels["v(c3x2_s)"][3] == VDD and levels["v(c3x3_co)"][2] == 0
    levels["v(c3x2_s)"][3] = VDD - high_short
    levels["v(c3x3_co)"][2] = low_above
    errors, swing = bench.outputs_judged(held(levels), stages, SEQUENCE, VDD)
    print(f"high {high_short} V short, low {low_above} V up: {errors} errors, worst {swing:.4g}%")
    assert errors == 0
    assert swing == pytest.approx(100 * 0.12 / 1.2)


@pytest.mark.parametrize("high_short, low_above", [(0.12, 0.06), (0.06, 0.12)])
def test_worst_chain_swing_in_both_orders(high_short, low_above):
    judged_chain_swing(driver, high_short, low_above)


@pytest.mark.parametrize("node, step, level, errors", [
    ("v(c3x2_s)", 3, VDD / 2 + 0.001, 0), ("v(c3x2_s)", 3, VDD / 2 - 0.001, 1),
    ("v(c3x3_co)", 2, VDD / 2 + 0.001, 1), ("v(c3x3_co)", 2, VDD / 2 - 0.001, 0),
])
def test_chain_level_just_past_half_the_supply(node, step, level, errors):
    stages = ["c3x1", "c3x2", "c3x3"]
    levels = chain_levels(stages)
    levels[node][step] = level
    counted, swing = driver.outputs_judged(held(levels), stages, SEQUENCE, VDD)
    print(f"{node} at {level:.3f} V in state {SEQUENCE[step]}: {counted} errors, worst {swing:.4g}%")
    assert counted == errors

    # A wrong level lies 0.601 V from its rail, a right one 0.599 V
    assert swing == pytest.approx(100 * (VDD / 2 + (0.001 if errors else -0.001)) / VDD)


def test_chain_with_a_missing_output_fails():
    stages = ["c2x1", "c2x2"]
    levels = chain_levels(stages)
    del levels["v(c2x2_co)"]
    with pytest.raises(KeyError, match="c2x2_co"):
        driver.outputs_judged(held(levels), stages, SEQUENCE, VDD)


def test_chain_waveform_that_ends_early_fails():
    stages = ["c1x1"]
    columns = held(chain_levels(stages, SEQUENCE[:-1]))
    with pytest.raises(adders.BenchError, match="ends at"):
        driver.outputs_judged(columns, stages, SEQUENCE, VDD)


# Pass, chain length and required drive

@pytest.mark.parametrize("errors, swing, expected", [(0, 2.0, True), (0, 2.001, False), (1, 0.0, False)])
def test_pass_at_the_swing_limit(errors, swing, expected):
    assert driver.passes(errors, swing) is expected


@pytest.mark.parametrize("passing, stages", [
    ({1: True, 2: False, 3: True}, 1), ({1: True, 2: True, 3: True}, 3),
    ({1: False, 2: True, 3: True}, 0), ({1: True, 2: True, 3: False}, 2),
])
def test_chain_stages_stop_at_the_first_failure(passing, stages):
    assert driver.chain_stages(passing) == stages


def test_chain_stages_without_a_chain_fails():
    with pytest.raises(KeyError):
        driver.chain_stages({1: True})


@pytest.mark.parametrize("first_passes, outcomes, required, tried", [
    (True, {2: True, 4: True, 8: True}, 1, []),
    (False, {2: False, 4: True, 8: True}, 4, [2, 4]),
    (False, {2: True, 4: False, 8: False}, 2, [2]),
    (False, {2: False, 4: False, 8: False}, 99, [2, 4, 8]),
])
def test_required_drive_is_the_weakest_passing_inverter(first_passes, outcomes, required, tried):
    calls = []

    def stronger_passes(drive):
        calls.append(drive)
        return outcomes[drive]

    assert driver.required_drive(first_passes, stronger_passes) == required
    assert calls == tried


@pytest.fixture
def scripted_run(monkeypatch):
    # Skip ngspice and chain timing: each copy's errors and swing come from a table keyed by its first stage
    simulated, outcomes = [], {}
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setattr(driver, "simulate", lambda name, body, nodes: simulated.append(name) or {"time": [0.0]})
    monkeypatch.setattr(driver, "outputs_judged", lambda columns, stages, sequence, vdd: outcomes[stages[0]])
    monkeypatch.setattr(driver, "chain_timing", lambda corner: (1.0, 1.0, 1))
    return simulated, outcomes


def test_main_stops_the_chain_at_its_first_failure(scripted_run, capsys):
    simulated, outcomes = scripted_run
    outcomes.update({"wn": (2, 0.0), "wd": (1, 0.0), "c1x1": (0, 2.0), "c2x1": (0, 2.001), "c3x1": (0, 0.0)})
    assert driver.main() == 0
    printed = capsys.readouterr().out
    assert "weak_gate_errors = 3" in printed
    assert "chain_stages = 1" in printed
    assert "required_drive = 1" in printed
    assert simulated == ["driver"]


def test_main_tries_stronger_inverters_in_turn(scripted_run, capsys):
    simulated, outcomes = scripted_run
    outcomes.update({"wn": (0, 0.0), "wd": (0, 0.0), "c1x1": (1, 0.0), "c2x1": (0, 0.0), "c3x1": (0, 0.0),
                     "i2": (0, 3.0), "i4": (0, 1.5), "i8": (0, 0.0)})
    assert driver.main() == 0
    printed = capsys.readouterr().out
    assert "chain_stages = 0" in printed
    assert "required_drive = 4" in printed
    assert simulated == ["driver", "inv_2", "inv_4"]


def test_main_prints_99_where_no_inverter_passes(scripted_run, capsys):
    simulated, outcomes = scripted_run
    outcomes.update({"wn": (0, 0.0), "wd": (0, 0.0), "c1x1": (0, 5.0), "c2x1": (0, 5.0), "c3x1": (0, 5.0),
                     "i2": (1, 0.0), "i4": (0, 2.5), "i8": (3, 9.0)})
    assert driver.main() == 0
    assert "required_drive = 99" in capsys.readouterr().out
    assert simulated == ["driver", "inv_2", "inv_4", "inv_8"]


# Allowed driver lists

def test_driver_list_keeps_its_order(monkeypatch):
    monkeypatch.setattr(driver, "ALLOWED", CASES / "driver_list_two.tsv")
    assert driver.allowed_drivers() == ["sg13g2_nor4_1", "sg13g2_inv_1"]


def test_empty_driver_list_fails(monkeypatch):
    monkeypatch.setattr(driver, "ALLOWED", CASES / "driver_list_empty.tsv")
    with pytest.raises(adders.BenchError, match="lists no driver"):
        driver.allowed_drivers()


def test_unknown_driver_fails(monkeypatch):
    monkeypatch.setattr(driver, "ALLOWED", CASES / "driver_list_unknown.tsv")
    with pytest.raises(adders.BenchError, match=r"driver_list_unknown.tsv:4: garbled line .*sg13g2_inv_2"):
        driver.allowed_drivers()


# Chain timing cases from the Liberty limits

def chain_loads(old=None, new=None):
    text = (CASES / "chain_loads.lib").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return libparse.parse_liberty(text, "chain_loads.lib")


def test_chain_length_two_only_where_the_pin_fits():
    # A fits the S limit of 4 fF exactly, B is 4.1 fF on its rise and CI 4.1 fF on its fall
    _, lengths, _ = driver.chain_cases(chain_loads(), ["sg13g2_inv_1"])
    assert set(chains.KINDS) == {"co_ci", "co_a", "co_b", "s_a", "s_b", "s_ci"}
    assert lengths == {"s_a": 2, "s_b": 1, "s_ci": 1, "co_a": 2, "co_b": 2, "co_ci": 2}


def test_chain_loads_are_the_least_and_max_capacitance():
    cases, _, limits = driver.chain_cases(chain_loads(), ["sg13g2_inv_1"])
    assert limits == {"S": 0.004, "CO": 0.005}
    for kind, (_, output) in chains.KINDS.items():
        loads = sorted({case.load_pf for case in cases if case.kind == kind})
        others = sorted({case.other_pf for case in cases if case.kind == kind})
        assert loads == ([0.001, 0.004] if output == "S" else [0.005]), kind
        assert others == ([0.005] if output == "S" else [0.001, 0.004]), kind

    # Four side states switch S and two switch CO: 16 + 8 + 8 S cases, and 3 x 4 CO cases at two loads on S
    print(f"{len(cases)} cases behind one driver")
    assert len(cases) == 56
    assert len(driver.chain_cases(chain_loads(), ["sg13g2_inv_1", "sg13g2_nor4_1"])[0]) == 112


def test_both_loaded_cases_carry_the_other_limit():
    cases, _, limits = driver.chain_cases(chain_loads(), ["sg13g2_inv_1"])
    loaded = [case for case in cases if driver.both_loaded(case, limits)]
    assert {case.other_pf for case in loaded if case.kind.startswith("co")} == {0.004}
    assert {case.other_pf for case in loaded if case.kind.startswith("s")} == {0.005}
    assert len(loaded) == 32 + 12


@pytest.mark.parametrize("old, new, message", [
    ("      max_capacitance : 0.004;\n", "", "pin S has no usable max_capacitance"),
    ("min_capacitance : 0.005;", "min_capacitance : low;", "pin CO has no usable min_capacitance"),
    ("min_capacitance : 0.001;", "min_capacitance : 0.0041;", "min_capacitance above max_capacitance"),
    ("pin (S) {", "pin (SUM) {", "pin S has no usable max_capacitance"),
])
def test_garbled_chain_loads_fail(old, new, message):
    with pytest.raises(chains.ChainError, match=message):
        driver.chain_cases(chain_loads(old, new), ["sg13g2_inv_1"])


# Worst gap over every case and over the cases with both outputs loaded

@pytest.fixture
def gaps_by_case(tmp_path, monkeypatch):
    # Skip ngspice and the Liberty reads: every case's gap comes from a rule on the case
    rule = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(driver.libparse, "read_liberty", lambda path: chain_loads())
    monkeypatch.setattr(driver, "allowed_drivers", lambda: ["sg13g2_inv_1"])
    monkeypatch.setattr(driver, "signoff_includes", lambda: [])
    monkeypatch.setattr(driver, "run", lambda name, text: "")
    monkeypatch.setattr(driver.chains, "read_measures", lambda text, cases: {})
    monkeypatch.setattr(driver.chains, "judge", lambda cases, delays, kit, ours: [
        (case, edge, 0.1, 0.1, rule["gap"](case)) for case in cases for edge in ("rise", "fall")])
    return rule


@pytest.mark.parametrize("loaded_gap, other_gap", [(6.0, 4.0), (4.0, 6.0)])
def test_both_loaded_figure_in_either_order(gaps_by_case, loaded_gap, other_gap):
    # The case library limits S to 4 fF and CO to 5 fF, and CO also has 5 fF as its least load
    def gap(case):
        other_limit = 0.004 if case.kind.startswith("co") else 0.005
        return loaded_gap if case.other_pf == other_limit else other_gap

    gaps_by_case["gap"] = gap
    optimism, loaded, length = driver.chain_timing("typ_1p20V_25C")
    print(f"both loaded {loaded_gap}%, others {other_gap}%: figures {optimism}, {loaded}")
    assert optimism == pytest.approx(6.0)
    assert loaded == pytest.approx(loaded_gap)
    assert length == 2


def test_both_loaded_figure_just_past_the_limit(gaps_by_case):
    gaps_by_case["gap"] = lambda case: 5.01 if case.kind == "co_a" and case.other_pf == 0.004 else 5.0
    optimism, loaded, _ = driver.chain_timing("typ_1p20V_25C")
    assert loaded > chains.OPTIMISM_LIMIT_PCT
    assert optimism == pytest.approx(5.01)
