# Characteriser against hand calculations and a second simulation

import math
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from bagel import char, libparse, views
from bagel.jobserver import JobSlots

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = char.CORNERS["typ_1p20V_25C"]
VDD = TYPICAL.vdd

# RC cell: 20 kohm into 4 fF inside, loads of 1 and 6 fF outside
RC_OHMS = 20e3
RC_INSIDE_PF = 0.004
RC_CELL = char.Cell("test_rc_1", ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "A"},
                    str(CASES / "char_rc.spice"), "", (0.001, 0.006), slews_ns=(0.0186, 0.6408))

# Kit inverter at two kit index points
INVERTER = replace(char.CELLS["sg13g2_inv_1"], slews_ns=(0.0186, 0.0966), loads_pf=(0.001, 0.3))
KIT_LIB = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def characterised(cell, tmp_path):
    print(f"characterising {cell.name} at {TYPICAL.name}")
    raw = char.characterise([cell], TYPICAL, 200, JobSlots(4), build=tmp_path, progress=print)[cell.name]
    return char.assemble(cell, TYPICAL, raw, cell.loads_pf[0])


@pytest.fixture(scope="module")
def rc_data(tmp_path_factory):
    return characterised(RC_CELL, tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="module")
def inverter_data(tmp_path_factory):
    return characterised(INVERTER, tmp_path_factory.mktemp("inverter"))


def ramp_response(rc, ramp, level):
    # Time after the ramp's start at which a ramp through RC reaches level (share of the swing)
    def output(t):
        if t <= ramp:
            return (t - rc * (1 - math.exp(-t / rc))) / ramp
        return 1 - rc / ramp * (math.exp(ramp / rc) - 1) * math.exp(-t / rc)

    low, high = 0.0, ramp + 20 * rc
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if output(middle) < level else (low, middle)
    return (low + high) / 2


def entry(data, output, pin, direction, point):
    key = (output, pin, (), direction)
    return data["arcs"][key][point]


# RC delay and slew

@pytest.mark.parametrize("slew_index, load_index", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_rc_delay_and_slew_match_the_closed_form(rc_data, slew_index, load_index):
    rc = RC_OHMS * (RC_INSIDE_PF + RC_CELL.loads_pf[load_index]) * 1e-3
    ramp = char.ramp_ns(RC_CELL.slews_ns[slew_index])
    delay = ramp_response(rc, ramp, 0.5) - ramp / 2
    slew = ramp_response(rc, ramp, 0.8) - ramp_response(rc, ramp, 0.2)
    for direction in ("rise", "fall"):
        measured_delay, measured_slew, _ = entry(rc_data, "Y", "A", direction, (slew_index, load_index))
        print(f"RC {direction} at {point_text(slew_index, load_index)}: delay {measured_delay * 1e3:.2f} ps "
              f"against {delay * 1e3:.2f} ps, slew {measured_slew * 1e3:.2f} ps against {slew * 1e3:.2f} ps")
        assert measured_delay == pytest.approx(delay, rel=0.01, abs=0.0005)
        assert measured_slew == pytest.approx(slew, rel=0.01, abs=0.0005)


def point_text(slew_index, load_index):
    return f"slew {RC_CELL.slews_ns[slew_index]} ns, load {RC_CELL.loads_pf[load_index]} pF"


# RC capacitance, energy and leakage

def test_rc_pin_capacitance_is_the_charge_that_the_input_delivers(rc_data):
    expected = RC_INSIDE_PF + RC_CELL.loads_pf[0]
    for edge in ("rise", "fall"):
        values = rc_data["capacitance"]["A"][edge]
        print(f"RC pin capacitance on {edge}: {values} pF against {expected} pF")
        assert values == [pytest.approx(expected, rel=0.01)]


def test_rc_pass_arc_energy_is_zero_and_not_less_the_load(rc_data):
    # The input source charges the load, so no CV^2 may be taken off the supplies' zero
    load_energy = RC_CELL.loads_pf[0] * VDD ** 2
    for point in [(0, 0), (1, 1)]:
        rise = rc_data["energies"][("Y", "A", (), "rise")][point]
        fall = rc_data["energies"][("Y", "A", (), "fall")][point]
        print(f"RC internal energy at {point}: {rise + fall:.3g} pJ, load CV^2 {load_energy:.3g} pJ")
        assert abs(rise + fall) < 0.01 * load_energy


def test_rc_leakage_is_zero(rc_data):
    assert all(abs(value) < 1e-3 for value in rc_data["leakage"].values())


# Kit inverter against the kit's own tables

def kit_table(cell, kind):
    library = libparse.read_liberty(KIT_LIB)
    group = library.subgroup("cell", cell)
    timing = group.subgroup("pin", "Y").subgroups("timing")[0]
    return libparse.read_table(timing.subgroup(kind))


@pytest.mark.parametrize("kind, direction, position", [
    ("cell_rise", "rise", 0), ("cell_fall", "fall", 0), ("rise_transition", "rise", 1), ("fall_transition", "fall", 1)])
def test_inverter_edges_match_the_kit_table_at_300_ff(inverter_data, kind, direction, position):
    # At 300 fF the kit's rise and fall differ by a quarter, so a swapped edge fails
    table = kit_table("sg13g2_inv_1", kind)
    kit_value = table.values[table.index_1.index(0.0186)][table.index_2.index(0.3)]
    value = entry(inverter_data, "Y", "A", direction, (0, 1))[position]
    print(f"sg13g2_inv_1 {kind}: {value * 1e3:.1f} ps against the kit's {kit_value * 1e3:.1f} ps")
    assert value == pytest.approx(kit_value, rel=0.08)


def test_inverter_leakage_matches_the_kit(inverter_data):
    library = libparse.read_liberty(KIT_LIB)
    group = library.subgroup("cell", "sg13g2_inv_1")
    kit = {item.attribute("when").value: float(item.attribute("value").value) for item in group.subgroups("leakage_power")}
    ours = {"!A&Y": inverter_data["leakage"]["0"], "A&!Y": inverter_data["leakage"]["1"]}
    print(f"sg13g2_inv_1 leakage: {ours} pW against the kit's {kit}")
    for when, value in ours.items():
        assert value == pytest.approx(kit[when], rel=0.10)


# Kit inverter energy against a second simulation

SECOND_DECK = """sg13g2_inv_1 energy over one pulse
.lib {models} mos_tt
.include {netlist}
.temp 25
VDD vdd 0 1.2
VSS vss 0 0
VA a 0 pwl(0 0 1n 0 {ramp1}n 1.2 11n 1.2 {ramp2}n 0 30n 0)
X1 y a vdd vss sg13g2_inv_1
CL y 0 {load}p
.control
set num_threads=1
tran 1p 30n
meas tran fall_charge integ i(vdd) from=0.5n to=10.5n
meas tran rise_charge integ i(vdd) from=10.5n to=30n
.endc
.end
"""


def test_inverter_energy_matches_a_second_simulation(inverter_data, tmp_path):
    load = INVERTER.loads_pf[0]
    ramp = char.ramp_ns(INVERTER.slews_ns[0])
    deck = tmp_path / "second.sp"
    deck.write_text(SECOND_DECK.format(
        models=char.kit_path("libs.tech", "ngspice", "models", "cornerMOSlv.lib"),
        netlist=char.netlist_path(INVERTER), ramp1=f"{1 + ramp:.6g}", ramp2=f"{11 + ramp:.6g}", load=load))
    (tmp_path / ".spiceinit").write_text(char.spiceinit().read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-2000:]
    charges = {name: -float(value) for name, value in
               re.findall(r"^(fall_charge|rise_charge)\s*=\s*(\S+)", result.stdout, re.M)}
    assert set(charges) == {"fall_charge", "rise_charge"}, result.stdout[-2000:]

    # Take off leakage for the two windows and the load's CV^2 on the rising output
    leakage = (inverter_data["leakage"]["0"] * 19.5e-9 + inverter_data["leakage"]["1"] * 10e-9) * 1e-12
    second = (sum(charges.values()) * VDD - leakage - load * 1e-12 * VDD ** 2) * 1e12
    ours = (inverter_data["energies"][("Y", "A", (), "rise")][(0, 0)]
            + inverter_data["energies"][("Y", "A", (), "fall")][(0, 0)])
    print(f"sg13g2_inv_1 rise plus fall energy: {ours * 1e3:.3f} fJ against {second * 1e3:.3f} fJ")
    assert ours > 0
    assert ours == pytest.approx(second, rel=0.05)


# Mirror adder energy against the load's C V^2

# One slew and the least and largest table loads, so that the supply share of the load has two points
MIRROR = replace(char.CELLS["bagel_fa28_1"], slews_ns=(0.0186,), loads_pf=(0.001, 0.03))


def test_restoring_arc_energy_is_positive_and_takes_the_whole_load_from_the_supplies(tmp_path):
    # With B = 1 and CI = 0, CO follows A through the carry network and its inverter, so the supplies
    # deliver the whole charge of the load (share 1), and what is left after C V^2 is the cell's own energy
    data = characterised(MIRROR, tmp_path)
    state = char.state_key({"B": 1, "CI": 0})
    load = MIRROR.loads_pf[1]
    share = data["shares"][("A", 0, "CO", state, "rise")]
    internal = data["energies"][("CO", "A", state, "rise")][(0, 1)]
    load_energy = load * VDD ** 2
    print(f"bagel_fa28_1 A to CO rising at {load * 1e3:g} fF: supply share {share:.3f}, "
          f"internal energy {internal * 1e3:.2f} fJ against C V^2 of {load_energy * 1e3:.2f} fJ")
    assert share == pytest.approx(1.0, abs=0.05)
    assert 0 < internal < 0.5 * load_energy


# Committed views

def test_committed_verilog_views_are_the_library_cells():
    assert sorted(path.stem for path in (ROOT / "views/verilog").glob("*.v")) == sorted(views.LIBRARY_CELLS)


@pytest.mark.parametrize("cell", views.LIBRARY_CELLS)
def test_each_committed_verilog_delay_is_its_table_entry(cell):
    library = libparse.read_liberty(ROOT / "views/lib/bagel_typ_1p20V_25C.lib")
    text = (ROOT / "views/verilog" / f"{cell}.v").read_text()
    group = library.subgroup("cell", cell)
    assert group is not None, f"no {cell} in the typical Liberty file"
    expected = []
    for pin in group.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            rise = libparse.read_table(timing.subgroup("cell_rise")).values[1][1]
            fall = libparse.read_table(timing.subgroup("cell_fall")).values[1][1]
            condition = timing.get("sdf_cond")
            expected.append((timing.attribute("related_pin").value.strip('"'), pin.name,
                             condition.strip('"') if condition else "", rise, fall))
    lines = re.findall(r"^\s*(?:if \((.*)\)|ifnone)?\s*\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", text, re.M)
    assert expected, f"{cell}: no timing groups"
    assert len(lines) == len(expected), f"{cell}: {len(lines)} specify paths, {len(expected)} timing groups"
    for (condition, related, output, rise, fall), (want_related, want_output, want_condition, want_rise,
                                                    want_fall) in zip(lines, expected):
        assert (related, output, condition) == (want_related, want_output, want_condition)
        assert float(rise) == pytest.approx(want_rise, rel=1e-5)
        assert float(fall) == pytest.approx(want_fall, rel=1e-5)
    print(f"{cell}: {len(lines)} specify delays equal their table entries")


def test_pin_capacitance_is_taken_at_the_least_load_of_every_cell():
    for name in views.LIBRARY_CELLS:
        assert char.CELLS[name].loads_pf[0] == views.CAPACITANCE_LOAD_PF


# Corners against the specification

def test_corners_match_the_specification():
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/bagel.limits.toml").read_text())
    for corner in limits["corner"]:
        ours = char.CORNERS[corner["name"]]
        print(f"{corner['name']}: {ours.process}, {ours.vdd} V, {ours.temp} C")
        assert (ours.process, ours.vdd, ours.temp) == (corner["process"], corner["vdd"], corner["temp"])
    assert char.CORNERS["slow_1p08V_m40C"].slews_ns[-1] == 10.0
