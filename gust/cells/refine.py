"""Index refinement"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gust.cells.tables import TABLES, allowed_error, grid_table, interpolate, midpoint

# trigger at grid-cell centres: the larger of these
TRIGGER_PERCENT = 2.5
TRIGGER_NS = 0.001

ROUNDS = 4


def slew_midpoints(slews):
    return [midpoint(slews, i) for i in range(len(slews) - 1)]


def load_midpoints(loads):
    """Load midpoints: geometric in the first interval, where delay bends most."""
    return [midpoint(loads, j, geometric=(j == 0)) for j in range(len(loads) - 1)]


def check_points(slews, loads):
    """Grid-cell centres and the midpoints of both axes' edges."""
    slew_mids = slew_midpoints(slews)
    load_mids = load_midpoints(loads)
    points = set()
    for i, slew in enumerate(slew_mids):
        for j, load in enumerate(load_mids):
            points.add((slew, load))
        for load in loads:
            points.add((slew, load))
    for slew in slews:
        for load in load_mids:
            points.add((slew, load))
    return sorted(points)


@dataclass
class Miss:
    """A grid cell whose centre misses the trigger in one table."""

    table: str
    slew_interval: int
    load_interval: int
    error_ns: float
    allowed_ns: float
    axis: str


@dataclass
class Decision:
    slew_splits: set = field(default_factory=set)
    load_splits: set = field(default_factory=set)
    misses: list = field(default_factory=list)


def ratio(slews, loads, table, reference, point):
    """Interpolation error at a point over what the trigger allows there."""
    slew, load = point
    error = abs(interpolate(slews, loads, table, slew, load) - reference[point])
    return error / allowed_error(reference[point], TRIGGER_PERCENT, TRIGGER_NS)


def decide(slews, loads, table, reference, name, decision):
    """Add the splits that one table asks for to a decision.

    reference maps every check point to the simulated value. For each grid
    cell whose centre misses, the axis whose own edge midpoints miss more
    gets its interval split.
    """
    slew_mids = slew_midpoints(slews)
    load_mids = load_midpoints(loads)
    for i, slew in enumerate(slew_mids):
        for j, load in enumerate(load_mids):
            centre = (slew, load)
            if ratio(slews, loads, table, reference, centre) <= 1.0:
                continue
            along_slew = max(
                ratio(slews, loads, table, reference, (slew, loads[j])),
                ratio(slews, loads, table, reference, (slew, loads[j + 1])),
            )
            along_load = max(
                ratio(slews, loads, table, reference, (slews[i], load)),
                ratio(slews, loads, table, reference, (slews[i + 1], load)),
            )
            axis = "slew" if along_slew > along_load else "load"
            if axis == "slew":
                decision.slew_splits.add(i)
            else:
                decision.load_splits.add(j)
            value = interpolate(slews, loads, table, slew, load)
            decision.misses.append(
                Miss(
                    name, i, j, abs(value - reference[centre]),
                    allowed_error(reference[centre], TRIGGER_PERCENT, TRIGGER_NS), axis,
                )
            )
    return decision


def split(slews, loads, decision):
    """New indices with a midpoint in every interval that the decision names."""
    slew_mids = slew_midpoints(slews)
    load_mids = load_midpoints(loads)
    new_slews = sorted(set(slews) | {slew_mids[i] for i in decision.slew_splits})
    new_loads = sorted(set(loads) | {load_mids[j] for j in decision.load_splits})
    return new_slews, new_loads


def decide_all(slews, loads, measured):
    """Decision over every measured state: {key: {point: {table: value}}}."""
    decision = Decision()
    for key, by_point in sorted(measured.items()):
        for name in TABLES:
            table = grid_table(slews, loads, by_point, name)
            reference = {point: values[name] for point, values in by_point.items()}
            decide(slews, loads, table, reference, f"{'/'.join(key)}/{name}", decision)
    return decision


def read_template(path):
    """Slew (ns) and load (pF) indices of a committed template."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"template missing: {path}")
    data = tomllib.loads(path.read_text())
    try:
        slews = [float(value) for value in data["template"]["input_net_transition"]]
        loads = [float(value) for value in data["template"]["total_output_net_capacitance"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"template {path} is not readable: {error}") from None
    for name, index in (("input_net_transition", slews), ("total_output_net_capacitance", loads)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])) or index[0] <= 0:
            raise ValueError(f"template {path}: {name} must rise strictly from above 0")
    return slews, loads


def write_template(path, slews, loads, command, history):
    """Write the refined template with its generator and round history."""
    lines = [
        "# gust index template, used by every library",
        f"# Generated by {command}",
        "# Refinement checks every table at every grid-cell centre and splits an axis",
        f"# where interpolation misses ngspice by more than {TRIGGER_PERCENT} % or"
        f" {TRIGGER_NS * 1000:g} ps, for at most {ROUNDS} rounds.",
    ]
    for line in history:
        lines.append(f"# {line}")
    lines += [
        "",
        "[template]",
        "# ns",
        "input_net_transition = [" + ", ".join(f"{value:g}" for value in slews) + "]",
        "# pF",
        "total_output_net_capacitance = [" + ", ".join(f"{value:g}" for value in loads) + "]",
        "",
    ]
    Path(path).write_text("\n".join(lines))
