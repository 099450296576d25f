# Liberty writer

import re
from pathlib import Path

from bagel.char import CharError, arcs_of, max_capacitance, state_key, when_of


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def sdf_cond(state):
    return " && ".join(f"{name} == 1'b{bit}" for name, bit in state.items())


def lef_size(path, cell):
    text = Path(path).read_text()
    macro = re.search(rf"MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}\b", text, re.S)
    if not macro:
        raise CharError(f"{path}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", macro.group(1))
    if not size:
        raise CharError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def header(name, corner, templates):
    lines = [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for template, (kind, slews, loads) in templates.items():
        group = "lu_table_template" if kind == "delay" else "power_lut_template"
        first = "input_net_transition" if kind == "delay" else "input_transition_time"
        lines += [f"  {group} ({template}) {{", f"    variable_1 : {first};"]
        if loads:
            lines += ["    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({row(slews)});", f"    index_2 ({row(loads)});"]
        else:
            lines.append(f"    index_1 ({row(slews)});")
        lines.append("  }")
    return lines


def table(kind, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({row(slews)});"]
    if loads is not None:
        lines.append(f"{pad}  index_2 ({row(loads)});")
        rows = [row(values[i][j] for j in range(len(loads))) for i in range(len(slews))]
    else:
        rows = [row(values)]
    lines.append(f"{pad}  values ( \\")
    endings = [", \\"] * (len(rows) - 1) + [" \\"]
    lines += [f"{pad}    {text}{ending}" for text, ending in zip(rows, endings)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def grid(points, slews, loads, pick):
    missing = [(i, j) for i in range(len(slews)) for j in range(len(loads)) if (i, j) not in points]
    if missing:
        raise CharError(f"table lacks points {missing[:3]}")
    return [[pick(points[(i, j)]) for j in range(len(loads))] for i in range(len(slews))]


def slowest(tables):
    # Point by point, the state with the longest delay, with that state's own slew
    points = set().union(*(set(t) for t in tables))
    merged = {}
    for point in points:
        merged[point] = max((t[point] for t in tables), key=lambda entry: entry[0])
    return merged


def mean_table(tables):
    points = set().union(*(set(t) for t in tables))
    return {point: sum(t[point] for t in tables) / len(tables) for point in points}


def cell_group(cell, corner, data, area, templates_for):
    slews, loads = cell.slews_at(corner), cell.loads_pf
    delay_template, power_template, passive_template = templates_for
    arcs, energies = data["arcs"], data["energies"]
    leakage = data["leakage"]
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};"]

    # Pass outputs are placed by hand, never by synthesis or repair
    if cell.pass_outputs:
        lines += ["    dont_touch : true;", "    dont_use : true;"]

    # Leakage for every input state
    states = sorted(leakage, key=int)
    lines.append(f"    cell_leakage_power : {number(sum(leakage[s] for s in states) / len(states))};")
    for state in states:
        bits = {name: (int(state) >> (len(cell.inputs) - 1 - k)) & 1 for k, name in enumerate(cell.inputs)}
        lines += ["    leakage_power () {", f"      value : {number(leakage[state])};",
                  f'      when : "{when_of(bits)}";', "    }"]

    # Output pins
    limits = max_capacitance(cell, corner)
    for output, function in cell.outputs.items():
        lines += [f"    pin ({output}) {{", '      direction : "output";', f'      function : "{function}";',
                  f"      min_capacitance : {number(loads[0])};", f"      max_capacitance : {number(limits[output])};"]
        power_lines = []
        for pin in cell.inputs:
            found = [(state, sense) for state, out, sense in arcs_of(cell, pin) if out == output]
            if not found:
                continue
            conditional = []
            for state, sense in found:
                key = state_key(state)
                rise, fall = arcs.get((output, pin, key, "rise")), arcs.get((output, pin, key, "fall"))
                if rise is None or fall is None:
                    raise CharError(f"{cell.name}: no measurement of {pin} to {output} when {when_of(state)}")
                conditional.append((state, sense, rise, fall,
                                    energies[(output, pin, key, "rise")], energies[(output, pin, key, "fall")]))
            senses = {sense for _, sense, *_ in conditional}
            overall = senses.pop() if len(senses) == 1 else "non_unate"
            groups = [(state, sense, rise, fall) for state, sense, rise, fall, _, _ in conditional]
            groups.append((None, overall, slowest([g[2] for g in groups]), slowest([g[3] for g in groups])))
            if len(cell.inputs) == 1:
                groups = groups[-1:]
            for state, sense, rise, fall in groups:
                lines += ["      timing () {", f'        related_pin : "{pin}";',
                          f"        timing_sense : {sense};", "        timing_type : combinational;"]
                if state:
                    lines += [f'        when : "{when_of(state)}";', f'        sdf_cond : "{sdf_cond(state)}";']
                lines += table("cell_rise", delay_template, slews, loads, grid(rise, slews, loads, lambda e: e[0]), 8)
                lines += table("rise_transition", delay_template, slews, loads,
                               grid(rise, slews, loads, lambda e: e[1]), 8)
                lines += table("cell_fall", delay_template, slews, loads, grid(fall, slews, loads, lambda e: e[0]), 8)
                lines += table("fall_transition", delay_template, slews, loads,
                               grid(fall, slews, loads, lambda e: e[1]), 8)
                lines.append("      }")
            power_groups = [(state, rise_energy, fall_energy)
                            for state, _, _, _, rise_energy, fall_energy in conditional]
            power_groups.append((None, mean_table([g[1] for g in power_groups]),
                                 mean_table([g[2] for g in power_groups])))
            if len(cell.inputs) == 1:
                power_groups = power_groups[-1:]
            for state, rise_energy, fall_energy in power_groups:
                power_lines += ["      internal_power () {", f'        related_pin : "{pin}";']
                if state:
                    power_lines.append(f'        when : "{when_of(state)}";')
                power_lines += table("rise_power", power_template, slews, loads,
                                     grid(rise_energy, slews, loads, lambda e: e), 8)
                power_lines += table("fall_power", power_template, slews, loads,
                                     grid(fall_energy, slews, loads, lambda e: e), 8)
                power_lines.append("      }")
        lines += power_lines
        lines.append("    }")

    # Input pins
    for pin in cell.inputs:
        # Take the side state that draws the most charge, because a driver timed with less is optimistic
        rises, falls = data["capacitance"][pin]["rise"], data["capacitance"][pin]["fall"]
        rise, fall = max(rises), max(falls)
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      max_transition : {number(slews[-1])};",
                  f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      rise_capacitance_range ({number(min(rises))}, {number(max(rises))});",
                  f"      fall_capacitance : {number(fall)};",
                  f"      fall_capacitance_range ({number(min(falls))}, {number(max(falls))});"]
        passive = {key: value for key, value in data["passive"].items() if key[0] == pin}
        if passive:
            states = sorted({key[1] for key in passive})
            groups = []
            for state in states:
                rise_energy = passive.get((pin, state, "rise"))
                fall_energy = passive.get((pin, state, "fall"))
                groups.append((dict(state), rise_energy, fall_energy))
            groups.append((None, mean_table([g[1] for g in groups]), mean_table([g[2] for g in groups])))
            for state, rise_energy, fall_energy in groups:
                lines.append("      internal_power () {")
                if state:
                    lines.append(f'        when : "{when_of(state)}";')
                lines += table("rise_power", passive_template, slews, None,
                               [rise_energy[i] for i in range(len(slews))], 8)
                lines += table("fall_power", passive_template, slews, None,
                               [fall_energy[i] for i in range(len(slews))], 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write_library(path, library_name, corner, cells_data, areas, comment=()):
    templates = {}
    names = {}
    cell_lines = []

    # Name one template for each index pair
    def template(kind, slews, loads):
        key = (kind, tuple(slews), tuple(loads) if loads else None)
        if key not in names:
            size = f"{len(slews)}x{len(loads)}" if loads else f"{len(slews)}"
            names[key] = f"{kind}_{size}_{sum(1 for other in names if other[0] == kind) + 1}"
            templates[names[key]] = ("delay" if kind == "delay" else "power", slews, loads)
        return names[key]

    for cell, data in cells_data:
        slews = cell.slews_at(corner)
        chosen = (template("delay", slews, cell.loads_pf), template("energy", slews, cell.loads_pf),
                  template("passive_energy", slews, None))
        cell_lines += cell_group(cell, corner, data, areas[cell.name], chosen)
    lines = header(library_name, corner, templates) + cell_lines + ["}"]
    if comment:
        lines = ["/* " + "\n   ".join(comment) + " */"] + lines
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
