"""GDS read-back check"""

import argparse
import math
import re
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

DBU_METRES = 1e-9
USER_UNIT_METRES = 1e-6
LAYER_LIMIT = 65535
INTEGER = re.compile(r"-?[0-9]+")


class GdsCheckError(Exception):
    pass


class Shapes(NamedTuple):
    cell: str | None
    rects: list
    texts: list


def _existing(path):
    path = Path(path)
    if not path.is_file():
        raise GdsCheckError(f"{path}: no such file")
    return path


def _top_cell(path, names, expected):
    if len(names) != 1:
        found = ", ".join(sorted(names)) or "none"
        raise GdsCheckError(f"{path}: expected one top cell, found {len(names)} ({found})")
    if expected is not None and names[0] != expected:
        raise GdsCheckError(f"{path}: top cell is {names[0]}, expected {expected}")
    return names[0]


def _rectangle(points):
    """Return (x0, y0, x1, y1) when the points trace an axis-aligned rectangle, else None."""
    if len(points) == 5 and points[0] == points[-1]:
        points = points[:-1]
    if len(points) != 4:
        return None
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(xs) != 2 or len(ys) != 2:
        return None
    if set(points) != {(x, y) for x in xs for y in ys}:
        return None
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        if (ax != bx) == (ay != by):
            return None
    return xs[0], ys[0], xs[1], ys[1]


def _format_number(value):
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value)


def _format_points(points):
    return " ".join(f"({_format_number(x)} {_format_number(y)})" for x, y in points)


def _nanometres(value):
    rounded = round(float(value))
    if abs(float(value) - rounded) > 1e-6:
        return None
    return rounded


def read_gdstk(path, cell=None):
    try:
        import gdstk
    except ImportError as error:
        raise GdsCheckError(
            "gdstk is not installed; install it with the project's 'test' extra (pip install gdstk)"
        ) from error

    path = _existing(path)
    try:
        unit, precision = gdstk.gds_units(str(path))
        library = gdstk.read_gds(str(path), unit=DBU_METRES)
    except (OSError, RuntimeError, ValueError) as error:
        raise GdsCheckError(f"{path}: gdstk cannot read it ({error})") from error

    # Check units
    if not (math.isclose(unit, USER_UNIT_METRES, rel_tol=1e-9)
            and math.isclose(precision, DBU_METRES, rel_tol=1e-9)):
        raise GdsCheckError(f"{path}: UNITS are {unit * 1e6:g} um and {precision:g} m, expected 1 um and 1e-09 m")

    tops = library.top_level()
    name = _top_cell(path, [top.name for top in tops], cell)
    top = tops[0]

    # Collect flattened rectangles
    rects, texts, problems = [], [], []
    for polygon in top.get_polygons(apply_repetitions=True, include_paths=False, depth=None):
        raw = [tuple(point) for point in polygon.points.tolist()]
        points = [(_nanometres(x), _nanometres(y)) for x, y in raw]
        corners = None if any(None in point for point in points) else _rectangle(points)
        if corners is None:
            problems.append(
                f"{path}: BOUNDARY on {polygon.layer}/{polygon.datatype} is not an axis-aligned "
                f"rectangle on the 1 nm grid: {_format_points(raw)}"
            )
            continue
        rects.append((polygon.layer, polygon.datatype, *corners))

    # Reject paths
    for flexpath in top.get_paths(apply_repetitions=True, depth=None):
        for layer, datatype in zip(flexpath.layers, flexpath.datatypes):
            problems.append(f"{path}: PATH on {layer}/{datatype} where only BOUNDARY rectangles are expected")

    # Collect texts
    for label in top.get_labels(apply_repetitions=True, depth=None):
        x, y = (_nanometres(value) for value in label.origin)
        if x is None or y is None:
            problems.append(f"{path}: TEXT {label.text!r} on {label.layer}/{label.texttype} is off the 1 nm grid")
            continue
        texts.append((label.layer, label.texttype, x, y, label.text))

    if problems:
        raise GdsCheckError("\n".join(problems))
    return Shapes(name, sorted(rects), sorted(texts))


def read_klayout(path, cell=None):
    try:
        import klayout.db as kdb
    except ImportError as error:
        raise GdsCheckError("klayout.db is not installed; run the check with the EDA Python") from error

    path = _existing(path)
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsCheckError(f"{path}: klayout cannot read it ({error})") from error

    if not math.isclose(layout.dbu, DBU_METRES / USER_UNIT_METRES, rel_tol=1e-9):
        raise GdsCheckError(f"{path}: database unit is {layout.dbu:g} um, expected 0.001 um")

    tops = layout.top_cells()
    name = _top_cell(path, [top.name for top in tops], cell)
    top = tops[0]
    top.flatten(True)

    # Sort shapes by kind
    rects, texts, problems = [], [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer, datatype = info.layer, info.datatype
        for shape in top.shapes(index).each():
            if shape.is_box():
                box = shape.box
                rects.append((layer, datatype, box.left, box.bottom, box.right, box.top))
            elif shape.is_polygon() or shape.is_simple_polygon():
                polygon = shape.polygon
                points = [(point.x, point.y) for point in polygon.each_point_hull()]
                corners = _rectangle(points) if polygon.holes() == 0 else None
                if corners is None:
                    problems.append(
                        f"{path}: BOUNDARY on {layer}/{datatype} is not an axis-aligned rectangle: "
                        f"{_format_points(points)}"
                    )
                    continue
                rects.append((layer, datatype, *corners))
            elif shape.is_text():
                position = shape.text_pos
                texts.append((layer, datatype, position.x, position.y, shape.text_string))
            elif shape.is_path():
                problems.append(f"{path}: PATH on {layer}/{datatype} where only BOUNDARY rectangles are expected")
            else:
                problems.append(f"{path}: unexpected shape on {layer}/{datatype}: {shape}")

    if problems:
        raise GdsCheckError("\n".join(problems))
    return Shapes(name, sorted(rects), sorted(texts))


def _integer(field, what):
    if not INTEGER.fullmatch(field):
        raise ValueError(f"{what} {field!r} is not an integer")
    return int(field)


def _layer_number(field, what):
    value = _integer(field, what)
    if not 0 <= value <= LAYER_LIMIT:
        raise ValueError(f"{what} {value} is outside 0..{LAYER_LIMIT}")
    return value


def _parse_line(line):
    fields = line.split("\t")
    kind = fields[0]

    if kind == "rect":
        if len(fields) != 8:
            raise ValueError(f"rect needs 8 fields, found {len(fields)}")
        layer = _layer_number(fields[1], "layer")
        datatype = _layer_number(fields[2], "datatype")
        x0, y0, x1, y1 = (_integer(field, name) for field, name in zip(fields[3:7], ("x0", "y0", "x1", "y1")))
        if not (x0 < x1 and y0 < y1):
            raise ValueError("rect needs x0 < x1 and y0 < y1")
        if not fields[7]:
            raise ValueError("rect has an empty net (use '-')")
        return "rect", (layer, datatype, x0, y0, x1, y1)

    if kind == "text":
        if len(fields) != 6:
            raise ValueError(f"text needs 6 fields, found {len(fields)}")
        layer = _layer_number(fields[1], "layer")
        datatype = _layer_number(fields[2], "datatype")
        x = _integer(fields[3], "x")
        y = _integer(fields[4], "y")
        if not fields[5]:
            raise ValueError("text has an empty string")
        return "text", (layer, datatype, x, y, fields[5])

    raise ValueError(f"unknown record {kind!r}")


def read_tsv(path):
    path = _existing(path)
    try:
        content = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise GdsCheckError(f"{path}: not UTF-8 text ({error})") from error

    # Split on newlines only; a trailing newline ends the last line.
    lines = content.split("\n")
    if lines[-1] == "":
        lines.pop()

    rects, texts, problems = [], [], []
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        try:
            kind, entry = _parse_line(line)
        except ValueError as error:
            problems.append(f"{path}:{number}: {error}: {line!r}")
            continue
        (rects if kind == "rect" else texts).append(entry)

    if problems:
        raise GdsCheckError("\n".join(problems))
    if not rects and not texts:
        raise GdsCheckError(f"{path}: no shapes")
    return Shapes(None, sorted(rects), sorted(texts))


def _describe(kind, entry):
    if kind == "rect":
        layer, datatype, x0, y0, x1, y1 = entry
        return f"rect {layer}/{datatype} {x0} {y0} {x1} {y1}"
    layer, datatype, x, y, string = entry
    return f"text {layer}/{datatype} {x} {y} {string!r}"


def compare(expected, readings):
    """List every difference between the shapes file and each GDS reading."""
    findings = {}
    for reader, shapes in readings.items():
        for kind, wanted, found in (("rect", expected.rects, shapes.rects), ("text", expected.texts, shapes.texts)):
            wanted, found = Counter(wanted), Counter(found)
            for direction, surplus in (("missing in GDS", wanted - found), ("extra in GDS", found - wanted)):
                for entry, count in surplus.items():
                    findings.setdefault((direction, kind, entry, count), []).append(reader)

    differences = []
    for (direction, kind, entry, count), readers in sorted(findings.items()):
        repeat = f" (x{count})" if count > 1 else ""
        differences.append(f"{direction} [{', '.join(readers)}]: {_describe(kind, entry)}{repeat}")

    # Compare top cell names
    names = {reader: shapes.cell for reader, shapes in readings.items()}
    if len(set(names.values())) > 1:
        listed = ", ".join(f"{reader} reads {name}" for reader, name in names.items())
        differences.append(f"top cell differs: {listed}")
    return differences


def read_all(gds, tsv, cell=None):
    expected = read_tsv(tsv)
    readings = {"gdstk": read_gdstk(gds, cell), "klayout": read_klayout(gds, cell)}
    return expected, readings


def check(gds, tsv, cell=None):
    expected, readings = read_all(gds, tsv, cell)
    return compare(expected, readings)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m bagel.gdscheck",
        description="Read a GDS back with gdstk and klayout and compare it with the shapes file of bagel-geo.",
    )
    parser.add_argument("gds", help="GDS written by bagel-geo")
    parser.add_argument("tsv", help="shapes file written with it")
    parser.add_argument("--cell", required=True, help="expected top cell name")
    arguments = parser.parse_args(argv)

    # Read the three views
    try:
        expected, readings = read_all(arguments.gds, arguments.tsv, arguments.cell)
    except GdsCheckError as error:
        print(f"gdscheck: error: {error}", file=sys.stderr)
        return 2
    for source, shapes in (("tsv", expected), *readings.items()):
        print(f"gdscheck: {source}: {len(shapes.rects)} rectangles, {len(shapes.texts)} texts")

    # Report differences
    differences = compare(expected, readings)
    for line in differences:
        print(f"gdscheck: {line}")
    if differences:
        print(f"gdscheck: FAIL {arguments.cell}: {len(differences)} differences")
        return 1
    print(f"gdscheck: PASS {arguments.cell}: gdstk, klayout and {arguments.tsv} agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
