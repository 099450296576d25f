#!/usr/bin/env python3
# Time step study for the characteriser

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bagel import char  # noqa: E402

REFERENCE_PS = 2
TOLERANCE_PCT = 5
TOLERANCE_PS = 2


def measure(cell, corner, step_ps, loads, build, pins):
    figures, seconds = {}, 0.0
    for pin in pins:
        for load_index in loads:
            job = char.Job(cell, corner, pin, 0, load_index, step_ps)
            job.folder = build / f"step{step_ps:g}" / job.name
            started = time.monotonic()
            result = char.run_job(job)
            seconds += time.monotonic() - started
            for record in result["records"]:
                if record["output"] is None:
                    continue
                key = (pin, load_index, record["output"], char.when_of(record["state"]), record["edge"])
                figures[key + ("delay",)] = record["delay_ns"] * 1000
                figures[key + ("slew",)] = record["slew_ns"] * 1000
    return figures, seconds


def worst_gap(figures, reference):
    if set(figures) != set(reference):
        raise SystemExit("step study: the runs measured different arcs")
    worst = None
    for key, value in figures.items():
        gap = abs(value - reference[key])
        allowed = max(TOLERANCE_PCT / 100 * abs(reference[key]), TOLERANCE_PS)
        if worst is None or gap / allowed > worst[0]:
            worst = (gap / allowed, gap, key, value, reference[key])
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare characterisation steps with a 2 ps run.")
    parser.add_argument("--cell", default="bagel_fa14_1")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--steps", default="10,20,50,100,200")
    parser.add_argument("--loads", default="0,1", help="load indices at the fastest slew")
    parser.add_argument("--pins", help="default: every input")
    parser.add_argument("--reference", type=float, default=REFERENCE_PS, metavar="PS")
    parser.add_argument("--build", type=Path, default=Path("build/step_study"))
    args = parser.parse_args(argv)

    cell, corner = char.CELLS[args.cell], char.CORNERS[args.corner]
    loads = [int(text) for text in args.loads.split(",")]
    pins = args.pins.split(",") if args.pins else cell.inputs
    build = args.build / corner.name / cell.name

    # Run the reference
    print(f"step study: {cell.name} at {corner.name}, slew {corner.slews_ns[0]} ns, "
          f"loads {[cell.loads_pf[k] for k in loads]} pF", flush=True)
    reference, reference_seconds = measure(cell, corner, args.reference, loads, build, pins)
    print(f"| step (ps) | worst gap (ps) | allowed (ps) | arc | seconds |")
    print(f"|---|---|---|---|---|")
    print(f"| {args.reference:g} | reference | | {len(reference)} figures | {reference_seconds:.1f} |", flush=True)

    # Compare each candidate
    largest = None
    for step in (float(text) for text in args.steps.split(",")):
        figures, seconds = measure(cell, corner, step, loads, build, pins)
        ratio, gap, key, value, exact = worst_gap(figures, reference)
        allowed = gap / ratio if ratio else max(TOLERANCE_PCT / 100 * abs(exact), TOLERANCE_PS)
        pin, load_index, output, when, edge, kind = key
        label = f"{kind} {pin} to {output} ({edge}, {when}, {cell.loads_pf[load_index] * 1000:g} fF)"
        print(f"| {step:g} | {gap:.2f} | {allowed:.2f} | {label}: {value:.2f} against {exact:.2f} | {seconds:.1f} |",
              flush=True)
        if ratio <= 1:
            largest = step
    print(f"step study: largest agreeing step {largest:g} ps" if largest else "step study: no step agrees")
    return 0 if largest else 1


if __name__ == "__main__":
    sys.exit(main())
