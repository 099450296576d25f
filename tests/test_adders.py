# Adder benches against a hand calculation and a second measurement

import re
import sys
from pathlib import Path

import pytest

from bagel import char

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import adders  # noqa: E402

TYPICAL = char.CORNERS["typ_1p20V_25C"]
VDD = TYPICAL.vdd
FA14 = char.CELLS["bagel_fa14_1"]


def run_ngspice(folder, body):
    text, _ = adders.standalone(body)
    return char.run_deck(folder, text)


# Delay measured a second way

def test_survey_delay_matches_ngspice_measure(tmp_path):
    if not char.netlist_path(FA14).is_file():
        raise AssertionError(f"no extracted netlist {char.netlist_path(FA14)} (run make)")
    sequence = [0, 7, 1]
    stop = len(sequence) * adders.STATE_NS
    body = "\n".join([
        "Two edges of bagel_fa14_1 behind the bench's drivers and loads", *adders.DECK_OPTIONS,
        "VDD vdd 0 {vdd}", *adders.source_lines(sequence),
        *adders.bagel_adder("fa141", "bagel_fa14_1", "vdd", "vdd", "vdd"),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 200p {stop:g}n 0 200p",
        "wrdata davis.dat v(fa141_s) v(fa141_co) v(fa141_sb) v(fa141_cob)",
        "meas tran sum_delay trig v(src_a) val=0.6 fall=1 targ v(fa141_sb) val=0.6 fall=1",
        "meas tran carry_up_delay trig v(src_a) val=0.6 fall=1 targ v(fa141_cob) val=0.6 fall=1",
        "meas tran carry_down_delay trig v(src_a) val=0.6 rise=1 td=30n targ v(fa141_cob) val=0.6 rise=1 td=30n",
        ".endc", ".end"])
    output = run_ngspice(tmp_path, body)
    measured = {name: float(value) * 1e12 for name, value in
                re.findall(r"^(sum_delay|carry_up_delay|carry_down_delay)\s*=\s*(\S+)", output, re.M)}
    assert set(measured) == {"sum_delay", "carry_up_delay", "carry_down_delay"}, output[-2000:]

    # Step 1 (0 to 7): S and CO rise, so their buffers fall; step 2 (7 to 1): CO falls, so its buffer rises
    columns = adders.read_columns(tmp_path / "davis.dat")
    figures = adders.judge(columns, "fa141", sequence, VDD)
    print(f"worst delay {figures['delay_max_ps']:.2f} ps, ngspice measures {measured}")
    assert figures["errors"] == 0
    assert figures["delay_max_ps"] == pytest.approx(max(measured.values()), abs=1.0)


# Average power against toggles times C V^2

def test_average_power_is_toggles_times_cv2(tmp_path):
    load_pf, toggles, period_ns = 0.2, 10, 20.0
    stop = toggles * period_ns
    body = "\n".join([
        "Inverter charging 200 fF, for the power figure", ".option klu method=gear abstol=1e-9",
        "VSUP sup 0 {vdd}",
        f"VIN in 0 pulse(0 {{vdd}} 1n 50p 50p {period_ns / 2 - 0.05:g}n {period_ns:g}n)",
        "XI out in sup 0 sg13g2_inv_1", f"CL out 0 {load_pf}p",
        ".control", "set num_threads=1", f"tran 200p {stop:g}n 0 200p",
        f"meas tran q_inv_cell integ i(vsup) from=0 to={stop:g}n",
        f'echo "window_ns = {stop:g}"', ".endc", ".end"])
    output = run_ngspice(tmp_path, body)

    # Each rising output draws C V^2 from the supply; the inverter's own share is a few percent
    charge = float(re.search(r"^q_inv_cell\s*=\s*(\S+)", output, re.M).group(1))
    window = float(re.search(r"^window_ns\s*=\s*(\S+)", output, re.M).group(1)) * 1e-9
    measured = adders.power_uw(charge, VDD, window)
    expected = toggles * load_pf * 1e-12 * VDD ** 2 / window * 1e6
    print(f"average power {measured:.3f} uW against {expected:.3f} uW by hand")
    assert measured == pytest.approx(expected, rel=0.05)
    assert measured > expected


# Figures from a garbled or short run

def test_power_figures_fail_on_a_missing_measure():
    text = "q_fa141_cell = -1e-12\nq_fa141_in = -1e-12\nwindow_ns = 100\n"
    with pytest.raises(adders.BenchError, match="q_fa141_out"):
        adders.power_figures(text, "bagel_fa14_1")


def test_power_figures_fail_on_a_garbled_measure():
    text = "q_fa141_cell = nonsense\n"
    with pytest.raises(adders.BenchError, match="garbled"):
        adders.power_figures(text, "bagel_fa14_1")


def test_waveform_that_ends_early_fails(tmp_path):
    (tmp_path / "davis.dat").write_text("time v(x)\n0 0\n1e-9 1\n")
    columns = adders.read_columns(tmp_path / "davis.dat")
    with pytest.raises(adders.BenchError, match="ends at"):
        adders.value_at(columns["time"], columns["v(x)"], 2e-9)


def test_empty_waveform_fails(tmp_path):
    (tmp_path / "davis.dat").write_text("")
    with pytest.raises(adders.BenchError, match="empty"):
        adders.read_columns(tmp_path / "davis.dat")


def test_committed_decks_are_what_the_generator_writes():
    for cell in ("bagel_fa14_1", "bagel_fa28_1"):
        name = cell.removeprefix("bagel_")
        assert (adders.HERE / f"davis_{name}.sp").read_text() == adders.davis_deck([cell], 200)
        assert (adders.HERE / f"power_{name}.sp").read_text() == adders.power_deck(cell, adders.POWER_STEP_PS)
    for cell in ("bagel_xor2tf_1", "bagel_xnor2tf_1", "bagel_mux2pg_1"):
        assert (adders.HERE / f"swing_{cell.removeprefix('bagel_')}.sp").read_text() == adders.swing_deck(cell)


def test_transition_walk_covers_every_ordered_pair_once():
    for inputs in (1, 2, 3):
        walk = adders.transition_walk(inputs)
        pairs = list(zip(walk, walk[1:]))
        count = 2 ** inputs
        print(f"{inputs} inputs: {len(walk)} states")
        assert walk[0] == walk[-1] == 0
        assert sorted(pairs) == sorted((a, b) for a in range(count) for b in range(count) if a != b)


# Power study netlists from the sign-off

CASES = Path(__file__).resolve().parent / "cases"
POWER_CELLS = ["bagel_fa14_1", "sg13g2_a21o_1", "sg13g2_and2_1", "sg13g2_inv_1", "sg13g2_xor2_1"]


def signoff_folder(tmp_path, run=None, cells=None):
    folder = tmp_path / "typ_1p20V_25C"
    folder.mkdir()
    (folder / "run.sp").write_text(run if run is not None else (CASES / "power_signoff_run.sp").read_text())
    (folder / "cells.spice").write_text(cells if cells is not None else (CASES / "power_signoff_cells.spice").read_text())
    return folder


def test_power_deck_instantiates_the_adder_and_the_kit_reference():
    assert adders.instantiated(adders.power_deck("bagel_fa14_1", 2000, 4)) == POWER_CELLS


def test_signoff_netlists_read_header_cells_and_supply(tmp_path):
    header, cells, vdd = adders.signoff_netlists(signoff_folder(tmp_path), POWER_CELLS)
    print(f"header of {len(header)} lines, supply {vdd} V")
    assert header[1] == ".lib cornerMOSlv.lib mos_tt" and header[-1] == ".param vdd=1.2"
    assert vdd == 1.2
    assert "extracted by Magic" in cells


@pytest.mark.parametrize("missing", ["run.sp", "cells.spice"])
def test_missing_signoff_file_fails(tmp_path, missing):
    folder = signoff_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(adders.BenchError, match=f"no sign-off {missing}"):
        adders.signoff_netlists(folder, POWER_CELLS)


@pytest.mark.parametrize("old, new, message", [
    (".include cells.spice\n", "", "no '.include cells.spice'"),
    (".temp 25\n", ".temp 25\nR1 a 0 1k\n", "unexpected line"),
    (".param vdd=1.2\n", ".param vdd=high\n", "garbled supply"),
    (".param vdd=1.2\n", "", "lacks .param vdd"),
    (".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n", "", "lacks model libraries"),
])
def test_garbled_signoff_header_fails(tmp_path, old, new, message):
    run = (CASES / "power_signoff_run.sp").read_text()
    assert old in run
    with pytest.raises(adders.BenchError, match=message):
        adders.signoff_netlists(signoff_folder(tmp_path, run=run.replace(old, new)), POWER_CELLS)


def test_schematic_kit_cell_fails(tmp_path):
    cells = (CASES / "power_signoff_cells.spice").read_text().replace(
        "* sg13g2_xor2_1, extracted by Magic", "* Cell name: sg13g2_xor2_1")
    with pytest.raises(adders.BenchError, match="no extracted sg13g2_xor2_1"):
        adders.signoff_netlists(signoff_folder(tmp_path, cells=cells), POWER_CELLS)


def test_missing_bagel_cell_fails(tmp_path):
    cells = (CASES / "power_signoff_cells.spice").read_text().replace(".subckt bagel_fa14_1", ".subckt bagel_fa14_2")
    with pytest.raises(adders.BenchError, match="no extracted bagel_fa14_1"):
        adders.signoff_netlists(signoff_folder(tmp_path, cells=cells), POWER_CELLS)


def test_first_definition_decides_extracted_or_schematic():
    # ngspice keeps the first of two definitions, so a schematic ahead of the extraction is what runs
    extracted = "* sg13g2_inv_1, extracted by Magic\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    schematic = "* Cell name: sg13g2_inv_1\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    assert adders.extracted_cells(extracted + schematic) == {"sg13g2_inv_1"}
    assert adders.extracted_cells(schematic + extracted) == set()


def fake_signoff(tmp_path, monkeypatch, code):
    # A signoff that writes nothing, alone on PATH, so ngspice cannot run either
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_power_study_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(adders.BenchError, match="signoff is not on PATH"):
        adders.power_study("bagel_fa14_1", 4, [2000], tmp_path / "study")
    assert not (tmp_path / "study" / "reference").exists()


def test_power_study_without_signoff_netlists_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 0)
    with pytest.raises(adders.BenchError, match="no sign-off run.sp"):
        adders.power_study("bagel_fa14_1", 4, [2000], tmp_path / "study")
    assert not (tmp_path / "study" / "reference").exists()


def test_broken_signoff_run_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 2)
    with pytest.raises(adders.BenchError, match="signoff sim exited 2"):
        adders.power_study("bagel_fa14_1", 4, [2000], tmp_path / "study")


# Agreement of the study's steps

def charges(**scales):
    values = {"q_fa141_cell": 1.0, "q_fa141_in": 4.0, "q_fa141_out": 8.0, "q_ref_cell": 6.0, "q_ref_in": 4.0, "q_ref_out": 8.0}
    return {name: value * scales.get(name.removeprefix("q_"), 1.0) for name, value in values.items()}


def test_supply_gap_past_the_agreement_is_refused():
    reference = charges()
    # 2.01% on one supply moves power_ratio by 0.4%, so only the supply gap refuses the step
    for order in ([500, 2000], [2000, 500]):
        figures = {step: charges(fa141_cell=1.0199 if step == 500 else 1.0201) for step in order}
        _, rows, largest = adders.step_agreement(reference, figures, "fa141")
        print(f"steps in order {order}: {rows}")
        assert [row[0] for row in rows] == [500, 2000]
        assert largest == 500


def test_ratio_gap_past_the_agreement_is_refused():
    reference = charges()
    # Every supply within 1.01%, but the adder's up and the reference's down, so power_ratio moves twice as far
    for order in ([500, 2000], [2000, 500]):
        figures = {}
        for step in order:
            up, down = (1.0099, 0.9901) if step == 500 else (1.0101, 0.9899)
            figures[step] = charges(fa141_cell=up, fa141_in=up, ref_cell=down, ref_in=down)
        _, rows, largest = adders.step_agreement(reference, figures, "fa141")
        print(f"steps in order {order}: {rows}")
        assert rows[0][3] < 2 < rows[1][3]
        assert largest == 500


def test_largest_agreeing_step_is_chosen_in_either_order():
    reference = charges()
    for order in ([200, 2000], [2000, 200]):
        figures = {step: charges(fa141_cell=1.01 if step == 200 else 1.001) for step in order}
        assert adders.step_agreement(reference, figures, "fa141")[2] == 2000


def test_worst_supply_gap_is_the_greatest_in_either_place():
    reference = charges()
    for cell_scale, ref_scale in ((1.03, 1.001), (1.001, 1.03)):
        _, rows, largest = adders.step_agreement(reference, {1000: charges(fa141_cell=cell_scale, ref_cell=ref_scale)}, "fa141")
        assert rows[0][1] == pytest.approx(3.0)
        assert largest is None


# Levels, errors and delay of judged outputs

def interpolate(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def wave_columns(waves):
    # Breakpoints in ns and V, put on one shared time axis as wrdata writes it
    grid = sorted({time for points in waves.values() for time, _ in points})
    columns = {"time": [time * 1e-9 for time in grid]}
    for node, points in waves.items():
        columns[node] = [interpolate(points, time) for time in grid]
    return columns


def held(levels):
    # Each state's level from 1 ns into the state to its end
    points = [(0.0, levels[0])]
    for step, level in enumerate(levels):
        points += [(step * adders.STATE_NS + 1, level), ((step + 1) * adders.STATE_NS - 0.5, level)]
    return points


def switched(levels, delays_ps):
    # Each change of level as a 100 ps ramp centred the given delay after its input edge
    points = [(0.0, levels[0])]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            centre = step * adders.STATE_NS + adders.EDGE_START_NS + adders.EDGE_NS / 2 + delays_ps[step] / 1000
            points += [(centre - 0.05, levels[step - 1]), (centre + 0.05, levels[step])]
    return points + [(len(levels) * adders.STATE_NS, levels[-1])]


def judged(bench, bits, levels, buffer_points=None):
    columns = wave_columns({"v(x)": held(levels), **({"v(xb)": buffer_points} if buffer_points else {})})
    return bench.judge_outputs(columns, [{"X": bit} for bit in bits], {"X": "v(x)"},
                               {"X": "v(xb)"} if buffer_points else {}, VDD)


@pytest.mark.parametrize("step, level, errors", [
    (1, VDD / 2 + 0.001, 0), (1, VDD / 2 - 0.001, 1), (2, VDD / 2 + 0.001, 1), (2, VDD / 2 - 0.001, 0),
])
def test_judged_level_just_past_half_the_supply(step, level, errors):
    bits = [0, 1, 0]
    levels = [VDD * bit for bit in bits]
    levels[step] = level
    figures = judged(adders, bits, levels)
    print(f"X at {level:.3f} V wanting {bits[step]}: {figures}")
    assert figures["errors"] == errors

    # A wrong level lies 0.601 V from its rail, a right one 0.599 V
    assert figures["swing_loss_pct"] == pytest.approx(100 * (VDD / 2 + (0.001 if errors else -0.001)) / VDD)


def judged_level_and_swing(bench, high_short=0.12, low_above=0.06):
    # X is high 0.12 V short in state 1 and low 0.06 V up in state 2: 10% of the supply is the worst
    bits = [0, 1, 0, 1]
    levels = [VDD * bit for bit in bits]
    levels[1], levels[2] = VDD - high_short, low_above
    figures = judged(bench, bits, levels)
    print(f"high {high_short} V short, low {low_above} V up: {figures}")
    assert figures["errors"] == 0
    assert figures["swing_loss_pct"] == pytest.approx(10.0)

    # Then state 3 just below half the supply is one error
    levels[3] = VDD / 2 - 0.001
    assert judged(bench, bits, levels)["errors"] == 1


@pytest.mark.parametrize("high_short, low_above", [(0.12, 0.06), (0.06, 0.12)])
def test_worst_judged_swing_in_both_orders(high_short, low_above):
    judged_level_and_swing(adders, high_short, low_above)


@pytest.mark.parametrize("first, second", [(60.0, 40.0), (40.0, 60.0)])
def test_worst_delay_in_both_orders(first, second):
    # X rises in state 1 and falls in state 2, so its load inverter falls and then rises
    bits = [0, 1, 0]
    buffer = switched([VDD * (1 - bit) for bit in bits], [0, first, second])
    figures = judged(adders, bits, [VDD * bit for bit in bits], buffer)
    print(f"delays {first} and {second} ps: {figures}")
    assert figures["errors"] == 0
    assert figures["delay_max_ps"] == pytest.approx(60.0, abs=1e-6)


def test_switch_that_never_finishes_counts_the_whole_state():
    # Sampled at 39.5 ns against an edge centred at 20.125 ns
    bits = [0, 1]
    figures = judged(adders, bits, [0, VDD], held([VDD, VDD]))
    assert figures["delay_max_ps"] == pytest.approx(19375.0)


def test_judged_output_with_a_missing_node_fails():
    columns = wave_columns({"v(x)": held([0, VDD])})
    with pytest.raises(KeyError, match="v\\(y\\)"):
        adders.judge_outputs(columns, [{"X": 0, "Y": 1}, {"X": 1, "Y": 0}], {"X": "v(x)", "Y": "v(y)"}, {}, VDD)


def test_judged_waveform_that_ends_early_fails():
    columns = wave_columns({"v(x)": held([0, VDD])})
    with pytest.raises(adders.BenchError, match="ends at"):
        adders.judge_outputs(columns, [{"X": 0}, {"X": 1}, {"X": 0}], {"X": "v(x)"}, {}, VDD)


# Swing figures of bagel_xor2tf_1 from a written run

XOR_WALK = adders.transition_walk(2)
XOR_BITS = [((state >> 1) ^ state) & 1 for state in XOR_WALK]


def write_swing(folder, change=None):
    # Ideal X and its load inverter switching 30 ps after each edge, as wrdata writes them
    levels = [VDD * bit for bit in XOR_BITS]
    if change:
        change(levels)
    columns = wave_columns({"v(out_x)": held(levels),
                            "v(out_xb)": switched([VDD * (1 - bit) for bit in XOR_BITS], [30.0] * len(XOR_BITS))})
    rows = ["time v(out_x) v(out_xb)"]
    for time, x, xb in zip(columns["time"], columns["v(out_x)"], columns["v(out_xb)"]):
        rows.append(f"{time:.9e} {x:.9e} {xb:.9e}")
    (folder / "swing.dat").write_text("\n".join(rows) + "\n")


def test_xor_walk_by_hand():
    # A is the first input and the most significant bit, so states 1 and 2 are the two with X high
    assert XOR_WALK[:4] == [0, 1, 0, 2]
    assert XOR_BITS[:4] == [0, 1, 0, 1]


def test_swing_figures_of_a_clean_walk(tmp_path):
    write_swing(tmp_path)
    figures = adders.swing_figures(tmp_path, "bagel_xor2tf_1", VDD)
    print(f"{len(XOR_WALK)} states: {figures}")
    assert figures["errors"] == 0
    assert figures["swing_loss_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["delay_max_ps"] == pytest.approx(30.0, abs=1e-3)


def test_xor_walk_fails_as_xnor(tmp_path):
    # bagel_xnor2tf_1 reads the same waveform names, so an XOR run misses in every state
    write_swing(tmp_path)
    figures = adders.swing_figures(tmp_path, "bagel_xnor2tf_1", VDD)
    print(f"{len(XOR_WALK)} states judged as XNOR: {figures}")
    assert figures["errors"] == len(XOR_WALK)
    assert figures["swing_loss_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("first, second", [(0.12, 0.06), (0.06, 0.12)])
def test_swing_figures_worst_in_both_orders(tmp_path, first, second):
    # 0.12 V short of 1.2 V is 10%
    highs = [step for step, bit in enumerate(XOR_BITS) if bit]

    def short(levels):
        levels[highs[0]] = VDD - first
        levels[highs[-1]] = VDD - second

    write_swing(tmp_path, short)
    figures = adders.swing_figures(tmp_path, "bagel_xor2tf_1", VDD)
    print(f"high states {highs[0]} and {highs[-1]} short by {first} and {second} V: {figures}")
    assert figures["errors"] == 0
    assert figures["swing_loss_pct"] == pytest.approx(10.0)


def test_swing_figures_without_a_run_fail(tmp_path):
    with pytest.raises(adders.BenchError, match="wrote no swing.dat"):
        adders.swing_figures(tmp_path, "bagel_xor2tf_1", VDD)


def test_garbled_swing_run_fails(tmp_path):
    write_swing(tmp_path)
    lines = (tmp_path / "swing.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "swing.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(adders.BenchError, match="line 6 is not numeric"):
        adders.swing_figures(tmp_path, "bagel_xor2tf_1", VDD)


def test_short_swing_run_fails(tmp_path):
    write_swing(tmp_path)
    lines = (tmp_path / "swing.dat").read_text().splitlines()
    (tmp_path / "swing.dat").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(adders.BenchError, match="ends at"):
        adders.swing_figures(tmp_path, "bagel_xor2tf_1", VDD)


# Power figures of a finished run

POWER_CHARGES = {"fa141_cell": -3e-12, "fa141_in": -1e-12, "fa141_out": -5e-12,
                 "ref_cell": -6e-12, "ref_in": -2e-12, "ref_out": -7e-12}


def power_run(tmp_path, monkeypatch, capsys, charges=POWER_CHARGES):
    lines = [f"q_{name:<16}=  {value:.6e} from=  0.000000e+00 to=  1.000000e-07" for name, value in charges.items()]
    (tmp_path / "run.log").write_text("\n".join(lines + ["window_ns = 100"]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert adders.main(["figures", "power", "bagel_fa14_1"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def test_power_figures_by_hand(tmp_path, monkeypatch, capsys):
    # 3 pC at 1.2 V over 100 ns is 36 uW; the adder's 36 + 12 uW against the reference's 72 + 24 uW is 0.5
    figures = power_run(tmp_path, monkeypatch, capsys)
    assert figures == pytest.approx({"power_uw": 36.0, "buffer_power_uw": 60.0, "input_power_uw": 12.0,
                                     "reference_power_uw": 96.0, "power_ratio": 0.5})


def test_power_ratio_with_adder_and_reference_swapped(tmp_path, monkeypatch, capsys):
    owners = {"fa141": "ref", "ref": "fa141"}
    swapped = {owners[name.split("_")[0]] + "_" + name.split("_")[1]: value for name, value in POWER_CHARGES.items()}
    assert power_run(tmp_path, monkeypatch, capsys, swapped)["power_ratio"] == pytest.approx(2.0)


def test_power_ratio_with_cell_and_input_swapped(tmp_path, monkeypatch, capsys):
    # The ratio counts the cell and its input inverters together, so only their own figures trade places
    swapped = dict(POWER_CHARGES, fa141_cell=POWER_CHARGES["fa141_in"], fa141_in=POWER_CHARGES["fa141_cell"])
    figures = power_run(tmp_path, monkeypatch, capsys, swapped)
    assert (figures["power_uw"], figures["input_power_uw"]) == pytest.approx((12.0, 36.0))
    assert figures["power_ratio"] == pytest.approx(0.5)


def test_power_ratio_leaves_out_the_output_inverters(tmp_path, monkeypatch, capsys):
    swapped = dict(POWER_CHARGES, fa141_cell=POWER_CHARGES["fa141_out"], fa141_out=POWER_CHARGES["fa141_cell"])
    figures = power_run(tmp_path, monkeypatch, capsys, swapped)
    assert figures["power_ratio"] == pytest.approx((60.0 + 12.0) / 96.0)


def test_power_figures_without_a_supply_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert adders.main(["figures", "power", "bagel_fa14_1"]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_power_figures_without_a_log_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(FileNotFoundError, match="run.log"):
        adders.main(["figures", "power", "bagel_fa14_1"])


def test_power_figures_without_a_window_fail():
    text = "".join(f"q_{name} = {value}\n" for name, value in POWER_CHARGES.items())
    with pytest.raises(adders.BenchError, match="lacks its window"):
        adders.power_figures(text, "bagel_fa14_1")
