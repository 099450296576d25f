# Cell datasheet

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bagel import datasheet
from bagel.libparse import read_liberty, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "bagel_fa14_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C")
VDD = 1.2

# Made-up commits of the sign-off run and of the committed views
RUN_COMMIT = "0123456789abcdef0123456789abcdef01234567"
VIEW_COMMIT = "fedcba9876543210fedcba9876543210fedcba98"
PROVENANCE = [f"commit {RUN_COMMIT}", "tree clean", "command signoff run signoff/bagel.toml"]
RUN_SOURCE = "signoff run signoff/bagel.toml on commit 0123456789ab"

# Made-up bench figures, each printed exactly as the page prints it
DAVIS = {
    "typ_1p20V_25C": {"errors": "0", "swing_loss_pct": "0.0123", "delay_max_ps": "962.8",
                      "reference_delay_max_ps": "345.1", "delay_ratio": "2.79"},
    "slow_1p08V_125C": {"errors": "1", "swing_loss_pct": "0.0456", "delay_max_ps": "1811.4",
                        "reference_delay_max_ps": "612.3", "delay_ratio": "2.96"},
    "slow_1p08V_m40C": {"errors": "2", "swing_loss_pct": "0.789", "delay_max_ps": "7420.6",
                        "reference_delay_max_ps": "701.9", "delay_ratio": "10.57"},
    "fast_1p32V_m40C": {"errors": "0", "swing_loss_pct": "0.00321", "delay_max_ps": "512.7",
                        "reference_delay_max_ps": "198.4", "delay_ratio": "2.58"},
}
POWER = {"power_uw": "3.21", "buffer_power_uw": "14.7", "input_power_uw": "5.68",
         "reference_power_uw": "11.9", "power_ratio": "0.75"}
DRIVER = {
    "typ_1p20V_25C": {"required_drive": "1", "chain_stages": "3", "weak_gate_errors": "0",
                      "chain_liberty_optimism_pct": "1.25",
                      "chain_liberty_optimism_both_loaded_pct": "1.10"},
    "slow_1p08V_125C": {"required_drive": "2", "chain_stages": "2", "weak_gate_errors": "4",
                        "chain_liberty_optimism_pct": "3.40",
                        "chain_liberty_optimism_both_loaded_pct": "3.30"},
    "slow_1p08V_m40C": {"required_drive": "4", "chain_stages": "1", "weak_gate_errors": "17",
                        "chain_liberty_optimism_pct": "0.00",
                        "chain_liberty_optimism_both_loaded_pct": "0.00"},
    "fast_1p32V_m40C": {"required_drive": "1", "chain_stages": "3", "weak_gate_errors": "1",
                        "chain_liberty_optimism_pct": "2.75",
                        "chain_liberty_optimism_both_loaded_pct": "2.60"},
}

KIT_LEF = """VERSION 5.8 ;
MACRO sg13g2_and2_1
  SIZE 2.4 BY 3.78 ;
END sg13g2_and2_1
MACRO sg13g2_a21o_1
  SIZE 3.36 BY 3.78 ;
END sg13g2_a21o_1
MACRO sg13g2_xor2_1
  SIZE 3.84 BY 3.78 ;
END sg13g2_xor2_1
MACRO sg13g2_xnor2_1
  SIZE 3.84 BY 3.78 ;
END sg13g2_xnor2_1
MACRO sg13g2_mux2_1
  SIZE 4.8 BY 3.78 ;
END sg13g2_mux2_1
END LIBRARY
"""

# The larger of the rise and fall capacitance of sg13g2_inv_1 A in the kit cases, and the kit Liberty of each corner
KIT_INVERTER_FF = {"typ_1p20V_25C": 2.9, "slow_1p08V_125C": 2.75, "fast_1p32V_m40C": 3.1}
KIT_CORNER = {"typ_1p20V_25C": "typ_1p20V_25C", "slow_1p08V_125C": "slow_1p08V_125C",
              "slow_1p08V_m40C": "slow_1p08V_125C", "fast_1p32V_m40C": "fast_1p32V_m40C"}

# Pin charges in pC by input, output and load, and the capacitances in fF that they give at 1.2 V.
# S at 1 fF: rise (0.012 + 0.024) / 2 / 1.2 = 15 fF, fall 0.012 / 1.2 = 10 fF, mean 12.5 fF.
# S at 10 fF: rise 0.036 / 1.2 = 30 fF, fall (0.024 + 0.012) / 2 / 1.2 = 15 fF, mean 22.5 fF.
# CO at 1 fF: rise 4 fF, fall 6 fF, mean 5 fF. CO at 10 fF: rise 8 fF, fall 10 fF, mean 9 fF.
CHARGES = {
    "S": {0.001: {"rise": [0.012, 0.024], "fall": [-0.012]}, 0.010: {"rise": [0.036], "fall": [-0.024, -0.012]}},
    "CO": {0.001: {"rise": [0.0048], "fall": [-0.0072]}, 0.010: {"rise": [0.0096], "fall": [-0.012]}},
}
BY_HAND = {"S": {0.001: 12.5, 0.010: 22.5}, "CO": {0.001: 5.0, 0.010: 9.0}}

# Each input takes the charges above times its own factor, which keeps them below the Liberty capacitance
INPUT_SCALE = {"A": 0.2, "B": 0.4, "CI": 0.1}


def made_up_results(charges, outputs=("S", "CO"), pins=("A",), scale=None, passive=None):
    """Return results of made-up runs, with a passive record of each pin carrying passive[pin] pC (99 by default)."""
    jobs = []
    loads = sorted(charges[outputs[0]])
    for pin in pins:
        factor = (scale or {}).get(pin, 1.0)
        for load_index, load in enumerate(loads):
            records = [{"output": None, "state": {}, "edge": "rise", "pin_charge_pc": (passive or {}).get(pin, 99.0)}]
            for output in outputs:
                for edge in ("rise", "fall"):
                    for charge in charges[output][load][edge]:
                        records.append({"output": output, "state": {}, "edge": edge,
                                        "pin_charge_pc": charge * factor})
            jobs.append({"pin": pin, "slew_index": 0, "load_index": load_index, "load_pf": load,
                         "records": records})

            # A slower slew must not enter the table
            jobs.append({"pin": pin, "slew_index": 1, "load_index": load_index, "load_pf": load,
                         "records": [{**record, "pin_charge_pc": 5.0} for record in records]})
    return {"jobs": jobs, "leakage": {}}


def write_log(folder, name, figures):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["bench: running"] + [f"{key} = {value}" for key, value in figures.items()]
    (folder / name).write_text("\n".join(lines) + "\n")


def fake_git(commit=VIEW_COMMIT, status=""):
    calls = []

    def git(arguments):
        calls.append(arguments)
        if arguments[:3] == ["log", "-1", "--format=%H"]:
            return f"{commit}\n" if commit else ""
        if arguments[0] == "status":
            return status
        raise AssertionError(f"unexpected git call {arguments}")

    git.calls = calls
    return git


def stamp(path, seconds):
    os.utime(path, (seconds, seconds))


def set_rebuilt(run_dir, view, status, text="made up"):
    # Rewrite one entry of the rebuilt check, keeping the report's date
    report = run_dir / "report.json"
    finished = report.stat().st_mtime
    data = json.loads(report.read_text())
    items = [item for item in data["checks"]["rebuilt"]["items"] if item["name"] != datasheet.shown(view)]
    if status is not None:
        items.append({"name": datasheet.shown(view), "status": status, "text": text})
    data["checks"]["rebuilt"]["items"] = items
    report.write_text(json.dumps(data) + "\n")
    stamp(report, finished)


def fixture_views(lib, lef):
    return [lib / f"bagel_{corner}.lib" for corner in CORNERS] + [lef]


def write_run(run_dir, provenance, lines=PROVENANCE, written=0.0, started=1.0, finished=600.0, views=()):
    """Write a report whose rebuilt check passed views, a run mark and a provenance, dated from an hour ago."""
    run_dir.mkdir(parents=True, exist_ok=True)
    base = time.time() - 3600
    items = [{"name": datasheet.shown(view), "status": "pass", "text": "equals the build"} for view in views]
    report = {"name": "bagel", "verdict": "PASS", "figures": {}, "checks": {"rebuilt": {"status": "pass",
                                                                                       "items": items}}}
    (run_dir / "report.json").write_text(json.dumps(report) + "\n")
    (run_dir / ".signoff").write_text("")
    provenance.write_text("\n".join(lines) + "\n")
    stamp(provenance, base + written)
    stamp(run_dir / ".signoff", base + started)
    stamp(run_dir / "report.json", base + finished)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    for corner in KIT_INVERTER_FF:
        shutil.copy(CASES / f"datasheet_kit_{corner}.lib", folder / f"sg13g2_stdcell_{corner}.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


def typical_capacitance_pc(lib, cell, pins):
    # Charge that gives each pin's Liberty capacitance at 1.2 V
    group = read_liberty(lib / "bagel_typ_1p20V_25C.lib").subgroup("cell", cell)
    return {pin: float(group.subgroup("pin", pin).get("capacitance")) * VDD for pin in pins}


@pytest.fixture
def sources(tmp_path, kit):
    run = tmp_path / "signoff" / "bagel"
    spec = run / "spec"
    for corner in CORNERS:
        write_log(spec / "davis_fa14_1" / corner, "post.log", DAVIS[corner])
        write_log(spec / "driver_fa14_1" / corner, "command.log", DRIVER[corner])
    write_log(spec / "power_fa14_1" / "typ_1p20V_25C", "post.log", POWER)
    provenance = tmp_path / "signoff" / "bagel.provenance"
    write_run(run, provenance, views=fixture_views(ROOT / "views" / "lib", ROOT / "views" / "lef" / f"{CELL}.lef"))

    results = tmp_path / "char" / "typ_1p20V_25C" / CELL / "results.json"
    results.parent.mkdir(parents=True)
    passive = typical_capacitance_pc(ROOT / "views" / "lib", CELL, INPUT_SCALE)
    results.write_text(json.dumps(made_up_results(CHARGES, pins=("A", "B", "CI"), scale=INPUT_SCALE,
                                                  passive=passive)))

    kit_lef = tmp_path / "kit.lef"
    kit_lef.write_text(KIT_LEF)
    allowed = tmp_path / "allowed_drivers.tsv"
    allowed.write_text("# made up for the datasheet tests\ncell\tpin\tadmitted by\nsg13g2_inv_1\tY\tcase run\n")
    return {"run": run, "spec": spec, "provenance": provenance, "char": tmp_path / "char", "kit_lef": kit_lef,
            "lib": ROOT / "views" / "lib", "allowed": allowed, "results": results,
            "out": tmp_path / "doc" / "datasheets" / f"{CELL}.md",
            "picture": tmp_path / "build" / "datasheets" / f"{CELL}.png"}


def arguments(sources):
    return ["--cell", CELL, "--out", str(sources["out"]), "--lib-dir", str(sources["lib"]),
            "--char-dir", str(sources["char"]), "--run-dir", str(sources["run"]),
            "--provenance", str(sources["provenance"]), "--kit-lef", str(sources["kit_lef"]),
            "--picture", str(sources["picture"]), "--allowed", str(sources["allowed"])]


def failure(sources, capsys, given=None, git=None):
    code = datasheet.main(given or arguments(sources), git=git or fake_git())
    message = capsys.readouterr().err
    print(f"generator: exit {code}, {message.strip()}")
    assert code != 0
    assert "datasheet: error:" in message
    assert not sources["out"].exists()
    assert not sources["out"].with_name(sources["out"].name + ".part").exists()
    return message


def written_page(sources, capsys, given=None, git=None):
    code = datasheet.main(given or arguments(sources), git=git or fake_git())
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 0
    return sources["out"].read_text()


def row(*cells):
    return "| " + " | ".join(cells) + " |"


def liberty_limit_ff(corner, cell, pin, lib=ROOT / "views" / "lib"):
    group = read_liberty(lib / f"bagel_{corner}.lib").subgroup("cell", cell).subgroup("pin", pin)
    return float(group.get("max_capacitance")) * 1000


# Whole page

def test_page_holds_every_figure(sources, capsys):
    git = fake_git()
    page = written_page(sources, capsys, git=git)
    lines = page.splitlines()

    # Header and layout link
    assert lines[0].startswith("<!-- Generated by 'python -m bagel.datasheet --cell bagel_fa14_1")
    assert "do not edit" in lines[0]
    assert "(../../build/datasheets/bagel_fa14_1.png)" in page
    assert "dont_touch and dont_use" in page and "MP5 and MN6" in page

    # Bench figures, row by row, at every corner
    for corner in CORNERS:
        figures = DAVIS[corner]
        assert row(corner, figures["errors"], figures["swing_loss_pct"], figures["delay_max_ps"],
                   figures["reference_delay_max_ps"], figures["delay_ratio"]) in lines
        figures = DRIVER[corner]
        assert row(corner, f"sg13g2_inv_{figures['required_drive']}", figures["weak_gate_errors"],
                   figures["chain_stages"], figures["chain_liberty_optimism_pct"],
                   figures["chain_liberty_optimism_both_loaded_pct"]) in lines
    assert row("bagel_fa14_1 cell", POWER["power_uw"]) in lines
    assert row("its sg13g2_inv_1 input drivers", POWER["input_power_uw"]) in lines
    assert row("its sg13g2_inv_1 output loads", POWER["buffer_power_uw"]) in lines
    assert row("kit reference adder with its input drivers", POWER["reference_power_uw"]) in lines
    assert f"The power ratio is {POWER['power_ratio']}." in page
    assert "The allowed drivers are sg13g2_inv_1, admitted by `case run`" in page
    assert "The allowed chain length is one" in page
    assert "7420.6 ps against 701.9 ps" in page and "the longest at any corner" in page

    # Every figure names its run and commit
    for bench in ("davis_fa14_1", "power_fa14_1", "driver_fa14_1"):
        assert f"{RUN_SOURCE}, bench {bench})" in page
    assert "with uncommitted changes" not in page
    assert ("`bagel lib --views lib --corner typ_1p20V_25C`, Liberty views/lib/bagel_typ_1p20V_25C.lib of commit "
            "fedcba987654)") in page
    assert "`bagel lib --views lib --corner CORNER`, Liberty views/lib/bagel_CORNER.lib of commit fedcba987654" in page
    asked = {Path(call[-1]).name for call in git.calls}
    assert asked == {f"bagel_{corner}.lib" for corner in CORNERS} | {f"{CELL}.lef"}

    # Liberty capacitance and delays of the committed views
    typical = read_liberty(ROOT / "views" / "lib" / "bagel_typ_1p20V_25C.lib").subgroup("cell", CELL)
    for pin, role in (("A", "addend"), ("B", "addend"), ("CI", "carry in")):
        capacitance = float(typical.subgroup("pin", pin).get("capacitance")) * 1000
        assert row(pin, "input", role, f"{capacitance:.2f}") in lines
    for corner in CORNERS:
        cell = read_liberty(ROOT / "views" / "lib" / f"bagel_{corner}.lib").subgroup("cell", CELL)
        arc = [timing for timing in cell.subgroup("pin", "CO").subgroups("timing")
               if timing.get("related_pin") == "CI" and timing.get("when") is None][0]
        for kind in ("cell_rise", "cell_fall"):
            table = read_table(arc.subgroup(kind))
            assert table.index_1[0] == 0.0186 and table.index_2[2] == 0.007
            value = f"{table.values[0][2] * 1000:.1f}"
            assert f" {value} |" in [line for line in lines if line.startswith("| CO | CI |")][0]

    # Width and capacitance growth
    assert row(CELL, "12", "5.76", "LEF views/lef/bagel_fa14_1.lef of commit fedcba987654, SIZE") in lines
    assert row("kit reference adder", "28", "13.44", "kit LEF sg13g2_stdcell, SIZE") in lines
    for pin, factor in INPUT_SCALE.items():
        for output in ("S", "CO"):
            values = [f"{BY_HAND[output][load] * factor:.2f}" for load in (0.001, 0.010)]
            assert row(pin, output, *values) in lines


def test_page_states_the_load_range_and_both_capacitances(sources, capsys):
    page = written_page(sources, capsys)
    assert "The Liberty tables of S and CO hold loads from 1 fF to 30 fF at every corner." in page
    assert "characterised up to" not in page
    assert ("The Liberty capacitance of an input is the largest charge that the pin takes over its side states and "
            "both edges, divided by the supply, with every output at 1 fF") in page
    assert "with that output at the load and the other at 1 fF." in page
    assert "so the 1 fF column lies at or below the Pins table" in page
    assert "whose largest charges give the Liberty capacitance above" in page


def test_page_compares_max_capacitance_with_one_inverter(sources, capsys):
    lines = written_page(sources, capsys).splitlines()
    broken = []
    for corner in CORNERS:
        load = KIT_INVERTER_FF[KIT_CORNER[corner]]
        limits = [liberty_limit_ff(corner, CELL, pin) for pin in ("S", "CO")]
        verdicts = ["fits" if limit >= load else "breaks max_capacitance" for limit in limits]
        broken += [(pin, corner, limit) for pin, limit in zip(("S", "CO"), limits) if limit < load]
        expected = row(corner, *(f"{limit:.2f}" for limit in limits), f"{load:.2f}", KIT_CORNER[corner], *verdicts)
        print(expected)
        assert expected in lines

    # The committed limits of both outputs lie below one inverter at every corner
    assert len(broken) == 2 * len(CORNERS)
    assert ("S", "slow_1p08V_m40C", 1.5) in broken
    assert ("CO", "typ_1p20V_25C", 2.5) in broken
    summary = [line for line in lines if " breaks the max_capacitance of " in line][0]
    assert summary.startswith("One sg13g2_inv_1 breaks the max_capacitance of S at typ_1p20V_25C")
    assert "S at slow_1p08V_m40C (1.50 fF against 2.75 fF)" in summary
    assert "CO at typ_1p20V_25C (2.50 fF against 2.90 fF)" in summary
    page = "\n".join(lines)
    assert "The kit has no Liberty at slow_1p08V_m40C, so its slow_1p08V_125C Liberty stands in there" in page


def test_page_holds_the_example_and_the_flow_settings(sources, capsys):
    page = written_page(sources, capsys)
    netlist = (ROOT / "blocks" / "rca8" / "rca8.v").read_text().splitlines()
    for name in datasheet.CELLS[CELL].example[1]:
        statement = [line.strip() for line in netlist if f" {name} (" in line][0]
        assert f"\n{statement}\n" in page
    assert "```verilog" in page and "cut from blocks/rca8/rca8.v" in page

    settings = (ROOT / "blocks" / "bagel_block" / "config.mk").read_text().splitlines()
    for variable in datasheet.ORFS_VARIABLES:
        for line in settings:
            if line.startswith(f"export {variable} "):
                assert f"\n{line}\n" in page
    assert "```make" in page and "BAGEL_ROOT := " not in page
    assert "set BAGEL_ROOT to your BAGEL checkout" in page


def test_modified_tree_is_named(sources, capsys):
    views = fixture_views(sources["lib"], ROOT / "views" / "lef" / f"{CELL}.lef")
    write_run(sources["run"], sources["provenance"], [PROVENANCE[0], "tree modified", PROVENANCE[2]], views=views)
    page = written_page(sources, capsys, git=fake_git(status=" M views/lib/bagel_typ_1p20V_25C.lib\n"))
    assert f"{RUN_SOURCE} with uncommitted changes, bench davis_fa14_1)" in page
    assert "views/lib/bagel_CORNER.lib of commit fedcba987654 with uncommitted changes" in page


def test_rerun_gives_the_same_page(sources, capsys):
    first = written_page(sources, capsys)
    assert written_page(sources, capsys) == first


def test_module_runs_and_fails_without_provenance(sources):
    sources["provenance"].unlink()
    result = subprocess.run([sys.executable, "-m", "bagel.datasheet", *arguments(sources)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "no provenance of the sign-off run" in result.stderr
    assert not sources["out"].exists()


# Failures

def test_missing_bench_log_fails(sources, capsys):
    (sources["spec"] / "driver_fa14_1" / "slow_1p08V_m40C" / "command.log").unlink()
    message = failure(sources, capsys)
    assert "driver_fa14_1" in message and "slow_1p08V_m40C" in message


def test_missing_fast_run_fails(sources, capsys):
    shutil.rmtree(sources["spec"] / "davis_fa14_1" / "fast_1p32V_m40C")
    message = failure(sources, capsys)
    assert "bench davis_fa14_1 has no run at fast_1p32V_m40C" in message


def test_missing_bench_run_fails(sources, capsys):
    shutil.rmtree(sources["spec"] / "power_fa14_1")
    message = failure(sources, capsys)
    assert "bench power_fa14_1 has no run at typ_1p20V_25C" in message


def test_missing_figure_fails(sources, capsys):
    figures = {key: value for key, value in DAVIS["slow_1p08V_125C"].items() if key != "reference_delay_max_ps"}
    write_log(sources["spec"] / "davis_fa14_1" / "slow_1p08V_125C", "post.log", figures)
    message = failure(sources, capsys)
    assert "no figure reference_delay_max_ps" in message


def test_garbled_figure_line_fails(sources, capsys):
    write_log(sources["spec"] / "davis_fa14_1" / "typ_1p20V_25C", "post.log",
              {**DAVIS["typ_1p20V_25C"], "delay_max_ps": "96x.8"})
    message = failure(sources, capsys)
    assert "garbled figure line" in message and "96x.8" in message


@pytest.mark.parametrize("line", ["delay_max_ps = ", "delay_max_ps: 962.8", "delay_max_ps = 962.8 ps",
                                  "delay_max_ps = nan", "errors = 0.5", "delay_max_ps == 962.8"])
def test_garbled_figure_forms(tmp_path, line):
    (tmp_path / "post.log").write_text(f"errors = 0\n{line}\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled figure line"):
        datasheet.read_figures(tmp_path, ("errors", "delay_max_ps"))


def test_figure_printed_twice_differently_fails(tmp_path):
    (tmp_path / "post.log").write_text("delay_max_ps = 962.8\n")
    (tmp_path / "command.log").write_text("delay_max_ps = 963.0\n")
    with pytest.raises(datasheet.DatasheetError, match="but .* gave"):
        datasheet.read_figures(tmp_path, ("delay_max_ps",))


def test_missing_liberty_fails(sources, capsys, tmp_path):
    partial = tmp_path / "lib"
    partial.mkdir()
    for corner in CORNERS[:2]:
        shutil.copy(ROOT / "views" / "lib" / f"bagel_{corner}.lib", partial)
    sources["lib"] = partial
    message = failure(sources, capsys)
    assert "bagel_slow_1p08V_m40C.lib" in message and "no such file" in message


def test_missing_fast_liberty_fails(sources, capsys, tmp_path):
    partial = tmp_path / "lib"
    partial.mkdir()
    for corner in CORNERS[:3]:
        shutil.copy(ROOT / "views" / "lib" / f"bagel_{corner}.lib", partial)
    sources["lib"] = partial
    message = failure(sources, capsys)
    assert "bagel_fast_1p32V_m40C.lib" in message and "no such file" in message


def test_missing_lef_fails(sources, capsys, tmp_path):
    arguments_without_lef = arguments(sources) + ["--lef-dir", str(tmp_path / "nowhere")]
    code = datasheet.main(arguments_without_lef, git=fake_git())
    message = capsys.readouterr().err
    assert code != 0 and "no such LEF file" in message
    assert not sources["out"].exists()


def test_garbled_results_fail(sources, capsys):
    sources["results"].write_text('{"jobs": [')
    message = failure(sources, capsys)
    assert "unreadable results" in message


@pytest.mark.parametrize("factor, held", [(1 + 5e-6, True), (1 - 5e-6, True), (1 + 2e-5, False),
                                         (1 - 2e-5, False), (1.001, False)])
def test_results_are_held_to_the_liberty(sources, capsys, factor, held):
    # Liberty prints six digits, so the largest charge must match it within 1e-5
    passive = typical_capacitance_pc(ROOT / "views" / "lib", CELL, INPUT_SCALE)
    passive["B"] *= factor
    sources["results"].write_text(json.dumps(made_up_results(CHARGES, pins=("A", "B", "CI"), scale=INPUT_SCALE,
                                                             passive=passive)))
    if held:
        written_page(sources, capsys)
        return
    message = failure(sources, capsys)
    assert "the largest charge of B at the least load" in message and "not the run behind the Liberty" in message


def test_failure_leaves_an_older_page(sources, capsys):
    sources["out"].parent.mkdir(parents=True)
    sources["out"].write_text("older page\n")
    (sources["spec"] / "davis_fa14_1" / "typ_1p20V_25C" / "post.log").unlink()
    assert datasheet.main(arguments(sources), git=fake_git()) != 0
    assert sources["out"].read_text() == "older page\n"


# Provenance of the sign-off run

def test_provenance_is_read(tmp_path):
    write_run(tmp_path / "run", tmp_path / "bagel.provenance")
    provenance = datasheet.read_provenance(tmp_path / "bagel.provenance", tmp_path / "run")
    assert provenance == datasheet.Provenance(RUN_COMMIT, False, "signoff run signoff/bagel.toml")
    assert provenance.source() == RUN_SOURCE


def test_missing_provenance_fails(sources, capsys):
    sources["provenance"].unlink()
    message = failure(sources, capsys)
    assert "no provenance of the sign-off run (run make signoff)" in message


@pytest.mark.parametrize("lines", [
    [],
    ["commit 0123456789ab", "tree clean", "command signoff run signoff/bagel.toml"],
    [f"commit {RUN_COMMIT.upper()}", "tree clean", "command signoff run signoff/bagel.toml"],
    [f"commit {RUN_COMMIT}", "tree dirty", "command signoff run signoff/bagel.toml"],
    [f"commit {RUN_COMMIT}", "tree clean"],
    [f"commit {RUN_COMMIT}", "tree clean", "command signoff run signoff/bagel.toml", "tree clean"],
    ["tree clean", f"commit {RUN_COMMIT}", "command signoff run signoff/bagel.toml"],
    ["commit", "tree clean", "command signoff run signoff/bagel.toml"],
    [f"commit {RUN_COMMIT}", "tree clean", "command signoff run signoff/kitref.toml"],
])
def test_garbled_provenance_fails(tmp_path, lines):
    write_run(tmp_path / "run", tmp_path / "bagel.provenance", lines)
    with pytest.raises(datasheet.DatasheetError, match="garbled provenance|the run was") as error:
        datasheet.read_provenance(tmp_path / "bagel.provenance", tmp_path / "run")
    print(error.value)


@pytest.mark.parametrize("written, started, finished, held", [
    (0.0, 1.0, 600.0, True),
    (1.0, 1.0, 600.0, True),
    (2.0, 1.0, 600.0, False),
    (700.0, 1.0, 600.0, False),
    (0.0, 300.0, 900.0, True),
    (0.0, 301.0, 900.0, False),
])
def test_provenance_dates(tmp_path, written, started, finished, held):
    write_run(tmp_path / "run", tmp_path / "bagel.provenance", written=written, started=started, finished=finished)
    print(f"provenance at {written} s, run from {started} s to {finished} s: {'held' if held else 'refused'}")
    if held:
        datasheet.read_provenance(tmp_path / "bagel.provenance", tmp_path / "run")
        return
    with pytest.raises(datasheet.DatasheetError, match="newer than|after the run|earlier run") as error:
        datasheet.read_provenance(tmp_path / "bagel.provenance", tmp_path / "run")
    print(error.value)


def test_provenance_newer_than_the_report_fails(sources, capsys):
    write_run(sources["run"], sources["provenance"], written=700.0, started=1.0, finished=600.0)
    message = failure(sources, capsys)
    assert "is newer than" in message and "report.json" in message


def test_provenance_of_an_earlier_run_fails(sources, capsys):
    write_run(sources["run"], sources["provenance"], written=0.0, started=1000.0, finished=1600.0)
    message = failure(sources, capsys)
    assert "1000 s older than the start of the run" in message


@pytest.mark.parametrize("damage, words", [
    (lambda run: (run / "report.json").unlink(), "no report of the sign-off run"),
    (lambda run: (run / "report.json").write_text("{"), "unreadable report"),
    (lambda run: (run / "report.json").write_text('{"name": "kitref"}'), "report of the run 'kitref'"),
    (lambda run: (run / ".signoff").unlink(), "no run mark"),
])
def test_run_without_its_report_or_mark_fails(tmp_path, damage, words):
    write_run(tmp_path / "run", tmp_path / "bagel.provenance")
    damage(tmp_path / "run")
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_provenance(tmp_path / "bagel.provenance", tmp_path / "run")


# Commits of the views

def test_view_without_a_commit_fails(sources, capsys):
    message = failure(sources, capsys, git=fake_git(commit=""))
    assert "no commit holds this file" in message


def test_garbled_commit_fails(sources, capsys):
    message = failure(sources, capsys, git=fake_git(commit="not a commit"))
    assert "git gave 'not a commit'" in message


def test_failing_git_fails(sources, capsys):
    def git(arguments):
        raise datasheet.DatasheetError(f"git {' '.join(arguments)} failed: made up")

    message = failure(sources, capsys, git=git)
    assert "failed: made up" in message


def test_views_of_different_commits_are_named_one_by_one(sources, capsys):
    def git(arguments):
        if arguments[0] == "status":
            return ""
        return (RUN_COMMIT if arguments[-1].endswith("bagel_fast_1p32V_m40C.lib") else VIEW_COMMIT) + "\n"

    page = written_page(sources, capsys, git=git)
    assert ("Liberty views/lib/bagel_typ_1p20V_25C.lib of commit fedcba987654, "
            "views/lib/bagel_slow_1p08V_125C.lib of commit fedcba987654, "
            "views/lib/bagel_slow_1p08V_m40C.lib of commit fedcba987654 and "
            "views/lib/bagel_fast_1p32V_m40C.lib of commit 0123456789ab") in page
    assert "bagel_CORNER.lib of commit" not in page


@pytest.mark.parametrize("view, status, words", [
    ("views/lef/bagel_fa14_1.lef", "fail", "rebuilt check gave fail (made up)"),
    ("views/lib/bagel_fast_1p32V_m40C.lib", "fail", "rebuilt check gave fail (made up)"),
    ("views/lib/bagel_slow_1p08V_m40C.lib", None, "rebuilt check has no entry for it"),
])
def test_view_that_the_run_did_not_rebuild_fails(sources, capsys, view, status, words):
    set_rebuilt(sources["run"], ROOT / view, status)
    message = failure(sources, capsys)
    assert f"{view}: the sign-off's {words}" in message


def test_report_without_a_rebuilt_check_fails(sources, capsys):
    report = sources["run"] / "report.json"
    finished = report.stat().st_mtime
    report.write_text(json.dumps({"name": "bagel", "checks": {}}) + "\n")
    stamp(report, finished)
    message = failure(sources, capsys)
    assert "no readable rebuilt check" in message


def test_real_git_failure_is_an_error():
    with pytest.raises(datasheet.DatasheetError, match="git"):
        datasheet.run_git(["rev-parse", "--verify", "--quiet", "refs/heads/nokit-no-such-branch"])


# Restoring inverter against max_capacitance

@pytest.mark.parametrize("limit, load, held", [(4.0, 2.9, True), (2.0, 2.9, False), (3.0, 3.0, True),
                                               (3.0, 3.000001, False)])
def test_inverter_fits_at_the_limit(limit, load, held):
    assert datasheet.fits(limit, load) == held


@pytest.mark.parametrize("rise, fall", [("0.0029", "0.0031"), ("0.0031", "0.0029")])
def test_inverter_load_takes_the_larger_edge(tmp_path, rise, fall):
    text = (CASES / "datasheet_kit_typ_1p20V_25C.lib").read_text()
    text = text.replace("rise_capacitance : 0.0029;", f"rise_capacitance : {rise};")
    text = text.replace("fall_capacitance : 0.0028;", f"fall_capacitance : {fall};")
    (tmp_path / "kit.lib").write_text(text)
    assert datasheet.inverter_load(tmp_path / "kit.lib") == pytest.approx(3.1)


@pytest.mark.parametrize("old, new, words", [
    ("rise_capacitance : 0.0029;", "rise_capacitance : 2.9f;", "could not convert"),
    ("cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)", "no cell sg13g2_inv_1"),
    ("pin (A)", "pin (I)", "no pin A"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "capacitive_load_unit"),
])
def test_garbled_kit_liberty_fails(tmp_path, old, new, words):
    text = (CASES / "datasheet_kit_typ_1p20V_25C.lib").read_text()
    assert old in text
    (tmp_path / "kit.lib").write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.inverter_load(tmp_path / "kit.lib")


def test_missing_kit_liberty_fails(sources, capsys, kit):
    (kit / "sg13g2_stdcell_fast_1p32V_m40C.lib").unlink()
    message = failure(sources, capsys)
    assert "sg13g2_stdcell_fast_1p32V_m40C.lib: no such file" in message


def test_kit_without_pdk_root_fails(sources, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    message = failure(sources, capsys)
    assert "PDK_ROOT is not set" in message


# Instantiation example and flow settings

BIT = """sg13g2_inv_1 u_cin_inv (.A(cin), .Y(ci_n));
sg13g2_inv_1 u_a_inv0 (.A(a), .Y(a_n));
sg13g2_inv_1 u_b_inv0 (.A(b), .Y(b_n));
bagel_fa14_1 u_fa0 (.A(a_n), .B(b_n), .CI(ci_n),
                    .S(fa_s), .CO(fa_co));
sg13g2_inv_1 u_s_inv0 (.A(fa_s), .Y(s));
sg13g2_inv_1 u_co_inv0 (.A(fa_co), .Y(cout));"""


def test_example_is_cut_from_a_case_file():
    names = datasheet.CELLS[CELL].example[1]
    assert datasheet.cut_instances(CASES / "datasheet_bit.v", names, CELL) == BIT


def test_page_takes_the_example_it_is_given(sources, capsys):
    page = written_page(sources, capsys, arguments(sources) + ["--example", str(CASES / "datasheet_bit.v")])
    assert f"```verilog\n{BIT}\n```" in page
    assert "u_spare" not in page


@pytest.mark.parametrize("case, words", [
    ("datasheet_bit_missing.v", "no instance named u_co_inv0"),
    ("datasheet_bit_twice.v", "2 instances named u_s_inv0"),
    ("datasheet_nowhere.v", "no such Verilog file"),
])
def test_example_without_its_instances_fails(sources, capsys, case, words):
    message = failure(sources, capsys, arguments(sources) + ["--example", str(CASES / case)])
    assert words in message


def test_example_without_the_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="none of the instances .* is a bagel_fa28_1"):
        datasheet.cut_instances(CASES / "datasheet_bit.v", datasheet.CELLS[CELL].example[1], "bagel_fa28_1")


@pytest.mark.parametrize("cell", list(datasheet.CELLS))
def test_every_example_is_in_its_block(cell):
    sheet = datasheet.CELLS[cell]
    statements = datasheet.cut_instances(ROOT / sheet.example[0], sheet.example[1], cell)
    print(statements)
    assert len(statements.splitlines()) == len(sheet.example[1])


def test_settings_are_cut_from_a_case_file():
    settings = datasheet.cut_settings(CASES / "datasheet_config.mk", datasheet.ORFS_VARIABLES)
    lines = settings.splitlines()
    assert lines[:3] == ["OUR_CELLS = bagel_fa14_1 \\", "            bagel_xor2tf_1", "PASS_CELLS = $(OUR_CELLS)"]
    assert "export DONT_USE_CELLS += sg13g2_nor4_1" in lines
    assert not any(word in settings for word in ("BAGEL_ROOT :=", "DESIGN_NAME", "CORE_UTILIZATION"))
    assert len(lines) == 12


def test_settings_without_a_variable_fail(sources, capsys):
    given = arguments(sources) + ["--orfs-config", str(CASES / "datasheet_config_no_fast.mk")]
    message = failure(sources, capsys, given)
    assert "no setting of ADDITIONAL_FAST_LIBS" in message


# Capacitance growth

@pytest.mark.parametrize("outputs", [("S", "CO"), ("CO", "S")])
@pytest.mark.parametrize("reverse_jobs", [False, True])
def test_capacitance_growth_by_hand(outputs, reverse_jobs):
    results = made_up_results(CHARGES, outputs)
    if reverse_jobs:
        results["jobs"].reverse()
    growth = datasheet.capacitance_growth(results, VDD)

    print(f"outputs in order {', '.join(outputs)}: {growth}")
    assert set(growth) == {("A", "S"), ("A", "CO")}
    for output, by_load in BY_HAND.items():
        assert list(growth[("A", output)]) == [0.001, 0.010]
        for load, capacitance in by_load.items():
            assert growth[("A", output)][load] == pytest.approx(capacitance, rel=1e-12)


@pytest.mark.parametrize("passive_pc, largest_ff", [(0.0012, 20.0), (0.036, 30.0)])
def test_largest_capacitance_by_hand(passive_pc, largest_ff):
    # The largest output run at 1 fF is S rising with 0.024 pC, 20 fF; the 10 fF runs and slow slews never count
    results = made_up_results(CHARGES, pins=("A",), passive={"A": passive_pc})
    assert datasheet.largest_capacitance(results, VDD) == {"A": pytest.approx(largest_ff, rel=1e-12)}


def test_capacitance_growth_needs_both_edges():
    charges = {"S": {0.001: {"rise": [0.012], "fall": []}}, "CO": {0.001: {"rise": [0.0048], "fall": [-0.0072]}}}
    with pytest.raises(datasheet.DatasheetError, match="lack a fall run of A with S"):
        datasheet.capacitance_growth(made_up_results(charges), VDD)


def test_capacitance_growth_rejects_garbled_records():
    results = made_up_results(CHARGES)
    del results["jobs"][0]["records"][1]["pin_charge_pc"]
    with pytest.raises(datasheet.DatasheetError, match="garbled record"):
        datasheet.capacitance_growth(results, VDD)


def test_significant_figures():
    assert [datasheet.significant(value) for value in (1234.5, 12.345, 0.012345, 9.996, 0)] == \
        ["1230", "12.3", "0.0123", "10.0", "0"]


# Pass-gate cells with a swing bench

# Made-up facts of each new cell: pin capacitance in fF, cell and kit widths in um, swing figures by corner
NEW_CELLS = {
    "bagel_xor2tf_1": {
        "inputs": {"A": 3.12, "B": 4.56}, "function": "(A^B)", "width": 3.84, "kit": ("sg13g2_xor2_1", 3.84),
        "roles": {"A": "operand", "B": "operand"}, "scale": {"A": 0.1, "B": 0.2},
        "swing": {
            "typ_1p20V_25C": {"errors": "0", "swing_loss_pct": "0.0234", "delay_max_ps": "118.4"},
            "slow_1p08V_125C": {"errors": "0", "swing_loss_pct": "0.0512", "delay_max_ps": "201.7"},
            "slow_1p08V_m40C": {"errors": "3", "swing_loss_pct": "1.27", "delay_max_ps": "346.2"},
            "fast_1p32V_m40C": {"errors": "0", "swing_loss_pct": "0.00876", "delay_max_ps": "71.9"},
        },
    },
    "bagel_xnor2tf_1": {
        "inputs": {"A": 2.87, "B": 4.71}, "function": "!(A^B)", "width": 3.36, "kit": ("sg13g2_xnor2_1", 3.84),
        "roles": {"A": "operand", "B": "operand"}, "scale": {"A": 0.12, "B": 0.2},
        "swing": {
            "typ_1p20V_25C": {"errors": "0", "swing_loss_pct": "0.0187", "delay_max_ps": "123.6"},
            "slow_1p08V_125C": {"errors": "2", "swing_loss_pct": "0.0433", "delay_max_ps": "209.5"},
            "slow_1p08V_m40C": {"errors": "0", "swing_loss_pct": "0.00654", "delay_max_ps": "352.8"},
            "fast_1p32V_m40C": {"errors": "0", "swing_loss_pct": "0.0129", "delay_max_ps": "75.2"},
        },
    },
    "bagel_mux2pg_1": {
        "inputs": {"A0": 2.21, "A1": 4.34, "S": 1.87}, "function": "((!S&A0)|(S&A1))", "width": 3.84,
        "kit": ("sg13g2_mux2_1", 4.8),
        "roles": {"A0": "data, selected by S = 0", "A1": "data, selected by S = 1", "S": "select"},
        "scale": {"A0": 0.1, "A1": 0.2, "S": 0.08},
        "swing": {
            "typ_1p20V_25C": {"errors": "0", "swing_loss_pct": "0.0345", "delay_max_ps": "97.3"},
            "slow_1p08V_125C": {"errors": "1", "swing_loss_pct": "0.0678", "delay_max_ps": "165.9"},
            "slow_1p08V_m40C": {"errors": "0", "swing_loss_pct": "0.00912", "delay_max_ps": "288.0"},
            "fast_1p32V_m40C": {"errors": "0", "swing_loss_pct": "0.0111", "delay_max_ps": "60.4"},
        },
    },
}
TABLE_LOADS_PF = (0.001, 0.007, 0.03)


def arc_delay_ps(corner, position, kind):
    # A distinct delay for every corner, input and edge, printed exactly as the page prints it
    return 100 * (CORNERS.index(corner) + 1) + 10 * position + (1 if kind == "cell_fall" else 0) + 0.5


def delay_table(kind, value_ns):
    index_2 = ", ".join(f"{load:g}" for load in TABLE_LOADS_PF)
    return [f"        {kind} (delay_2x3) {{", '          index_1 ("0.0186, 0.0966");',
            f'          index_2 ("{index_2}");',
            f'          values ("0.5, {value_ns:g}, 0.9", "0.8, 0.8, 0.8");', "        }"]


def made_up_library(corner, cells, max_loads=None):
    """Return Liberty text of the new cells at one corner, with one conditional and one unconditional arc each."""
    lines = ["/* Written by hand for tests/test_datasheet.py, every figure is made up. */",
             f"library (bagel_{corner}) {{", '  time_unit : "1ns";', "  capacitive_load_unit (1,pf);"]
    for cell in cells:
        facts = NEW_CELLS[cell]
        lines += [f"  cell ({cell}) {{", "    dont_touch : true;", "    dont_use : true;", "    pin (X) {",
                  '      direction : "output";', f'      function : "{facts["function"]}";',
                  f"      max_capacitance : {(max_loads or {}).get(corner, TABLE_LOADS_PF[-1]):g};"]
        for position, pin in enumerate(facts["inputs"]):
            others = [name for name in facts["inputs"] if name != pin]
            lines += ["      timing () {", f'        related_pin : "{pin}";', f'        when : "!{others[0]}";']
            lines += delay_table("cell_rise", 9.999) + delay_table("cell_fall", 9.999) + ["      }"]
            lines += ["      timing () {", f'        related_pin : "{pin}";']
            for kind in ("cell_rise", "cell_fall"):
                lines += delay_table(kind, arc_delay_ps(corner, position, kind) / 1000)
            lines.append("      }")
        lines.append("    }")
        for pin, capacitance in facts["inputs"].items():
            lines += [f"    pin ({pin}) {{", '      direction : "input";',
                      f"      capacitance : {capacitance / 1000 + CORNERS.index(corner) * 1e-5:g};", "    }"]
        lines.append("  }")
    return "\n".join(lines + ["}"]) + "\n"


def made_up_lef(cell):
    facts = NEW_CELLS[cell]
    lines = ["VERSION 5.8 ;", f"MACRO {cell}", f"  SIZE {facts['width']} BY 3.78 ;"]
    pins = [(pin, "INPUT", "SIGNAL") for pin in facts["inputs"]]
    pins += [("X", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
    for pin, direction, use in pins:
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", f"  END {pin}"]
    return "\n".join(lines + [f"END {cell}", "END LIBRARY"]) + "\n"


@pytest.fixture(params=list(NEW_CELLS))
def new_sources(request, tmp_path, kit):
    cell = request.param
    facts = NEW_CELLS[cell]
    short = cell.removeprefix("bagel_")
    print(f"made-up run of {cell} in {tmp_path}")

    run = tmp_path / "signoff" / "bagel"
    lib = tmp_path / "lib"
    lib.mkdir()
    for corner in CORNERS:
        write_log(run / "spec" / f"swing_{short}" / corner, "post.log", facts["swing"][corner])
        (lib / f"bagel_{corner}.lib").write_text(made_up_library(corner, NEW_CELLS))
    provenance = tmp_path / "signoff" / "bagel.provenance"
    write_run(run, provenance, views=fixture_views(lib, tmp_path / "lef" / f"{cell}.lef"))

    results = tmp_path / "char" / "typ_1p20V_25C" / cell / "results.json"
    results.parent.mkdir(parents=True)
    charges = {"X": CHARGES["S"]}
    passive = {pin: capacitance / 1000 * VDD for pin, capacitance in facts["inputs"].items()}
    results.write_text(json.dumps(made_up_results(charges, ("X",), pins=tuple(facts["inputs"]),
                                                  scale=facts["scale"], passive=passive)))

    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / f"{cell}.lef").write_text(made_up_lef(cell))
    kit_lef = tmp_path / "kit.lef"
    kit_lef.write_text(KIT_LEF)
    return {"cell": cell, "short": short, "run": run, "spec": run / "spec", "provenance": provenance,
            "char": tmp_path / "char", "kit_lef": kit_lef, "kit": kit, "lib": lib, "lef": lef,
            "out": tmp_path / "doc" / "datasheets" / f"{cell}.md",
            "picture": tmp_path / "build" / "datasheets" / f"{cell}.png"}


def new_arguments(sources):
    return ["--cell", sources["cell"], "--out", str(sources["out"]), "--lib-dir", str(sources["lib"]),
            "--lef-dir", str(sources["lef"]), "--char-dir", str(sources["char"]),
            "--run-dir", str(sources["run"]), "--provenance", str(sources["provenance"]),
            "--kit-lef", str(sources["kit_lef"]), "--picture", str(sources["picture"])]


def test_new_cell_page_holds_every_figure(new_sources, capsys):
    cell, short = new_sources["cell"], new_sources["short"]
    facts = NEW_CELLS[cell]
    page = written_page(new_sources, capsys, new_arguments(new_sources))
    lines = page.splitlines()

    # Header, description and layout link
    assert lines[0].startswith(f"<!-- Generated by 'python -m bagel.datasheet --cell {cell}")
    assert f"# {cell}" in lines
    assert "is not restored inside the cell" in page and "dont_touch and dont_use" in page
    assert f"(../../build/datasheets/{cell}.png)" in page

    # Pins, with the Liberty capacitance at the typical corner
    for pin, capacitance in facts["inputs"].items():
        assert row(pin, "input", facts["roles"][pin], f"{capacitance:.2f}") in lines
    function = facts["function"].replace("|", "\\|")
    assert [line for line in lines if line.startswith("| X | output |")][0].endswith(f"`{function}` |  |")
    assert row("VDD", "inout", "power", "") in lines and row("VSS", "inout", "ground", "") in lines
    assert "The Liberty tables of X hold loads from 1 fF to 30 fF at every corner." in page
    assert "averaged over the side states in which that output switches." in page

    # Capacitance growth against X
    for pin, factor in facts["scale"].items():
        values = [f"{BY_HAND['S'][load] * factor:.2f}" for load in (0.001, 0.010)]
        assert row(pin, "X", *values) in lines

    # Size against the nearest kit cell
    kit_cell, kit_width = facts["kit"]
    assert row(cell, str(round(facts["width"] / 0.48)), f"{facts['width']:.2f}",
               f"LEF {new_sources['lef'] / (cell + '.lef')} of commit fedcba987654, SIZE") in lines
    assert row(kit_cell, str(round(kit_width / 0.48)), f"{kit_width:.2f}", "kit LEF sg13g2_stdcell, SIZE") in lines
    assert f"The nearest kit cell is {kit_cell}." in page

    # Unconditional delays at every corner
    for position, pin in enumerate(facts["inputs"]):
        delays = [f"{arc_delay_ps(corner, position, kind):.1f}" for corner in CORNERS
                  for kind in ("cell_rise", "cell_fall")]
        assert row("X", pin, *delays) in lines

    # Swing bench, named, and the output load against one inverter
    for corner in CORNERS:
        figures = facts["swing"][corner]
        assert row(corner, figures["errors"], figures["swing_loss_pct"], figures["delay_max_ps"]) in lines
        load = KIT_INVERTER_FF[KIT_CORNER[corner]]
        assert row(corner, "30.00", f"{load:.2f}", KIT_CORNER[corner], "fits") in lines
    assert f"{RUN_SOURCE}, bench swing_{short})" in page
    assert "The max_capacitance of X is 30 fF at every corner. That is the last load of the Liberty tables" in page
    assert "One sg13g2_inv_1 fits under the max_capacitance of X at every corner." in page
    assert f"has not been run for {cell}" in page
    assert "Like the inputs of bagel_fa14_1" in page

    # Example from the library block
    assert "cut from blocks/bagel_block/bagel_block.v" in page and f"{cell} u_" in page
    for absent in ("## Power", "## Driving and chaining", "## Survey sequence", "kit reference adder"):
        assert absent not in page


@pytest.mark.parametrize("rise, fall, held", [("0.03", "0.029", True), ("0.029", "0.0300001", False)])
def test_new_cell_inverter_at_its_limit(new_sources, capsys, rise, fall, held):
    # A fast inverter exactly at the 30 fF limit fits, and one just past it breaks, while the other corners fit
    path = new_sources["kit"] / "sg13g2_stdcell_fast_1p32V_m40C.lib"
    text = path.read_text().replace("rise_capacitance : 0.003;", f"rise_capacitance : {rise};")
    path.write_text(text.replace("fall_capacitance : 0.0031;", f"fall_capacitance : {fall};"))
    lines = written_page(new_sources, capsys, new_arguments(new_sources)).splitlines()
    load = max(float(rise), float(fall)) * 1000
    verdict = "fits" if held else "breaks max_capacitance"
    assert row("fast_1p32V_m40C", "30.00", f"{load:.2f}", "fast_1p32V_m40C", verdict) in lines
    assert row("typ_1p20V_25C", "30.00", "2.90", "typ_1p20V_25C", "fits") in lines
    summary = [line for line in lines if line.startswith("One sg13g2_inv_1 fits")][0]
    if held:
        assert summary == "One sg13g2_inv_1 fits under the max_capacitance of X at every corner."
    else:
        assert summary.startswith("One sg13g2_inv_1 fits at typ_1p20V_25C, slow_1p08V_125C and slow_1p08V_m40C. "
                                  "It breaks the max_capacitance of X at fast_1p32V_m40C (30.00 fF against 30.00 fF)")


def test_new_cell_missing_swing_log_fails(new_sources, capsys):
    bench = f"swing_{new_sources['short']}"
    (new_sources["spec"] / bench / "slow_1p08V_125C" / "post.log").unlink()
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert bench in message and "slow_1p08V_125C" in message and "no post.log or command.log" in message


def test_new_cell_missing_swing_run_fails(new_sources, capsys):
    shutil.rmtree(new_sources["spec"] / f"swing_{new_sources['short']}" / "typ_1p20V_25C")
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert f"bench swing_{new_sources['short']} has no run at typ_1p20V_25C" in message


def test_new_cell_missing_fast_figure_fails(new_sources, capsys):
    cell = new_sources["cell"]
    figures = {key: value for key, value in NEW_CELLS[cell]["swing"]["fast_1p32V_m40C"].items()
               if key != "delay_max_ps"}
    write_log(new_sources["spec"] / f"swing_{new_sources['short']}" / "fast_1p32V_m40C", "post.log", figures)
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert "fast_1p32V_m40C" in message and "no figure delay_max_ps" in message


def test_new_cell_garbled_swing_figure_fails(new_sources, capsys):
    cell = new_sources["cell"]
    write_log(new_sources["spec"] / f"swing_{new_sources['short']}" / "slow_1p08V_m40C", "post.log",
              {**NEW_CELLS[cell]["swing"]["slow_1p08V_m40C"], "swing_loss_pct": "1.2.7"})
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert "garbled figure line" in message and "1.2.7" in message


def test_new_cell_measured_max_capacitance_fails(new_sources, capsys):
    # A limit below the last table load would make the page's note on max_capacitance wrong
    library = made_up_library("slow_1p08V_125C", NEW_CELLS, max_loads={"slow_1p08V_125C": 0.004})
    (new_sources["lib"] / "bagel_slow_1p08V_125C.lib").write_text(library)
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert "max_capacitance of X at slow_1p08V_125C is 4 fF, but the last table load is 30 fF" in message


def test_new_cell_tables_of_unequal_loads_fail(new_sources, capsys):
    path = new_sources["lib"] / "bagel_fast_1p32V_m40C.lib"
    path.write_text(path.read_text().replace('index_2 ("0.001, 0.007, 0.03")', 'index_2 ("0.001, 0.007, 0.04")'))
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert "load ranges 1 to 30 fF, 1 to 40 fF" in message


def test_new_cell_missing_from_liberty_fails(new_sources, capsys):
    others = [cell for cell in NEW_CELLS if cell != new_sources["cell"]]
    (new_sources["lib"] / "bagel_typ_1p20V_25C.lib").write_text(made_up_library("typ_1p20V_25C", others))
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert f"no cell {new_sources['cell']}" in message


def test_new_cell_results_without_an_input_fail(new_sources, capsys):
    cell = new_sources["cell"]
    pins = tuple(NEW_CELLS[cell]["inputs"])[:-1]
    results = new_sources["char"] / "typ_1p20V_25C" / cell / "results.json"
    results.write_text(json.dumps(made_up_results({"X": CHARGES["S"]}, ("X",), pins=pins)))
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert "runs cover the input and output pairs" in message


def test_new_cell_takes_no_allowed_list(new_sources, capsys, tmp_path):
    listed = tmp_path / "allowed_drivers.tsv"
    listed.write_text("sg13g2_inv_1\tY\tcase run\n")
    message = failure(new_sources, capsys, new_arguments(new_sources) + ["--allowed", str(listed)])
    assert "has no driver bench" in message


def test_lef_falls_back_to_the_build(new_sources, capsys, monkeypatch, tmp_path):
    cell = new_sources["cell"]
    views, build = tmp_path / "views" / "lef", tmp_path / "build" / "views" / "lef"
    views.mkdir(parents=True)
    build.mkdir(parents=True)
    monkeypatch.setattr(datasheet, "DEFAULT_LEF_DIRS", (views, build))
    given = new_arguments(new_sources)
    position = given.index("--lef-dir")
    del given[position:position + 2]

    # Neither folder holds the LEF
    message = failure(new_sources, capsys, given)
    assert f"{views / cell}.lef: no such LEF file" in message

    # Only the build holds it
    shutil.copy(new_sources["lef"] / f"{cell}.lef", build)
    set_rebuilt(new_sources["run"], build / f"{cell}.lef", "pass")
    page = written_page(new_sources, capsys, given)
    assert f"LEF {build / cell}.lef of commit fedcba987654, SIZE" in page


# Stand-in for the goal fa14_1_narrower_sites, whose width figures the sign-off does not record

NARROWER_MIN_SITES = 1


def macro_lef(folder, cell, sites):
    path = folder / f"{cell}.lef"
    path.write_text(f"MACRO {cell}\n  SIZE {sites * 0.48:.2f} BY 3.78 ;\nEND {cell}\n")
    return path


def test_fa14_is_narrower_than_fa28_by_the_goal():
    sites = datasheet.sites_narrower("bagel_fa14_1", "bagel_fa28_1", ROOT / "views" / "lef")
    print(f"bagel_fa14_1 is {sites} sites narrower than bagel_fa28_1 (goal: at least {NARROWER_MIN_SITES})")
    assert sites >= NARROWER_MIN_SITES


@pytest.mark.parametrize("narrow_sites, wide_sites, met", [(12, 13, True), (12, 12, False), (13, 12, False)])
def test_narrower_sites_at_the_limit(tmp_path, narrow_sites, wide_sites, met):
    macro_lef(tmp_path, "cell_a", narrow_sites)
    macro_lef(tmp_path, "cell_b", wide_sites)
    sites = datasheet.sites_narrower("cell_a", "cell_b", tmp_path)
    assert sites == wide_sites - narrow_sites
    assert (sites >= NARROWER_MIN_SITES) == met


def test_narrower_sites_fail_without_a_lef(tmp_path):
    macro_lef(tmp_path, "cell_a", 12)
    with pytest.raises(datasheet.DatasheetError, match="no such LEF file"):
        datasheet.sites_narrower("cell_a", "cell_b", tmp_path)


def test_narrower_sites_fail_on_a_garbled_size(tmp_path):
    macro_lef(tmp_path, "cell_a", 12)
    (tmp_path / "cell_b.lef").write_text("MACRO cell_b\n  SIZE wide BY 3.78 ;\nEND cell_b\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.sites_narrower("cell_a", "cell_b", tmp_path)
