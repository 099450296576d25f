#!/usr/bin/env python3
# Allowed drivers and max_capacitance of bagel_fa14_1

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bagel import chains, char, libparse  # noqa: E402

LOADS_PF = (0.001, 0.0015, 0.002, 0.0025, 0.003, 0.004, 0.005, 0.007, 0.010)
OUTPUTS = {output: tuple(kind for kind, (_, out) in chains.KINDS.items() if out == output) for output in ("CO", "S")}
LIMITS = ROOT / "cells" / "bagel_fa14_1" / "chain_limits.tsv"
DRIVERS = ROOT / "cells" / "bagel_fa14_1" / "allowed_drivers.tsv"
COMMAND = "python scripts/chain_search.py"


def simulate(folder, corner, cases):
    header = char.standalone_header(corner, [char.CELLS[chains.CELL]])
    try:
        output = char.run_deck(folder, chains.deck(cases, header, corner.vdd))
    except char.CharError as error:
        raise chains.ChainError(str(error)) from None
    return chains.read_measures(output, cases)


def run_groups(corner_name, build, jobs, groups):
    # One deck a group, each in its own folder; rows of every case against its Liberty sum
    corner = char.CORNERS[corner_name]
    kit = libparse.read_liberty(chains.kit_liberty(corner_name))
    ours = libparse.read_liberty(ROOT / "views" / "lib" / f"bagel_{corner_name}.lib")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, build / corner_name / name, corner, cases)
                   for name, cases in groups.items()}
        delays = {name: future.result() for name, future in futures.items()}
    rows = []
    for name, cases in groups.items():
        rows += chains.judge(cases, delays[name], kit, ours)
    return rows


def search(corner_name, build, jobs):
    # One stage behind every driver, the other output at the least load
    groups = {driver: [chains.Case(driver, kind, side, 1, load) for kind in chains.KINDS
                       for side in chains.side_states(kind) for load in LOADS_PF]
              for driver in chains.DRIVERS}
    print(f"chain_search: {corner_name}, {sum(len(c) for c in groups.values())} one-stage cases", flush=True)
    return run_groups(corner_name, build, jobs, groups)


def search_loaded(corner_name, build, jobs, drivers, limits):
    # One stage behind the allowed drivers with the other output loaded past the least load, up to its own limit
    groups = {}
    for driver in drivers:
        for output, kinds in OUTPUTS.items():
            other = chains.OTHER_OUTPUT[output]
            for other_load in (load for load in LOADS_PF if chains.OTHER_PF < load <= limits[other]):
                groups[f"{driver}_{output}_o{chains.femtofarads(other_load)}"] = [
                    chains.Case(driver, kind, side, 1, load, other_load) for kind in kinds
                    for side in chains.side_states(kind) for load in LOADS_PF if load <= limits[output]]
    print(f"chain_search: {corner_name}, {sum(len(c) for c in groups.values())} cases with both outputs loaded",
          flush=True)
    return run_groups(corner_name, build, jobs, groups)


def joint_limits(rows, limits):
    # Largest pair of limits within which every case passes, the end and the other output each at any grid load.
    # Of the pairs that cannot grow, take the one that keeps the larger share of the smaller one-sided limit.
    worst = {}
    for case, _, _, _, gap in rows:
        output = chains.KINDS[case.kind][1]
        key = (output, case.load_pf, case.other_pf)
        worst[key] = max(worst.get(key, gap), gap)

    def passes(pair):
        for output in OUTPUTS:
            ends = [load for load in LOADS_PF if load <= pair[output]]
            other_limit = pair[chains.OTHER_OUTPUT[output]]
            others = [chains.OTHER_PF] + [load for load in LOADS_PF if chains.OTHER_PF < load <= other_limit]
            for end in ends:
                for other in others:
                    if (output, end, other) not in worst:
                        raise chains.ChainError(f"no case of {output} into {end * 1000:g} fF "
                                                f"with {other * 1000:g} fF on {chains.OTHER_OUTPUT[output]}")
                    if worst[(output, end, other)] > chains.OPTIMISM_LIMIT_PCT:
                        return False
        return True

    candidates = [{"CO": co, "S": s} for co in LOADS_PF if co <= limits["CO"] for s in LOADS_PF if s <= limits["S"]]
    passing = [pair for pair in candidates if passes(pair)]
    if not passing:
        return None
    return max(passing, key=lambda pair: (min(pair[output] / limits[output] for output in OUTPUTS),
                                          pair["CO"], pair["S"]))


def limits_of(rows):
    # Largest passing load for each driver and output
    largest = {}
    for driver in chains.DRIVERS:
        for output, kinds in OUTPUTS.items():
            results = [(case.load_pf, gap) for case, _, _, _, gap in rows
                       if case.driver == driver and case.kind in kinds]
            largest[(driver, output)] = chains.largest_passing_load(results)
    return largest


def admitted(largest, corners):
    # Drivers whose least load stays within the limit for every output at every corner
    return [driver for driver in chains.DRIVERS
            if all(largest[(corner, driver, output)] for corner in corners for output in OUTPUTS)]


def least_limits(largest, corners, allowed):
    # Least over the allowed drivers of each corner and output
    return {(corner, output): min(largest[(corner, driver, output)] for driver in allowed)
            for corner in corners for output in OUTPUTS}


def shown(path):
    return os.path.relpath(path, ROOT)


def write_gaps(path, rows):
    with open(path, "w") as table:
        table.write("case\tedge\tsimulated_ps\tsummed_ps\tgap_pct\n")
        for case, edge, simulated, total, gap in rows:
            table.write(f"{case.name}\t{edge}\t{simulated * 1000:.2f}\t{total * 1000:.2f}\t{gap:.2f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the allowed drivers and max_capacitance of bagel_fa14_1.")
    parser.add_argument("--corners", default="typ_1p20V_25C,slow_1p08V_125C,slow_1p08V_m40C,fast_1p32V_m40C")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "chain_search")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    # One stage behind every driver, the other output at the least load
    corners = args.corners.split(",")
    unknown = [name for name in corners if name not in char.CORNERS]
    if unknown:
        raise chains.ChainError(f"unknown corner {', '.join(unknown)} (known: {', '.join(char.CORNERS)})")
    largest, single = {}, {}
    for corner in corners:
        rows = search(corner, args.build, args.jobs)
        single[corner] = rows
        write_gaps(args.build / corner / "gaps.tsv", rows)
        for key, value in limits_of(rows).items():
            largest[(corner,) + key] = value
            print(f"chain_search: {corner} {key[0]} into {key[1]}: "
                  + (f"within {chains.OPTIMISM_LIMIT_PCT}% up to {value * 1000:g} fF" if value else
                     "past the limit at the least load"), flush=True)

    # Admit the drivers that stay within the limit at the least load of every output and corner
    allowed = admitted(largest, corners)
    if not allowed:
        print("chain_search: no driver stays within the limit", file=sys.stderr)
        return 1
    one_sided = least_limits(largest, corners, allowed)

    # Both outputs loaded at once, up to the one-sided limits
    joint = {}
    for corner in corners:
        limits = {output: one_sided[(corner, output)] for output in OUTPUTS}
        rows = search_loaded(corner, args.build, args.jobs, allowed, limits)
        write_gaps(args.build / corner / "gaps_loaded.tsv", rows)
        pair = joint_limits([row for row in single[corner] if row[0].driver in allowed] + rows, limits)
        if pair is None:
            print(f"chain_search: {corner}: no pair of loads stays within the limit", file=sys.stderr)
            return 1
        for output in OUTPUTS:
            joint[(corner, output)] = pair[output]
        print(f"chain_search: {corner}: CO {pair['CO'] * 1000:g} fF with S {pair['S'] * 1000:g} fF "
              f"(one at a time: CO {limits['CO'] * 1000:g} fF, S {limits['S'] * 1000:g} fF)", flush=True)

    command = f"{COMMAND} --corners {args.corners}"
    with open(LIMITS, "w") as table:
        table.write(f"# Generated by '{command}'; do not edit.\n")
        table.write(f"# Largest pair of loads up to which one stage behind every allowed driver lies within "
                    f"{chains.OPTIMISM_LIMIT_PCT}% of its Liberty sum, with S and CO loaded at once\n")
        table.write("corner\toutput\tmax_capacitance_pf\n")
        for (corner, output), value in joint.items():
            table.write(f"{corner}\t{output}\t{value:g}\n")
    with open(DRIVERS, "w") as table:
        table.write(f"# Generated by '{command}'; do not edit.\n")
        table.write("cell\tpin\tadmitted by\n")
        for driver in allowed:
            table.write(f"{driver}\t{chains.DRIVERS[driver][1]}\t{command}\n")
    print(f"chain_search: wrote {shown(LIMITS)} and {shown(DRIVERS)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (chains.ChainError, char.CharError, libparse.LibertyError) as error:
        print(f"chain_search: error: {error}", file=sys.stderr)
        sys.exit(1)
