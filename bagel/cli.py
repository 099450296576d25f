# bagel command line

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ("lef", "lib", "v", "cdl")
PRIMITIVES = """primitives and their options:
  tgate, xpair   --wn UM --wp UM [--l UM]
  mosstack       --wn UM --wp UM [--l UM] --fingers N (1 to 16)
  tap            --sites N (2 to 64)
every primitive also takes --out GDS (required), --lef LEF and --shapes TSV.
Widths and lengths are in um on the 5 nm grid. --l defaults to 0.13, the least gate length."""


def fail(message):
    print(f"bagel: error: {message}", file=sys.stderr)
    return 2


def find_geo():
    geo = Path(os.environ.get("BAGEL_GEO") or ROOT / "build" / "core" / "bagel-geo")
    if not geo.is_file():
        return geo, f"bagel-geo not found at {geo} (run 'make core' or set BAGEL_GEO)"
    if not os.access(geo, os.X_OK):
        return geo, f"bagel-geo at {geo} is not executable"
    return geo, None


def run(command):
    print("bagel: " + " ".join(str(part) for part in command), flush=True)
    code = subprocess.run([str(part) for part in command]).returncode
    return 128 - code if code < 0 else code


def cell(args):
    geo, problem = find_geo()
    problems = [problem] if problem else []

    # Locate the stick file
    cell_name = f"bagel_{args.name}_{args.drive}"
    stick = ROOT / "cells" / cell_name / f"{cell_name}.stick"
    if not stick.is_file():
        problems.append(f"stick file not found: {stick}")
    if problems:
        for problem in problems:
            fail(problem)
        return 2

    # Prepare the output folders, with the LEF beside the GDS unless it is named
    lef = args.lef or Path(args.out).parent / f"{cell_name}.lef"
    outputs = [args.out, lef] + ([args.shapes] if args.shapes else [])
    for output in outputs:
        Path(output).parent.mkdir(parents=True, exist_ok=True)

    command = [geo, "cell", stick, "--out", args.out, "--lef", lef, "--root", ROOT]
    if args.shapes:
        command += ["--shapes", args.shapes]
    return run(command)


def prim(args):
    geo, problem = find_geo()
    if problem:
        return fail(problem)
    return run([geo, "prim", args.kind, *args.args, "--root", ROOT])


def lib(args):
    from bagel import views
    from bagel.char import CharError
    from bagel.jobserver import JobSlots

    try:
        # Check every name and input before anything is written
        cells = views.cells_named(args.cells or views.LIBRARY_CELLS)
        unknown = [view for view in args.views if view not in VIEWS]
        if unknown:
            return fail(f"unknown views: {', '.join(unknown)} (allowed: {', '.join(VIEWS)})")
        corners = [views.corner_named(name) for name in args.corner]
        repeated = sorted({corner.name for corner in corners if corners.count(corner) > 1})
        if repeated:
            return fail(f"--corner names {', '.join(repeated)} twice")
        if "lef" in args.views:
            views.check_lef(cells, args.out)
        if "lib" in args.views:
            views.check_lib_inputs(cells)
        if "v" in args.views:
            builds_typical = "lib" in args.views and args.library == "bagel" and views.TYPICAL in [c.name for c in corners]
            if not builds_typical:
                views.check_verilog_source(args.out)

        # Write the views
        if "cdl" in args.views:
            print(f"bagel: wrote {views.build_cdl(cells, args.out)}")
        if "lib" in args.views:
            slots = JobSlots(args.jobs)
            print(f"bagel: characterising {len(cells)} cells with {slots.width} ngspice jobs at once", flush=True)
            try:
                for corner in corners:
                    views.build_lib(corner, cells, args.library, args.out, args.step, slots,
                                    args.build, progress=lambda text: print(text, flush=True))
            finally:
                slots.close()
        if "v" in args.views:
            for path in views.build_verilog(cells, args.out):
                print(f"bagel: wrote {path}")
    except CharError as error:
        return fail(str(error))
    return 0


def parse_list(text):
    names = text.split(",")
    if not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} has an empty name (give names separated by single commas)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise argparse.ArgumentTypeError(f"{text!r} names {', '.join(repeated)} twice")
    return names


def parse_step(text):
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive time step in ps (such as 200)")
    return value


def whole_number(text, meaning):
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not {meaning}")
    return int(text)


def parse_jobs(text):
    return whole_number(text, "a job count (1, 2, ...)")


def parse_name(text):
    if not re.fullmatch(r"[a-z0-9]+", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a cell name (lower-case letters and digits)")
    return text


def parse_drive(text):
    return whole_number(text, "a drive strength (1, 2, 4, ...)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bagel", description="Generate BAGEL cells with bagel-geo.")
    commands = parser.add_subparsers(dest="command", required=True)

    cell_parser = commands.add_parser("cell", help="generate one cell from its stick file")
    cell_parser.add_argument("name", type=parse_name, metavar="NAME", help="cell name without prefix and drive (fa14)")
    cell_parser.add_argument("--drive", type=parse_drive, required=True, metavar="N")
    cell_parser.add_argument("--out", type=Path, required=True, metavar="GDS")
    cell_parser.add_argument("--lef", type=Path, metavar="LEF")
    cell_parser.add_argument("--shapes", type=Path, metavar="TSV")
    cell_parser.set_defaults(handler=cell)

    prim_parser = commands.add_parser("prim", help="pass a primitive request to bagel-geo", epilog=PRIMITIVES,
                                      formatter_class=argparse.RawDescriptionHelpFormatter)
    prim_parser.add_argument("kind", metavar="KIND", help="tgate, mosstack, xpair or tap")
    prim_parser.add_argument("args", nargs=argparse.REMAINDER)
    prim_parser.set_defaults(handler=prim)

    lib_parser = commands.add_parser("lib", help="library views: LEF check, Liberty, Verilog, CDL")
    lib_parser.add_argument("--views", type=parse_list, default="lef,lib,v,cdl", metavar="LIST",
                            help="comma-separated, from lef, lib, v and cdl (default: all)")
    lib_parser.add_argument("--corner", type=parse_list, default="typ", metavar="NAMES",
                            help="corners, comma-separated (typ, slow_1p08V_m40C)")
    lib_parser.add_argument("--cells", type=parse_list, metavar="LIST", help="default: every BAGEL cell")
    lib_parser.add_argument("--library", default="bagel", metavar="NAME")
    lib_parser.add_argument("--out", type=Path, default=ROOT / "build" / "views", metavar="DIR")
    lib_parser.add_argument("--build", type=Path, default=ROOT / "build" / "char", metavar="DIR")
    lib_parser.add_argument("--step", type=parse_step, default=200, metavar="PS", help="largest ngspice time step")
    lib_parser.add_argument("--jobs", type=parse_jobs, default=1, metavar="N", help="width without make's jobserver")
    lib_parser.set_defaults(handler=lib)

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
