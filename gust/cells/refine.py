"""Index refinement"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gust.cells.tables import TABLES, allowed_error, grid_table, interpolate, midpoint

# trigger at grid-cell centres: the larger of these
TRIGGER_PERCENT = 2.5
TRIGGER_NS = 0.001

ROUNDS = 4

# First slew of every index, in ns, added below the kit's 18.6 ps. The six
# cells' fastest output edge in the CI libraries is 5.76 ps (inv_2 at
# typ_1p65V_m40C into 1 fF), and OpenSTA extrapolates a table linearly below
# its first slew: there it put inv_2 0.76 ps slow at a 10 ps input slew.
FASTEST_SLEW_NS = 0.004


def starting_index(template):
    """Slews and loads that refinement starts from: the kit's template, led by FASTEST_SLEW_NS.

    A kit template whose first slew already lies at or below it is kept as
    it is.
    """
    slews = [float(value) for value in template["index_1"]]
    loads = [float(value) for value in template["index_2"]]
    if not slews or not loads:
        raise ValueError("the kit's delay template has an empty index")
    if slews[0] > FASTEST_SLEW_NS:
        slews.insert(0, FASTEST_SLEW_NS)
    return slews, loads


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


def summary(round_number, slews, loads, decision):
    """One line of a cell's round history."""
    text = f"round {round_number}: {len(slews)} x {len(loads)}, {len(decision.misses)} centre misses"
    worst = max(decision.misses, key=lambda miss: miss.error_ns / miss.allowed_ns, default=None)
    if worst is not None:
        text += (
            f", worst {worst.table} cell ({worst.slew_interval}, {worst.load_interval})"
            f" {worst.error_ns * 1000:.2f} ps over {worst.allowed_ns * 1000:.2f} ps"
        )
    return text


def refine_cells(start, measure, report=print):
    """Refine each cell's index on its own tables.

    start maps a cell to its first (slews, loads). measure({cell: [points]})
    returns {key: [values per point]} for every side state, key[0] being the
    cell. Every point is measured once. Returns {cell: (slews, loads, history)}.
    """
    indices = dict(start)
    history = {cell: [] for cell in start}
    known = {}
    simulated = {cell: set() for cell in start}
    open_cells = set(start)
    for round_number in range(1, ROUNDS + 2):

        # measure the points no earlier round has
        wanted = {}
        missing = {}
        for cell in sorted(open_cells):
            slews, loads = indices[cell]
            grid = [(slew, load) for slew in slews for load in loads]
            wanted[cell] = sorted(set(grid) | set(check_points(slews, loads)))
            missing[cell] = [point for point in wanted[cell] if point not in simulated[cell]]
        if any(missing.values()):
            for key, values in measure(missing).items():
                if len(values) != len(missing[key[0]]):
                    raise ValueError(f"{'/'.join(key)}: {len(values)} values for "
                                     f"{len(missing[key[0]])} points")
                known.setdefault(key, {}).update(zip(missing[key[0]], values))
            for cell in open_cells:
                simulated[cell].update(missing[cell])

        # decide each cell's splits on its own tables
        for cell in sorted(open_cells):
            slews, loads = indices[cell]
            by_state = {
                key: {point: values[point] for point in wanted[cell]}
                for key, values in known.items() if key[0] == cell
            }
            if not by_state:
                raise ValueError(f"no side state of {cell} was measured")
            decision = decide_all(slews, loads, by_state)
            line = summary(round_number, slews, loads, decision)
            report(f"{cell} {line}")
            history[cell].append(line)
            if not decision.misses:
                open_cells.discard(cell)
            elif round_number > ROUNDS:
                history[cell].append(f"stopped after {ROUNDS} rounds with misses")
                open_cells.discard(cell)
            else:
                indices[cell] = split(slews, loads, decision)
        if not open_cells:
            break
    return {cell: (*indices[cell], history[cell]) for cell in start}


class TemplateError(ValueError):
    """A committed index template that is missing, garbled or lacks a cell."""


def _index(path, cell, data, name):
    try:
        values = data[name]
        if not isinstance(values, list) or any(isinstance(value, bool) for value in values):
            raise TypeError("not a list of numbers")
        index = [float(value) for value in values]
    except (KeyError, TypeError, ValueError) as error:
        raise TemplateError(f"template {path}: {cell} has no readable {name} ({error})") from None
    if not all(math.isfinite(value) for value in index):
        raise TemplateError(f"template {path}: {cell} {name} holds a value that is not finite")
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])) or index[0] <= 0:
        raise TemplateError(f"template {path}: {cell} {name} must rise strictly from above 0")
    return index


def read_template(path):
    """Slew (ns) and load (pF) indices of every cell in a committed template.

    Returns {cell: (slews, loads)}.
    """
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"template {path} is not readable: {error}") from None
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise TemplateError(f"template {path} holds no [cell.NAME] table")
    return {
        cell: (
            _index(path, cell, entry, "input_net_transition"),
            _index(path, cell, entry, "total_output_net_capacitance"),
        )
        for cell, entry in cells.items()
    }


def check_within(starts, kit_starts, path):
    """Fail unless each committed index holds the kit's index of its cell, first slew included.

    Refinement only adds points, so a committed index that lacks one of the
    kit's points, or reaches past its ends, was not refined from it.
    """
    for cell, (slews, loads) in starts.items():
        kit_slews, kit_loads = kit_starts[cell]
        if not (set(kit_slews) <= set(slews) and set(kit_loads) <= set(loads)):
            raise TemplateError(f"template {path}: {cell} lacks points of the kit's index")
        if (slews[0], slews[-1], loads[0], loads[-1]) != (
            kit_slews[0], kit_slews[-1], kit_loads[0], kit_loads[-1]
        ):
            raise TemplateError(f"template {path}: {cell} does not end where the kit's index does")


def cell_template(templates, cell, path):
    """Indices of one cell, failing plainly where the template lacks it."""
    if cell not in templates:
        raise TemplateError(f"template {path} has no index for {cell}; run gust refine for it")
    return templates[cell]


def histories(path):
    """Round history of each cell in an existing template, from its comments."""
    histories = {}
    current = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("[cell."):
            current = line.strip()[len("[cell."):-1]
            histories[current] = []
        elif current is not None and line.startswith("# "):
            histories[current].append(line[2:])
    return histories


def write_template(path, refined, command):
    """Write the refined templates with their generator and round history.

    refined maps a cell to (slews, loads, history). Cells of an existing
    file that this run did not refine are kept with their own history.
    """
    path = Path(path)
    cells = {}
    if path.is_file():
        kept = histories(path)
        for cell, (slews, loads) in read_template(path).items():
            cells[cell] = (slews, loads, kept.get(cell, []))
    cells.update(refined)
    lines = [
        "# gust index templates, one lu_table_template per cell, used by every library",
        f"# Generated by {command}",
        "# Refinement checks every table of a cell at every grid-cell centre and splits",
        f"# an axis where interpolation misses ngspice by more than {TRIGGER_PERCENT} % or"
        f" {TRIGGER_NS * 1000:g} ps,",
        f"# for at most {ROUNDS} rounds. Slews in ns, loads in pF.",
    ]
    for cell in sorted(cells):
        slews, loads, history = cells[cell]
        lines += ["", f"[cell.{cell}]"]
        lines += [f"# {line}" for line in history]
        lines += [
            "input_net_transition = [" + ", ".join(f"{value:g}" for value in slews) + "]",
            "total_output_net_capacitance = ["
            + ", ".join(f"{value:g}" for value in loads) + "]",
        ]
    path.write_text("\n".join(lines) + "\n")
