# Cell datasheet

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bagel import datasheet
from bagel.libparse import read_liberty, read_table

ROOT = Path(__file__).resolve().parent.parent
CELL = "bagel_fa14_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C")
VDD = 1.2

# Made-up bench figures, each printed exactly as the page prints it
DAVIS = {
    "typ_1p20V_25C": {"errors": "0", "swing_loss_pct": "0.0123", "delay_max_ps": "962.8",
                      "reference_delay_max_ps": "345.1", "delay_ratio": "2.79"},
    "slow_1p08V_125C": {"errors": "1", "swing_loss_pct": "0.0456", "delay_max_ps": "1811.4",
                        "reference_delay_max_ps": "612.3", "delay_ratio": "2.96"},
    "slow_1p08V_m40C": {"errors": "2", "swing_loss_pct": "0.789", "delay_max_ps": "7420.6",
                        "reference_delay_max_ps": "701.9", "delay_ratio": "10.57"},
}
POWER = {"power_uw": "3.21", "buffer_power_uw": "14.7", "input_power_uw": "5.68",
         "reference_power_uw": "11.9", "power_ratio": "0.75"}
DRIVER = {
    "typ_1p20V_25C": {"required_drive": "1", "chain_stages": "3", "weak_gate_errors": "0",
                      "chain_liberty_optimism_pct": "1.25"},
    "slow_1p08V_125C": {"required_drive": "2", "chain_stages": "2", "weak_gate_errors": "4",
                        "chain_liberty_optimism_pct": "3.40"},
    "slow_1p08V_m40C": {"required_drive": "4", "chain_stages": "1", "weak_gate_errors": "17",
                        "chain_liberty_optimism_pct": "0.00"},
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
END LIBRARY
"""

# Pin charges in pC by input, output and load, and the capacitances in fF that they give at 1.2 V.
# S at 1 fF: rise (0.012 + 0.024) / 2 / 1.2 = 15 fF, fall 0.012 / 1.2 = 10 fF, mean 12.5 fF.
# S at 10 fF: rise 0.036 / 1.2 = 30 fF, fall (0.024 + 0.012) / 2 / 1.2 = 15 fF, mean 22.5 fF.
# CO at 1 fF: rise 4 fF, fall 6 fF, mean 5 fF. CO at 10 fF: rise 8 fF, fall 10 fF, mean 9 fF.
CHARGES = {
    "S": {0.001: {"rise": [0.012, 0.024], "fall": [-0.012]}, 0.010: {"rise": [0.036], "fall": [-0.024, -0.012]}},
    "CO": {0.001: {"rise": [0.0048], "fall": [-0.0072]}, 0.010: {"rise": [0.0096], "fall": [-0.012]}},
}
BY_HAND = {"S": {0.001: 12.5, 0.010: 22.5}, "CO": {0.001: 5.0, 0.010: 9.0}}

# Each input takes the charges above times its own factor
INPUT_SCALE = {"A": 1.0, "B": 2.0, "CI": 0.5}


def made_up_results(charges, outputs=("S", "CO"), pins=("A",), scale=None):
    jobs = []
    loads = sorted(charges[outputs[0]])
    for pin in pins:
        factor = (scale or {}).get(pin, 1.0)
        for load_index, load in enumerate(loads):
            records = [{"output": None, "state": {}, "edge": "rise", "pin_charge_pc": 99.0}]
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


@pytest.fixture
def sources(tmp_path):
    spec = tmp_path / "signoff" / "spec"
    for corner in CORNERS:
        write_log(spec / "davis_fa14_1" / corner, "post.log", DAVIS[corner])
        write_log(spec / "driver_fa14_1" / corner, "command.log", DRIVER[corner])
    write_log(spec / "power_fa14_1" / "typ_1p20V_25C", "post.log", POWER)

    results = tmp_path / "char" / "typ_1p20V_25C" / CELL / "results.json"
    results.parent.mkdir(parents=True)
    results.write_text(json.dumps(made_up_results(CHARGES, pins=("A", "B", "CI"), scale=INPUT_SCALE)))

    kit_lef = tmp_path / "kit.lef"
    kit_lef.write_text(KIT_LEF)
    allowed = tmp_path / "allowed_drivers.tsv"
    allowed.write_text("# made up for the datasheet tests\ncell\tpin\tadmitted by\nsg13g2_inv_1\tY\tcase run\n")
    return {"spec": spec, "char": tmp_path / "char", "kit_lef": kit_lef, "lib": ROOT / "views" / "lib",
            "allowed": allowed,
            "out": tmp_path / "doc" / "datasheets" / f"{CELL}.md",
            "picture": tmp_path / "build" / "datasheets" / f"{CELL}.png"}


def arguments(sources):
    return ["--cell", CELL, "--out", str(sources["out"]), "--lib-dir", str(sources["lib"]),
            "--char-dir", str(sources["char"]), "--spec-dir", str(sources["spec"]),
            "--kit-lef", str(sources["kit_lef"]), "--picture", str(sources["picture"]),
            "--allowed", str(sources["allowed"])]


def failure(sources, capsys):
    code = datasheet.main(arguments(sources))
    message = capsys.readouterr().err
    print(f"generator: exit {code}, {message.strip()}")
    assert code != 0
    assert "datasheet: error:" in message
    assert not sources["out"].exists()
    assert not sources["out"].with_name(sources["out"].name + ".part").exists()
    return message


def row(*cells):
    return "| " + " | ".join(cells) + " |"


# Whole page

def test_page_holds_every_figure(sources):
    result = subprocess.run([sys.executable, "-m", "bagel.datasheet", *arguments(sources)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    page = sources["out"].read_text()
    lines = page.splitlines()

    # Header and layout link
    assert lines[0].startswith("<!-- Generated by 'python -m bagel.datasheet --cell bagel_fa14_1")
    assert "do not edit" in lines[0]
    assert "(../../build/datasheets/bagel_fa14_1.png)" in page
    assert "dont_touch and dont_use" in page and "MP5 and MN6" in page

    # Bench figures, row by row
    for corner in CORNERS:
        figures = DAVIS[corner]
        assert row(corner, figures["errors"], figures["swing_loss_pct"], figures["delay_max_ps"],
                   figures["reference_delay_max_ps"], figures["delay_ratio"]) in lines
        figures = DRIVER[corner]
        limits = [datasheet.femtofarads(float(read_liberty(ROOT / "views" / "lib" / f"bagel_{corner}.lib")
                                              .subgroup("cell", CELL).subgroup("pin", pin).get("max_capacitance"))
                                        * 1000) for pin in ("S", "CO")]
        assert row(corner, f"sg13g2_inv_{figures['required_drive']}", figures["weak_gate_errors"],
                   figures["chain_stages"], figures["chain_liberty_optimism_pct"], *limits) in lines
    assert row("bagel_fa14_1 cell", POWER["power_uw"]) in lines
    assert row("its sg13g2_inv_1 input drivers", POWER["input_power_uw"]) in lines
    assert row("its sg13g2_inv_1 output loads", POWER["buffer_power_uw"]) in lines
    assert row("kit reference adder with its input drivers", POWER["reference_power_uw"]) in lines
    assert f"The power ratio is {POWER['power_ratio']}." in page
    assert "The allowed drivers are sg13g2_inv_1, admitted by `case run`" in page
    assert "The allowed chain length is one" in page
    assert "7420.6 ps against 701.9 ps" in page

    # Every figure names its run
    for bench in ("davis_fa14_1", "power_fa14_1", "driver_fa14_1"):
        assert f"signoff run signoff/bagel.toml, bench {bench}" in page
    assert "bagel lib --views lib --corner typ_1p20V_25C" in page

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
    assert row(CELL, "12", "5.76", "LEF views/lef/bagel_fa14_1.lef, SIZE") in lines
    assert row("kit reference adder", "28", "13.44", "kit LEF sg13g2_stdcell, SIZE") in lines
    for pin, factor in INPUT_SCALE.items():
        for output in ("S", "CO"):
            values = [f"{BY_HAND[output][load] * factor:.2f}" for load in (0.001, 0.010)]
            assert row(pin, output, *values) in lines


def test_rerun_gives_the_same_page(sources, capsys):
    assert datasheet.main(arguments(sources)) == 0
    first = sources["out"].read_text()
    assert datasheet.main(arguments(sources)) == 0
    assert sources["out"].read_text() == first


# Failures

def test_missing_bench_log_fails(sources, capsys):
    (sources["spec"] / "driver_fa14_1" / "slow_1p08V_m40C" / "command.log").unlink()
    message = failure(sources, capsys)
    assert "driver_fa14_1" in message and "slow_1p08V_m40C" in message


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


def test_missing_lef_fails(sources, capsys, tmp_path):
    arguments_without_lef = arguments(sources) + ["--lef-dir", str(tmp_path / "nowhere")]
    code = datasheet.main(arguments_without_lef)
    message = capsys.readouterr().err
    assert code != 0 and "no such LEF file" in message
    assert not sources["out"].exists()


def test_garbled_results_fail(sources, capsys):
    results = sources["char"] / "typ_1p20V_25C" / CELL / "results.json"
    results.write_text('{"jobs": [')
    message = failure(sources, capsys)
    assert "unreadable results" in message


def test_failure_leaves_an_older_page(sources, capsys):
    sources["out"].parent.mkdir(parents=True)
    sources["out"].write_text("older page\n")
    (sources["spec"] / "davis_fa14_1" / "typ_1p20V_25C" / "post.log").unlink()
    assert datasheet.main(arguments(sources)) != 0
    assert sources["out"].read_text() == "older page\n"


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
