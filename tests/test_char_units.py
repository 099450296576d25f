# Characterisation helpers without ngspice

import os
import re
import stat
from dataclasses import replace
from pathlib import Path

import pytest

from bagel import char, libparse, liberty, views
from bagel.char import CharError
from bagel.jobserver import JobSlots

CASES = Path(__file__).resolve().parent / "cases"
TYP = char.CORNERS["typ_1p20V_25C"]
SLOW = char.CORNERS["slow_1p08V_125C"]
FAST = char.CORNERS["fast_1p32V_m40C"]
VDD = TYP.vdd
ADDER = char.CELLS["bagel_fa14_1"]
MUX = char.CELLS["sg13g2_mux2_1"]

SLEWS_NS = (0.05, 0.2)
LOADS_PF = (0.001, 0.004)
INVERTER = char.Cell("case_inv_1", ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "!A"},
                     "case_inv_1.spice", "case_inv_1.lef", LOADS_PF, slews_ns=SLEWS_NS)
SPLITTER = char.Cell("case_split_1", ("A", "Y", "Z", "VDD", "VSS"), ("A",), {"Y": "!A", "Z": "A"},
                     "case_split_1.spice", "case_split_1.lef", LOADS_PF, slews_ns=SLEWS_NS)

# Leakage in pW for A = 0 and A = 1, over runs of 2 ns
LEAKAGE_PW = {"0": 50.0, "1": 150.0}
DURATION_NS = 2.0
LEAK_PJ = (50.0 + 150.0) / 2 * 1e-12 * DURATION_NS * 1e-9 * 1e12

# Run with its input 50% point at 0.15 ns and its end at 2 ns
RUN = {"end": 2.0, "input_50": 0.15}
NS = 1e-9


def message(text):
    return re.escape(str(text))


# Sensitising states and runs

def test_full_adder_arcs_of_a():
    found = char.arcs_of(ADDER, "A")
    sums = [(state, sense) for state, output, sense in found if output == "S"]
    carries = [(state, sense) for state, output, sense in found if output == "CO"]

    assert sums == [
        ({"B": 0, "CI": 0}, "positive_unate"),
        ({"B": 0, "CI": 1}, "negative_unate"),
        ({"B": 1, "CI": 0}, "negative_unate"),
        ({"B": 1, "CI": 1}, "positive_unate"),
    ]
    assert carries == [({"B": 0, "CI": 1}, "positive_unate"), ({"B": 1, "CI": 0}, "positive_unate")]


def test_mux_arcs():
    assert char.arcs_of(MUX, "A0") == [
        ({"A1": 0, "S": 0}, "X", "positive_unate"),
        ({"A1": 1, "S": 0}, "X", "positive_unate"),
    ]
    assert char.arcs_of(MUX, "S") == [
        ({"A0": 0, "A1": 1}, "X", "positive_unate"),
        ({"A0": 1, "A1": 0}, "X", "negative_unate"),
    ]
    assert char.when_of({"A1": 1, "S": 0}) == "A1&!S"


def test_mux_runs_of_a0():
    # Non-switching states are run at the least load only
    least = char.runs_of(char.Job(MUX, TYP, "A0", 0, 0, 10))
    heavier = char.runs_of(char.Job(MUX, TYP, "A0", 0, 1, 10))
    ramp = char.ramp_ns(MUX.slews_ns[0])

    assert [(run["output"], run["state"]["S"]) for run in least] == [("X", 0)] * 4 + [(None, 1)] * 4
    assert [(run["output"], run["state"]["S"]) for run in heavier] == [("X", 0)] * 4
    assert [run["edge"] for run in heavier] == ["rise", "fall"] * 2
    assert ramp == pytest.approx(MUX.slews_ns[0] / 0.6)
    assert heavier[0]["input_50"] == pytest.approx(char.EDGE_START_NS + ramp / 2)
    assert heavier[0]["end"] == pytest.approx(0.1 + ramp + 3.0 + 80 * MUX.loads_pf[1])
    assert least[-1]["end"] == pytest.approx(TYP.window_ns(ramp, MUX.loads_pf[0]))


def test_source_points():
    run = {"state": {"A1": 1, "S": 0}, "edge": "fall", "ramp": 0.05}

    assert char.source_points(run, "A1", "A0", VDD) == [(0, VDD), (1000, VDD)]
    assert char.source_points(run, "S", "A0", VDD) == [(0, 0), (1000, 0)]
    points = char.source_points(run, "A0", "A0", VDD)
    assert [v for _, v in points] == [VDD, VDD, 0, 0]
    assert [t for t, _ in points][1:3] == pytest.approx([0.1 * NS, 0.15 * NS])


# Slowest state and load slope

def test_slowest_keeps_own_slew():
    first = {(0, 0): (0.30, 0.10, "rise"), (0, 1): (0.50, 0.40, "rise")}
    second = {(0, 0): (0.20, 0.90, "fall"), (0, 1): (0.60, 0.05, "fall")}
    expected = {(0, 0): (0.30, 0.10, "rise"), (0, 1): (0.60, 0.05, "fall")}

    assert liberty.slowest([first, second]) == expected
    assert liberty.slowest([second, first]) == expected


def test_least_squares_slope():
    loads = [0.001, 0.003, 0.007, 0.015]

    assert char.least_squares_slope(loads, [0.6 * x + 0.01 for x in loads]) == pytest.approx(0.6)
    assert char.least_squares_slope(loads, [0.02 - 2.5 * x for x in loads]) == pytest.approx(-2.5)
    assert char.least_squares_slope([1, 2], [5, 5]) == 0


@pytest.mark.parametrize("loads", [[0.001], [0.003, 0.003]])
def test_least_squares_slope_needs_two_loads(loads):
    with pytest.raises(CharError, match="needs at least two loads"):
        char.least_squares_slope(loads, [1.0] * len(loads))


# Output measurement

def times_ns(*values):
    return [value * NS for value in values]


def test_clean_rising_ramp():
    # Ramp from 0.2 to 0.6 ns crosses 20%, 50% and 80% at 0.28, 0.4 and 0.52 ns
    delay, slew = char.measure_output(times_ns(0, 0.2, 0.6, 2.0), [0, 0, VDD, VDD], RUN, VDD, True, "deck", "Y")

    assert delay == pytest.approx(0.25)
    assert slew == pytest.approx(0.24)


def test_clean_falling_ramp():
    delay, slew = char.measure_output(times_ns(0, 0.2, 0.6, 2.0), [VDD, VDD, 0, 0], RUN, VDD, False, "deck", "Y")

    assert delay == pytest.approx(0.25)
    assert slew == pytest.approx(0.24)


@pytest.mark.parametrize("short_pct, settled", [(5.1, False), (4.9, True)])
def test_final_level(short_pct, settled):
    final = VDD * (1 - short_pct / 100)
    arguments = (times_ns(0, 0.2, 0.6, 2.0), [0, 0, final, final], RUN, VDD, True, "deck", "Y")

    if settled:
        assert char.measure_output(*arguments)[0] == pytest.approx(0.2 + 0.4 * (VDD / 2) / final - 0.15)
    else:
        with pytest.raises(CharError, match=r"deck: Y ends at 1\.139 V, not within 5% of its rail"):
            char.measure_output(*arguments)


def test_start_away_from_rail():
    with pytest.raises(CharError, match=r"Y starts at 0\.120 V, not at its rail"):
        char.measure_output(times_ns(0, 0.2, 0.6, 2.0), [0.12, 0.12, VDD, VDD], RUN, VDD, True, "deck", "Y")


def test_never_reaches_80_pct():
    # A waveform that stops short of 80% fails on its final level first
    with pytest.raises(CharError, match="Y ends at 0.840 V"):
        char.measure_output(times_ns(0, 0.2, 0.6, 2.0), [0, 0, 0.84, 0.84], RUN, VDD, True, "deck", "Y")

    # Crossings after the end of the run are not counted
    with pytest.raises(CharError, match="Y never crosses 80%"):
        char.measure_output(times_ns(0, 0.2, 0.6, 2.5, 3.0), [0, 0, 0.9, 0.9, VDD], RUN, VDD, True, "deck", "Y")


def test_glitch_measured_at_last_crossing():
    # Dip from 70% to 30% between rising 50% crossings at 0.342857 and 0.657143 ns
    times = times_ns(0, 0.2, 0.4, 0.6, 0.8, 2.0)
    wave = [0, 0, 0.7 * VDD, 0.3 * VDD, VDD, VDD]
    delay, slew = char.measure_output(times, wave, RUN, VDD, True, "deck", "Y")

    assert delay == pytest.approx(0.657143 - 0.15, abs=1e-6)
    assert slew == pytest.approx(0.742857 - 0.257143, abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("away_pct, settled", [(5.1, False), (4.9, True)])
def test_initial_level(rising, away_pct, settled):
    # Start just inside and just outside 5% of the first rail
    away = VDD * away_pct / 100
    initial, final = (away, VDD) if rising else (VDD - away, 0)
    arguments = (times_ns(0, 0.2, 0.6, 2.0), [initial, initial, final, final], RUN, VDD, rising, "deck", "Y")

    if settled:
        char.measure_output(*arguments)
    else:
        with pytest.raises(CharError, match=message(f"deck: Y starts at {initial:.3f} V, not at its rail")):
            char.measure_output(*arguments)


def test_rising_measurement_of_falling_waveform():
    with pytest.raises(CharError, match=r"Y starts at 1\.200 V, not at its rail"):
        char.measure_output(times_ns(0, 0.2, 0.6, 2.0), [VDD, VDD, 0, 0], RUN, VDD, True, "deck", "Y")


# Whole runs

def inverter_columns(end_ns=2.0):
    # Inverter output falling from 0.2 to 0.6 ns. The currents are trapezoids of 1.2 and 2.4 fC.
    return {"time": times_ns(0, 0.2, 0.6, end_ns), "v(a)": [0, 0, VDD, VDD], "v(y)": [VDD, VDD, 0, 0],
            "i(vdd)": [0, -1e-6, -1e-6, 0], "i(va)": [0, -2e-6, -2e-6, 0]}


INVERTER_JOB = char.Job(INVERTER, TYP, "A", 0, 0, 10)
RISING_RUN = {"output": "Y", "state": {}, "edge": "rise", **RUN}


def test_measure_run():
    found = char.measure_run(INVERTER_JOB, RISING_RUN, inverter_columns(), "deck")

    assert found["rising"] == {"Y": False}
    assert found["delay_ns"] == pytest.approx(0.25)
    assert found["slew_ns"] == pytest.approx(0.24)
    assert found["supply_charge_pc"] == pytest.approx(1.2e-3)
    assert found["supply_energy_pj"] == pytest.approx(1.2e-3 * VDD)
    assert found["pin_charge_pc"] == pytest.approx(2.4e-3)


@pytest.mark.parametrize("name", ["time", "v(a)", "v(y)", "i(vdd)", "i(va)"])
def test_measure_run_missing_column(name):
    columns = inverter_columns()
    del columns[name]

    with pytest.raises(CharError, match=message(f"deck: waveform has no column {name}")):
        char.measure_run(INVERTER_JOB, RISING_RUN, columns, "deck")


@pytest.mark.parametrize("late_ps, accepted", [(2.1, False), (1.9, True), (-2.1, False), (-1.9, True)])
def test_measure_run_end_of_waveform(late_ps, accepted):
    # A 2 ns run may end at most 2 ps away from its window
    columns = inverter_columns(2.0 + late_ps / 1000)

    if accepted:
        char.measure_run(INVERTER_JOB, RISING_RUN, columns, "deck")
    else:
        with pytest.raises(CharError, match=r"deck: waveform ends at .* s, not at 2e-09 s"):
            char.measure_run(INVERTER_JOB, RISING_RUN, columns, "deck")


def test_measure_run_output_that_stays():
    columns = inverter_columns()
    columns["v(y)"] = [VDD] * 4

    with pytest.raises(CharError, match=message("deck: Y (A rise, no side input) ends at 1.200 V")):
        char.measure_run(INVERTER_JOB, RISING_RUN, columns, "deck")


# Waveform files

GOOD_WRDATA = "time v(a) v(y)\n0 0 1.2\n1e-10 0.6 1.1\n2e-10 1.2 0.01\n"


def test_read_wrdata(tmp_path):
    path = tmp_path / "run0.dat"
    path.write_text(GOOD_WRDATA)

    assert char.read_wrdata(path, "deck") == {
        "time": [0, 1e-10, 2e-10], "v(a)": [0, 0.6, 1.2], "v(y)": [1.2, 1.1, 0.01],
    }


@pytest.mark.parametrize("text, fragment", [
    (None, "ngspice wrote no run0.dat"),
    ("", "run0.dat is empty"),
    ("time v(a) v(y)\n", "run0.dat is empty"),
    ("time v(a) v(y)\n0 0 1.2\n1e-10 0.6\n", "run0.dat line 3 has 2 fields, not 3"),
    ("time v(a) v(y)\n0 0 1.2x\n1e-10 0.6 1.1\n", "run0.dat line 2 is not numeric"),
])
def test_bad_wrdata(tmp_path, text, fragment):
    path = tmp_path / "run0.dat"
    if text is not None:
        path.write_text(text)

    with pytest.raises(CharError, match=message(f"deck.sp: {fragment}")):
        char.read_wrdata(path, "deck.sp")


def test_wrdata_with_nan(tmp_path):
    path = tmp_path / "run0.dat"
    path.write_text("time v(a) v(y)\n0 0 1.2\n1e-10 nan 1.1\n")

    with pytest.raises(CharError, match="deck.sp"):
        char.read_wrdata(path, "deck.sp")


# Leakage output

LEAKAGE_OUTPUT = """Note: no compatibility mode selected
state 0
i(vdd) = -1.000000e-10
i(va) = 0.000000e+00
state 1
i(vdd) = -2.000000e-10
i(va) = -5.000000e-11
"""


def test_parse_leakage():
    power = char.parse_leakage(LEAKAGE_OUTPUT, INVERTER, TYP, "deck.sp")

    assert sorted(power) == [0, 1]
    assert power[0] == pytest.approx(120.0)
    assert power[1] == pytest.approx(300.0)


@pytest.mark.parametrize("output, fragment", [
    (LEAKAGE_OUTPUT.split("state 1")[0], "leakage output lacks states or currents"),
    (LEAKAGE_OUTPUT.replace("i(va) = -5.000000e-11", ""), "leakage output lacks states or currents"),
    (LEAKAGE_OUTPUT.replace("-5.000000e-11", "-5.0e-11.2"), "garbled current line 'i(va) = -5.0e-11.2'"),
])
def test_bad_leakage(output, fragment):
    with pytest.raises(CharError, match=message(f"deck.sp: {fragment}")):
        char.parse_leakage(output, INVERTER, TYP, "deck.sp")


def test_leakage_of_wrong_source():
    with pytest.raises(CharError, match="deck.sp"):
        char.parse_leakage(LEAKAGE_OUTPUT.replace("i(va)", "i(vb)"), INVERTER, TYP, "deck.sp")


def test_leakage_with_nan():
    with pytest.raises(CharError, match="deck.sp"):
        char.parse_leakage(LEAKAGE_OUTPUT.replace("-5.000000e-11", "nan"), INVERTER, TYP, "deck.sp")


# ngspice failures

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    # Stand-in kit with only the ngspice start-up file
    spiceinit = tmp_path / "pdk" / char.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* start-up file\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    # Put the fake first on PATH
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def install(body):
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(script.stat().st_mode | stat.S_IXUSR)

    return install


def test_run_deck_returns_output(tmp_path, fake_ngspice):
    fake_ngspice('echo "ran $2"\n')
    folder = tmp_path / "job"

    assert char.run_deck(folder, "case deck\n.end\n") == "ran job.sp\n"
    assert (folder / "job.sp").read_text() == "case deck\n.end\n"
    assert (folder / ".spiceinit").is_file()


@pytest.mark.parametrize("body, fragment", [
    ("exit 1\n", "ngspice exited 1"),
    ('echo "Error: no such vector v(q)"\n', "ngspice reported: Error: no such vector v(q)"),
    ('echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10"\n', "ngspice reported: doAnalyses: TRAN:  Timestep too small"),
])
def test_run_deck_failures(tmp_path, fake_ngspice, body, fragment):
    fake_ngspice(body)
    folder = tmp_path / "job"

    with pytest.raises(CharError, match=message(f"{folder / 'job.sp'}: {fragment}")):
        char.run_deck(folder, "case deck\n.end\n")


def test_run_deck_without_ngspice(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    folder = tmp_path / "job"

    with pytest.raises(CharError, match=message(f"{folder / 'job.sp'}: cannot run ngspice")):
        char.run_deck(folder, "case deck\n.end\n")


def test_run_deck_without_spiceinit(tmp_path, fake_ngspice, monkeypatch):
    fake_ngspice('echo "ran $2"\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    folder = tmp_path / "job"

    with pytest.raises(CharError, match=message(f"{folder / 'job.sp'}: cannot copy the kit's .spiceinit")):
        char.run_deck(folder, "case deck\n.end\n")


def test_characterise_without_netlist(tmp_path):
    netlist = tmp_path / "extracted" / "case_inv_1.spice"
    cell = char.Cell("case_inv_1", INVERTER.ports, ("A",), {"Y": "!A"}, str(netlist), "case_inv_1.lef", LOADS_PF)
    notes = []

    with pytest.raises(CharError, match=message(f"case_inv_1: no netlist {netlist}")):
        char.characterise([cell], TYP, 10, JobSlots(1, makeflags=""), build=tmp_path / "char", progress=notes.append)
    assert notes == []
    assert not (tmp_path / "char").exists()


# Tables from job results

def record(output, edge, rising, supply_pc, pin_pc=0.0):
    return {"output": output, "state": {}, "edge": edge, "rising": rising, "duration_ns": DURATION_NS,
            "delay_ns": 0.1 if edge == "rise" else 0.2, "slew_ns": 0.05 if edge == "rise" else 0.07,
            "supply_charge_pc": supply_pc, "supply_energy_pj": supply_pc * VDD, "pin_charge_pc": pin_pc,
            "input_energy_pj": {"A": 0.0}}


def job(i, j, records):
    return {"pin": "A", "slew_index": i, "load_index": j, "slew_ns": SLEWS_NS[i], "load_pf": LOADS_PF[j],
            "records": records}


def inverter_raw(share, base_pc=0.004, crowbar_pc=0.003):
    # A rising output draws share * C * VDD from the supply on top of its base charge
    jobs = []
    for i in range(len(SLEWS_NS)):
        for j, load in enumerate(LOADS_PF):
            jobs.append(job(i, j, [
                record("Y", "rise", {"Y": False}, crowbar_pc, pin_pc=0.0024),
                record("Y", "fall", {"Y": True}, base_pc + share * load * VDD, pin_pc=-0.0030),
            ]))
    return {"jobs": jobs, "leakage": dict(LEAKAGE_PW)}


@pytest.mark.parametrize("share", [0.5, 0.8])
def test_assemble_supply_share(share):
    data = char.assemble(INVERTER, TYP, inverter_raw(share), LOADS_PF[0])
    rising = data["energies"][("Y", "A", (), "rise")]
    falling = data["energies"][("Y", "A", (), "fall")]

    assert sorted(rising) == sorted(falling) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for (i, j), energy in rising.items():
        supply_pj = (0.004 + share * LOADS_PF[j] * VDD) * VDD
        assert energy == pytest.approx(supply_pj - LEAK_PJ - share * LOADS_PF[j] * VDD * VDD)
        assert energy == pytest.approx(0.004 * VDD - LEAK_PJ)
    for energy in falling.values():
        assert energy == pytest.approx(0.003 * VDD - LEAK_PJ)


def test_assemble_tables():
    data = char.assemble(INVERTER, TYP, inverter_raw(0.5), LOADS_PF[0])

    assert data["arcs"][("Y", "A", (), "fall")][(1, 0)] == (0.1, 0.05, "rise")
    assert data["arcs"][("Y", "A", (), "rise")][(0, 1)] == (0.2, 0.07, "fall")
    assert data["capacitance"]["A"]["rise"] == [pytest.approx(0.002)]
    assert data["capacitance"]["A"]["fall"] == [pytest.approx(0.0025)]
    assert data["passive"] == {}
    assert data["leakage"] == LEAKAGE_PW


def test_assemble_missing_job():
    raw = inverter_raw(0.5)
    del raw["jobs"][-1]

    with pytest.raises(CharError, match="case_inv_1 at typ_1p20V_25C: 1 jobs have no result"):
        char.assemble(INVERTER, TYP, raw, LOADS_PF[0])


def test_assemble_capacitance_load():
    with pytest.raises(CharError, match="capacitance load 0.004 pF is not the least load 0.001 pF"):
        char.assemble(INVERTER, TYP, inverter_raw(0.5), LOADS_PF[1])


def test_assemble_splits_between_outputs():
    # Y and Z switch together. The measured output carries the swept load and the other the least load.
    base = {"rise": 0.006, "fall": 0.005}
    jobs = []
    for i in range(len(SLEWS_NS)):
        for j, load in enumerate(LOADS_PF):
            records = []
            for output in ("Y", "Z"):
                for edge in ("rise", "fall"):
                    rising_output = "Z" if edge == "rise" else "Y"
                    rising_load = load if rising_output == output else LOADS_PF[0]
                    rising = {"Y": edge == "fall", "Z": edge == "rise"}
                    records.append(record(output, edge, rising, base[edge] + 0.5 * rising_load * VDD))
            jobs.append(job(i, j, records))
    data = char.assemble(SPLITTER, TYP, {"jobs": jobs, "leakage": dict(LEAKAGE_PW)}, LOADS_PF[0])

    expected = {("Y", "fall"): "rise", ("Z", "rise"): "rise", ("Y", "rise"): "fall", ("Z", "fall"): "fall"}
    assert sorted(data["energies"]) == sorted((output, "A", (), direction) for output, direction in expected)
    for (output, direction), edge in expected.items():
        for energy in data["energies"][(output, "A", (), direction)].values():
            assert energy == pytest.approx((base[edge] * VDD - LEAK_PJ) / 2)


# Input pin capacitance in the Liberty file

def input_pin(rises, falls):
    data = char.assemble(INVERTER, TYP, inverter_raw(0.5), LOADS_PF[0])
    data["capacitance"]["A"] = {"rise": rises, "fall": falls}
    lines = liberty.cell_group(INVERTER, TYP, data, 1.0, ("delay", "energy", "passive"))
    library = libparse.parse_liberty("\n".join(["library (case) {"] + lines + ["}"]))
    return library.subgroup("cell", INVERTER.name).subgroup("pin", "A")


@pytest.mark.parametrize("rises, falls, rise, fall", [
    ([0.002, 0.003], [0.004, 0.001], 0.003, 0.004),
    ([0.003, 0.002], [0.001, 0.004], 0.003, 0.004),
    ([0.006, 0.001], [0.002, 0.005], 0.006, 0.005),
    ([0.001, 0.006], [0.005, 0.002], 0.006, 0.005),
])
def test_pin_capacitance_takes_the_largest_charge(rises, falls, rise, fall):
    pin = input_pin(rises, falls)

    assert float(pin.get("rise_capacitance")) == rise
    assert float(pin.get("fall_capacitance")) == fall
    assert float(pin.get("capacitance")) == max(rise, fall)
    assert [float(value) for value in pin.get("rise_capacitance_range")] == sorted(rises)
    assert [float(value) for value in pin.get("fall_capacitance_range")] == sorted(falls)


# max_capacitance from the chain limits

def limited(path):
    return replace(ADDER, limits=str(path))


def test_max_capacitance_of_a_corner_in_the_file():
    cell = limited(CASES / "char_limits_two_corners.tsv")

    assert char.max_capacitance(cell, TYP) == {"CO": 0.003, "S": 0.007}
    assert char.max_capacitance(cell, SLOW) == {"CO": 0.005, "S": 0.002}


def least_limit_of_a_missing_corner(module, path=CASES / "char_limits_two_corners.tsv"):
    assert module.max_capacitance(limited(path), FAST) == {"CO": 0.003, "S": 0.002}


@pytest.mark.parametrize("reverse", [False, True])
def test_max_capacitance_of_a_missing_corner_is_the_least(tmp_path, reverse):
    # CO is least at the first corner and S at the second, in either order of the lines
    lines = (CASES / "char_limits_two_corners.tsv").read_text().splitlines()
    rows = [line for line in lines if line.startswith(("typ", "slow"))]
    path = tmp_path / "chain_limits.tsv"
    path.write_text("\n".join(reversed(rows) if reverse else rows) + "\n")

    least_limit_of_a_missing_corner(char, path)


def test_max_capacitance_without_limits_is_the_last_load():
    assert char.max_capacitance(INVERTER, TYP) == {"Y": LOADS_PF[-1]}


def test_max_capacitance_without_a_file(tmp_path):
    path = tmp_path / "chain_limits.tsv"

    with pytest.raises(CharError, match=message(f"bagel_fa14_1: no chain limits at {path}")):
        char.max_capacitance(limited(path), TYP)


@pytest.mark.parametrize("corner", [TYP, FAST])
def test_max_capacitance_without_an_output(corner):
    path = CASES / "char_limits_no_s.tsv"

    with pytest.raises(CharError, match=message(f"{path}: no limit for S at {corner.name}")):
        char.max_capacitance(limited(path), corner)


def test_max_capacitance_of_a_garbled_file():
    path = CASES / "char_limits_garbled.tsv"

    with pytest.raises(CharError, match=message(f"{path}:4: garbled line 'typ_1p20V_25C\\tS\\t3fF'")):
        char.max_capacitance(limited(path), TYP)


@pytest.mark.parametrize("row, fragment", [
    ("typ_1p20V_25C\tS", "garbled line"),
    ("typ_1p20V_25C S 0.007", "garbled line"),
    ("typ_1p20V_25C\tS\tnan", "garbled line"),
    ("typ_1p20V_25C\tS\t0", "garbled line"),
    ("typ_1p20V_25C\tS\t-0.007", "garbled line"),
    ("typ_1p20V_25C\tS\t0.007\t0.003", "garbled line"),
    ("typ_1p20V_25C\tCO\t0.007", "second limit for CO at typ_1p20V_25C"),
    ("nokit_1p20V_25C\tS\t0.007", "unknown corner 'nokit_1p20V_25C'"),
])
def test_max_capacitance_of_a_bad_row(tmp_path, row, fragment):
    path = tmp_path / "chain_limits.tsv"
    path.write_text(f"corner\toutput\tmax_capacitance_pf\ntyp_1p20V_25C\tCO\t0.003\n{row}\n")

    with pytest.raises(CharError, match=message(f"{path}:3: {fragment}")):
        char.max_capacitance(limited(path), TYP)


def test_max_capacitance_of_an_empty_file(tmp_path):
    path = tmp_path / "chain_limits.tsv"
    path.write_text("# no rows\ncorner\toutput\tmax_capacitance_pf\n")

    with pytest.raises(CharError, match=message(f"{path}: no limits")):
        char.max_capacitance(limited(path), TYP)


# Corners, cells and LEF sizes

def test_corner_named():
    assert views.corner_named("typ") is TYP
    assert views.corner_named("typ_1p20V_25C") is TYP
    assert views.corner_named("fast").name == "fast_1p32V_m40C"
    assert views.corner_named("slow_1p08V_m40C").name == "slow_1p08V_m40C"


@pytest.mark.parametrize("text, fragment", [("slow", "corner 'slow' is ambiguous"), ("nokit", "corner 'nokit' is unknown")])
def test_corner_named_fails(text, fragment):
    with pytest.raises(CharError, match=fragment):
        views.corner_named(text)


def test_cells_named():
    assert views.cells_named(["bagel_fa14_1"]) == [ADDER]
    with pytest.raises(CharError, match="unknown cells: nosuch_1"):
        views.cells_named(["bagel_fa14_1", "nosuch_1"])


CASE_LEF = """VERSION 5.8 ;
MACRO case_inv_10
  CLASS CORE ;
  SIZE 9.6 BY 3.78 ;
END case_inv_10
MACRO case_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_inv_1
MACRO case_nosize_1
  CLASS CORE ;
END case_nosize_1
END LIBRARY
"""


def test_lef_size(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text(CASE_LEF)

    assert liberty.lef_size(path, "case_inv_1") == (1.44, 3.78)
    assert liberty.lef_size(path, "case_inv_10") == (9.6, 3.78)


@pytest.mark.parametrize("cell, fragment", [("case_nand_1", "no MACRO case_nand_1"),
                                            ("case_nosize_1", "MACRO case_nosize_1 has no SIZE")])
def test_lef_size_fails(tmp_path, cell, fragment):
    path = tmp_path / "case.lef"
    path.write_text(CASE_LEF)

    with pytest.raises(CharError, match=message(f"{path}: {fragment}")):
        liberty.lef_size(path, cell)


def test_check_lef(tmp_path):
    cell = char.Cell("case_inv_1", INVERTER.ports, ("A",), {"Y": "!A"}, "case_inv_1.spice", "case_inv_1.lef", LOADS_PF)
    with pytest.raises(CharError, match=message(f"no LEF {tmp_path / 'lef' / 'case_inv_1.lef'}")):
        views.check_lef([cell], tmp_path)

    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "case_inv_1.lef").write_text(CASE_LEF)
    views.check_lef([cell], tmp_path)
