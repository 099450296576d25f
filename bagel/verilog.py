# Verilog views from Liberty

import argparse
import os
import re
import sys
from pathlib import Path

from bagel import boolexpr
from bagel.libparse import LibertyError, read_liberty, read_table

COMMAND = "python -m bagel.verilog"
HEADER_COMMAND = "bagel lib --views v"
SLEW_POSITION = 1
LOAD_POSITION = 1
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
BINARY_OPERATORS = {"and": "&", "xor": "^", "or": "|"}


class VerilogError(Exception):
    pass


def parse_function(text, where="function"):
    try:
        return boolexpr.parse(text, where)
    except boolexpr.ExpressionError as error:
        raise VerilogError(str(error)) from None


pins_of = boolexpr.pins_of
evaluate = boolexpr.evaluate


def to_verilog(node):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        operand = to_verilog(node[1])
        return f"~{operand}" if node[1][0] in ("pin", "const") else f"~({operand})"

    # Bracket every operand of another operator so the grouping is visible
    parts = []
    for child in node[1:]:
        text = to_verilog(child)
        parts.append(f"({text})" if child[0] in BINARY_OPERATORS and child[0] != kind else text)
    return f" {BINARY_OPERATORS[kind]} ".join(parts)


def _literals(node):
    if node[0] == "and":
        left, right = _literals(node[1]), _literals(node[2])
        return None if left is None or right is None else left + right
    if node[0] == "pin":
        return [(node[1], 1)]
    if node[0] == "not" and node[1][0] == "pin":
        return [(node[1][1], 0)]
    return None


def to_condition(node):
    """Return a specify condition, in the kit's "B == 1'b0 && CI == 1'b1" form where the when is a product of pins."""
    literals = _literals(node)
    if literals is None:
        return to_verilog(node)
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in literals)


def function_of(text, where="function"):
    return to_verilog(parse_function(text, where))


def shown_path(path):
    text = os.fspath(path)
    if not os.path.isabs(text):
        return text
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        relative = os.path.relpath(text, pdk_root)
        if not relative.startswith(".."):
            return "$PDK_ROOT/" + relative
    return os.path.relpath(text)


def _load_unit(library):
    unit = library.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or unit[0] != "1":
        return ""
    return " " + unit[1][:-1].lower() + unit[1][-1:].upper()


def _check_template(library, table_group):
    name = table_group.name
    template = library.subgroup("lu_table_template", name)
    if template is None:
        raise VerilogError(f"{table_group.where}: {table_group.type} uses template {name!r}, which the library does not define")
    variables = (template.get("variable_1"), template.get("variable_2"))
    if variables != DELAY_VARIABLES:
        raise VerilogError(
            f"{template.where}: template {name} has variables {variables[0]} and {variables[1]}, "
            f"expected {DELAY_VARIABLES[0]} and {DELAY_VARIABLES[1]}"
        )


def _delay(library, timing, table_type, label):
    group = timing.subgroup(table_type)
    if group is None:
        raise VerilogError(f"{timing.where}: {label} has no {table_type} table")
    _check_template(library, group)
    table = read_table(group)
    if len(table.index_1) <= SLEW_POSITION or len(table.index_2) <= LOAD_POSITION:
        raise VerilogError(
            f"{group.where}: {label} {table_type} has {len(table.index_1)} slew and {len(table.index_2)} load points, "
            f"the delay is read at index_1[{SLEW_POSITION}] and index_2[{LOAD_POSITION}]"
        )
    delay = table.values[SLEW_POSITION][LOAD_POSITION]
    if delay < 0:
        raise VerilogError(f"{group.where}: {label} {table_type} is negative ({delay:g}), a module path cannot take it")
    return delay, (table.index_1[SLEW_POSITION], table.index_2[LOAD_POSITION])


def _pins(cell):
    inputs, outputs = [], []
    for group_type in ("bus", "bundle"):
        if cell.subgroup(group_type) is not None:
            raise VerilogError(f"{cell.where}: cell {cell.name} has a {group_type}, only single pins are supported")
    seen = set()
    for group in cell.subgroups("pin"):
        direction = group.get("direction")
        for name in group.args:
            if not IDENTIFIER.fullmatch(name):
                raise VerilogError(f"{group.where}: pin name {name!r} is not a Verilog identifier")
            if name in seen:
                raise VerilogError(f"{group.where}: pin {name} of {cell.name} is declared twice")
            seen.add(name)
            if direction == "input":
                inputs.append((name, group))
            elif direction == "output":
                outputs.append((name, group))
            else:
                raise VerilogError(f"{group.where}: pin {name} has direction {direction!r}, expected input or output")
    return inputs, outputs


def cell_view(library, cell, source):
    """Return the Verilog text of one combinational cell."""
    name = cell.name
    if not name or not IDENTIFIER.fullmatch(name):
        raise VerilogError(f"{cell.where}: cell name {name!r} is not a Verilog identifier")
    for group_type in SEQUENTIAL_GROUPS:
        if cell.subgroup(group_type) is not None:
            raise VerilogError(f"{cell.where}: cell {name} has a {group_type} group, only combinational cells are supported")

    time_unit = library.get("time_unit")
    if time_unit != "1ns":
        raise VerilogError(f"{library.where}: time_unit is {time_unit!r}, the views need \"1ns\" to match their timescale")

    inputs, outputs = _pins(cell)
    input_names = [pin for pin, _ in inputs]
    if not outputs:
        raise VerilogError(f"{cell.where}: cell {name} has no output pin")

    # Translate the output functions
    assigns = []
    for pin, group in outputs:
        if group.get("three_state") is not None:
            raise VerilogError(f"{group.where}: pin {pin} of {name} is three-state, which is not supported")
        function = group.attribute("function")
        if function is None or function.is_complex:
            raise VerilogError(f"{group.where}: output {pin} of {name} has no function string")
        node = parse_function(function.value, f"{group.source}:{function.line}: function of {name}/{pin}")
        unknown = sorted(pins_of(node) - set(input_names))
        if unknown:
            raise VerilogError(f"{group.where}: function of {name}/{pin} uses {', '.join(unknown)}, which is not an input")
        assigns.append(f"\tassign {pin} = {to_verilog(node)};")

    # Collect the timing arcs
    arcs = []
    for pin, group in outputs:
        for timing in group.subgroups("timing"):
            timing_type = timing.get("timing_type", "combinational")
            if timing_type != "combinational":
                raise VerilogError(f"{timing.where}: timing_type {timing_type} of {name}/{pin} is not supported")
            related = timing.get("related_pin")
            if not related:
                raise VerilogError(f"{timing.where}: timing arc of {name}/{pin} has no related_pin")
            when = timing.attribute("when")
            condition = None
            if when is not None:
                if when.is_complex:
                    raise VerilogError(f"{timing.source}:{when.line}: when of {name}/{pin} must be a string")
                node = parse_function(when.value, f"{timing.source}:{when.line}: when of {name}/{pin}")
                unknown = sorted(pins_of(node) - set(input_names))
                if unknown:
                    raise VerilogError(f"{timing.where}: when of {name}/{pin} uses {', '.join(unknown)}, which is not an input")
                condition = to_condition(node)
            for related_pin in related.split():
                if related_pin not in input_names:
                    raise VerilogError(f"{timing.where}: related_pin {related_pin} of {name}/{pin} is not an input")
                label = f"arc {related_pin} to {name}/{pin}"
                rise, rise_point = _delay(library, timing, "cell_rise", label)
                fall, fall_point = _delay(library, timing, "cell_fall", label)
                arcs.append((related_pin, pin, condition, rise, fall, {rise_point, fall_point}, timing.where))

    # Write conditional arcs, with ifnone for the default arc of a conditional pair
    conditional_pairs = {(related, pin) for related, pin, condition, *_ in arcs if condition is not None}
    seen = set()
    paths = []
    points = set()
    for related, pin, condition, rise, fall, arc_points, where in arcs:
        if (related, pin, condition) in seen:
            raise VerilogError(f"{where}: second arc {related} to {name}/{pin} with the same condition")
        seen.add((related, pin, condition))
        points |= arc_points
        delays = f"({related} => {pin}) = ({rise:.6g}, {fall:.6g});"
        if condition is not None:
            paths.append(f"\t\tif ({condition}) {delays}")
        elif (related, pin) in conditional_pairs:
            paths.append(f"\t\tifnone {delays}")
        else:
            paths.append(f"\t\t{delays}")

    # Assemble the module, outputs first as in the kit
    output_names = [pin for pin, _ in outputs]
    lines = [
        f"// Generated by {HEADER_COMMAND} from {source}",
        "// Edit the Liberty file or the generator, not this file.",
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(output_names + input_names)});",
        "",
        f"\toutput {', '.join(output_names)};",
    ]
    if input_names:
        lines.append(f"\tinput {', '.join(input_names)};")
    lines += ["", "\t// Function", *assigns]

    if paths:
        if len(points) == 1:
            slew, load = points.pop()
            point = f"(second input slew {slew:g} ns, second load {load:g}{_load_unit(library)})."
        else:
            point = "of each table (second input slew, second load)."
        lines += [
            "",
            "\t// Timing",
            f"\t// Delays are the cell_rise and cell_fall entries at index_1[{SLEW_POSITION}] and index_2[{LOAD_POSITION}]",
            f"\t// {point}",
            "\tspecify",
            *paths,
            "\tendspecify",
        ]
    lines += ["", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(lib_path, out_dir, cells=None):
    """Write out_dir/CELL.v for every cell of the Liberty file, or for the named cells only."""
    library = read_liberty(lib_path)

    # Pick the cells
    available = library.subgroups("cell")
    if cells is None:
        chosen = available
        if not chosen:
            raise VerilogError(f"{library.where}: library {library.name} has no cells")
    else:
        by_name = {cell.name: cell for cell in available}
        missing = [name for name in cells if name not in by_name]
        if missing:
            raise VerilogError(f"{lib_path}: no cell {', '.join(missing)} in library {library.name}")
        chosen = [by_name[name] for name in cells]

    # Build every view before writing any
    source = shown_path(lib_path)
    views = [(cell.name, cell_view(library, cell, source)) for cell in chosen]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in views:
        path = out_dir / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


def parse_cells(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of cell names")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write one Verilog view per cell of a Liberty file.")
    parser.add_argument("library", metavar="LIB")
    parser.add_argument("--out", required=True, metavar="DIR")
    parser.add_argument("--cells", type=parse_cells, metavar="A,B")
    args = parser.parse_args(argv)

    print(f"bagel.verilog: reading {args.library}", flush=True)
    try:
        written = write_verilog(args.library, args.out, args.cells)
    except (LibertyError, VerilogError) as error:
        print(f"bagel.verilog: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"bagel.verilog: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
