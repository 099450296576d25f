# Chain bench figures

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("chain_bench", ROOT / "benches" / "chain_fa14_1.py")
chain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain)
VDD = 1.2


def ideal_rows(change=None):
    # One row a state at its sample time, every output at its rail, as wrdata's time and value pairs
    rows = []
    for index, state in enumerate(chain.STATES):
        levels = {name: VDD * bit for name, bit in chain.expected(state).items()}
        if change:
            change(index, levels)
        time = index * chain.PERIOD + chain.SAMPLE
        rows.append([value for name in chain.SIGNALS for value in (time, levels[name])])
    return rows


def table(rows):
    return "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def write(tmp_path, text):
    path = tmp_path / "chain_fa14_1.dat"
    path.write_text(text)
    return path


def test_expected_outputs_by_hand():
    # A, B, CI = 1, 1, 0: S = 0, CO = 1; second cells see S = 0, so S' = 1 and CO' = 0
    assert chain.expected("110") == {"s1": 0, "co1": 1, "s2": 1, "co2": 0, "s3": 0, "co3": 1, "s4": 1, "co4": 0}


def test_clean_run_has_no_errors(tmp_path):
    rows = chain.read_columns(write(tmp_path, table(ideal_rows())))
    assert chain.count_errors(rows, VDD) == (0, 0.0)


# S' of state 2 should be high and CO' low; each is set just past and just inside its threshold
@pytest.mark.parametrize("signal, level, errors", [
    ("s2", 0.9 * VDD - 0.001, 1), ("s2", 0.9 * VDD + 0.001, 0),
    ("co2", 0.1 * VDD + 0.001, 1), ("co2", 0.1 * VDD - 0.001, 0),
])
def test_level_just_past_the_threshold(tmp_path, signal, level, errors):
    def move(index, levels):
        if index == 2:
            levels[signal] = level
    assert (chain.expected(chain.STATES[2])["s2"], chain.expected(chain.STATES[2])["co2"]) == (1, 0)
    rows = chain.read_columns(write(tmp_path, table(ideal_rows(move))))
    assert chain.count_errors(rows, VDD)[0] == errors


@pytest.mark.parametrize("first, second", [(0.06, 0.12), (0.12, 0.06)])
def test_worst_swing_in_both_orders(tmp_path, first, second):
    def miss(index, levels):
        if index == 1:
            levels["s1"] = VDD - first
        if index == 5:
            levels["s1"] = VDD - second
    assert chain.expected(chain.STATES[1])["s1"] == 1 and chain.expected(chain.STATES[5])["s1"] == 1
    rows = chain.read_columns(write(tmp_path, table(ideal_rows(miss))))
    assert chain.count_errors(rows, VDD) == (0, pytest.approx(100 * 0.12 / VDD))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        chain.read_columns(tmp_path / "chain_fa14_1.dat")


def test_garbled_line_fails(tmp_path):
    text = table(ideal_rows()).replace("e", "x", 1)
    with pytest.raises(SystemExit, match="not a row of numbers"):
        chain.read_columns(write(tmp_path, text))


def test_missing_column_fails(tmp_path):
    lines = table(ideal_rows()).splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    with pytest.raises(SystemExit, match="expected 16 columns"):
        chain.read_columns(write(tmp_path, "\n".join(lines)))


def test_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no data"):
        chain.read_columns(write(tmp_path, ""))


def test_short_transient_fails(tmp_path):
    rows = chain.read_columns(write(tmp_path, table(ideal_rows()[:-1])))
    with pytest.raises(SystemExit, match="short of the last sample"):
        chain.count_errors(rows, VDD)
