"""NLDM tables"""

import bisect
import math

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def interpolate(slews, loads, values, slew, load):
    """Bilinear interpolation in a table values[slew][load], as OpenSTA reads it.

    Points outside the index extrapolate from the last interval.
    """
    i = _interval(slews, slew)
    j = _interval(loads, load)
    s0, s1 = slews[i], slews[i + 1]
    c0, c1 = loads[j], loads[j + 1]
    u = (slew - s0) / (s1 - s0)
    v = (load - c0) / (c1 - c0)
    return (
        (1 - u) * (1 - v) * values[i][j]
        + u * (1 - v) * values[i + 1][j]
        + (1 - u) * v * values[i][j + 1]
        + u * v * values[i + 1][j + 1]
    )


def _interval(index, value):
    if len(index) < 2:
        raise ValueError("an index needs two points to interpolate")
    position = bisect.bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def grid_table(slews, loads, measured, name):
    """Arrange measured points {(slew, load): {table: value}} as rows by slew."""
    return [[measured[(slew, load)][name] for load in loads] for slew in slews]


class TableError(ValueError):
    """A side state's table that is missing or garbled."""


def _checked(tables, slews, loads, name, where):
    """One table of a side state, with a finite number at every point."""
    rows = tables.get(name) if isinstance(tables, dict) else None
    if rows is None:
        raise TableError(f"{where}: no {name} table")
    shaped = (
        isinstance(rows, (list, tuple)) and len(rows) == len(slews)
        and all(isinstance(row, (list, tuple)) and len(row) == len(loads) for row in rows)
    )
    if not shaped:
        raise TableError(f"{where}: {name} is not {len(slews)} rows of {len(loads)} values")
    for row in rows:
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{where}: {name} holds {value!r}, not a number")
    return rows


def largest(states_tables, slews, loads, cell, pin):
    """Tables of the group without when: the largest value over the side states.

    states_tables maps a state name to its four tables, each keyed by its
    output edge, whatever input edge the state needs. Each table takes its
    own largest value at each point, so a slew is the largest of any state
    and not the slew of the state with the largest delay. Returns the tables
    and, per table, the state that gives the value at each point, the first
    of equals in the order given. A missing or garbled table fails with its
    cell, pin and state.
    """
    if not states_tables:
        raise TableError(f"{cell} pin {pin}: no side state")
    checked = {
        state: {
            name: _checked(tables, slews, loads, name, f"{cell} pin {pin} side state {state}")
            for name in TABLES
        }
        for state, tables in states_tables.items()
    }
    names = list(checked)
    result = {name: [[None] * len(loads) for _ in slews] for name in TABLES}
    sources = {name: [[None] * len(loads) for _ in slews] for name in TABLES}
    for name in TABLES:
        for i in range(len(slews)):
            for j in range(len(loads)):
                best = max(names, key=lambda state: checked[state][name][i][j])
                result[name][i][j] = checked[best][name][i][j]
                sources[name][i][j] = best
    return result, sources


def allowed_error(reference, percent, floor_ns):
    """Larger of a share of the reference and an absolute floor, in ns."""
    return max(abs(reference) * percent / 100.0, floor_ns)


def midpoint(index, interval, geometric=False):
    """Midpoint of one interval of an index, geometric where asked."""
    low, high = index[interval], index[interval + 1]
    if geometric:
        return _round(math.sqrt(low * high))
    return _round((low + high) / 2)


def _round(value):
    return float(f"{value:.5g}")
