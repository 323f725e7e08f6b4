"""Liberty k factors"""

import math
from dataclasses import dataclass
from pathlib import Path

from gust.cells import drive as drivelib
from gust.cells.logic import instance_ports, net
from gust.liberty.writer import add_factors, cell_of
from gust.cells.nldm import (
    RETRIES,
    RETRY_FACTOR,
    START,
    edge_measures,
    output_edges,
    ramp_segments,
    ramp_source,
    read_edge,
    window_level,
)
from gust.spice.runner import SpiceError, render, run_deck
from gust.temperature.sweep import LOAD_PF, SLEW_NS, STEP

# temperatures of a library's temperature runs, and the supply step either side
TEMPERATURES = (-40.0, 25.0, 125.0)
VOLTAGE_STEP = 0.05

# Liberty's tables that a factor scales, each with its output edge and measure
TABLES = (
    ("cell_rise", "rise", "delay"),
    ("cell_fall", "fall", "delay"),
    ("rise_transition", "rise", "slew"),
    ("fall_transition", "fall", "slew"),
)
KINDS = ("temp", "volt")
FACTORS = tuple(f"k_{kind}_{table}" for kind in KINDS for table, _, _ in TABLES)

# name of the scaling_factors group of one cell
GROUP = "gust_k_{cell}"

EDGES = ("rise", "fall")


class KFactorError(ValueError):
    """A k factor fit or library that cannot be made or read."""


@dataclass(frozen=True)
class Fit:
    """Least-squares slope through the nominal point, its RMS residual and point count."""

    value: float
    residual: float
    points: int


@dataclass(frozen=True)
class KFactor:
    """One fitted factor of one library, for one cell or, where cell is empty, for all."""

    library: str
    cell: str
    factor: str
    value: float
    residual: float
    points: int


@dataclass(frozen=True)
class ArcRuns:
    """Delay and slew of one library's default arc of one pin and output edge, in s.

    values maps (vdd, temperature) to (delay, slew). The delay is that of
    state and the slew that of slew_state, the side states whose delay and
    whose slew are the largest at the nominal point, as the group without
    when takes each table's largest value.
    """

    library: str
    cell: str
    pin: str
    state: object
    edge: str
    values: dict
    slew_state: object


def library_points(corner):
    """(vdd, temperature) points of a library: its voltage over TEMPERATURES, and its
    temperature at its voltage and VOLTAGE_STEP either side. The nominal point is first."""
    nominal = (corner.vdd, float(corner.temp))
    points = [nominal]
    candidates = [(corner.vdd, temperature) for temperature in TEMPERATURES]
    candidates += [
        (round(corner.vdd - VOLTAGE_STEP, 3), float(corner.temp)),
        (round(corner.vdd + VOLTAGE_STEP, 3), float(corner.temp)),
    ]
    for point in candidates:
        if point not in points:
            points.append(point)
    return points


def library_cells(path):
    """Cells that a written library holds, in its order."""
    path = Path(path)
    if not path.is_file():
        raise KFactorError(f"library missing: {path}")
    cells = [cell for cell in map(cell_of, path.read_text().splitlines()) if cell]
    if not cells:
        raise KFactorError(f"library {path} holds no cell group")
    return cells


# ngspice runs

def input_sources(inputs):
    """One PWL source per input pin, each rewritten by every transient."""
    return "\n".join(f"vin_{net(pin)} {net(pin)} 0 pwl(0 0 1 0)" for pin in inputs)


def point_key(state_index, point_index):
    return f"s{state_index}p{point_index}"


def point_block(key, state, inputs, vdd, temperature, factor, thresholds):
    """Control lines of one side state at one supply and temperature, both edges."""
    missing = [pin for pin in inputs if pin != state.pin and pin not in state.levels]
    if missing:
        raise KFactorError(f"side state {state.name} of pin {state.pin} leaves {missing[0]} open")
    lines = [
        f"* {key}: pin {state.pin}, {state.name}, {vdd:g} V, {temperature:g} C",
        f"option temp={temperature:g}",
        f"alter vdd dc={vdd:g}",
    ]
    for side, level in state.levels.items():
        volts = f"{vdd * level:.6g}"
        lines.append(f"alter @vin_{net(side)}[pwl] = [ 0 {volts} 1 {volts} ]")
    stop = START + drivelib.window_length(LOAD_PF, vdd, factor)
    segments = ramp_segments(SLEW_NS, STEP)
    first, second = output_edges(state)
    for tag, edge, level_from, level_to in (("1", first, 0.0, vdd), ("2", second, vdd, 0.0)):
        lines += [
            f"alter @vin_{net(state.pin)}[pwl] ="
            f" [ {ramp_source(SLEW_NS, level_from, level_to, segments)} ]",
            f"tran {STEP:.4e} {stop + 2 * STEP:.6e} 0 {STEP:.4e}",
        ]
        lines += edge_measures(key, tag, state, edge, vdd, thresholds)
        lines += window_level(key, tag, state, stop)
    return "\n".join(lines)


def kfactor_deck(kit, corner, cell, logic, points, factor, thresholds, title):
    """Deck text and expected names of every side state of a cell at every point."""
    output = logic.outputs[0]
    states = [state for state in logic.states if state.output == output]
    blocks, expected = [], []
    for state_index, state in enumerate(states):
        for point_index, (vdd, temperature) in enumerate(points):
            key = point_key(state_index, point_index)
            blocks.append(
                point_block(key, state, logic.inputs, vdd, temperature, factor, thresholds)
            )
            expected += [f"{key}_{kind}{tag}" for tag in "12" for kind in "dtflabe"]
    first_vdd, first_temperature = points[0]
    deck = render(
        "kfactor.sp",
        title=title,
        cell=cell,
        corner=corner.name,
        states=" ".join(f"{state.pin}:{state.name}" for state in states),
        corner_lib=kit.corner_lib,
        section=corner.section,
        netlist=kit.spice_netlist,
        temp=f"{first_temperature:g}",
        vdd=f"{first_vdd:g}",
        inputs=input_sources(logic.inputs),
        ports=instance_ports(kit, cell),
        output_net=net(output),
        load=f"{LOAD_PF * 1e-12:.6e}",
        transients="\n\n".join(blocks),
    )
    return deck, expected, states


def read_runs(values, states, points, deck_name):
    """Delay and slew of every side state, output edge and point, in s.

    Returns {(state index, edge, point index): (delay, slew)}. The checks of
    the table decks apply, and a delay must be above zero, because a
    factor is a change relative to it.
    """
    found = {}
    for state_index, state in enumerate(states):
        for point_index, (vdd, temperature) in enumerate(points):
            key = point_key(state_index, point_index)
            for tag, edge in zip("12", output_edges(state)):
                where = (
                    f"of pin {state.pin} in side state {state.name} at {vdd:g} V and"
                    f" {temperature:g} C in {deck_name}"
                )
                delay, slew = read_edge(values, key, tag, edge, vdd, where)
                if not delay > 0:
                    raise SpiceError(f"delay of the output {edge} {delay:g} s is not above zero {where}")
                found[(state_index, edge, point_index)] = (delay, slew)
    return found


def default_arcs(library, cell, states, found, points):
    """ArcRuns of each pin and output edge, as the group without when takes its tables.

    The delay follows the side state whose delay is the largest at the
    nominal point, and the slew the state whose slew is the largest there,
    so both may come from different states. The first of equals is taken,
    in the order of the states.
    """
    arcs = []
    pins = list(dict.fromkeys(state.pin for state in states))
    for pin in pins:
        for edge in EDGES:
            candidates = [
                state_index for state_index, state in enumerate(states)
                if state.pin == pin and (state_index, edge, 0) in found
            ]
            if not candidates:
                raise KFactorError(f"{cell} pin {pin} has no side state with a {edge} output")

            # pick the largest delay and the largest slew at the nominal point
            by_delay = max(candidates, key=lambda index: found[(index, edge, 0)][0])
            by_slew = max(candidates, key=lambda index: found[(index, edge, 0)][1])
            values = {
                point: (
                    found[(by_delay, edge, point_index)][0],
                    found[(by_slew, edge, point_index)][1],
                )
                for point_index, point in enumerate(points)
            }
            arcs.append(
                ArcRuns(library, cell, pin, states[by_delay], edge, values, states[by_slew])
            )
    return arcs


def measure_cell(kit, corner, cell, logic, thresholds, title, run_folder, cache=None, failed=None):
    """ArcRuns of every pin and edge of one cell at one library's points, in one ngspice run.

    A failed run runs again in windows RETRY_FACTOR longer, at most RETRIES
    times, as the sweep does.
    """
    points = library_points(corner)
    factor = 1.0
    for attempt in range(RETRIES + 1):
        deck, expected, states = kfactor_deck(
            kit, corner, cell, logic, points, factor, thresholds, title
        )

        def check(values, deck_path, log):
            read_runs(values, states, points, f"{deck_path} (log {log})")

        try:
            values = run_deck(kit, deck, expected, run_folder, cache, failed, check=check)
            found = read_runs(values, states, points, title)
            return default_arcs(f"gust_{corner.name}", cell, states, found, points)
        except SpiceError:
            if attempt == RETRIES:
                raise
            factor *= RETRY_FACTOR


# fit

def fit_slope(pairs, what):
    """Least-squares slope through the origin of (x, y) pairs, with its RMS residual.

    Each pair is a step from the nominal point and the relative change
    there. At least two pairs with x other than zero are needed.
    """
    checked = []
    for pair in pairs:
        try:
            x, y = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise KFactorError(f"{what}: point {pair!r} is not a pair of numbers") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise KFactorError(f"{what}: point {pair!r} is not finite")
        checked.append((x, y))
    used = [(x, y) for x, y in checked if x != 0.0]
    if len(used) < 2:
        raise KFactorError(f"{what}: {len(used)} points off the nominal point, at least 2 needed")
    slope = sum(x * y for x, y in used) / sum(x * x for x, _ in used)
    residual = math.sqrt(sum((y - slope * x) ** 2 for x, y in used) / len(used))
    return Fit(slope, residual, len(used))


def relative_pairs(arc, kind, measure, corner):
    """(step, relative change) pairs of one arc's delay or slew against temperature or supply."""
    nominal_point = (corner.vdd, float(corner.temp))
    index = 0 if measure == "delay" else 1
    base = arc.values[nominal_point][index]
    pairs = []
    for (vdd, temperature), value in arc.values.items():
        if kind == "temp" and vdd == corner.vdd and temperature != corner.temp:
            pairs.append((temperature - corner.temp, value[index] / base - 1.0))
        elif kind == "volt" and temperature == corner.temp and vdd != corner.vdd:
            pairs.append((vdd - corner.vdd, value[index] / base - 1.0))
    return pairs


def fit_factors(arcs, corner, library, cell):
    """Every factor of FACTORS from the arcs given, pooled, as KFactor rows."""
    rows = []
    for kind in KINDS:
        for table, edge, measure in TABLES:
            pairs = [
                pair for arc in arcs if arc.edge == edge
                for pair in relative_pairs(arc, kind, measure, corner)
            ]
            name = f"k_{kind}_{table}"
            fit = fit_slope(pairs, f"{library} {cell or 'all cells'} {name}")
            rows.append(KFactor(library, cell, name, fit.value, fit.residual, fit.points))
    return rows


def library_factors(arcs, corner):
    """KFactor rows of one library: each cell's own, then the library's over all its cells."""
    library = f"gust_{corner.name}"
    cells = list(dict.fromkeys(arc.cell for arc in arcs))
    rows = []
    for cell in cells:
        rows += fit_factors([arc for arc in arcs if arc.cell == cell], corner, library, cell)
    rows += fit_factors(arcs, corner, library, "")
    return rows


# reports

def write_csv(path, rows, generator, command):
    """k_factors.csv: library, cell, factor, value, residual, points."""
    lines = [
        f"# generated by {generator}: {command}",
        "library,cell,factor,value,residual,points",
    ]
    lines += [
        f"{row.library},{row.cell or 'all cells'},{row.factor},{row.value:.6e},"
        f"{row.residual:.6e},{row.points}"
        for row in rows
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# libraries

def read_factors(path):
    """The k factors of a written library, read back with liberty-parser.

    Returns (library factors, {cell: its own factors}). A library without
    every factor, a cell that names no group or a missing one, or a group
    without every factor fails and names the library.
    """
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise KFactorError(f"library missing: {path}")
    # Catch any parse failure, because liberty-parser raises the exceptions of
    # its own parser, a package that gust does not import.
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise KFactorError(f"library {path} is not readable: {error}") from None

    def numbers(group, where):
        found = {}
        for name in FACTORS:
            value = group.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KFactorError(f"library {path} has no k factor {name} {where}")
            found[name] = float(value)
        return found

    own = numbers(library, "at library level")
    groups = {group.args[0]: group for group in library.get_groups("scaling_factors")}
    cells = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        group = cell.get("scaling_factors")
        if group is None:
            raise KFactorError(f"library {path}: cell {name} names no scaling_factors group")
        if str(group) not in groups:
            raise KFactorError(
                f"library {path}: cell {name} names scaling_factors {group}, which is missing"
            )
        cells[name] = numbers(groups[str(group)], f"in group {group} of {name}")
    return own, cells


def note_lines(points_text, command):
    """The header comment's account of the fit."""
    return [
        f"written by {command} as the",
        "least-squares slopes through the nominal point of the relative change",
        "of each pin's largest delay and largest 20-80 % slew over its side states,",
        "pooled over a cell's arcs",
        f"(a library's own over all its cells), from ngspice at {SLEW_NS * 1000:g} ps and"
        f" {LOAD_PF * 1000:g} fF,",
        points_text,
        "Liberty applies each as 1 + k (T - nom_temperature) or 1 + k (V - nom_voltage).",
    ]


def write_factors(path, corner, rows, command):
    """Write one library's KFactor rows into it, and read them back."""
    library = {row.factor: row.value for row in rows if not row.cell}
    cells = {}
    for row in rows:
        if row.cell:
            cells.setdefault(row.cell, {})[row.factor] = row.value
    group_names = {cell: GROUP.format(cell=cell) for cell in cells}
    points = ", ".join(f"{vdd:g} V {temperature:g} C" for vdd, temperature in library_points(corner))
    note = note_lines(f"at {corner.section}: {points}.", command)
    add_factors(path, library, cells, group_names, note)
    return read_factors(path)
