#!/usr/bin/env python3
# Pin access across Metal2 track phases

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
PLATFORM = "platforms/ihp-sg13g2"
SITE = "CoreSite"
TRACK_LAYER = "Metal2"
SUPPLY = ("POWER", "GROUND")
MARGIN_SITES = 14
TAG = "PA"
HANG_GUARD = 600


class PinAccessError(Exception):
    pass


def kit_lefs():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PinAccessError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    lefs = [kit / TECH_LEF, kit / KIT_LEF]
    for path in lefs:
        if not path.is_file():
            raise PinAccessError(f"kit file not found: {path} (PDK_ROOT={pdk_root})")
    return lefs


def platform_files():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PinAccessError("FLOW_HOME is not set")
    platform = Path(flow_home) / PLATFORM
    tracks, config = platform / "make_tracks.tcl", platform / "config.mk"
    for path in (tracks, config):
        if not path.is_file():
            raise PinAccessError(f"platform file not found: {path}")
    return tracks, config


def routing_layers(config):
    text = config.read_text()
    layers = []
    for name in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        match = re.search(rf"^\s*export\s+{name}\s*\??=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise PinAccessError(f"{name} not found in {config}")
        layers.append(match.group(1))
    return layers


def macros(lef):
    try:
        text = lef.read_text(errors="replace")
    except OSError as error:
        raise PinAccessError(f"cannot read {lef}: {error.strerror}")
    return re.findall(r"^\s*MACRO\s+(\S+)", text, re.MULTILINE)


# Run inside openroad -python

def emit(*fields):
    print("\t".join([TAG, *map(str, fields)]), flush=True)


def fail(message):
    emit("error", message)
    sys.exit(2)


def tcl(design, command):
    result = design.evalTclString(f"if {{[catch {{{command}}} msg]}} {{set r \"1 $msg\"}} else {{set r 0}}")
    if result == "0":
        return None
    if result.startswith("1 "):
        return result[2:] or "no message"
    return f"unexpected Tcl result {result!r}"


def read_lef(tech, db, path, library=True):
    before = {lib.getId() for lib in db.getLibs()}
    try:
        tech.readLef(str(path))
    except RuntimeError as error:
        fail(f"OpenROAD could not read {path} ({error})")
    added = [lib for lib in db.getLibs() if lib.getId() not in before]
    if library and not added:
        fail(f"no library read from {path}")
    return added[0] if added else None


def probe(argv):
    import odb
    from openroad import Design, Tech

    tech_lef, kit_lef, cell_lef, cell, positions, tracks, bottom, top, orient = argv
    positions = int(positions)

    # Read the kit and the cell
    tech = Tech()
    db = tech.getDB()
    read_lef(tech, db, tech_lef, library=False)
    kit_lib = read_lef(tech, db, kit_lef)
    cell_lib = kit_lib if os.path.samefile(cell_lef, kit_lef) else read_lef(tech, db, cell_lef)
    master = cell_lib.findMaster(cell)
    if master is None:
        fail(f"cell {cell} not found in {cell_lef}")

    # Check the cell against the kit site
    kit_site = kit_lib.findSite(SITE)
    site = master.getSite()
    if kit_site is None:
        fail(f"site {SITE} not found in {kit_lef}")
    if site is None:
        fail(f"cell {cell} names no SITE")
    site_width, site_height = kit_site.getWidth(), kit_site.getHeight()
    if (site.getWidth(), site.getHeight()) != (site_width, site_height):
        fail(f"cell {cell} site {site.getName()} is not the size of the kit {SITE}")
    if master.getWidth() % site_width or master.getHeight() != site_height:
        fail(f"cell {cell} is not a whole number of {SITE} sites")
    signals = [mterm for mterm in master.getMTerms() if mterm.getSigType() not in SUPPLY]
    if not signals:
        fail(f"cell {cell} has no signal pins")
    emit("cell", cell, len(signals))

    # Build a one-row die
    design = Design(tech)
    dbu = db.getTech().getDbUnitsPerMicron()
    layer = db.getTech().findLayer(TRACK_LAYER)
    if layer is None:
        fail(f"layer {TRACK_LAYER} not found in {tech_lef}")
    chip = odb.dbChip.create(db, db.getTech())
    block = odb.dbBlock.create(chip, "pin_access")
    row_sites = 2 * MARGIN_SITES + positions + master.getWidth() // site_width
    block.setDieArea(odb.Rect(0, 0, row_sites * site_width, 3 * site_height))
    odb.dbRow.create(block, "row", kit_site, 0, site_height, "R0", "HORIZONTAL", row_sites, site_width)

    # Add the platform tracks
    error = tcl(design, f"source {{{tracks}}}")
    if error:
        fail(f"make_tracks.tcl failed: {error}")
    grid = block.findTrackGrid(layer)
    track_x = sorted(grid.getGridX()) if grid else []
    if len(track_x) < 2:
        fail(f"{tracks} made no {TRACK_LAYER} tracks")
    pitch = track_x[1] - track_x[0]
    if any(right - left != pitch for left, right in zip(track_x, track_x[1:])):
        fail(f"{TRACK_LAYER} tracks are not evenly spaced")
    track_set = set(track_x)
    period = pitch // math.gcd(pitch, site_width)
    emit("grid", TRACK_LAYER, track_x[0], pitch, site_width, period, dbu)

    # Set the platform routing layers
    error = tcl(design, f"set_routing_layers -signal {bottom}-{top}")
    if error:
        fail(f"set_routing_layers failed: {error}")

    # The database keeps access points per unique instance and offers no way from Python to map
    # them back to an instance. Place one instance at a time and clear the points between passes.
    def access(x, name, pins):
        for net in list(block.getNets()):
            odb.dbNet.destroy(net)
        for inst in list(block.getInsts()):
            odb.dbInst.destroy(inst)

        # Clear the last pass
        master.clearPinAccess(0)
        if block.getAccessPoints():
            fail("access points from an earlier pass were not cleared")

        # Place a fixed instance
        inst = odb.dbInst.create(block, master, name)
        inst.setOrient(orient)
        inst.setLocation(x, site_height)
        inst.setPlacementStatus("FIRM")
        for mterm in pins:
            net = odb.dbNet.create(block, f"{name}_{mterm.getName()}")
            inst.findITerm(mterm.getName()).connect(net)

        # Run pin access
        error = tcl(design, "pin_access -verbose 0")
        if error == "DRT-0073":
            return None
        if error:
            fail(f"pin_access failed on {name}: {error}")
        counts = {mterm.getName(): [0, 0] for mterm in pins}
        for point in block.getAccessPoints():
            count = counts.get(point.getMPin().getMTerm().getName())
            if count is None:
                fail(f"access point on unconnected pin {point.getMPin().getMTerm().getName()}")
            # access points lie in the placed frame, from the instance's lower left corner
            count[0] += 1
            count[1] += x + point.getPoint()[0] in track_set
        return counts

    # pin_access stops with DRT-0073 when any pin has no access point and then stores nothing for
    # the instance. Probe that offset again one pin at a time to find which pins have none.
    for offset in range(positions):
        x = (MARGIN_SITES + offset) * site_width
        name = f"probe{offset}"
        counts = access(x, name, signals)
        if counts is None:
            counts = {}
            for mterm in signals:
                counts.update(access(x, name, [mterm]) or {mterm.getName(): [0, 0]})
        for mterm in signals:
            emit("pin", offset, name, x, mterm.getName(), *counts[mterm.getName()])

    emit("done")
    sys.exit(0)


# Run under the project Python

def run_openroad(command, on_line):
    process = subprocess.Popen(
        command,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
        start_new_session=True,
    )
    expired = threading.Event()

    def kill():
        expired.set()
        os.killpg(process.pid, signal.SIGKILL)

    # Kill a hung OpenROAD with its process group, since a normal run takes a few seconds
    timer = threading.Timer(HANG_GUARD, kill)
    timer.start()
    try:
        for line in process.stdout:
            on_line(line.rstrip("\n"))
        process.wait()
    finally:
        timer.cancel()
    if expired.is_set():
        raise PinAccessError(f"OpenROAD did not finish within {HANG_GUARD} s")
    return process.returncode


class Records:
    def __init__(self):
        self.rows = []
        self.grid = {}
        self.errors = []
        self.log = []
        self.signals = None
        self.done = False

    def take(self, line):
        fields = line.split("\t")
        if fields[0] != TAG:
            self.log.append(line)
            return
        try:
            self.parse(fields[1:])
        except (ValueError, IndexError):
            self.errors.append(f"unparsed OpenROAD record: {line!r}")

    def parse(self, fields):
        kind = fields[0]
        if kind == "cell":
            self.signals = int(fields[2])
            print(f"pin_access: {fields[1]} has {self.signals} signal pin{'' if self.signals == 1 else 's'}")
        elif kind == "grid":
            layer, first, pitch, site, period, dbu = fields[1:7]
            self.grid = dict(first=int(first), pitch=int(pitch), period=int(period), dbu=int(dbu))
            print(
                f"pin_access: {layer} tracks every {int(pitch) / int(dbu):g} um from x = "
                f"{int(first) / int(dbu):g} um on a {int(site) / int(dbu):g} um {SITE}, "
                f"so the phase repeats every {period} sites"
            )
        elif kind == "pin":
            offset, name, x, pin, total, on_track = fields[1:7]
            self.rows.append((int(offset), name, int(x), pin, int(total), int(on_track)))
            print(f"pin_access: site offset {offset} pin {pin}: {total} access points, {on_track} on track")
        elif kind == "error":
            self.errors.append(fields[1])
        elif kind == "done":
            self.done = True
        else:
            raise ValueError(kind)


def check(lef, cell, positions, orient="R0"):
    # Find the kit, platform and cell
    tech_lef, kit_lef = kit_lefs()
    tracks, config = platform_files()
    bottom, top = routing_layers(config)
    if not lef.is_file():
        raise PinAccessError(f"LEF not found: {lef}")
    names = macros(lef)
    if not names:
        raise PinAccessError(f"no MACRO in {lef}")
    if cell not in names:
        raise PinAccessError(f"cell {cell} not found in {lef}")
    openroad = shutil.which("openroad")
    if not openroad:
        raise PinAccessError("openroad not found on PATH")

    # Run the probe in OpenROAD
    print(f"pin_access: {cell} from {lef}, {positions} site offsets, orientation {orient}, routing {bottom}-{top}")
    command = [
        openroad, "-python", "-exit", "-no_init", "-no_splash", "-threads", "1",
        str(Path(__file__).resolve()), "--probe",
        str(tech_lef), str(kit_lef), str(lef.resolve()), cell, str(positions), str(tracks), bottom, top, orient,
    ]
    print("pin_access: " + " ".join(command))
    records = Records()
    returncode = run_openroad(command, records.take)

    # Accept only a complete set of records
    if records.errors:
        raise PinAccessError(records.errors[0])
    if returncode != 0 or not records.done:
        detail = "\n".join(records.log[-10:])
        raise PinAccessError(f"OpenROAD failed (exit {returncode})\n{detail}")
    if not records.grid or records.signals is None or len(records.rows) != positions * records.signals:
        raise PinAccessError("incomplete pin access results in the OpenROAD output")
    if positions < records.grid["period"]:
        print(f"pin_access: note that {positions} offsets cover only {positions} of {records.grid['period']} track phases")
    return records.rows, records.grid


def report(rows, grid, on_track):
    header = ("instance", "site offset", "phase um", "pin", "access points", "on track", "result")
    lines = []
    failures = 0
    for offset, name, x, pin, total, aligned in rows:
        phase = ((x - grid["first"]) % grid["pitch"]) / grid["dbu"]
        good = aligned > 0 if on_track else total > 0
        failures += not good
        lines.append((name, str(offset), f"{phase:.3f}", pin, str(total), str(aligned), "ok" if good else "FAIL"))
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    for line in [header, *lines]:
        print("  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip())
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that every signal pin of a cell has a pin access point at each Metal2 track phase.",
        epilog="Exit status is 0 when every pin has access at every offset, 1 when one does not and 2 on error.",
    )
    parser.add_argument("--lef", type=Path, required=True, help="LEF holding the cell")
    parser.add_argument("--cell", required=True, help="cell (MACRO) name")
    parser.add_argument("--positions", type=int, default=7, help="consecutive site offsets to place (default 7)")
    parser.add_argument("--on-track", action="store_true", help="count only access points on a Metal2 track")
    parser.add_argument("--orient", choices=("R0", "MY"), default="R0", help="placement orientation (default R0)")
    args = parser.parse_args(argv)
    if args.positions < 1:
        parser.error("--positions must be at least 1")

    try:
        rows, grid = check(args.lef, args.cell, args.positions, args.orient)
    except PinAccessError as error:
        print(f"pin_access: error: {error}", file=sys.stderr)
        return 2

    failures = report(rows, grid, args.on_track)
    kind = "an on-track access point" if args.on_track else "an access point"
    if failures:
        print(f"FAIL {args.cell}: {failures} of {len(rows)} pin placements lack {kind}")
        return 1
    print(f"PASS {args.cell}: every signal pin has {kind} at all {args.positions} site offsets in {args.orient}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--probe":
        probe(sys.argv[2:])
    sys.exit(main())
