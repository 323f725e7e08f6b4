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
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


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
