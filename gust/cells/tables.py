"""NLDM tables"""

import bisect
import math

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# delay table and the slew table that goes with it
SLEW_OF = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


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


def slowest(states_tables, slews, loads):
    """Tables of the slowest side state at each point.

    states_tables maps a state name to its four tables. At each point and
    output edge, the state with the largest delay wins, and its slew goes
    with it. Returns the tables and, per edge, the winning state at each point.
    """
    names = list(states_tables)
    result = {name: [[None] * len(loads) for _ in slews] for name in TABLES}
    winners = {delay: [[None] * len(loads) for _ in slews] for delay in SLEW_OF}
    for i in range(len(slews)):
        for j in range(len(loads)):
            for delay, slew_table in SLEW_OF.items():
                best = max(names, key=lambda state: states_tables[state][delay][i][j])
                result[delay][i][j] = states_tables[best][delay][i][j]
                result[slew_table][i][j] = states_tables[best][slew_table][i][j]
                winners[delay][i][j] = best
    return result, winners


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
