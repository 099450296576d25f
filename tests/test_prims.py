# Primitive instances

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GEO = ROOT / "build" / "core" / "bagel-geo"
CONFIG = ROOT / "signoff" / "prims.toml"
DOC = ROOT / "doc" / "primitives.md"
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "prims"
VDD = 1.2


class BenchError(Exception):
    pass


# Instance list and bagel-geo arguments, as the Makefile holds them
def makefile_instances(text):
    joined = re.sub(r"\\\n", " ", text)
    listed = re.findall(r"^PRIMS\s*=(.*)$", joined, re.M)
    if len(listed) != 1:
        raise ValueError(f"the Makefile must set PRIMS once, not {len(listed)} times")
    names = listed[0].split()
    arguments = {name: value.split() for name, value in re.findall(r"^PRIM_ARGS_(\w+)\s*=(.*)$", joined, re.M)}
    problems = [f"{name} has no PRIM_ARGS_{name}" for name in names if not arguments.get(name)]
    problems += [f"PRIM_ARGS_{name} names no instance in PRIMS" for name in arguments if name not in names]
    problems += [f"{name} is listed twice" for name in set(names) if names.count(name) > 1]
    if problems:
        raise ValueError("; ".join(problems))
    return {name: arguments[name] for name in names}


def options(arguments):
    kind, rest = arguments[0], arguments[1:]
    return kind, dict(zip(rest[::2], rest[1::2]))


# Devices of a CDL subcircuit as (type, width nm, length nm), and its name and ports
def read_cdl(path):
    subckt, devices = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            subckt = (words[1], words[2:])
        elif words[0][0] in "Mm":
            sizes = dict(word.split("=") for word in words[6:])
            count = int(sizes.get("m", "1"))
            devices += [(words[5], nanometres(sizes["w"]), nanometres(sizes["l"]))] * count
    if subckt is None:
        raise ValueError(f"{path.name}: no .SUBCKT")
    return subckt[0], subckt[1], sorted(devices)


def nanometres(text):
    match = re.fullmatch(r"([0-9.]+)(n|u)", text)
    if not match:
        raise ValueError(f"bad size '{text}'")
    return round(float(match.group(1)) * (1000 if match.group(2) == "u" else 1))


# Devices that the stick of each primitive draws
def drawn_devices(arguments):
    kind, given = options(arguments)
    if kind == "tap":
        return []
    wn, wp = round(float(given["--wn"]) * 1000), round(float(given["--wp"]) * 1000)
    length = round(float(given.get("--l", "0.13")) * 1000)
    count = {"tgate": 1, "xpair": 2}.get(kind) or int(given["--fingers"])
    return sorted([("sg13_lv_nmos", wn, length)] * count + [("sg13_lv_pmos", wp, length)] * count)


def test_makefile_reader_refuses_garbled_lists():
    good = "PRIMS = a b\nPRIM_ARGS_a = tap --sites 2\nPRIM_ARGS_b = tap --sites 3\n"
    assert makefile_instances(good) == {"a": ["tap", "--sites", "2"], "b": ["tap", "--sites", "3"]}
    for text, words in [
        ("PRIM_ARGS_a = tap --sites 2\n", "must set PRIMS once"),
        ("PRIMS = a b\nPRIM_ARGS_a = tap --sites 2\n", "b has no PRIM_ARGS_b"),
        ("PRIMS = a\nPRIM_ARGS_a = tap --sites 2\nPRIM_ARGS_c = tap --sites 2\n", "PRIM_ARGS_c names no instance"),
        ("PRIMS = a a\nPRIM_ARGS_a = tap --sites 2\n", "a is listed twice"),
        ("PRIMS = a\nPRIM_ARGS_a =\n", "a has no PRIM_ARGS_a"),
    ]:
        with pytest.raises(ValueError, match=words):
            makefile_instances(text)


def test_cdl_reader_refuses_garbled_input(tmp_path):
    path = tmp_path / "x.cdl"
    path.write_text("MN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(ValueError, match="no .SUBCKT"):
        read_cdl(path)
    path.write_text(".SUBCKT x A\nMN1 Y A VSS VSS sg13_lv_nmos w=1 l=0.13u\n.ENDS\n")
    with pytest.raises(ValueError, match="bad size '1'"):
        read_cdl(path)


def test_instances_agree_everywhere():
    instances = makefile_instances((ROOT / "Makefile").read_text())
    configured = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    schematics = sorted(path.stem for path in (ROOT / "cells" / "prims").glob("*.cdl"))
    others = sorted(path.name for path in (ROOT / "cells" / "prims").iterdir() if path.suffix != ".cdl")
    print(f"instances: {', '.join(instances)}")
    assert list(instances) == configured
    assert sorted(instances) == schematics
    assert not others


def test_schematics_hold_what_the_arguments_draw():
    for name, arguments in makefile_instances((ROOT / "Makefile").read_text()).items():
        subckt, ports, devices = read_cdl(ROOT / "cells" / "prims" / f"{name}.cdl")
        print(f"{name}: {len(devices)} devices")
        assert subckt == name
        assert ports[-2:] == ["VDD", "VSS"]
        assert devices == drawn_devices(arguments), name


# Limits of the specification rows, as the document states them
def doc_limits(text):
    limits = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 3 or not re.fullmatch(r"[a-z0-9_]+", cells[0]):
            continue
        bounds = {}
        for word, key in (("at most", "max"), ("at least", "min")):
            match = re.search(word + r" (-?[0-9.]+)", cells[2])
            if match:
                bounds[key] = float(match.group(1))
        match = re.search(r"from (-?[0-9.]+) to (-?[0-9.]+)", cells[2])
        if match:
            bounds = {"min": float(match.group(1)), "max": float(match.group(2))}
        if bounds:
            limits[cells[0]] = bounds
    return limits


def test_doc_limit_reader():
    text = "| row | figure | limit |\n|---|---|---|\n| a_b | x.y | at most 85 kOhm |\n| c | x.z | from 0.95 to 1.05 |\n"
    assert doc_limits(text) == {"a_b": {"max": 85.0}, "c": {"min": 0.95, "max": 1.05}}
    assert doc_limits("| a | x.y | none |\n") == {}


def test_doc_states_every_limit():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    stated = doc_limits(DOC.read_text())
    for row in rows:
        bounds = {key: float(row[key]) for key in ("min", "max") if key in row}
        print(f"{row['name']}: {bounds}")
        assert stated.get(row["name"]) == bounds, row["name"]
    assert sorted(stated) == sorted(row["name"] for row in rows)


# Tap: no device, and each rail ties its own well
def tap_problems(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    problems = []
    if not region(5, 0).is_empty():
        problems.append("GatPoly in the tap")
    metal, active, contacts, nwell, psd = region(8, 0), region(1, 0), region(6, 0), region(31, 0), region(14, 0)
    labels = {}
    for shape in top.shapes(layout.layer(8, 25)).each():
        if shape.is_text():
            labels[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    pieces = list(metal.each())
    if sorted(labels) != ["VDD", "VSS"]:
        return problems + [f"labels {sorted(labels)}, not VDD and VSS"]
    owner = {name: [index for index, piece in enumerate(pieces) if piece.inside(point) or piece.bbox().contains(point)]
             for name, point in labels.items()}
    if any(len(found) != 1 for found in owner.values()) or owner["VDD"] == owner["VSS"]:
        return problems + [f"VDD and VSS are not two separate Metal1 pieces ({len(pieces)} pieces)"]

    # active joined to each rail through contacts
    for name, (index,) in owner.items():
        rail = db.Region(pieces[index])
        tied = active.interacting(contacts & rail)
        if tied.is_empty():
            problems.append(f"{name} ties no active area")
        in_well = not (tied - nwell).is_empty()
        doped_p = not (tied & psd).is_empty()
        if name == "VDD" and (in_well or doped_p):
            problems.append("the VDD tie is not n+ inside the NWell")
        if name == "VSS" and ((tied & nwell).area() or (tied - psd).area()):
            problems.append("the VSS tie is not p+ outside the NWell")
    others = active.not_interacting(contacts & metal)
    if not others.is_empty():
        problems.append("active area joined to no rail")
    return problems


def draw(tmp_path, arguments, name):
    assert GEO.is_file(), f"{GEO.relative_to(ROOT)} is missing; build the geometry core first"
    gds = tmp_path / f"{name}.gds"
    result = subprocess.run([str(GEO), "prim", *arguments, "--name", name, "--out", str(gds), "--root", str(ROOT)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return gds


def test_tap_has_no_device_and_ties_both_wells(tmp_path):
    instances = makefile_instances((ROOT / "Makefile").read_text())
    taps = [name for name, arguments in instances.items() if arguments[0] == "tap"]
    assert taps
    for name in taps:
        problems = tap_problems(draw(tmp_path, instances[name], name))
        print(f"{name}: {'PASS' if not problems else 'FAIL'}")
        assert not problems, problems


def test_tap_check_finds_a_shorted_or_missing_tie(tmp_path):
    import klayout.db as db

    gds = draw(tmp_path, ["tap", "--sites", "2"], "bagel_prim_tap")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    # a Metal1 strap from rail to rail
    shorted = tmp_path / "shorted.gds"
    top.shapes(layout.layer(8, 0)).insert(db.Box(400, 0, 560, 3780))
    layout.write(str(shorted))
    assert "VDD and VSS are not two separate Metal1 pieces (1 pieces)" in tap_problems(shorted)

    # no contacts on the VSS strip
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    contacts = top.shapes(layout.layer(6, 0))
    for shape in [shape for shape in contacts.each() if shape.box.bottom < 0]:
        contacts.erase(shape)
    layout.write(str(tmp_path / "open.gds"))
    problems = tap_problems(tmp_path / "open.gds")
    assert problems and not any("VDD" in problem for problem in problems), problems

    # missing file
    with pytest.raises(RuntimeError):
        tap_problems(tmp_path / "none.gds")


# Bench decks in ngspice at the typical corner, with the CDL or an ideal stand-in for the cells
def schematic(*names):
    lines = []
    for name in names:
        for line in (ROOT / "cells" / "prims" / f"{name}.cdl").read_text().splitlines():
            lines.append("X" + line if line[:1] in "Mm" else line)
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, deck, cells, params=()):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must point at the PDK that holds the kit's models"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder = tmp_path / f"{deck}_{len(list(tmp_path.iterdir()))}"
    folder.mkdir()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    # the kit's models and cells, then the deck's body under its own title
    title, body = (BENCHES / f"{deck}.sp").read_text().split("\n", 1)
    header = [title, ".lib cornerMOSlv.lib mos_tt", ".temp 25", f".param vdd={VDD}", *params,
              ".include sg13g2_stdcell.spice", ".include cells.spice"]
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*Error", line)]
    if result.returncode or errors:
        raise BenchError(f"{deck}: ngspice failed: {(errors or output.splitlines()[-3:])}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def limit(row, key):
    return next(spec[key] for spec in tomllib.loads(CONFIG.read_text())["spec"] if spec["name"] == row)


def test_tgate_deck_against_the_per_micrometre_devices(tmp_path):
    figures = run_deck(tmp_path, "tgate_ron", schematic("bagel_prim_tgate_min", "bagel_prim_tgate_max"))

    # hand figure: the two devices in parallel, each scaled from 1 um by its width
    for cell, wn, wp in (("min", 0.3, 0.3), ("max", 0.7, 0.975)):
        hand = 1000 / (wn * figures["n_mid_us_per_um"] + wp * figures["p_mid_us_per_um"])
        print(f"tgate {cell} at mid-rail: {figures[f'{cell}_mid_kohm']:.2f} kOhm, by hand {hand:.2f} kOhm")
        assert hand < figures[f"{cell}_mid_kohm"] < 1.25 * hand
        assert figures[f"{cell}_kohm"] == max(figures[f"{cell}_{point}_kohm"] for point in ("low", "mid", "high"))
        assert figures[f"{cell}_kohm"] == figures[f"{cell}_mid_kohm"]


def test_tgate_deck_reads_an_ideal_resistance_just_past_the_limit(tmp_path):
    worst_min, worst_max = limit("tgate_min_ron", "max") + 0.01, limit("tgate_max_ron", "max") - 0.01
    figures = run_deck(tmp_path, "tgate_ron", (CASES / "prims_ideal_tgate.cir").read_text(),
                       [f".param ron_min={worst_min} ron_max={worst_max}"])
    print(f"ideal tgates: {figures['min_kohm']} and {figures['max_kohm']} kOhm")
    assert figures["min_kohm"] == pytest.approx(worst_min, abs=1e-4) and figures["min_kohm"] > limit("tgate_min_ron", "max")
    assert figures["max_kohm"] == pytest.approx(worst_max, abs=1e-4) and figures["max_kohm"] < limit("tgate_max_ron", "max")


def test_stack_deck_against_the_per_micrometre_devices(tmp_path):
    figures = run_deck(tmp_path, "stack_drive", schematic("bagel_prim_mosstack_1", "bagel_prim_mosstack_4"))
    for side, width in (("n", 0.5), ("p", 0.8)):
        hand = width * figures[f"{side}_device_ua_per_um"]
        print(f"{side} finger: {figures[f'{side}1_ua']:.1f} uA, by hand {hand:.1f} uA")
        assert figures[f"{side}1_ua"] == pytest.approx(hand, rel=0.1)
        assert figures[f"{side}_finger_ratio"] == pytest.approx(1, abs=1e-6)


def test_stack_deck_reads_ideal_currents_just_past_the_limits(tmp_path):
    n, p = limit("mosstack_1_nmos_drive", "min") - 0.01, limit("mosstack_1_pmos_drive", "min") + 0.01
    ratio = limit("mosstack_nmos_fingers", "min") - 0.001
    figures = run_deck(tmp_path, "stack_drive", (CASES / "prims_ideal_stack.cir").read_text(),
                       [f".param n1_ua={n} p1_ua={p} n4_ua={n * ratio} p4_ua={p}"])
    print(f"ideal stacks: {figures}")
    assert figures["n1_ua"] == pytest.approx(n, abs=1e-4) and figures["n1_ua"] < limit("mosstack_1_nmos_drive", "min")
    assert figures["p1_ua"] == pytest.approx(p, abs=1e-4) and figures["p1_ua"] > limit("mosstack_1_pmos_drive", "min")
    assert figures["n_finger_ratio"] == pytest.approx(ratio, abs=1e-5)
    assert figures["n_finger_ratio"] < limit("mosstack_nmos_fingers", "min")
    assert figures["p_finger_ratio"] == pytest.approx(1, abs=1e-6)


def test_xpair_deck_on_the_schematic(tmp_path):
    figures = run_deck(tmp_path, "xpair_levels", schematic("bagel_prim_xpair"))
    print(f"xpair: {figures}")
    assert figures["errors"] == 0
    assert 0 <= figures["strong_loss_pct"] < 0.1
    assert 10 < figures["weak_level_pct"] < max(figures["p_weak_bound_pct"], figures["n_weak_bound_pct"])


@pytest.mark.parametrize("weak_h, weak_hn, high_loss, errors, loss, weak", [
    (0.5 - 0.001, 0.5 + 0.001, 0, 0, 0, 49.9),
    (0.5 + 0.001, 0.9, 0, 4, 0, 50.1),
    (0.1, 0.5 - 0.001, 0, 3, 0, 50.1),
    (0.1, 0.9, limit("xpair_strong_loss", "max") / 100 + 0.0001, 0, 1.01, 10),
])
def test_xpair_deck_reads_ideal_levels(tmp_path, weak_h, weak_hn, high_loss, errors, loss, weak):
    figures = run_deck(tmp_path, "xpair_levels", (CASES / "prims_ideal_xpair.cir").read_text(),
                       [f".param weak_h={weak_h} weak_hn={weak_hn} high_loss={high_loss} low_loss=0"])
    print(f"ideal xpair {weak_h} {weak_hn} {high_loss}: {figures}")
    assert figures["errors"] == errors
    assert figures["strong_loss_pct"] == pytest.approx(loss, abs=1e-3)
    assert figures["weak_level_pct"] == pytest.approx(weak, abs=1e-3)


def test_deck_without_its_cells_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        run_deck(tmp_path, "tgate_ron", "* no cells\n")
