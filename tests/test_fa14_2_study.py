# bagel_fa14_2 output stage study

import sys
from pathlib import Path

import pytest

from bagel import char

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "fa14_2_study"))

import study  # noqa: E402

VDD = 1.2

# Device counts that doc/fa14_2_design.md gives
COUNTS = {"fa14_2_a": 22, "fa14_2_b": 20, "fa14_2_c": 24, "fa14_2_cs": 22, "fa14_2_d": 22, "fa14_2_e": 22,
          "bagel_fa14_1": 14, "bagel_fa28_1": 28}


def ramp(times, start, span, rising=True):
    # Straight swing from rail to rail over span seconds from start
    levels = []
    for time in times:
        fraction = min(1.0, max(0.0, (time - start) / span))
        levels.append(VDD * (fraction if rising else 1 - fraction))
    return levels


# Netlists

def test_each_option_has_the_documented_device_count():
    counts = study.device_counts(study.study_netlist())
    print(f"device counts: {counts}")
    assert counts == COUNTS


def sizes_nm(words):
    # Kind, width and length in nm of one device line, from either unit
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        if key in ("w", "l"):
            found[key] = round(float(value[:-1]) * (1000 if value.endswith("u") else 1))
    return (words[5], found["w"], found["l"])


def test_options_keep_the_core_sizes():
    netlists = study.subcircuits(study.study_netlist())
    core = {words[0].lstrip("X"): sizes_nm(words) for words in netlists["bagel_fa14_1"]}
    for option in study.OPTIONS:
        devices = {words[0].lstrip("X"): sizes_nm(words) for words in netlists[option]}

        # Module 1 is bagel_fa14_1's own, device for device
        for name in ("MP1", "MP2", "MN3", "MN4", "MP5", "MN6"):
            assert devices[name] == core[name], (option, name)

        # Every other device has the pass devices' size or the inv_2 size
        for name, size in devices.items():
            if name not in ("MP5", "MN6"):
                assert size in {core["MP1"], core["MN3"], ("sg13_lv_pmos", 2240, 130), ("sg13_lv_nmos", 1480, 130)}, \
                    (option, name, size)


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(study.StudyError, match="no .ends"):
        study.subcircuits(".subckt broken A Y VDD VSS\nXMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n")


def test_width_trial_draws_every_device_of_each_option():
    netlists = study.subcircuits(study.study_netlist())
    for cell in study.OPTIONS + study.BASELINES:
        for fold, fingers in (("inv2", 3), ("inv2wide", 2)):
            if cell in study.BASELINES and fold != "inv2":
                continue
            assert study.row_devices(cell, fold) == study.netlist_devices(netlists[cell], fingers), (cell, fold)


def test_width_trial_is_a_lower_bound_of_the_built_cells(tmp_path):
    # bagel_fa14_1 is 12 sites and bagel_fa28_1 19 sites with their wiring
    for cell, built in (("bagel_fa14_1", 12), ("bagel_fa28_1", 19)):
        sites = study.run_trial(tmp_path, cell, "inv2")
        print(f"{cell}: rows alone {sites} sites, built {built}")
        assert built - 6 <= sites <= built


def test_width_trial_refuses_a_garbled_row():
    study.ROWS["garbled"] = [("row", "A B//C D")]
    try:
        with pytest.raises(study.StudyError, match="garbled column"):
            study.trial_stick("garbled")
        study.ROWS["garbled"] = [("row", "A B C D")]
        with pytest.raises(study.StudyError, match="start and end with a diffusion"):
            study.trial_stick("garbled")
    finally:
        del study.ROWS["garbled"]


def test_trial_sites_reads_the_width_line():
    assert study.trial_sites("trial_x: 4.32 um wide, 9 sites\n") == 9
    with pytest.raises(study.StudyError, match="no width"):
        study.trial_sites("trial_x: wide\n")


# Figure reading on made-up waveforms

def test_transition_of_a_ramp_is_sixty_percent_of_its_span():
    times = [k * 1e-11 for k in range(1001)]
    for rising in (True, False):
        values = ramp(times, 1e-9, 5e-9, rising)
        assert study.transition_ns(times, values, VDD, 0, times[-1]) == pytest.approx(3.0, abs=1e-6)


def test_slowest_edge_is_found_in_either_order():
    sequence = [0, 7, 0]
    step = study.adders.STATE_NS * 1e-9
    times = [k * 2e-11 for k in range(int(3 * step / 2e-11) + 1)]
    for first, second in ((1e-9, 4e-9), (4e-9, 1e-9)):
        values = [a if t < 2 * step else b for t, a, b in
                  zip(times, ramp(times, step + 1e-10, first), ramp(times, 2 * step + 1e-10, second, False))]
        span, where = study.slowest_edge({"time": times, "v(x.n)": values}, "v(x.n)", sequence, VDD)
        assert span == pytest.approx(0.6 * max(first, second) * 1e9, abs=1e-6)
        assert where == (1 if first > second else 2)


def test_slowest_edge_of_an_unsaved_node_fails():
    with pytest.raises(study.StudyError, match="saved no"):
        study.slowest_edge({"time": [0, 1]}, "v(x.n)", [0, 7], VDD)


def survey_columns(sequence, delays_ps):
    # Buffered outputs that cross mid-rail the given time after each step's input edge
    step = study.adders.STATE_NS * 1e-9
    times = [k * 1e-11 for k in range(int(len(sequence) * step / 1e-11) + 1)]
    columns = {"time": times}
    for output, node in (("S", "x"), ("CO", "y")):
        levels = [study.adders.adder(state)[output] for state in sequence]
        direct, buffered = [], []
        for time in times:
            k = min(len(sequence) - 1, int(time / step))
            edge = (k * study.adders.STATE_NS + study.adders.EDGE_START_NS + study.adders.EDGE_NS / 2) * 1e-9
            late = k and levels[k] != levels[k - 1] and time < edge + delays_ps[k] * 1e-12
            level = levels[k - 1] if late else levels[k]
            direct.append(level * VDD)
            buffered.append((1 - level) * VDD)
        columns[f"v(t_{'s' if output == 'S' else 'co'})"] = direct
        columns[f"v(t_{'sb' if output == 'S' else 'cob'})"] = buffered
    return columns


def test_davis_deck_saves_each_vector_once():
    deck = study.davis_deck(study.OPTIONS + study.BASELINES)
    for line in deck.splitlines():
        if line.startswith(("save ", "wrdata ")):
            vectors = [word for word in line.split()[1:] if word.startswith("v(")]
            assert len(vectors) == len(set(vectors))
            assert "v(xfa142e.sn)" in vectors and "v(fa141_s)" in vectors


def test_worst_step_picks_the_slowest_transition_in_either_order():
    sequence = [0, 7, 1, 0]
    for delays, wanted in (([0, 300, 900, 500], 2), ([0, 900, 300, 500], 1)):
        columns = survey_columns(sequence, delays)
        assert study.worst_step(columns, "t", sequence, VDD) == wanted


# Pin capacitance

def pin_columns(sequence, charges_fc):
    # Each pin's source carries the given charge inside each state, spread evenly over it
    step = study.adders.STATE_NS * 1e-9
    times = [k * 1e-10 for k in range(int(len(sequence) * step / 1e-10) + 1)]
    columns = {"time": times}
    for pin in ("a", "b", "ci"):
        columns[f"i(v{pin}_t)"] = [-charges_fc[pin][min(len(sequence) - 1, int(time / step))] * 1e-15 / step
                                   for time in times]
    return columns


def test_pin_capacitance_is_the_largest_charge_over_the_swing_in_either_order():
    sequence = [0, 7, 0]
    for first, second, wanted, where in ((2.4, 6.0, 5.0, "7->0"), (6.0, 2.4, 5.0, "0->7")):
        charges = {"a": [0, first, second], "b": [0, 1.2, 1.2], "ci": [0, 0.6, 1.2]}
        found = study.pin_capacitance(pin_columns(sequence, charges), "t", sequence, VDD)
        assert found["A"]["input_ff"] == pytest.approx(wanted, rel=1e-2)
        assert found["A"]["transition"] == where
        assert found["B"]["input_ff"] == pytest.approx(1.0, rel=1e-2)
        assert found["CI"]["input_ff"] == pytest.approx(1.0, rel=1e-2)


def test_pin_capacitance_fails_without_a_toggle_or_a_column():
    charges = {"a": [0, 1, 1], "b": [0, 1, 1], "ci": [0, 1, 1]}
    with pytest.raises(study.StudyError, match="B never toggles"):
        study.pin_capacitance(pin_columns([0, 5, 0], charges), "t", [0, 5, 0], VDD)
    columns = pin_columns([0, 7, 0], charges)
    del columns["i(vci_t)"]
    with pytest.raises(study.StudyError, match="saved no"):
        study.pin_capacitance(columns, "t", [0, 7, 0], VDD)


# Receiver figures

def receiver_columns(window, charge_fc, crowbar_ua, fall_ns):
    # Input current carries charge_fc on each edge, the supply crowbar_ua on average over the rising ramp
    step = 1e-11
    times = [k * step for k in range(int(window["stop"] * 1e-9 / step) + 1)]
    rise, fall, span = window["rise"] * 1e-9, window["fall"] * 1e-9, window["ramp"] * 1e-9
    current_in, supply = [], []
    for time in times:
        during_rise = rise <= time < rise + span
        during_fall = fall <= time < fall + span
        current_in.append(-charge_fc * 1e-15 / span if during_rise else charge_fc * 1e-15 / span if during_fall else 0)
        # The supply takes charge back in the first half of the rising ramp, which the crowbar figure leaves
        # out, and gives twice crowbar_ua in the second half
        if during_rise:
            supply.append(1e-6 if time < rise + span / 2 else -2 * crowbar_ua * 1e-6)
        else:
            supply.append(0.0)
    output = [min(VDD, max(0.0, 1 - (time - rise) / (fall_ns * 1e-9)) * VDD) if time < fall else
              min(VDD, max(0.0, (time - fall) / (fall_ns * 1e-9)) * VDD) for time in times]
    return {"time": times, "v(out_t)": output, "i(vin_t)": current_in, "i(vdd_t)": supply}


def test_edge_figures_match_a_hand_calculation(monkeypatch):
    window = {"rise": 0.1, "fall": 12.1, "ramp": 2.0, "stop": 24.1}
    monkeypatch.setattr(study, "RECEIVER_HOLD_NS", 10.0)
    columns = receiver_columns(window, charge_fc=1.2, crowbar_ua=3.0, fall_ns=1.0)
    up = study.edge_figures(columns, "t", VDD, window, True)
    down = study.edge_figures(columns, "t", VDD, window, False)
    print(f"rising input {up}, falling input {down}")

    # 1.2 fC over 1.2 V is 1 fF, 6 uA for 1 ns is 6 fC, and a 1 ns swing has a 0.6 ns 20-80% time
    assert up["input_ff"] == pytest.approx(1.0, rel=1e-3)
    assert down["input_ff"] == pytest.approx(1.0, rel=1e-3)
    assert up["crowbar_fc"] == pytest.approx(6.0, rel=1e-2)
    assert up["crowbar_peak_ua"] == pytest.approx(6.0, rel=1e-6)
    assert up["slew_ns"] == pytest.approx(0.6, rel=1e-3)
    assert down["slew_ns"] == pytest.approx(0.6, rel=1e-3)

    # The output crosses mid-rail 0.5 ns after the edge starts, the input 1 ns after
    assert up["delay_ns"] == pytest.approx(-0.5, abs=1e-3)


def test_edge_figures_fail_when_the_output_never_switches():
    window = {"rise": 0.1, "fall": 12.1, "ramp": 2.0, "stop": 24.1}
    columns = receiver_columns(window, 1.2, 3.0, 1.0)
    columns["v(out_t)"] = [VDD] * len(columns["time"])
    with pytest.raises(study.StudyError, match="never crosses"):
        study.edge_figures(columns, "t", VDD, window, True)


def test_largest_load_stops_just_past_the_kit_limit():
    loads = study.RECEIVER_LOADS_FF
    results = {f"rx_{load:g}": {"slew_ns": 1.0} for load in loads}
    assert study.largest_load(results, "rx") == loads[-1]

    results[f"rx_{loads[2]:g}"]["slew_ns"] = study.KIT_MAX_TRANSITION_NS
    assert study.largest_load(results, "rx") == loads[-1]
    results[f"rx_{loads[2]:g}"]["slew_ns"] = study.KIT_MAX_TRANSITION_NS + 1e-4
    assert study.largest_load(results, "rx") == loads[1]
    results[f"rx_{loads[0]:g}"]["slew_ns"] = study.KIT_MAX_TRANSITION_NS + 1e-4
    assert study.largest_load(results, "rx") is None


# Truth table

def test_truth_levels_fail_on_a_garbled_or_missing_level():
    cells = ("fa14_2_a",)
    good = "".join(f"state {state}\nv(s_fa142a) = 0\nv(co_fa142a) = 0\n" for state in range(8))
    assert len(study.truth_levels(good, cells)) == 8
    with pytest.raises(study.StudyError, match="garbled level"):
        study.truth_levels(good.replace("v(co_fa142a) = 0", "v(co_fa142a) = nope", 1), cells)
    with pytest.raises(study.StudyError, match="no co of fa14_2_a at state 7"):
        study.truth_levels(good.rsplit("v(co_fa142a) = 0", 1)[0], cells)


def test_every_option_adds_correctly_at_dc(tmp_path):
    cells = study.OPTIONS + study.BASELINES
    deck, vdd = study.truth_deck(cells)
    print(f"truth table: {len(cells)} cells, 8 operating points")
    text = study.run(tmp_path, deck, study.study_netlist())
    levels = study.truth_levels(text, cells)
    assert study.truth_errors(levels, cells, vdd) == []

    # An inverted sum is caught at every state
    flipped = {state: {key: (vdd - value if key[1] == "s" else value) for key, value in found.items()}
               for state, found in levels.items()}
    errors = study.truth_errors(flipped, ("fa14_2_a",), vdd)
    assert sorted(state for _, state, output, _ in errors if output == "S") == list(range(8))


# Input capacitance against the characteriser

def test_inverter_input_capacitance_matches_the_characteriser(tmp_path):
    corner = char.CORNERS["typ_1p20V_25C"]
    slew_index = char.KIT_INDEX_SLEWS_NS.index(0.3294)
    deck, window = study.receiver_deck(corner.name, 0.3294)
    deck, vdd = study.with_header(deck, corner.name)
    study.run(tmp_path / "study", deck, "")
    results = study.receiver_figures(char.read_wrdata(tmp_path / "study" / "receiver.dat", deck), vdd, window)

    # The characteriser's own job on sg13g2_inv_1 at the same slew and its least load
    job = char.Job(char.CELLS["sg13g2_inv_1"], corner, "A", slew_index, 0, 10)
    job.folder = tmp_path / "char"
    records = char.run_job(job)["records"]
    characterised = max(abs(record["pin_charge_pc"]) for record in records) / vdd * 1000
    measured = results["inv1_3"]["input_ff"]
    print(f"sg13g2_inv_1 input: {measured:.3f} fF in the study, {characterised:.3f} fF by the characteriser")
    assert measured == pytest.approx(characterised, rel=0.03)
