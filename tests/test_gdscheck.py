"""GDS read-back tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from bagel import gdscheck
from bagel.gdscheck import GdsCheckError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
GEO = BUILD / "core" / "bagel-geo"
REQUIRED_CELLS = ["bagel_fa14_1"]

CELL = "bagel_case"
RECTS = [
    (1, 0, 0, 300, 800, 600, "-"),
    (5, 0, 300, 100, 430, 800, "A"),
    (6, 0, 80, 370, 240, 530, "Y"),
    (8, 0, -50, 300, 270, 600, "Y"),
    (8, 0, 0, -220, 960, 220, "VSS"),
    (8, 2, -50, 300, 270, 600, "Y"),
    (31, 0, -240, 1750, 1200, 4170, "-"),
]
TEXTS = [
    (8, 25, 110, 450, "Y"),
    (8, 25, 480, 0, "VSS"),
]


def write_gds(path, rects=RECTS, texts=TEXTS, cell=CELL):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, datatype, x0, y0, x1, y1, _ in rects:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Box(x0, y0, x1, y1))
    for layer, datatype, x, y, string in texts:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Text(string, kdb.Trans(x, y)))
    layout.write(str(path))
    return layout, top


def write_tsv(path, rects=RECTS, texts=TEXTS):
    lines = ["# layer datatype x0 y0 x1 y1 net"]
    lines += ["\t".join(["rect", *map(str, rect)]) for rect in rects]
    lines += ["\t".join(["text", *map(str, text)]) for text in texts]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def case(tmp_path):
    gds, tsv = tmp_path / f"{CELL}.gds", tmp_path / f"{CELL}.tsv"
    write_gds(gds)
    write_tsv(tsv)
    return gds, tsv


def test_matching_case_compares_equal(case):
    gds, tsv = case
    assert gdscheck.check(gds, tsv, CELL) == []
    expected, readings = gdscheck.read_all(gds, tsv, CELL)
    assert len(expected.rects) == len(RECTS)
    assert len(expected.texts) == len(TEXTS)
    assert readings["gdstk"] == readings["klayout"]


def test_rectangle_off_by_5nm_fails(case):
    gds, tsv = case
    moved = list(RECTS)
    layer, datatype, x0, y0, x1, y1, net = moved[2]
    moved[2] = (layer, datatype, x0 + 5, y0, x1 + 5, y1, net)
    write_tsv(tsv, rects=moved)

    differences = gdscheck.check(gds, tsv, CELL)
    assert "missing in GDS [gdstk, klayout]: rect 6/0 85 370 245 530" in differences
    assert "extra in GDS [gdstk, klayout]: rect 6/0 80 370 240 530" in differences
    assert len(differences) == 2


def test_extra_shape_in_gds_fails(case):
    gds, tsv = case
    write_gds(gds, rects=RECTS + [(10, 0, 0, 0, 200, 200, "-")])

    differences = gdscheck.check(gds, tsv, CELL)
    assert differences == ["extra in GDS [gdstk, klayout]: rect 10/0 0 0 200 200"]


def test_duplicate_shape_counts(case):
    gds, tsv = case
    write_tsv(tsv, rects=RECTS + [RECTS[0]])

    differences = gdscheck.check(gds, tsv, CELL)
    assert differences == ["missing in GDS [gdstk, klayout]: rect 1/0 0 300 800 600"]


@pytest.mark.parametrize(
    "line",
    [
        "rect\t8\t0\t0\t0\t100",
        "rect\t8\t0\t0\t0\t100\t1x0\t-",
        "rect\t8\t0\t100\t0\t0\t100\t-",
        "rect\t8\t0\t0\t0\t100\t100\t",
        "rect\t-1\t0\t0\t0\t100\t100\t-",
        "text\t8\t25\t0\t0",
        "box\t8\t0\t0\t0\t100\t100\t-",
        "",
    ],
)
def test_garbled_tsv_line_fails(case, line):
    gds, tsv = case
    content = tsv.read_text().split("\n")
    content.insert(3, line)
    tsv.write_text("\n".join(content))

    with pytest.raises(GdsCheckError, match=rf"{tsv.name}:4: "):
        gdscheck.check(gds, tsv, CELL)


def test_empty_tsv_fails(case):
    gds, tsv = case
    tsv.write_text("# no shapes\n")
    with pytest.raises(GdsCheckError, match="no shapes"):
        gdscheck.check(gds, tsv, CELL)


def test_missing_gds_fails(case):
    gds, tsv = case
    gds.unlink()
    with pytest.raises(GdsCheckError, match="no such file"):
        gdscheck.check(gds, tsv, CELL)


def test_missing_tsv_fails(case):
    gds, tsv = case
    tsv.unlink()
    with pytest.raises(GdsCheckError, match="no such file"):
        gdscheck.check(gds, tsv, CELL)


def test_truncated_gds_fails(case):
    gds, tsv = case
    gds.write_bytes(gds.read_bytes()[:200])
    with pytest.raises(GdsCheckError):
        gdscheck.read_gdstk(gds, CELL)
    with pytest.raises(GdsCheckError):
        gdscheck.read_klayout(gds, CELL)


def test_non_rectangle_boundary_fails(tmp_path):
    gds = tmp_path / "triangle.gds"
    layout, top = write_gds(gds)
    triangle = kdb.Polygon([kdb.Point(0, 0), kdb.Point(400, 0), kdb.Point(0, 400)])
    top.shapes(layout.layer(8, 0)).insert(triangle)
    layout.write(str(gds))

    for reader in (gdscheck.read_gdstk, gdscheck.read_klayout):
        with pytest.raises(GdsCheckError, match=r"8/0 is not an axis-aligned rectangle.*\(400 0\)"):
            reader(gds, CELL)


def test_wrong_top_cell_fails(case):
    gds, _ = case
    for reader in (gdscheck.read_gdstk, gdscheck.read_klayout):
        with pytest.raises(GdsCheckError, match=f"top cell is {CELL}, expected bagel_other"):
            reader(gds, "bagel_other")


def test_second_top_cell_fails(tmp_path):
    gds = tmp_path / "two.gds"
    layout, _ = write_gds(gds)
    layout.create_cell("stray").shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 10, 10))
    layout.write(str(gds))

    for reader in (gdscheck.read_gdstk, gdscheck.read_klayout):
        with pytest.raises(GdsCheckError, match="expected one top cell, found 2"):
            reader(gds, CELL)


def test_wrong_database_unit_fails(tmp_path):
    gds = tmp_path / "coarse.gds"
    layout, _ = write_gds(gds)
    layout.dbu = 0.005
    layout.write(str(gds))

    for reader in (gdscheck.read_gdstk, gdscheck.read_klayout):
        with pytest.raises(GdsCheckError, match="expected"):
            reader(gds, CELL)


def test_placed_subcell_is_flattened(tmp_path):
    gds, tsv = tmp_path / "placed.gds", tmp_path / "placed.tsv"
    layout, top = write_gds(gds, rects=[], texts=[])
    contact = layout.create_cell("contact")
    contact.shapes(layout.layer(6, 0)).insert(kdb.Box(0, 0, 160, 160))
    top.insert(kdb.CellInstArray(contact.cell_index(), kdb.Trans(kdb.Trans.R90, 1000, 500)))
    layout.write(str(gds))
    write_tsv(tsv, rects=[(6, 0, 840, 500, 1000, 660, "-")], texts=[])

    assert gdscheck.check(gds, tsv, CELL) == []


def test_missing_gdstk_fails(case, monkeypatch):
    gds, _ = case
    monkeypatch.setitem(sys.modules, "gdstk", None)
    with pytest.raises(GdsCheckError, match="gdstk is not installed"):
        gdscheck.read_gdstk(gds, CELL)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "bagel.gdscheck", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def test_cli_exit_codes(case):
    gds, tsv = case
    result = run_cli(gds, tsv, "--cell", CELL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout

    write_gds(gds, rects=RECTS[1:])
    result = run_cli(gds, tsv, "--cell", CELL)
    assert result.returncode == 1
    assert "missing in GDS" in result.stdout

    gds.unlink()
    result = run_cli(gds, tsv, "--cell", CELL)
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_bagel_cells_read_back():
    tsvs = sorted((BUILD / "shapes").glob("*.tsv"))
    cells = [tsv.stem for tsv in tsvs]
    for cell in REQUIRED_CELLS:
        assert (BUILD / "gds" / f"{cell}.gds").is_file(), f"build/gds/{cell}.gds is missing"
        assert (BUILD / "shapes" / f"{cell}.tsv").is_file(), f"build/shapes/{cell}.tsv is missing"

    # Compare every built cell
    failures = []
    for cell, tsv in zip(cells, tsvs):
        gds = BUILD / "gds" / f"{cell}.gds"
        try:
            differences = gdscheck.check(gds, tsv, cell)
        except GdsCheckError as error:
            differences = [str(error)]
        print(f"{cell}: {'PASS' if not differences else 'FAIL'}")
        failures += [f"{cell}: {line}" for line in differences]
    assert not failures, "\n".join(failures)


def test_tgate_writer_cross_check(tmp_path):
    assert GEO.is_file() and os.access(GEO, os.X_OK), f"{GEO.relative_to(ROOT)} is missing; build the geometry core first"
    gds, tsv = tmp_path / "tgate.gds", tmp_path / "tgate.tsv"

    # Draw the primitive
    result = subprocess.run(
        [str(GEO), "prim", "tgate", "--wn", "0.5", "--wp", "0.8", "--out", str(gds), "--shapes", str(tsv)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, f"bagel-geo prim tgate failed:\n{result.stdout}{result.stderr}"

    # Read it back
    differences = gdscheck.check(gds, tsv)
    print(f"tgate: {'PASS' if not differences else 'FAIL'}")
    assert not differences, "\n".join(differences)
