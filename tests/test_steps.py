"""Step rule comparison tests"""

import pytest

from gust.cells import steps
from gust.cells.steps import Difference, worst_differences
from gust.cells.tables import TABLES

POINTS = [(0.02, 0.001), (0.5, 0.1)]


def values(**changes):
    """Made-up values in ns, equal in every table unless changed."""
    base = {"cell_rise": 0.200, "rise_transition": 0.100, "cell_fall": 0.300, "fall_transition": 0.150}
    base.update(changes)
    return base


def test_limit_values_are_the_issue():
    assert steps.LIMIT_PERCENT == 0.5
    assert steps.LIMIT_NS == 0.0005


@pytest.mark.parametrize(
    "fixed_ns, change_ns, within",
    [
        (0.200, 0.00099, True),   # 0.5 % of 200 ps is 1 ps
        (0.200, 0.00101, False),
        (0.050, 0.00049, True),   # 0.5 % of 50 ps is 0.25 ps, so 0.5 ps rules
        (0.050, 0.00051, False),
    ],
    ids=["0.99 ps at 200 ps", "1.01 ps at 200 ps", "0.49 ps at 50 ps", "0.51 ps at 50 ps"],
)
def test_limit_just_past_each_side(fixed_ns, change_ns, within):
    difference = Difference("cell_rise", POINTS[0], fixed_ns, fixed_ns + change_ns)
    print(f"{change_ns * 1000:.2f} ps at {fixed_ns * 1000:.0f} ps: {difference.ratio:.3f} of the limit")
    assert (difference.ratio <= 1.0) == within


@pytest.mark.parametrize("order", [1, -1], ids=["worst last", "worst first"])
def test_worst_point_in_both_orders(order):
    # the second point moves more in cell_fall, the first more in rise_transition
    fixed = [values(), values()]
    edge = [values(cell_fall=0.3003, rise_transition=0.1004), values(cell_fall=0.3018)]
    points = POINTS[::order]
    fixed, edge = fixed[::order], edge[::order]
    worst = {difference.table: difference for difference in worst_differences(points, fixed, edge)}
    assert list(worst) == list(TABLES)
    assert worst["cell_fall"].point == (0.5, 0.1)
    assert worst["cell_fall"].change_ns == pytest.approx(0.0018)
    assert worst["rise_transition"].point == (0.02, 0.001)
    assert worst["cell_fall"].ratio > 1.0


def test_edge_slower_or_faster_counts_alike():
    slower = Difference("cell_rise", POINTS[0], 0.200, 0.2012)
    faster = Difference("cell_rise", POINTS[0], 0.200, 0.1988)
    assert slower.ratio == pytest.approx(faster.ratio)


def test_point_count_mismatch_fails():
    with pytest.raises(ValueError, match="one value set per point"):
        worst_differences(POINTS, [values()], [values(), values()])


def test_missing_table_fails():
    broken = values()
    del broken["fall_transition"]
    with pytest.raises(KeyError):
        worst_differences(POINTS[:1], [values()], [broken])


@pytest.mark.parametrize(
    "delays",
    [
        {"slow_1p08V_125C": 1.9, "typ_1p20V_25C": 1.2, "fast_1p32V_m40C": 0.8},
        {"fast_1p32V_m40C": 0.8, "typ_1p20V_25C": 1.2, "slow_1p08V_125C": 1.9},
    ],
    ids=["slowest first", "slowest last"],
)
def test_slowest_corner_in_both_orders(delays):
    assert steps.slowest_name(delays) == "slow_1p08V_125C"


def test_slowest_corner_refuses_a_tie_or_nothing():
    with pytest.raises(ValueError, match="tie"):
        steps.slowest_name({"typ_0p90V_m40C": 1.5, "slow_1p08V_125C": 1.5})
    with pytest.raises(ValueError, match="no corner"):
        steps.slowest_name({})


# endings

def ending_values(rise):
    return {"cell_rise": rise, "rise_transition": 0.05, "cell_fall": 0.1, "fall_transition": 0.04}


def test_changed_points_by_written_digits():
    points = [(0.1, 0.01), (0.5, 0.1), (2.5, 0.3)]
    before = [ending_values(0.1234561), ending_values(0.2), ending_values(0.3)]
    after = [ending_values(0.1234564), ending_values(0.200001), ending_values(0.3)]
    # the first differs past the sixth digit only, the second in it
    assert steps.changed_points(points, before, after) == [(0.5, 0.1)]
    assert steps.changed_points(points, after, before) == [(0.5, 0.1)]


def test_changed_points_of_unequal_runs_fails():
    with pytest.raises(ValueError, match="one value set per point"):
        steps.changed_points([(0.1, 0.01)], [ending_values(0.1)], [])
