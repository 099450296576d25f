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
MACRO sg13g2_mux2_1
  SIZE 4.8 BY 3.78 ;
END sg13g2_mux2_1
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


def failure(sources, capsys, given=None):
    code = datasheet.main(given or arguments(sources))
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


# Pass-gate cells with a swing bench

# Made-up facts of each new cell: pin capacitance in fF, cell and kit widths in um, swing figures by corner
NEW_CELLS = {
    "bagel_xor2tf_1": {
        "inputs": {"A": 3.12, "B": 4.56}, "function": "(A^B)", "width": 3.84, "kit": ("sg13g2_xor2_1", 3.84),
        "roles": {"A": "operand", "B": "operand"}, "scale": {"A": 1.0, "B": 2.0},
        "swing": {
            "typ_1p20V_25C": {"errors": "0", "swing_loss_pct": "0.0234", "delay_max_ps": "118.4"},
            "slow_1p08V_125C": {"errors": "0", "swing_loss_pct": "0.0512", "delay_max_ps": "201.7"},
            "slow_1p08V_m40C": {"errors": "3", "swing_loss_pct": "1.27", "delay_max_ps": "346.2"},
        },
    },
    "bagel_mux2pg_1": {
        "inputs": {"A0": 2.21, "A1": 2.34, "S": 1.87}, "function": "((!S&A0)|(S&A1))", "width": 3.84,
        "kit": ("sg13g2_mux2_1", 4.8),
        "roles": {"A0": "data, selected by S = 0", "A1": "data, selected by S = 1", "S": "select"},
        "scale": {"A0": 1.0, "A1": 2.0, "S": 0.5},
        "swing": {
            "typ_1p20V_25C": {"errors": "0", "swing_loss_pct": "0.0345", "delay_max_ps": "97.3"},
            "slow_1p08V_125C": {"errors": "1", "swing_loss_pct": "0.0678", "delay_max_ps": "165.9"},
            "slow_1p08V_m40C": {"errors": "0", "swing_loss_pct": "0.00912", "delay_max_ps": "288.0"},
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
def new_sources(request, tmp_path):
    cell = request.param
    facts = NEW_CELLS[cell]
    short = cell.removeprefix("bagel_")
    print(f"made-up run of {cell} in {tmp_path}")

    spec = tmp_path / "signoff" / "spec"
    lib = tmp_path / "lib"
    lib.mkdir()
    for corner in CORNERS:
        write_log(spec / f"swing_{short}" / corner, "post.log", facts["swing"][corner])
        (lib / f"bagel_{corner}.lib").write_text(made_up_library(corner, NEW_CELLS))

    results = tmp_path / "char" / "typ_1p20V_25C" / cell / "results.json"
    results.parent.mkdir(parents=True)
    charges = {"X": CHARGES["S"]}
    results.write_text(json.dumps(made_up_results(charges, ("X",), pins=tuple(facts["inputs"]),
                                                  scale=facts["scale"])))

    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / f"{cell}.lef").write_text(made_up_lef(cell))
    kit_lef = tmp_path / "kit.lef"
    kit_lef.write_text(KIT_LEF)
    return {"cell": cell, "short": short, "spec": spec, "char": tmp_path / "char", "kit_lef": kit_lef,
            "lib": lib, "lef": lef, "out": tmp_path / "doc" / "datasheets" / f"{cell}.md",
            "picture": tmp_path / "build" / "datasheets" / f"{cell}.png"}


def new_arguments(sources):
    return ["--cell", sources["cell"], "--out", str(sources["out"]), "--lib-dir", str(sources["lib"]),
            "--lef-dir", str(sources["lef"]), "--char-dir", str(sources["char"]),
            "--spec-dir", str(sources["spec"]), "--kit-lef", str(sources["kit_lef"]),
            "--picture", str(sources["picture"])]


def test_new_cell_page_holds_every_figure(new_sources):
    cell, short = new_sources["cell"], new_sources["short"]
    facts = NEW_CELLS[cell]
    result = subprocess.run([sys.executable, "-m", "bagel.datasheet", *new_arguments(new_sources)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    page = new_sources["out"].read_text()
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

    # Capacitance growth against X
    for pin, factor in facts["scale"].items():
        values = [f"{BY_HAND['S'][load] * factor:.2f}" for load in (0.001, 0.010)]
        assert row(pin, "X", *values) in lines

    # Size against the nearest kit cell
    kit_cell, kit_width = facts["kit"]
    assert row(cell, str(round(facts["width"] / 0.48)), f"{facts['width']:.2f}",
               f"LEF {new_sources['lef'] / (cell + '.lef')}, SIZE") in lines
    assert row(kit_cell, str(round(kit_width / 0.48)), f"{kit_width:.2f}", "kit LEF sg13g2_stdcell, SIZE") in lines
    assert f"The nearest kit cell is {kit_cell}." in page

    # Unconditional delays at every corner
    for position, pin in enumerate(facts["inputs"]):
        delays = [f"{arc_delay_ps(corner, position, kind):.1f}" for corner in CORNERS
                  for kind in ("cell_rise", "cell_fall")]
        assert row("X", pin, *delays) in lines

    # Swing bench, named, and the note on max_capacitance
    for corner in CORNERS:
        figures = facts["swing"][corner]
        assert row(corner, figures["errors"], figures["swing_loss_pct"], figures["delay_max_ps"]) in lines
    assert f"signoff run signoff/bagel.toml, bench swing_{short}" in page
    assert "The max_capacitance of X is 30 fF at every corner. That is the last load of the Liberty tables" in page
    assert f"has not been run for {cell}" in page
    assert "Like the inputs of bagel_fa14_1" in page
    for absent in ("## Power", "## Driving and chaining", "## Survey sequence", "kit reference adder"):
        assert absent not in page


def test_new_cell_missing_swing_log_fails(new_sources, capsys):
    bench = f"swing_{new_sources['short']}"
    (new_sources["spec"] / bench / "slow_1p08V_125C" / "post.log").unlink()
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert bench in message and "slow_1p08V_125C" in message and "no post.log or command.log" in message


def test_new_cell_missing_swing_run_fails(new_sources, capsys):
    shutil.rmtree(new_sources["spec"] / f"swing_{new_sources['short']}" / "typ_1p20V_25C")
    message = failure(new_sources, capsys, new_arguments(new_sources))
    assert f"bench swing_{new_sources['short']} has no run at typ_1p20V_25C" in message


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
    assert datasheet.main(given) == 0
    print(capsys.readouterr().out)
    assert f"LEF {build / cell}.lef, SIZE" in new_sources["out"].read_text()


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
