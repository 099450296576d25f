# BAGEL PCell library

import importlib.util
import os
import stat
import subprocess
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY_FILE = ROOT / "klayout" / "bagel_pcells.py"
PLACE = ROOT / "scripts" / "place.py"
BAGEL = ROOT / "build" / "venv" / "bin" / "bagel"
GEO = ROOT / "build" / "core" / "bagel-geo"
NM = 0.001

# Two parameter sets a PCell and the bagel command that draws the same
DRAWN = [
    ("MosStack", {}, ["prim", "mosstack", "--wn", "0.5", "--wp", "0.8", "--fingers", "1"]),
    ("MosStack", {"wn": "700n", "wp": "0.855u", "l": "0.15", "fingers": "16"},
     ["prim", "mosstack", "--wn", "0.7", "--wp", "0.855", "--l", "0.15", "--fingers", "16"]),
    ("TGate", {}, ["prim", "tgate", "--wn", "0.5", "--wp", "0.8"]),
    ("TGate", {"wn": "0.7u", "wp": "0.975u", "l": "0.2u"}, ["prim", "tgate", "--wn", "0.7", "--wp", "0.975", "--l", "0.2"]),
    ("XCoupledPair", {}, ["prim", "xpair", "--wn", "0.5", "--wp", "0.8"]),
    ("XCoupledPair", {"wn": "300nm", "wp": "0.975um", "l": "1u"}, ["prim", "xpair", "--wn", "0.3", "--wp", "0.975", "--l", "1"]),
    ("Tap", {}, ["prim", "tap", "--sites", "2"]),
    ("Tap", {"sites": "64"}, ["prim", "tap", "--sites", "64"]),
    ("FA14", {}, ["cell", "fa14", "--drive", "1"]),
    ("FA28", {}, ["cell", "fa28", "--drive", "1"]),
    ("XOR2TF", {}, ["cell", "xor2tf", "--drive", "1"]),
    ("XNOR2TF", {}, ["cell", "xnor2tf", "--drive", "1"]),
    ("MUX2PG", {}, ["cell", "mux2pg", "--drive", "1"]),
]

# Bad values with the parameter and the range that the error must name
REFUSED = [
    ("MosStack", {"wn": "0.5 um"}, "wn", "0.3u to 0.7u"),
    ("MosStack", {"wn": "-0.5u"}, "wn", "0.3u to 0.7u"),
    ("MosStack", {"wn": "0.705u"}, "wn", "0.3u to 0.7u"),
    ("MosStack", {"wn": "0.295u"}, "wn", "0.3u to 0.7u"),
    ("MosStack", {"wp": "0.98u"}, "wp", "0.3u to 0.975u"),
    ("MosStack", {"l": "0.125u"}, "l", "0.13u to 10u"),
    ("MosStack", {"fingers": "two"}, "fingers", "1 to 16"),
    ("MosStack", {"fingers": "-1"}, "fingers", "1 to 16"),
    ("MosStack", {"fingers": "0"}, "fingers", "1 to 16"),
    ("MosStack", {"fingers": "17"}, "fingers", "1 to 16"),
    ("TGate", {"wn": "0,5u"}, "wn", "0.3u to 0.7u"),
    ("TGate", {"wn": "-500n"}, "wn", "0.3u to 0.7u"),
    ("TGate", {"wn": "0.705"}, "wn", "0.3u to 0.7u"),
    ("TGate", {"wp": "980n"}, "wp", "0.3u to 0.975u"),
    ("TGate", {"wp": "0.295u"}, "wp", "0.3u to 0.975u"),
    ("TGate", {"wn": "0.502u"}, "wn", "5 nm grid"),
    ("TGate", {"l": "10.005u"}, "l", "0.13u to 10u"),
    ("XCoupledPair", {"wp": "wide"}, "wp", "0.3u to 0.975u"),
    ("XCoupledPair", {"wp": "-0.8u"}, "wp", "0.3u to 0.975u"),
    ("XCoupledPair", {"wn": "0.705u"}, "wn", "0.3u to 0.7u"),
    ("XCoupledPair", {"wp": "0.98u"}, "wp", "0.3u to 0.975u"),
    ("Tap", {"sites": "2.5"}, "sites", "2 to 64"),
    ("Tap", {"sites": "-2"}, "sites", "2 to 64"),
    ("Tap", {"sites": "1"}, "sites", "2 to 64"),
    ("Tap", {"sites": "65"}, "sites", "2 to 64"),
]
for cell in ("FA14", "FA28", "XOR2TF", "XNOR2TF", "MUX2PG"):
    REFUSED += [(cell, {"drive": "x1"}, "drive", ": 1)"), (cell, {"drive": "-1"}, "drive", ": 1)"),
                (cell, {"drive": "0"}, "drive", ": 1)"), (cell, {"drive": "2"}, "drive", ": 1)")]

# Widths inside their ranges that the channel cannot hold, with the largest that draws
CHANNEL = [
    ("XCoupledPair", {"wn": "0.6u", "wp": "0.8u"}, ["wp can reach 0.77u", "wn can reach 0.585u"]),
    ("XCoupledPair", {"wn": "0.64u", "wp": "0.9u"}, ["wp can reach 0.635u", "wn can reach 0.49u"]),
    ("MosStack", {"wn": "0.7u", "wp": "0.9u", "fingers": "1"}, ["wp can reach 0.855u", "wn can reach 0.635u"]),
]

# Edges of the stated ranges, drawn by bagel-geo itself
EDGES = {"wn": (0.3, 0.7), "wp": (0.3, 0.975)}


@pytest.fixture(scope="module")
def library():
    print(f"loading {LIBRARY_FILE}")
    spec = importlib.util.spec_from_file_location("bagel_pcells", LIBRARY_FILE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert kdb.Library.library_by_name(module.LIBRARY) is not None
    return module


def place(library, name, values, dbu=NM):
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell("TOP")
    cell = layout.create_cell(name, library.LIBRARY, values)
    assert cell is not None, f"no PCell {name}"
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    errors = [shape.text_string for shape in cell.shapes(layout.error_layer()).each()]
    return layout, cell, errors


def write_plain(layout, path):
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


def klayout_view(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells"
    to_nm = kdb.ICplxTrans(layout.dbu / NM)
    regions, texts = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = kdb.Region(tops[0].begin_shapes_rec(index)).transformed(to_nm)
        if not region.is_empty():
            regions[key] = region
        for shape in tops[0].begin_shapes_rec(index).each():
            if shape.shape().is_text():
                position = to_nm * shape.trans() * shape.shape().text_pos
                texts.add((*key, position.x, position.y, shape.shape().text_string))
    return regions, texts


def gdstk_view(path):
    cells = gdstk.read_gds(str(path)).top_level()
    assert len(cells) == 1, f"{path}: {len(cells)} top cells"
    polygons, texts = {}, set()
    for polygon in cells[0].get_polygons(depth=None):
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for label in cells[0].get_labels(depth=None):
        x, y = (round(value / NM) for value in label.origin)
        texts.add((label.layer, label.texttype, x, y, label.text))
    return polygons, texts


def differences(placed, reference):
    found = []

    # KLayout: layers, an empty XOR on each, and labels
    ours, theirs = klayout_view(placed), klayout_view(reference)
    if set(ours[0]) != set(theirs[0]):
        found.append(f"klayout: layers {sorted(ours[0])} against {sorted(theirs[0])}")
    for key in sorted(set(ours[0]) & set(theirs[0])):
        xor = ours[0][key] ^ theirs[0][key]
        if not xor.is_empty():
            found.append(f"klayout: XOR on {key[0]}/{key[1]} holds {xor.count()} polygons")
    if ours[1] != theirs[1]:
        found.append(f"klayout: labels differ: {sorted(ours[1] ^ theirs[1])}")

    # gdstk: the same
    ours, theirs = gdstk_view(placed), gdstk_view(reference)
    if set(ours[0]) != set(theirs[0]):
        found.append(f"gdstk: layers {sorted(ours[0])} against {sorted(theirs[0])}")
    for key in sorted(set(ours[0]) & set(theirs[0])):
        xor = gdstk.boolean(ours[0][key], theirs[0][key], "xor", precision=1e-4)
        if xor:
            found.append(f"gdstk: XOR on {key[0]}/{key[1]} holds {len(xor)} polygons")
    if ours[1] != theirs[1]:
        found.append(f"gdstk: labels differ: {sorted(ours[1] ^ theirs[1])}")
    return found


def bagel(arguments, out):
    command = [str(BAGEL), *arguments, "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(command)}: {result.stderr}"
    return out


def shape_count(layout, cell):
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


@pytest.fixture(scope="module")
def reference_tgate(tmp_path_factory):
    return bagel(["prim", "tgate", "--wn", "0.5", "--wp", "0.8"], tmp_path_factory.mktemp("tgate") / "tgate.gds")


@pytest.mark.parametrize("name, values, arguments", DRAWN, ids=lambda value: str(value))
def test_placed_pcell_matches_bagel(library, tmp_path, name, values, arguments):
    print(f"{name} {values} against bagel {' '.join(arguments)}")
    layout, cell, errors = place(library, name, values)
    assert not errors, errors
    placed = tmp_path / "placed.gds"
    write_plain(layout, placed)
    reference = bagel(arguments, tmp_path / "reference.gds")
    assert differences(placed, reference) == []


def test_pcell_in_finer_database_units_matches(library, tmp_path, reference_tgate):
    layout, cell, errors = place(library, "TGate", {}, dbu=0.0005)
    assert not errors, errors
    placed = tmp_path / "placed.gds"
    write_plain(layout, placed)
    assert differences(placed, reference_tgate) == []


@pytest.mark.parametrize("name, values, parameter, allowed", REFUSED, ids=lambda value: str(value))
def test_bad_parameter_draws_nothing(library, name, values, parameter, allowed):
    print(f"{name} {values}")
    layout, cell, errors = place(library, name, values)
    assert len(errors) == 1
    assert f"{name}: {parameter} '{values[parameter]}'" in errors[0]
    assert allowed in errors[0]
    assert shape_count(layout, cell) == 0


@pytest.mark.parametrize("name, values, limits", CHANNEL, ids=lambda value: str(value))
def test_channel_limit_names_largest_width(library, name, values, limits):
    print(f"{name} {values}")
    layout, cell, errors = place(library, name, values)
    assert len(errors) == 1
    assert "channel is" in errors[0]
    for limit in limits:
        assert limit in errors[0]
    assert shape_count(layout, cell) == 0


@pytest.mark.parametrize("kind", ["tgate", "xpair", "mosstack"])
def test_stated_ranges_are_the_rows_own(tmp_path, kind):
    # Each width at both edges and one grid step past them, the other width at its least
    extra = ["--fingers", "2"] if kind == "mosstack" else []
    for name, (least, most) in EDGES.items():
        other = "--wp" if name == "wn" else "--wn"
        for value, draws in ((least - 0.005, False), (least, True), (most, True), (most + 0.005, False)):
            command = [str(GEO), "prim", kind, f"--{name}", f"{value:.3f}", other, "0.3", *extra,
                       "--out", str(tmp_path / "edge.gds"), "--root", str(ROOT)]
            result = subprocess.run(command, capture_output=True, text=True)
            print(f"{kind} {name} {value:.3f}: exit {result.returncode}")
            assert (result.returncode == 0) == draws, result.stderr


def fake_geo(folder, body):
    geo = folder / "bagel-geo"
    geo.write_text("#!/bin/sh\n" + body)
    geo.chmod(geo.stat().st_mode | stat.S_IXUSR)
    return geo


# Each case below uses its own widths, because KLayout keeps a drawn variant for every parameter set
def test_missing_geo_draws_nothing(library, tmp_path, monkeypatch):
    monkeypatch.setenv("BAGEL_GEO", str(tmp_path / "none" / "bagel-geo"))
    layout, cell, errors = place(library, "TGate", {"wn": "0.415u"})
    assert len(errors) == 1 and "bagel-geo not found" in errors[0]
    assert shape_count(layout, cell) == 0


def test_garbled_geo_output_draws_nothing(library, tmp_path, monkeypatch):
    body = 'while [ "$1" != --out ]; do shift; done\necho garbled > "$2"\n'
    monkeypatch.setenv("BAGEL_GEO", str(fake_geo(tmp_path, body)))
    layout, cell, errors = place(library, "TGate", {"wn": "0.42u"})
    assert len(errors) == 1 and "cannot read the layout" in errors[0]
    assert shape_count(layout, cell) == 0


def test_silent_geo_draws_nothing(library, tmp_path, monkeypatch):
    monkeypatch.setenv("BAGEL_GEO", str(fake_geo(tmp_path, "exit 0\n")))
    layout, cell, errors = place(library, "TGate", {"wn": "0.425u"})
    assert len(errors) == 1 and "wrote no layout" in errors[0]
    assert shape_count(layout, cell) == 0


def test_failing_geo_without_message_draws_nothing(library, tmp_path, monkeypatch):
    monkeypatch.setenv("BAGEL_GEO", str(fake_geo(tmp_path, "exit 4\n")))
    layout, cell, errors = place(library, "Tap", {"sites": "5"})
    assert len(errors) == 1 and "exit code 4" in errors[0]
    assert shape_count(layout, cell) == 0


def test_comparison_sees_moved_shape_and_label(tmp_path, reference_tgate):
    layout = kdb.Layout()
    layout.read(str(reference_tgate))
    top = layout.top_cell()
    metal = top.shapes(layout.find_layer(8, 0))
    shape = next(iter(metal.each()))
    shape.transform(kdb.Trans(5, 0))
    label = next(iter(top.shapes(layout.find_layer(8, 25)).each()))
    label.text_string = label.text_string + "X"
    changed = tmp_path / "changed.gds"
    layout.write(str(changed))
    found = differences(changed, reference_tgate)
    for reader in ("klayout", "gdstk"):
        assert any(line.startswith(f"{reader}: XOR on 8/0") for line in found), found
        assert any(line.startswith(f"{reader}: labels differ") for line in found), found


def test_comparison_sees_missing_layer(tmp_path, reference_tgate):
    layout = kdb.Layout()
    layout.read(str(reference_tgate))
    layout.clear_layer(layout.find_layer(189, 4))
    changed = tmp_path / "changed.gds"
    layout.write(str(changed))
    found = differences(changed, reference_tgate)
    assert any(line.startswith("klayout: layers") for line in found), found
    assert any(line.startswith("gdstk: layers") for line in found), found


def test_comparison_fails_on_missing_or_garbled_file(tmp_path, reference_tgate):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    for path in (tmp_path / "none.gds", garbled):
        with pytest.raises((RuntimeError, OSError)):
            differences(path, reference_tgate)


def klayout_run(arguments, **environment):
    command = ["klayout", "-zz", *arguments]
    print(" ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={**os.environ, **environment})


def test_place_writes_every_pcell(library, tmp_path):
    out = tmp_path / "sheet" / "place.gds"
    result = klayout_run(["-r", str(PLACE), "-rd", f"out={out}"])
    assert result.returncode == 0, result.stderr
    placed = [line for line in result.stdout.splitlines() if " sites (" in line]
    names = list(dict.fromkeys(name for name, _, _ in library.PRIMITIVES + library.CELLS))
    for name in names:
        assert any(f"BAGEL.{name}(" in line for line in placed), f"{name} not printed"
    assert all("prBoundary" in line for line in placed)
    assert len(placed) == 2 * len(library.PRIMITIVES) + len(library.CELLS)
    layout = kdb.Layout()
    layout.read(str(out))
    assert len(list(layout.top_cell().each_inst())) == len(placed)


@pytest.mark.parametrize("body", [None, 'while [ "$1" != --out ]; do shift; done\necho garbled > "$2"\n'],
                         ids=["missing", "garbled"])
def test_place_fails_when_a_pcell_fails(tmp_path, body):
    geo = fake_geo(tmp_path, body) if body else tmp_path / "none" / "bagel-geo"
    out = tmp_path / "place.gds"
    result = klayout_run(["-r", str(PLACE), "-rd", f"out={out}"], BAGEL_GEO=str(geo))
    assert result.returncode != 0
    assert "FAILED" in result.stderr
    assert not out.exists()


def test_library_loads_as_startup_macro(tmp_path):
    driver = tmp_path / "driver.py"
    driver.write_text(
        "import pya\n"
        "layout = pya.Layout()\n"
        "cell = layout.create_cell('TGate', 'BAGEL', {})\n"
        "assert cell is not None and cell.shapes(layout.error_layer()).is_empty() and not cell.bbox().empty()\n"
        "print('drawn', cell.display_title())\n")
    result = klayout_run(["-rm", str(LIBRARY_FILE), "-r", str(driver)])
    assert result.returncode == 0, result.stderr
    assert "drawn BAGEL.TGate(" in result.stdout
