# Pass chains against their Liberty sums

import re
from dataclasses import dataclass

from bagel import char, libparse

# A sum may lie at most this far below the simulated delay
OPTIMISM_LIMIT_PCT = 5


class ChainError(Exception):
    pass


# Table lookup

def segment(index, value):
    # Neighbouring index points around value, the outer pair beyond either end, as OpenSTA extrapolates
    if len(index) < 2:
        raise ChainError("a table needs at least two points in each index")
    upper = 1
    while upper < len(index) - 1 and index[upper] < value:
        upper += 1
    return upper - 1, upper


def lookup(table, slew, load):
    low_i, high_i = segment(table.index_1, slew)
    low_j, high_j = segment(table.index_2, load)
    x0, x1 = table.index_1[low_i], table.index_1[high_i]
    y0, y1 = table.index_2[low_j], table.index_2[high_j]
    tx, ty = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    values = table.values
    return ((1 - tx) * (1 - ty) * values[low_i][low_j] + tx * (1 - ty) * values[high_i][low_j]
            + (1 - tx) * ty * values[low_i][high_j] + tx * ty * values[high_i][high_j])


# Arcs from Liberty

@dataclass
class Arc:
    cell: str
    related: str
    output: str
    sense: str
    tables: dict

    def out_edge(self, edge):
        if self.sense == "non_unate":
            raise ChainError(f"{self.cell} {self.related} to {self.output} is non-unate: give the side state")
        return edge if self.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")

    def step(self, edge, slew, load):
        # Delay and output slew for an input edge, and the output's edge
        out_edge = self.out_edge(edge)
        delay = lookup(self.tables[f"cell_{out_edge}"], slew, load)
        transition = lookup(self.tables[f"{out_edge}_transition"], slew, load)
        return delay, transition, out_edge


def cell_group(library, cell):
    group = library.subgroup("cell", cell)
    if group is None:
        raise ChainError(f"{library.where}: no cell {cell}")
    return group


def arc(library, cell, related, output, when=None):
    group = cell_group(library, cell)
    pin = group.subgroup("pin", output)
    if pin is None:
        raise ChainError(f"{cell}: no pin {output}")
    chosen = None
    for timing in pin.subgroups("timing"):
        if (timing.get("related_pin") or "").strip('"') != related:
            continue
        found_when = (timing.get("when") or "").strip('"') or None
        if found_when == when:
            chosen = timing
            break
    if chosen is None:
        raise ChainError(f"{cell}: no arc {related} to {output}" + (f" when {when}" if when else ""))
    tables = {kind: libparse.read_table(chosen.subgroup(kind))
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
              if chosen.subgroup(kind) is not None}
    if len(tables) != 4:
        raise ChainError(f"{cell}: arc {related} to {output} lacks a delay or transition table")
    return Arc(cell, related, output, (chosen.get("timing_sense") or "").strip('"'), tables)


def pin_capacitance(library, cell, pin, edge):
    group = cell_group(library, cell).subgroup("pin", pin)
    if group is None:
        raise ChainError(f"{cell}: no pin {pin}")
    value = group.get(f"{edge}_capacitance") or group.get("capacitance")
    if value is None:
        raise ChainError(f"{cell}: pin {pin} has no capacitance")
    return float(value)


# Path sums and gaps

def path_sum(arcs, loads, edge, slew):
    # Delay of a path of arcs, each at the slew that the one before gives and at its own load
    if len(arcs) != len(loads):
        raise ChainError("a path needs one load a stage")
    total = 0.0
    for stage, load in zip(arcs, loads):
        delay, slew, edge = stage.step(edge, slew, load)
        total += delay
    return total, edge


def gap_pct(simulated, summed):
    # How far the sum lies below the simulation, signed: positive is optimistic
    if not simulated > 0:
        raise ChainError(f"simulated delay {simulated} is not positive")
    return (simulated - summed) / simulated * 100


def optimism_pct(gaps):
    # Worst optimism over every case, where a pessimistic sum counts as zero
    if not gaps:
        raise ChainError("no chain case to judge")
    return max(0.0, max(gaps))


def largest_passing_load(results, limit=OPTIMISM_LIMIT_PCT):
    # Largest load up to which every case passes, from (load, gap) pairs; None when the least load fails
    if not results:
        raise ChainError("no load to judge")
    worst = {}
    for load, gap in results:
        worst[load] = max(worst.get(load, gap), gap)
    largest = None
    for load in sorted(worst):
        if worst[load] > limit:
            break
        largest = load
    return largest


# Kit timing views

def kit_liberty(corner):
    # The kit has no cold Liberty, so its slow corner at 125 C stands in, as the block timing does
    name = "slow_1p08V_125C" if corner == "slow_1p08V_m40C" else corner
    return char.kit_path("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{name}.lib")


# Chain cases

CELL = "bagel_fa14_1"
PORTS = ("A", "B", "CI", "CO", "S")

# Chain kinds: the pin that each stage takes from the stage before, and the output that it passes on.
# Every input reaches both outputs through pass devices, so every pair is a kind.
KINDS = {"co_ci": ("CI", "CO"), "co_a": ("A", "CO"), "co_b": ("B", "CO"),
         "s_a": ("A", "S"), "s_b": ("B", "S"), "s_ci": ("CI", "S")}

# Listed drivers and how each one is wired as an inverter
DRIVERS = {
    "sg13g2_inv_1": ("A", "Y", "{out} {input} {vdd} 0 sg13g2_inv_1"),
    "sg13g2_nand4_1": ("A", "Y", "{out} {input} {vdd} {vdd} {vdd} {vdd} 0 sg13g2_nand4_1"),
    "sg13g2_nor4_1": ("A", "Y", "{out} {input} 0 0 0 {vdd} 0 sg13g2_nor4_1"),
}

# The source's edge: a 50 ps ramp, so 30 ps from 20% to 80%
SOURCE_RAMP_NS = 0.05
SOURCE_SLEW_NS = 0.03
RISE_AT_NS = 1.0
FALL_AT_NS = 21.0
STOP_NS = 41.0

# The output that a chain does not pass on, and its load: the least load of the tables
OTHER_OUTPUT = {"S": "CO", "CO": "S"}
OTHER_PF = 0.001


def femtofarads(load_pf):
    return f"{load_pf * 1000:g}".replace(".", "p")


@dataclass(frozen=True)
class Case:
    driver: str
    kind: str
    side: tuple
    length: int
    load_pf: float
    other_pf: float = OTHER_PF

    @property
    def name(self):
        side = "".join(f"{pin.lower()}{bit}" for pin, bit in self.side)
        return (f"{self.driver.removeprefix('sg13g2_').replace('_', '')}_{self.kind.replace('_', '')}_{side}"
                f"_n{self.length}_l{femtofarads(self.load_pf)}_o{femtofarads(self.other_pf)}")

    @property
    def when(self):
        return "&".join(pin if bit else "!" + pin for pin, bit in self.side)


def side_states(kind):
    # Every side state in which the chain pin switches the chain output
    pin, output = KINDS[kind]
    others = [name for name in ("A", "B", "CI") if name != pin]
    states = []
    for number in range(4):
        side = tuple((name, (number >> (1 - k)) & 1) for k, name in enumerate(others))
        values = dict(side)
        low, high = dict(values, **{pin: 0}), dict(values, **{pin: 1})
        if full_adder(low)[output] != full_adder(high)[output]:
            states.append(side)
    return states


def full_adder(values):
    a, b, ci = values["A"], values["B"], values["CI"]
    return {"S": a ^ b ^ ci, "CO": (a & b) | (a & ci) | (b & ci)}


def deck_body(cases):
    # One copy of each chain, all behind one source that rises and then falls
    lines = [f"VS src 0 pwl(0 0 {RISE_AT_NS}n 0 {RISE_AT_NS + SOURCE_RAMP_NS:g}n {{vdd}} "
             f"{FALL_AT_NS}n {{vdd}} {FALL_AT_NS + SOURCE_RAMP_NS:g}n 0)"]
    measures = []
    for case in cases:
        tag = case.name
        pin, output = KINDS[case.kind]
        driver_pin, driver_output, wiring = DRIVERS[case.driver]
        lines.append(f"* {tag}")
        lines.append(f"XD{tag} " + wiring.format(out=f"{tag}_x0", input="src", vdd="vdd"))
        for stage in range(1, case.length + 1):
            nodes = {name: ("vdd" if bit else "0") for name, bit in case.side}
            nodes[pin] = f"{tag}_x{stage - 1}"
            nodes[output] = f"{tag}_x{stage}"
            nodes[OTHER_OUTPUT[output]] = f"{tag}_o{stage}"
            lines.append(f"X{tag}_{stage} " + " ".join(nodes[port] for port in PORTS) + f" vdd 0 {CELL}")
            lines.append(f"C{tag}_o{stage} {tag}_o{stage} 0 {case.other_pf * 1000:g}f")
        lines.append(f"C{tag}_end {tag}_x{case.length} 0 {case.load_pf * 1000:g}f")
        end = f"{tag}_x{case.length}"
        measures.append(f"meas tran r_{tag} trig v(src) val={{half}} rise=1 targ v({end}) val={{half}} cross=1")
        measures.append(f"meas tran f_{tag} trig v(src) val={{half}} fall=1 targ v({end}) val={{half}} cross=1 "
                        f"td={FALL_AT_NS - 1:g}n")
    return lines, measures


def deck(cases, header_lines, vdd, step_ps=200):
    body, measures = deck_body(cases)
    half = f"{vdd / 2:g}"
    control = [".control", "set num_threads=1", f"tran {step_ps:g}p {STOP_NS:g}n 0 {step_ps:g}p",
               *[line.replace("{half}", half) for line in measures], ".endc", ".end"]
    return "\n".join(["Chains of bagel_fa14_1 behind their drivers", *header_lines,
                      "* the characteriser's options",
                      f".option {char.SPICE_OPTIONS}",
                      "VDD vdd 0 {vdd}", *body, *control]) + "\n"


def read_measures(text, cases):
    found = {name.lower(): value for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M)}
    delays = {}
    for case in cases:
        for edge in ("rise", "fall"):
            key = f"{edge[0]}_{case.name}".lower()
            if key not in found:
                raise ChainError(f"no measure {key} in the chain run")
            try:
                value = float(found[key])
            except ValueError:
                raise ChainError(f"garbled measure {key} = {found[key]!r}") from None
            delays[(case, edge)] = value * 1e9
    return delays


def summed(case, edge, kit, ours):
    # Driver arc at the source's slew into the first pin, then each stage at the slew before it
    pin, output = KINDS[case.kind]
    driver_pin, driver_output, _ = DRIVERS[case.driver]
    driver = arc(kit, case.driver, driver_pin, driver_output)
    stage = arc(ours, CELL, pin, output, case.when)
    arcs, loads, pin_edge = [driver], [], ("fall" if edge == "rise" else "rise")
    for number in range(case.length):
        loads.append(pin_capacitance(ours, CELL, pin, pin_edge))
        arcs.append(stage)
        pin_edge = stage.out_edge(pin_edge)
    loads.append(case.load_pf)
    return path_sum(arcs, loads, edge, SOURCE_SLEW_NS)[0]


def judge(cases, delays, kit, ours):
    # Signed gap of every case and edge
    rows = []
    for case in cases:
        for edge in ("rise", "fall"):
            simulated = delays[(case, edge)]
            total = summed(case, edge, kit, ours)
            rows.append((case, edge, simulated, total, gap_pct(simulated, total)))
    return rows
