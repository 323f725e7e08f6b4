"""Liberty writer"""

import os
from pathlib import Path

from gust.cells.tables import TABLES
from gust.kit import HEADER_DEFAULTS, HEADER_THRESHOLDS

TEMPLATE_NAME = "delay_{cell}"


def _number(value):
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _quoted(value):
    return f'"{value}"' if isinstance(value, str) else _number(value)


def library_name(corner):
    return f"gust_{corner.name}"


def template_name(cell):
    """Name of a cell's own lu_table_template."""
    return TEMPLATE_NAME.format(cell=cell)


def write_library(path, corner, header, models, command, generator):
    """Write one corner's library of cell models to path."""
    lines = []
    add = lines.append

    # file comment
    add("/*")
    add(f" * {library_name(corner)}: NLDM library written by {generator}")
    add(f" * command: {command}")
    add(" * Every table, capacitance and function comes from ngspice runs of the kit's")
    add(" * plain SPICE netlist at this corner. Units, thresholds and stand-alone")
    add(" * defaults are read from the shipped library header.")
    add(" */")
    add(f"library ({library_name(corner)}) {{")
    add(f'  comment : "gust characterisation at {corner.name}";')
    add("  delay_model : table_lookup;")

    # units
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                 "leakage_power_unit"):
        add(f'  {name} : "{str(header[name]).strip(chr(34))}";')
    scale, unit = header["capacitive_load_unit"]
    add(f"  capacitive_load_unit ({_number(float(scale))}, {unit});")

    # thresholds and defaults
    for name in HEADER_THRESHOLDS + HEADER_DEFAULTS:
        add(f"  {name} : {_number(float(header[name]))};")

    # operating conditions
    add(f"  nom_process : {_number(float(header['nom_process']))};")
    add(f"  nom_voltage : {_number(corner.vdd)};")
    add(f"  nom_temperature : {_number(corner.temp)};")
    add(f"  operating_conditions ({corner.name}) {{")
    add("    process : 1;")
    add(f"    voltage : {_number(corner.vdd)};")
    add(f"    temperature : {_number(corner.temp)};")
    add("  }")
    add(f"  default_operating_conditions : {corner.name};")

    # one table template per cell
    for model in models:
        add(f"  lu_table_template ({template_name(model.cell)}) {{")
        add("    variable_1 : input_net_transition;")
        add("    variable_2 : total_output_net_capacitance;")
        add(f"    index_1 ({_index(model.slews)});")
        add(f"    index_2 ({_index(model.loads)});")
        add("  }")

    for model in models:
        _write_cell(add, model, template_name(model.cell), model.slews, model.loads)
    add("}")

    # write beside the library and rename, so that no reader sees half of it
    _replace(Path(path), "\n".join(lines) + "\n")


def cell_of(line):
    """Cell name of a cell group's header line as write_library writes it, or None."""
    if line.startswith("  cell (") and line.endswith(") {"):
        return line[len("  cell ("):-len(") {")]
    return None


# markers of the k factor lines, so that a later fit replaces them
FACTORS_BEGIN = "  /* k factors, added by the temperature stage */"
FACTORS_END = "  /* end of k factors */"
FACTORS_NOTE = " * k factors:"
CELL_FACTORS = "    scaling_factors : "


def _replace(path, text):
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def _without_factors(lines):
    """A library's lines with the k factor lines of an earlier fit taken out."""
    kept = []
    inside = note = False
    for line in lines:
        if line == FACTORS_BEGIN:
            inside = True
        elif line == FACTORS_END:
            inside = False
        elif line.startswith(FACTORS_NOTE):
            note = True
        elif note and line == " */":
            note = False
            kept.append(line)
        elif not (inside or note or line.startswith(CELL_FACTORS)):
            kept.append(line)
    return kept


def add_factors(path, library_factors, cell_factors, group_names, note):
    """Write k factors into a library that write_library wrote.

    library_factors maps each factor to its value, cell_factors maps each
    cell to its own, and group_names each cell to the name of its
    scaling_factors group. note is the header comment's account of the fit.
    Factors of an earlier fit are replaced. A cell of the library without
    factors fails.
    """
    path = Path(path)
    lines = _without_factors(path.read_text().splitlines())
    cells = [cell_of(line) for line in lines if cell_of(line)]
    missing = [cell for cell in cells if cell not in cell_factors]
    if missing:
        raise ValueError(f"no k factors for {missing[0]} of {path}")

    # library factors and one group per cell, after nom_temperature
    block = [FACTORS_BEGIN]
    block += [f"  {name} : {_number(value)};" for name, value in library_factors.items()]
    for cell in cells:
        block.append(f"  scaling_factors ({group_names[cell]}) {{")
        block += [f"    {name} : {_number(value)};" for name, value in cell_factors[cell].items()]
        block.append("  }")
    block.append(FACTORS_END)

    # the header note, the block and each cell's group name after its area
    written = []
    noted = False
    cell = None
    for line in lines:
        if line == " */" and not noted:
            written += [f"{FACTORS_NOTE} {note[0]}"] + [f" *   {text}" for text in note[1:]]
            noted = True
        written.append(line)
        if line.startswith("  nom_temperature : "):
            written += block
        if cell_of(line):
            cell = cell_of(line)
        elif cell and line.startswith("    area : "):
            written.append(f"{CELL_FACTORS}{group_names[cell]};")
            cell = None
    named = sum(line.startswith(CELL_FACTORS) for line in written)
    if named != len(cells):
        raise ValueError(f"{len(cells) - named} cells of {path} have no area to follow")
    _replace(path, "\n".join(written) + "\n")


def _write_cell(add, model, template, slews, loads):
    add(f"  cell ({model.cell}) {{")
    add(f"    area : {_number(model.area)};")

    # input pins
    for pin in model.logic.inputs:
        values = model.capacitance[pin]
        mean = (values["rise_capacitance"] + values["fall_capacitance"]) / 2
        add(f"    pin ({pin}) {{")
        add("      direction : input;")
        add(f"      capacitance : {_number(mean)};")
        add(f"      rise_capacitance : {_number(values['rise_capacitance'])};")
        add(f"      fall_capacitance : {_number(values['fall_capacitance'])};")
        add("    }")

    # output pins and their arcs
    for output in model.logic.outputs:
        add(f"    pin ({output}) {{")
        add("      direction : output;")
        add(f'      function : "{model.logic.functions[output]}";')
        add(f"      max_capacitance : {_number(loads[-1])};")
        for arc in model.arcs:
            if arc.output != output:
                continue
            _write_timing(add, arc.pin, arc.sense, None, arc.default_tables, template, slews, loads)
            for state in arc.states:
                if not state.levels:
                    continue
                _write_timing(
                    add, arc.pin, state.sense, state, arc.state_tables[state.name],
                    template, slews, loads,
                )
        add("    }")
    add("  }")


def _write_timing(add, pin, sense, state, tables, template, slews, loads):
    add("      timing () {")
    add(f'        related_pin : "{pin}";')
    add(f"        timing_sense : {sense};")
    add("        timing_type : combinational;")
    if state is not None:
        add(f'        when : "{state.when}";')
        add(f'        sdf_cond : "{state.sdf_cond}";')
    for name in TABLES:
        add(f"        {name} ({template}) {{")
        add(f"          index_1 ({_index(slews)});")
        add(f"          index_2 ({_index(loads)});")
        rows = [_index(row) for row in tables[name]]
        add("          values ( \\")
        for number, row in enumerate(rows):
            tail = ", \\" if number < len(rows) - 1 else " \\"
            add(f"            {row}{tail}")
        add("          );")
        add("        }")
    add("      }")
