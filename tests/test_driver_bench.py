# Driver bench error paths

import importlib.util
import sys
from pathlib import Path

import pytest

from bagel import chains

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
    monkeypatch.setattr(driver, "chain_timing", lambda corner: (4.25, 1))
    assert driver.main() == 0
    printed = capsys.readouterr().out
    assert "weak_gate_errors = 0" in printed
    assert "chain_stages = 3" in printed
    assert "required_drive = 1" in printed
    assert "chain_liberty_optimism_pct = 4.25" in printed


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
