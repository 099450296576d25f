# Liberty reader

import os
from pathlib import Path

import pytest

from bagel.libparse import LibertyError, parse_liberty, read_liberty, read_table

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "verilog_two_cells.lib"
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def test_case_file_tree():
    library = read_liberty(CASE)

    assert library.type == "library" and library.args == ["verilog_two_cells"]
    assert [attribute.name for attribute in library.attributes] == [
        "delay_model", "time_unit", "voltage_unit", "capacitive_load_unit", "nom_voltage"
    ]
    assert library.get("time_unit") == "1ns"
    assert library.get("capacitive_load_unit") == ["1", "pf"]
    assert library.attribute("capacitive_load_unit").is_complex
    assert [cell.name for cell in library.subgroups("cell")] == ["case_fa_1", "case_inv_1"]

    cell = library.subgroup("cell", "case_fa_1")
    assert [pin.name for pin in cell.subgroups("pin")] == ["A", "B", "CI", "S", "CO"]
    arcs = cell.subgroup("pin", "S").subgroups("timing")
    assert [arc.get("when") for arc in arcs] == ["!B&CI", None]
    assert arcs[0].args == [] and arcs[0].line == 36


def test_table_of_case_file():
    library = read_liberty(CASE)
    arc = library.subgroup("cell", "case_fa_1").subgroup("pin", "S").subgroups("timing")[0]
    table = read_table(arc.subgroup("cell_rise"))

    assert table.template == "delay_3x3"
    assert table.index_1 == [0.01, 0.1, 0.5]
    assert table.index_2 == [0.001, 0.01, 0.05]
    assert table.values[1] == [0.0118765, 0.0123457, 0.0398765]
    assert table.where.endswith("verilog_two_cells.lib:41")


def test_syntax_details():
    library = parse_liberty(
        'library (x) {\n'
        '  /* braces { and ; in a comment */\n'
        '  comment : "a ; b { c }" ;\n'
        '  long : "first \\\n'
        'second" ;\n'
        '  define (pin_note, pin, string) ;\n'
        '  bus_type (word) { bit_from : 7 ; }\n'
        '  cell (c) { pin (D[7:0]) { direction : input ; } }\n'
        '  number : -1.5e+03 ;\n'
        '}\n',
        "syntax.lib",
    )
    assert library.get("comment") == "a ; b { c }"
    assert library.get("long") == "first second"
    assert library.get("define") == ["pin_note", "pin", "string"]
    assert library.subgroup("bus_type").get("bit_from") == "7"
    assert library.subgroup("cell", "c").subgroup("pin").name == "D[7:0]"
    assert library.get("number") == "-1.5e+03"
    assert library.attribute("number").line == 9


@pytest.mark.parametrize("text, line, problem", [
    ("library (x) {\n  cell (c) {\n    area : 1 ;\n}\n", 1, "unbalanced braces, group 'library (x)' is never closed"),
    ("library (x) {\n  cell (c) {\n  }\n}\n}\n", 5, "unbalanced braces, '}' without a matching '{'"),
    ('library (x) {\n  comment : "open ;\n  area : 1 ;\n}\n', 2, "unterminated string"),
    ("library (x) {\n  area : 1\n  leakage : 2 ;\n}\n", 2, "missing ';' after attribute 'area'"),
    ("library (x) {\n  index_1 (\"1, 2\")\n  area : 1 ;\n}\n", 2, "missing ';' after 'index_1 (...)'"),
    ("library (x) {\n  area : ;\n}\n", 2, "attribute 'area' has no value"),
    ("library (x) {\n  fanout (1 2) ;\n}\n", 2, "expected ',' or ')'"),
    ("library (x) {\n  /* open\n}\n", 2, "unterminated comment"),
    ("library (x) {\n  area : 1 \\ ;\n}\n", 2, "backslash is not followed by a line break"),
    ("area : 1 ;\nlibrary (x) {\n}\n", 1, "attribute 'area' outside the library group"),
    ("library (x) {\n}\nlibrary (y) {\n}\n", 3, "second top-level group"),
    ("cell (x) {\n}\n", 1, "expected 'library'"),
    ("/* nothing here */\n\n", 1, "no library group (empty file)"),
])
def test_syntax_error_names_file_and_line(text, line, problem):
    with pytest.raises(LibertyError) as caught:
        parse_liberty(text, "case.lib")
    assert str(caught.value).startswith(f"case.lib:{line}: ")
    assert problem in str(caught.value)


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(LibertyError, match="nosuch.lib: no such file"):
        read_liberty(tmp_path / "nosuch.lib")

    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(LibertyError, match=r"empty\.lib:1: no library group \(empty file\)"):
        read_liberty(empty)


def table_text(index_1, index_2, rows):
    lines = ["library (x) {", "  cell_rise (t) {"]
    if index_1 is not None:
        lines.append(f'    index_1 ("{index_1}") ;')
    if index_2 is not None:
        lines.append(f'    index_2 ("{index_2}") ;')
    lines.append("    values ( \\")
    lines.append(", \\\n".join(f'      "{row}"' for row in rows) + " ) ;")
    lines += ["  }", "}", ""]
    return "\n".join(lines)


def read_case_table(text):
    return read_table(parse_liberty(text, "table.lib").subgroup("cell_rise"))


def test_table_shapes():
    square = read_case_table(table_text("1, 2", "3, 4, 5", ["1, 2, 3", "4, 5, 6"]))
    assert square.values == [[1, 2, 3], [4, 5, 6]]

    line = read_case_table(table_text("1, 2, 3", None, ["7, 8, 9"]))
    assert line.index_2 == [] and line.values == [[7, 8, 9]]

    scalar = read_case_table(table_text(None, None, ["0.5"]))
    assert scalar.index_1 == [] and scalar.values == [[0.5]]


@pytest.mark.parametrize("index_1, index_2, rows, line, problem", [
    ("1, 2", "3, 4, 5", ["1, 2, 3", "4, 5"], 7, "values row 2 has 2 entries, index_2 has 3"),
    ("1, 2, 3", "3, 4", ["1, 2", "4, 5"], 5, "has 2 values rows, index_1 has 3 points"),
    ("1, 2, 3", None, ["7, 8"], 5, "values row 1 has 2 entries, index_1 has 3"),
    (None, None, ["1, 2"], 4, "values row 1 has 2 entries, expected 1 without an index"),
    ("1, 2", "3, x", ["1, 2", "4, 5"], 4, "index_2 has 'x', which is not a number"),
    ("1, 2", "3, 4", ["1, 2", "4, "], 7, "values has '', which is not a number"),
    ("1, 2", "3, 4", ["1, nan", "4, 5"], 6, "values has 'nan', which is not a number"),
    (None, "3, 4", ["1, 2"], 2, "has index_2 but no index_1"),
])
def test_table_errors(index_1, index_2, rows, line, problem):
    with pytest.raises(LibertyError) as caught:
        read_case_table(table_text(index_1, index_2, rows))
    assert str(caught.value).startswith(f"table.lib:{line}: ")
    assert problem in str(caught.value)


def test_every_kit_table_reads():
    library = read_liberty(Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY)
    cells = library.subgroups("cell")
    assert library.subgroup("cell", "sg13g2_xor2_1") is not None

    count = 0
    for cell in cells:
        for pin in cell.subgroups("pin"):
            for timing in pin.subgroups("timing"):
                for table_type in DELAY_TABLES:
                    for group in timing.subgroups(table_type):
                        table = read_table(group)
                        assert len(table.values) == len(table.index_1)
                        count += 1
    print(f"read {count} delay tables of {len(cells)} kit cells")
    assert count > len(cells)
