#!/usr/bin/env python3
# Time step study for the characteriser

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bagel import char  # noqa: E402

REFERENCE_PS = 2
TOLERANCE_PCT = 5
TOLERANCE_PS = 2


def library_cells():
    return [name for name, cell in char.CELLS.items() if cell.netlist != "kit:spice"]


def points(cell, corner):
    # The fastest slew at the two least loads, and the largest slew at the least load
    last = len(cell.slews_at(corner)) - 1
    return [(0, 0), (0, 1), (last, 0)]


def jobs_of(cells, corners, step_ps, build, options=char.SPICE_OPTIONS):
    jobs = []
    for cell in cells:
        for corner in corners:
            for pin in cell.inputs:
                for slew_index, load_index in points(cell, corner):
                    job = char.Job(cell, corner, pin, slew_index, load_index, step_ps, options=options)
                    job.folder = build / f"step{step_ps:g}" / corner.name / cell.name / job.name
                    jobs.append(job)
    return jobs


def timed(job):
    started = time.monotonic()
    return char.run_job(job), time.monotonic() - started


def measure(jobs, width):
    # Delay and slew of every measured arc, and the core-seconds of the runs
    figures, seconds = {}, 0.0
    with ThreadPoolExecutor(max_workers=width) as pool:
        for job, (result, spent) in zip(jobs, pool.map(timed, jobs)):
            seconds += spent
            for record in result["records"]:
                if record["output"] is None:
                    continue
                key = (job.cell.name, job.corner.name, job.pin, job.slew_index, job.load_index, record["output"],
                       char.when_of(record["state"]), record["edge"])
                figures[key + ("delay",)] = record["delay_ns"] * 1000
                figures[key + ("slew",)] = record["slew_ns"] * 1000
    return figures, seconds


def worst_gap(figures, reference, keep=lambda key: True):
    # Largest gap as a share of the allowed gap, over the keys that keep accepts
    if set(figures) != set(reference):
        raise SystemExit("step study: the runs measured different arcs")
    worst = None
    for key, value in figures.items():
        if not keep(key):
            continue
        gap = abs(value - reference[key])
        allowed = max(TOLERANCE_PCT / 100 * abs(reference[key]), TOLERANCE_PS)
        if worst is None or gap / allowed > worst[0]:
            worst = (gap / allowed, gap, allowed, key, value, reference[key])
    return worst


def label(worst):
    ratio, gap, allowed, key, value, exact = worst
    cell, corner, pin, slew_index, load_index, output, when, edge, kind = key
    slew = char.CELLS[cell].slews_at(char.CORNERS[corner])[slew_index]
    load = char.CELLS[cell].loads_pf[load_index]
    return (f"{gap:.2f} | {allowed:.2f} | {kind} {cell} {pin} to {output} ({edge}, {when}, {slew:g} ns, "
            f"{load * 1000:g} fF, {corner}): {value:.2f} against {exact:.2f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare characterisation steps with a fine reference run.")
    parser.add_argument("--cells", default=",".join(library_cells()))
    parser.add_argument("--corners", default=",".join(char.CORNERS))
    parser.add_argument("--steps", default="20,50,100,200")
    parser.add_argument("--reference", type=float, default=REFERENCE_PS, metavar="PS")
    parser.add_argument("--options", default=char.SPICE_OPTIONS, help="ngspice options (default: the characteriser's)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--build", type=Path, default=Path("build/step_study"))
    args = parser.parse_args(argv)

    cells = [char.CELLS[name] for name in args.cells.split(",")]
    corners = [char.CORNERS[name] for name in args.corners.split(",")]

    # Run the reference
    print(f"step study: {len(cells)} cells at {len(corners)} corners, the fastest slew at the two least loads and "
          f"the largest slew at the least load, options {args.options}", flush=True)
    reference, reference_seconds = measure(jobs_of(cells, corners, args.reference, args.build, args.options), args.jobs)
    print("| step (ps) | worst gap, fastest slew (ps) | allowed (ps) | where | worst gap, largest slew (ps) | "
          "allowed (ps) | where | core-seconds |")
    print("|---|---|---|---|---|---|---|---|")
    print(f"| {args.reference:g} | reference | | {len(reference)} delays and slews | | | | {reference_seconds:.0f} |",
          flush=True)

    # Compare each candidate
    largest = None
    for step in (float(text) for text in args.steps.split(",")):
        figures, seconds = measure(jobs_of(cells, corners, step, args.build, args.options), args.jobs)
        fastest = worst_gap(figures, reference, lambda key: key[3] == 0)
        slowest = worst_gap(figures, reference, lambda key: key[3] != 0)
        print(f"| {step:g} | {label(fastest)} | {label(slowest)} | {seconds:.0f} |", flush=True)
        if max(fastest[0], slowest[0]) <= 1:
            largest = max(step, largest or step)
    print(f"step study: largest agreeing step {largest:g} ps" if largest else "step study: no step agrees")
    return 0 if largest else 1


if __name__ == "__main__":
    sys.exit(main())
