# Row template checks

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "scripts" / "measure_template.py"
TEMPLATE = REPO / "core" / "template" / "sg13g2_row.tsv"


def run_script(*args, env=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        capture_output=True,
        text=True,
        env=env,
    )
    print(result.stdout + result.stderr)
    return result


def garbled_copy(tmp_path, old, new):
    text = TEMPLATE.read_text()
    assert old in text
    copy = tmp_path / "sg13g2_row.tsv"
    copy.write_text(text.replace(old, new, 1))
    return copy


def test_committed_template_matches_kit():
    result = run_script("--check")
    assert result.returncode == 0
    assert "PASS" in result.stdout


def test_out_reproduces_committed_file(tmp_path):
    out = tmp_path / "row.tsv"
    assert run_script("--out", out).returncode == 0
    assert out.read_bytes() == TEMPLATE.read_bytes()


def test_missing_key_fails(tmp_path):
    copy = garbled_copy(tmp_path, "rail_width\t440\n", "")
    result = run_script("--check", copy)
    assert result.returncode == 1
    assert "rail_width missing" in result.stderr


def test_non_number_fails(tmp_path):
    copy = garbled_copy(tmp_path, "site\t480\n", "site\t0.48um\n")
    result = run_script("--check", copy)
    assert result.returncode == 1
    assert "cannot parse" in result.stderr


def test_value_5nm_off_fails(tmp_path):
    copy = garbled_copy(tmp_path, "nwell_y0\t1750\n", "nwell_y0\t1755\n")
    result = run_script("--check", copy)
    assert result.returncode == 1
    assert "nwell_y0 is 1755, measured 1750" in result.stderr


def test_swapped_keys_fail(tmp_path):
    copy = garbled_copy(tmp_path, "psd_row_y0\t1760\npsd_row_y1\t3600\n", "psd_row_y1\t3600\npsd_row_y0\t1760\n")
    assert run_script("--check", copy).returncode == 1


def test_missing_template_fails(tmp_path):
    result = run_script("--check", tmp_path / "none.tsv")
    assert result.returncode == 1
    assert "file not found" in result.stderr


def test_wrong_kit_fails(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    result = run_script("--check", env={**os.environ, "PDK_ROOT": str(nokit)})
    assert result.returncode == 2
    assert f"kit not found: {nokit / 'ihp-sg13g2'}" in result.stderr


def test_unset_pdk_root_fails():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_script("--check", env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


def test_inconsistent_cell_fails():
    # The kit's sg13g2_buf_1 has pSD overhangs of 65 and 70 nm
    result = run_script("--check", "--cells", "sg13g2_inv_1", "sg13g2_buf_1")
    assert result.returncode == 2
    assert "pSD overhangs differ" in result.stderr


def test_unknown_cell_fails():
    result = run_script("--check", "--cells", "sg13g2_inv_1", "sg13g2_nocell_1")
    assert result.returncode == 2
    assert "sg13g2_nocell_1 not in the kit GDS" in result.stderr


def test_disagreeing_cells_are_reported():
    spec = importlib.util.spec_from_file_location("measure_template", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    first = dict.fromkeys(module.KEYS, 0)
    second = {**first, "rail_width": 5}
    assert module.compare_cells({"a": first, "b": first}) == []
    assert module.compare_cells({"a": first, "b": second}) == ["rail_width: a has 0, b has 5"]
