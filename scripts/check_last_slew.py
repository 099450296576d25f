#!/usr/bin/env python3
# Liberty at the last slew index against a converged simulation

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bagel import chains, char, libparse  # noqa: E402
from bagel.jobserver import JobSlots  # noqa: E402

# Largest step and options of the reference runs. With the default chgtol of 1e-14 C the truncation
# control ignores the few femtocoulombs on a cell's nodes, so the step alone would have to be 4 ps.
CHECK_STEP_PS = 20
CHECK_OPTIONS = "klu abstol=1e-9 method=gear trtol=0.15 reltol=1e-4 chgtol=1e-17"

# The sign-off's arcs bound
TOLERANCE_PCT = 5
TOLERANCE_PS = 2


class CheckError(Exception):
    pass


def allowed_ps(simulated_ps):
    return max(TOLERANCE_PCT / 100 * abs(simulated_ps), TOLERANCE_PS)


def library_cells(library):
    # Every cell of the Liberty file, each one the characteriser knows
    names = [group.name for group in library.subgroups("cell")]
    if not names:
        raise CheckError(f"{library.where}: no cell")
    unknown = [name for name in names if name not in char.CELLS]
    if unknown:
        raise CheckError(f"{library.where}: unknown cell {', '.join(unknown)}")
    return [char.CELLS[name] for name in names]


def table_entry(table, slew_ns, load_pf, where):
    # Entry at an exact index point of the table
    matches_1 = [k for k, value in enumerate(table.index_1) if abs(value - slew_ns) <= 1e-9 * max(1.0, slew_ns)]
    matches_2 = [k for k, value in enumerate(table.index_2) if abs(value - load_pf) <= 1e-9 * max(1.0, load_pf)]
    if not matches_1 or not matches_2:
        raise CheckError(f"{where}: no index point at {slew_ns:g} ns and {load_pf:g} pF")
    return table.values[matches_1[0]][matches_2[0]]


def compare(library, cell, corner, result):
    # One row a measured output, state, edge and quantity
    slew_ns = result["slew_ns"]
    load_pf = result["load_pf"]
    rows = []
    for record in result["records"]:
        output = record["output"]
        if output is None:
            continue
        when = char.when_of(record["state"]) or None
        try:
            timing = chains.arc(library, cell.name, result["pin"], output, when)
        except chains.ChainError as error:
            raise CheckError(f"{corner.name}: {error}") from None
        direction = "rise" if record["rising"][output] else "fall"
        for quantity, kind, simulated in (("delay", f"cell_{direction}", record["delay_ns"]),
                                          ("slew", f"{direction}_transition", record["slew_ns"])):
            where = f"{cell.name} {result['pin']} to {output} when {when} {kind} at {corner.name}"
            table = table_entry(timing.tables[kind], slew_ns, load_pf, where)
            rows.append({"cell": cell.name, "corner": corner.name, "pin": result["pin"], "output": output,
                         "when": when or "", "edge": record["edge"], "quantity": quantity,
                         "liberty_ps": table * 1000, "simulated_ps": simulated * 1000})
    if not rows:
        raise CheckError(f"{cell.name} {result['pin']} at {corner.name}: no arc measured")
    return rows


def gap_ratio(row):
    # Share of the allowed gap that a row uses; past 1 fails
    return abs(row["liberty_ps"] - row["simulated_ps"]) / allowed_ps(row["simulated_ps"])


def worst(rows):
    if not rows:
        raise CheckError("no row to judge")
    return max(rows, key=gap_ratio)


def jobs_of(cells, corner, build):
    # The last slew index and the least load of every input pin
    jobs = []
    for cell in cells:
        if not char.netlist_path(cell).is_file():
            raise CheckError(f"{cell.name}: no netlist {char.netlist_path(cell)} (run make first)")
        for pin in cell.inputs:
            job = char.Job(cell, corner, pin, len(cell.slews_at(corner)) - 1, 0, CHECK_STEP_PS,
                           options=CHECK_OPTIONS)
            job.folder = build / corner.name / cell.name / job.name
            jobs.append(job)
    return jobs


def described(row):
    return (f"{row['cell']} {row['pin']} {row['edge']} to {row['output']} ({row['when'] or 'no side input'}) "
            f"{row['quantity']} at {row['corner']}: Liberty {row['liberty_ps']:.2f} ps, simulated "
            f"{row['simulated_ps']:.2f} ps, allowed {allowed_ps(row['simulated_ps']):.2f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold every arc of the Liberty files at the last slew index and "
                                                 "the least load to a converged ngspice run.")
    parser.add_argument("--corners", default=",".join(char.CORNERS))
    parser.add_argument("--liberty", type=Path, default=ROOT / "views" / "lib", help="folder of bagel_CORNER.lib")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "last_slew")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        # Jobs of every corner, each corner's Liberty read first
        libraries, jobs = {}, []
        for name in args.corners.split(","):
            if name not in char.CORNERS:
                raise CheckError(f"unknown corner {name!r} (known: {', '.join(char.CORNERS)})")
            library = libparse.read_liberty(args.liberty / f"bagel_{name}.lib")
            libraries[name] = library
            jobs += jobs_of(library_cells(library), char.CORNERS[name], args.build)
        print(f"last slew: {len(jobs)} jobs at a {CHECK_STEP_PS} ps step", flush=True)

        # Run them through the jobserver
        slots = JobSlots(args.jobs)

        def guarded(job):
            with slots:
                return job, char.run_job(job)

        try:
            with ThreadPoolExecutor(max_workers=slots.width) as pool:
                results = list(pool.map(guarded, jobs))
        finally:
            slots.close()

        rows = []
        for job, result in results:
            rows += compare(libraries[job.corner.name], job.cell, job.corner, result)
    except (CheckError, char.CharError, libparse.LibertyError) as error:
        print(f"last slew: error: {error}", file=sys.stderr)
        return 1

    # Table of every row, then the worst of each cell and corner
    args.build.mkdir(parents=True, exist_ok=True)
    with open(args.build / "gaps.tsv", "w") as table:
        names = list(rows[0])
        table.write("\t".join(names) + "\tallowed_ps\n")
        for row in rows:
            table.write("\t".join(f"{row[name]:.3f}" if isinstance(row[name], float) else row[name]
                                  for name in names) + f"\t{allowed_ps(row['simulated_ps']):.3f}\n")
    for name in libraries:
        for cell in dict.fromkeys(row["cell"] for row in rows if row["corner"] == name):
            mine = [row for row in rows if row["corner"] == name and row["cell"] == cell]
            print(f"last slew: worst {described(worst(mine))}", flush=True)
    failing = [row for row in rows if gap_ratio(row) > 1]
    for row in failing:
        print(f"last slew: outside {described(row)}", file=sys.stderr)
    print(f"last slew: {len(rows) - len(failing)} of {len(rows)} delays and slews within {TOLERANCE_PCT}% or "
          f"{TOLERANCE_PS} ps; table in {args.build / 'gaps.tsv'}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
