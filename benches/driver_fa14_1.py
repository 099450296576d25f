#!/usr/bin/env python3
# bagel_fa14_1 behind weak drivers and in carry chains

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adders  # noqa: E402
from bagel import chains, libparse  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ALLOWED = ROOT / "cells" / "bagel_fa14_1" / "allowed_drivers.tsv"

CELL = "bagel_fa14_1"
LONGEST_CHAIN = 3
STRONGER_INVERTERS = (2, 4, 8)

# Swing limit of the specification's swing rows, for a pass
SWING_LIMIT_PCT = 2

# Figure printed when no inverter in the deck drives the cell to a pass
NO_DRIVE = 99


def driver_lines(tag, pin, source, kind, supply="vdd"):
    # A weak gate is an inverter with its other inputs at their non-controlling level
    if kind == "nor4":
        return [f"XD{tag}{pin} {tag}_{pin} {source} 0 0 0 {supply} 0 sg13g2_nor4_1"]
    if kind == "nand4":
        return [f"XD{tag}{pin} {tag}_{pin} {source} {supply} {supply} {supply} {supply} 0 sg13g2_nand4_1"]
    return [f"XD{tag}{pin} {tag}_{pin} {source} {supply} 0 sg13g2_{kind}"]


def load_lines(tag, node):
    return [f"XL{tag}{node} {tag}_{node}b {tag}_{node} vdd 0 sg13g2_inv_1", f"CL{tag}{node} {tag}_{node}b 0 20f"]


def single(tag, kind):
    lines = [f"* {CELL} behind {kind} drivers"]
    for pin, source in (("a", "src_a"), ("b", "src_b"), ("ci", "src_ci")):
        lines += driver_lines(tag, pin, source, kind)
    lines.append(f"X{tag} {tag}_a {tag}_b {tag}_ci {tag}_co {tag}_s vdd 0 {CELL}")
    return lines + load_lines(tag, "s") + load_lines(tag, "co")


def chain(length):
    # Every stage takes A and B from the sequence, and its CI from the CO before it
    lines = [f"* chain of {length}, CO into CI"]
    for stage in range(1, length + 1):
        tag = f"c{length}x{stage}"
        lines += driver_lines(tag, "a", "src_a", "inv_1") + driver_lines(tag, "b", "src_b", "inv_1")
        carry_in = f"{tag}_ci" if stage == 1 else f"c{length}x{stage - 1}_co"
        if stage == 1:
            lines += driver_lines(tag, "ci", "src_ci", "inv_1")
        lines.append(f"X{tag} {tag}_a {tag}_b {carry_in} {tag}_co {tag}_s vdd 0 {CELL}")
        lines += load_lines(tag, "s")
    return lines + load_lines(f"c{length}x{length}", "co")


def signoff_includes():
    # The sign-off's netlist holds the BAGEL cell alone, so the kit's cells come from the kit
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise adders.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not kit.is_file():
        raise adders.BenchError(f"no kit cell netlist at {kit}")
    return [f".include {header}", f".include {netlist}", f".include {kit}"]


def deck(body, nodes, data):
    sequence = adders.survey_sequence()
    stop = len(sequence) * adders.STATE_NS
    vectors = [f"v({node})" for node in nodes]
    lines = [f"{CELL} driver bench", *signoff_includes(), *adders.DECK_OPTIONS,
             "VDD vdd 0 {vdd}", *adders.source_lines(sequence), *body,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
             f"tran 200p {stop:g}n 0 200p", f"wrdata {data} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, text):
    # Run one deck in the sign-off's run folder and return its log
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    print(f"driver: running {deck_path.name}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    adders.check_log(output, result.returncode, deck_path)
    return output


def simulate(name, body, nodes):
    run(name, deck(body, nodes, f"{name}.dat"))
    return adders.read_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.dat")


def outputs_judged(columns, stages, sequence, vdd):
    # Errors and worst level of every S and CO of one chain or single cell, against the equations
    times = columns["time"]
    errors, swing = 0, 0.0
    for step, state in enumerate(sequence):
        a, b, carry = (state >> 2) & 1, (state >> 1) & 1, state & 1
        sample = ((step + 1) * adders.STATE_NS - adders.SAMPLE_BEFORE_END_NS) * 1e-9
        for tag in stages:
            expected = adders.adder(4 * a + 2 * b + carry)
            for output, node in (("S", "s"), ("CO", "co")):
                level = adders.value_at(times, columns[f"v({tag}_{node})"], sample)
                if (level > vdd / 2) != bool(expected[output]):
                    errors += 1
                swing = max(swing, 100 * (vdd - level if expected[output] else level) / vdd)
            carry = expected["CO"]
    return errors, swing


def passes(errors, swing):
    return errors == 0 and swing <= SWING_LIMIT_PCT


def chain_stages(passing):
    # Longest chain that passes with every shorter chain
    stages = 0
    while stages < LONGEST_CHAIN and passing[stages + 1]:
        stages += 1
    return stages


def required_drive(first_passes, stronger_passes):
    # The chain of one is the cell behind sg13g2_inv_1; stronger inverters run only where it fails
    if first_passes:
        return 1
    for drive in STRONGER_INVERTERS:
        if stronger_passes(drive):
            return drive
    return NO_DRIVE


def inverter_passes(drive, sequence, vdd):
    tag = f"i{drive}"
    columns = simulate(f"inv_{drive}", single(tag, f"inv_{drive}"), [f"{tag}_s", f"{tag}_co"])
    return passes(*outputs_judged(columns, [tag], sequence, vdd))


def allowed_drivers():
    if not ALLOWED.is_file():
        raise adders.BenchError(f"no allowed driver list at {ALLOWED}")
    drivers = []
    for number, line in enumerate(ALLOWED.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line.startswith("cell\t"):
            continue
        fields = line.split("\t")
        if len(fields) != 3 or fields[0] not in chains.DRIVERS:
            raise adders.BenchError(f"{ALLOWED}:{number}: garbled line {line!r}")
        drivers.append(fields[0])
    if not drivers:
        raise adders.BenchError(f"{ALLOWED} lists no driver")
    return drivers


def output_load(cell, output, name):
    group = cell.subgroup("pin", output)
    text = group.get(name) if group is not None else None
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not (math.isfinite(value) and value >= 0):
        raise chains.ChainError(f"{CELL}: pin {output} has no usable {name} ({text!r})")
    return value


def chain_cases(ours, drivers):
    # Every kind behind every driver, the end and the other output each at the least load and at max_capacitance
    cell = chains.cell_group(ours, CELL)
    limits, least = {}, {}
    for output in ("S", "CO"):
        limits[output] = output_load(cell, output, "max_capacitance")
        least[output] = output_load(cell, output, "min_capacitance")
        if least[output] > limits[output]:
            raise chains.ChainError(f"{CELL}: pin {output} has min_capacitance above max_capacitance")

    # A longer chain loads a pass output with the next pin, so it is allowed only where that pin fits
    lengths = {}
    for kind, (pin, output) in chains.KINDS.items():
        fits = all(chains.pin_capacitance(ours, CELL, pin, edge) <= limits[output] for edge in ("rise", "fall"))
        lengths[kind] = 2 if fits else 1
    cases = []
    for driver in drivers:
        for kind, (_, output) in chains.KINDS.items():
            other = chains.OTHER_OUTPUT[output]
            cases += [chains.Case(driver, kind, side, length, load, other_load)
                      for side in chains.side_states(kind) for length in range(1, lengths[kind] + 1)
                      for load in sorted({least[output], limits[output]})
                      for other_load in sorted({least[other], limits[other]})]
    return cases, lengths, limits


def both_loaded(case, limits):
    # The other output at its own max_capacitance, as a restored output always carries a load
    other = chains.OTHER_OUTPUT[chains.KINDS[case.kind][1]]
    return case.other_pf == limits[other]


def chain_timing(corner):
    # Simulate every case and compare it with its Liberty sum
    ours = libparse.read_liberty(ROOT / "views" / "lib" / f"bagel_{corner}.lib")
    kit = libparse.read_liberty(chains.kit_liberty(corner))
    cases, lengths, limits = chain_cases(ours, allowed_drivers())
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    print(f"driver: {len(cases)} chain timing cases", flush=True)
    text = run("chain_timing", chains.deck(cases, signoff_includes(), vdd))
    rows = chains.judge(cases, chains.read_measures(text, cases), kit, ours)
    with open(folder / "chain_gaps.tsv", "w") as table:
        table.write("case\tedge\tsimulated_ps\tsummed_ps\tgap_pct\n")
        for case, edge, simulated, total, gap in rows:
            table.write(f"{case.name}\t{edge}\t{simulated * 1000:.2f}\t{total * 1000:.2f}\t{gap:.2f}\n")
            print(f"driver: {case.name} {edge}: {simulated * 1000:.1f} ps simulated, {total * 1000:.1f} ps summed, "
                  f"gap {gap:+.2f}%", flush=True)
    loaded = [row[4] for row in rows if both_loaded(row[0], limits)]
    return chains.optimism_pct([row[4] for row in rows]), chains.optimism_pct(loaded), max(lengths.values())


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    sequence = adders.survey_sequence()

    # Weak gates, inverter drivers and chains in one run
    chain_tags = {length: [f"c{length}x{stage}" for stage in range(1, length + 1)]
                  for length in range(1, LONGEST_CHAIN + 1)}
    body = single("wn", "nor4") + single("wd", "nand4")
    for length in chain_tags:
        body += chain(length)
    nodes = [f"{tag}_{node}" for tag in ["wn", "wd"] + sum(chain_tags.values(), []) for node in ("s", "co")]
    columns = simulate("driver", body, nodes)

    weak = sum(outputs_judged(columns, [tag], sequence, vdd)[0] for tag in ("wn", "wd"))
    passing = {}
    for length, stages in chain_tags.items():
        errors, swing = outputs_judged(columns, stages, sequence, vdd)
        passing[length] = passes(errors, swing)
        print(f"driver: chain of {length}: {errors} errors, worst level {swing:.3g}% short of its rail", flush=True)
    stages = chain_stages(passing)
    required = required_drive(passing[1], lambda drive: inverter_passes(drive, sequence, vdd))
    if stages == LONGEST_CHAIN:
        print(f"driver: the longest chain in the deck, {LONGEST_CHAIN} stages, passes", flush=True)
    # Chain timing against the Liberty sums
    try:
        optimism, loaded_optimism, allowed_length = chain_timing(os.environ.get("SIGNOFF_CORNER", ""))
    except chains.ChainError as error:
        raise adders.BenchError(str(error)) from None
    print(f"driver: max_capacitance allows chains of {allowed_length}", flush=True)

    print(f"weak_gate_errors = {weak}")
    print(f"chain_stages = {stages}")
    print(f"required_drive = {required}")
    print(f"chain_liberty_optimism_pct = {optimism:.4g}")
    print(f"chain_liberty_optimism_both_loaded_pct = {loaded_optimism:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except adders.BenchError as error:
        print(f"driver: error: {error}", file=sys.stderr)
        sys.exit(1)
