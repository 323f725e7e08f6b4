"""Logic function and arcs from ngspice"""

import itertools
from dataclasses import dataclass, field

import sympy

from gust import kit as kitlib
from gust.spice.runner import SpiceError, render, run_deck

# an output above this share of VDD reads 1, below the other share 0
HIGH_SHARE = 0.9
LOW_SHARE = 0.1


def net(pin):
    """Deck net of a cell port."""
    return pin.lower()


def instance_ports(kit, cell):
    """Nets of the cell's subcircuit ports, in the kit netlist's order."""
    return " ".join(net(port) for port in kitlib.subckt_ports(kit, cell))


@dataclass
class SideState:
    """One assignment of the side inputs under which the output follows the pin."""

    pin: str
    output: str
    levels: dict
    sense: str

    @property
    def name(self):
        if not self.levels:
            return "none"
        return "_".join(f"{pin}{level}" for pin, level in self.levels.items())

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels.items())

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.levels.items())


@dataclass
class CellLogic:
    cell: str
    inputs: list
    outputs: list
    table: dict
    functions: dict = field(default_factory=dict)
    states: list = field(default_factory=list)

    def arcs(self, output):
        """Side states of every input pin to one output, grouped by pin."""
        grouped = {}
        for state in self.states:
            if state.output == output:
                grouped.setdefault(state.pin, []).append(state)
        return grouped


def pin_sense(states):
    """Liberty timing_sense of a pin from the senses of its side states."""
    senses = {state.sense for state in states}
    if senses == {"positive_unate"}:
        return "positive_unate"
    if senses == {"negative_unate"}:
        return "negative_unate"
    return "non_unate"


def truth_table_deck(kit, cell, inputs, outputs, corner, title):
    """Deck text and expected names for the DC sweep of every input vector."""
    sources = "\n".join(f"vin_{net(pin)} {net(pin)} 0 0" for pin in inputs)
    blocks = []
    expected = []
    for index, vector in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        lines = [f"* vector {index}"]
        for pin, level in zip(inputs, vector):
            lines.append(f"alter vin_{net(pin)} dc={corner.vdd * level:.6g}")
        lines.append("op")
        for output in outputs:
            name = f"level_{index}_{net(output)}"
            lines.append(f"let {name} = v({net(output)})")
            lines.append(f"print {name}")
            expected.append(name)
        blocks.append("\n".join(lines))
    deck = render(
        "logic.sp",
        title=title,
        cell=cell,
        corner_lib=kit.corner_lib,
        section=corner.section,
        netlist=kit.spice_netlist,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        sources=sources,
        ports=instance_ports(kit, cell),
        vectors="\n\n".join(blocks),
    )
    return deck, expected


def read_level(value, vdd, where):
    """Logic level of a settled output voltage; an undecided one fails."""
    if value >= HIGH_SHARE * vdd:
        return 1
    if value <= LOW_SHARE * vdd:
        return 0
    raise SpiceError(f"output settles at {value:.4g} V of {vdd:g} V, neither 0 nor 1, at {where}")


def truth_table(kit, cell, corner, title, run_folder, cache=None, failed_folder=None):
    """Simulate every input vector and return {vector: {output: level}}."""
    inputs, outputs = kitlib.cell_pins(kit, cell)
    deck, expected = truth_table_deck(kit, cell, inputs, outputs, corner, title)
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))

    def levels(values, deck_path="", log=""):
        table = {}
        for index, vector in enumerate(vectors):
            where = f"{cell} vector {vector} in {deck_path} (log {log})"
            table[vector] = {
                output: read_level(values[f"level_{index}_{net(output)}"], corner.vdd, where)
                for output in outputs
            }
        return table

    values = run_deck(kit, deck, expected, run_folder, cache, failed_folder, check=levels)
    return inputs, outputs, levels(values)


def liberty_function(inputs, table, output):
    """Reduce the truth table of one output to a Liberty function string."""
    symbols = sympy.symbols(inputs)
    minterms = [list(vector) for vector, levels in table.items() if levels[output]]
    expression = sympy.SOPform(symbols, minterms)
    return to_liberty(expression)


def to_liberty(expression):
    """Print a sympy boolean expression in Liberty's function syntax."""
    if expression is sympy.true:
        return "1"
    if expression is sympy.false:
        return "0"
    if isinstance(expression, sympy.Symbol):
        return expression.name
    if isinstance(expression, sympy.Not):
        return "!" + to_liberty(expression.args[0])
    if isinstance(expression, sympy.And):
        terms = sorted(expression.args, key=sympy.default_sort_key)
        return "(" + "&".join(to_liberty(term) for term in terms) + ")"
    if isinstance(expression, sympy.Or):
        terms = sorted(expression.args, key=sympy.default_sort_key)
        return "(" + "|".join(to_liberty(term) for term in terms) + ")"
    raise ValueError(f"cannot write {expression} as a Liberty function")


def side_states(inputs, table, output):
    """Every side state of every pin, with its sense, from the truth table."""
    states = []
    for position, pin in enumerate(inputs):
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            low = list(levels)
            low.insert(position, 0)
            high = list(levels)
            high.insert(position, 1)
            out_low = table[tuple(low)][output]
            out_high = table[tuple(high)][output]
            if out_low == out_high:
                continue
            sense = "positive_unate" if out_high == 1 else "negative_unate"
            states.append(SideState(pin, output, dict(zip(others, levels)), sense))
    return states


def cell_logic(kit, cell, corner, title, run_folder, cache=None, failed_folder=None):
    """Truth table, functions and side states of a cell, found in ngspice."""
    inputs, outputs, table = truth_table(kit, cell, corner, title, run_folder, cache, failed_folder)
    logic = CellLogic(cell, inputs, outputs, table)
    for output in outputs:
        logic.functions[output] = liberty_function(inputs, table, output)
        logic.states.extend(side_states(inputs, table, output))
    return logic
