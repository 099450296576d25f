"""Pin access tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pin_access.py"
CASES = ROOT / "tests" / "cases"
NARROW = CASES / "pinprobe_narrow.lef"
BARS = CASES / "pinprobe_bars.lef"
BAGEL_LEF = ROOT / "build" / "views" / "lef" / "bagel_fa14_1.lef"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
POSITIONS = 7


def kit_lef():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    return Path(pdk_root) / KIT_LEF


def run(lef, cell, *options, env=None):
    command = [sys.executable, str(SCRIPT), "--lef", str(lef), "--cell", cell, *options]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0].startswith("probe"):
            rows[(int(fields[1]), fields[3])] = (int(fields[4]), int(fields[5]), fields[6])
    print(f"{cell} {' '.join(options)}: exit {result.returncode}, {len(rows)} rows")
    return result, rows


def results(rows):
    return [row[2] for row in rows.values()]


def fake_openroad(directory, body):
    directory.mkdir(exist_ok=True)
    tool = directory / "openroad"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    return {**os.environ, "PATH": f"{directory}{os.pathsep}{os.environ['PATH']}"}


@pytest.mark.parametrize("cell", ["sg13g2_xor2_1", "sg13g2_mux2_1"])
def test_kit_cell_passes(cell):
    result, rows = run(kit_lef(), cell)
    assert result.returncode == 0, result.stdout + result.stderr
    assert {offset for offset, _ in rows} == set(range(POSITIONS))
    assert set(results(rows)) == {"ok"}
    assert f"PASS {cell}" in result.stdout


def test_narrow_pin_fails():
    result, rows = run(NARROW, "pinprobe_narrow")
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(rows) == POSITIONS
    assert "FAIL" in results(rows)
    assert "ok" in results(rows)
    assert "FAIL pinprobe_narrow" in result.stdout


def test_one_position_runs():
    result, rows = run(NARROW, "pinprobe_narrow", "--positions", "1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert list(rows) == [(0, "A")]
    assert "cover only 1 of 7 track phases" in result.stdout


def test_zero_positions_fails():
    result, rows = run(NARROW, "pinprobe_narrow", "--positions", "0")
    assert result.returncode == 2
    assert "--positions must be at least 1" in result.stderr


@pytest.mark.parametrize("cell", ["pinprobe_bar63", "pinprobe_bar36"])
def test_bar_has_on_track_access(cell):
    result, rows = run(BARS, cell, "--on-track")
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(results(rows)) == {"ok"}
    assert all(on_track > 0 for _, on_track, _ in rows.values())


def test_short_bar_lacks_on_track_access():
    result, rows = run(BARS, "pinprobe_bar34", "--on-track")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL" in results(rows)
    assert any(total > 0 and on_track == 0 for total, on_track, _ in rows.values())


def test_short_bar_has_off_track_access():
    result, rows = run(BARS, "pinprobe_bar34")
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(results(rows)) == {"ok"}


def test_missing_lef_fails(tmp_path):
    result, rows = run(tmp_path / "absent.lef", "pinprobe_narrow")
    assert result.returncode == 2
    assert "LEF not found" in result.stderr
    assert not rows


def test_cell_not_in_lef_fails():
    result, rows = run(NARROW, "sg13g2_xor2_1")
    assert result.returncode == 2
    assert "cell sg13g2_xor2_1 not found" in result.stderr
    assert not rows


def test_garbled_lef_fails(tmp_path):
    garbled = tmp_path / "pinprobe_narrow.lef"
    text = NARROW.read_text()
    garbled.write_text(text[: text.index("END A")])
    result, rows = run(garbled, "pinprobe_narrow")
    assert result.returncode == 2
    assert "could not read" in result.stderr
    assert not rows


def test_missing_kit_fails(tmp_path):
    (tmp_path / "nokit").mkdir()
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    result, rows = run(NARROW, "pinprobe_narrow", env=env)
    assert result.returncode == 2
    assert "kit file not found" in result.stderr


def test_missing_openroad_fails(tmp_path):
    env = {**os.environ, "PATH": str(tmp_path)}
    result, rows = run(NARROW, "pinprobe_narrow", env=env)
    assert result.returncode == 2
    assert "openroad not found" in result.stderr


@pytest.mark.parametrize(
    "body",
    [
        "echo '[ERROR ORD-0000] crashed'; exit 1",
        "echo 'no records here'; exit 0",
        "printf 'PA\\tpin\\tzero\\n'; exit 0",
        "printf 'PA\\tcell\\tpinprobe_narrow\\t1\\nPA\\tdone\\n'; exit 0",
    ],
)
def test_bad_openroad_run_fails(tmp_path, body):
    env = fake_openroad(tmp_path / "bin", body)
    result, rows = run(NARROW, "pinprobe_narrow", env=env)
    assert result.returncode == 2
    assert "pin_access: error:" in result.stderr


def test_hung_openroad_is_killed(tmp_path, monkeypatch):
    fake_openroad(tmp_path / "bin", "sleep 30")
    spec = importlib.util.spec_from_file_location("pin_access", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "HANG_GUARD", 0.5)
    with pytest.raises(module.PinAccessError, match="did not finish"):
        module.run_openroad([str(tmp_path / "bin" / "openroad")], print)


def test_bagel_fa14_1():
    assert BAGEL_LEF.is_file(), f"{BAGEL_LEF.relative_to(ROOT)} is missing"
    result, rows = run(BAGEL_LEF, "bagel_fa14_1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(results(rows)) == {"ok"}




@pytest.mark.parametrize("cell", ["bagel_fa14_1", "bagel_fa28_1", "bagel_xor2tf_1", "bagel_xnor2tf_1", "bagel_mux2pg_1"])
@pytest.mark.parametrize("orient", ["R0", "MY"])
def test_bagel_cells_on_track(cell, orient):
    lef = BAGEL_LEF.with_name(f"{cell}.lef")
    assert lef.is_file(), f"{lef.relative_to(ROOT)} is missing"
    result, rows = run(lef, cell, "--on-track", "--orient", orient)
    assert result.returncode == 0, result.stdout + result.stderr


def test_unknown_orientation_fails():
    result, _ = run(BAGEL_LEF, "bagel_fa14_1", "--orient", "R90")
    assert result.returncode == 2
