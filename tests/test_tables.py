"""NLDM table tests"""

import itertools

import pytest

from gust.cells.tables import TABLES, allowed_error, grid_table, interpolate, midpoint, slowest

# interpolation

SLEWS = [0.1, 0.3, 0.7]
LOADS = [0.01, 0.03, 0.08]

# rows by slew; no two corners of any grid cell are equal and no cell is a plane
VALUES = [
    [1.0, 2.0, 4.0],
    [1.5, 3.1, 5.3],
    [2.6, 4.4, 7.9],
]


def test_interpolate_off_grid_in_both_axes():
    # slew 0.15 is u = 0.25 into [0.1, 0.3], load 0.025 is v = 0.75 into [0.01, 0.03]:
    # 0.75*0.25*1.0 + 0.25*0.25*1.5 + 0.75*0.75*2.0 + 0.25*0.75*3.1 = 1.9875.
    # Exchanged axes would give 1.7375.
    assert interpolate(SLEWS, LOADS, VALUES, 0.15, 0.025) == pytest.approx(1.9875, rel=1e-12)


def test_interpolate_inside_last_intervals():
    # slew 0.6 is u = 0.75 into [0.3, 0.7], load 0.04 is v = 0.2 into [0.03, 0.08]:
    # 0.25*0.8*3.1 + 0.75*0.8*4.4 + 0.25*0.2*5.3 + 0.75*0.2*7.9 = 4.71.
    assert interpolate(SLEWS, LOADS, VALUES, 0.6, 0.04) == pytest.approx(4.71, rel=1e-12)


def test_interpolate_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_extrapolate_beyond_last_index():
    # slew 0.9 is u = 1.5 on [0.3, 0.7], load 0.1 is v = 1.4 on [0.03, 0.08]:
    # (-0.5)(-0.4)*3.1 + 1.5*(-0.4)*4.4 + (-0.5)*1.4*5.3 + 1.5*1.4*7.9
    # = 0.62 - 2.64 - 3.71 + 16.59 = 10.86.
    assert interpolate(SLEWS, LOADS, VALUES, 0.9, 0.1) == pytest.approx(10.86, rel=1e-12)


def test_extrapolate_below_first_index():
    # slew 0.05 is u = -0.25 on [0.1, 0.3], load 0.005 is v = -0.25 on [0.01, 0.03]:
    # 1.25*1.25*1.0 + (-0.25)*1.25*1.5 + 1.25*(-0.25)*2.0 + 0.0625*3.1
    # = 1.5625 - 0.46875 - 0.625 + 0.19375 = 0.6625.
    assert interpolate(SLEWS, LOADS, VALUES, 0.05, 0.005) == pytest.approx(0.6625, rel=1e-12)


def test_interpolate_refuses_single_point_index():
    with pytest.raises(ValueError):
        interpolate([0.1], LOADS, [VALUES[0]], 0.1, 0.02)


# slowest side state

SMALL_SLEWS = [0.1, 0.5]
SMALL_LOADS = [0.01, 0.1]


def state_tables(rise, fall, rise_slew, fall_slew):
    return {
        "cell_rise": rise,
        "rise_transition": rise_slew,
        "cell_fall": fall,
        "fall_transition": fall_slew,
    }


# Three states whose order changes from point to point and between edges.
# Each state's slews are the smallest where its delay is the largest, so
# taking the largest slew on its own gives a different table.
STATES = {
    "B0": state_tables(
        rise=[[0.30, 0.10], [0.10, 0.20]],
        fall=[[0.10, 0.40], [0.20, 0.10]],
        rise_slew=[[0.011, 0.091], [0.091, 0.091]],
        fall_slew=[[0.091, 0.012], [0.091, 0.091]],
    ),
    "B1": state_tables(
        rise=[[0.20, 0.35], [0.15, 0.10]],
        fall=[[0.30, 0.20], [0.10, 0.35]],
        rise_slew=[[0.092, 0.021], [0.092, 0.092]],
        fall_slew=[[0.022, 0.092], [0.092, 0.023]],
    ),
    "C1": state_tables(
        rise=[[0.10, 0.20], [0.25, 0.30]],
        fall=[[0.20, 0.10], [0.30, 0.20]],
        rise_slew=[[0.093, 0.093], [0.031, 0.033]],
        fall_slew=[[0.093, 0.093], [0.032, 0.093]],
    ),
}

# winners and their values, written out point by point
EXPECTED_WINNERS = {
    "cell_rise": [["B0", "B1"], ["C1", "C1"]],
    "cell_fall": [["B1", "B0"], ["C1", "B1"]],
}
EXPECTED = {
    "cell_rise": [[0.30, 0.35], [0.25, 0.30]],
    "rise_transition": [[0.011, 0.021], [0.031, 0.033]],
    "cell_fall": [[0.30, 0.40], [0.30, 0.35]],
    "fall_transition": [[0.022, 0.012], [0.032, 0.023]],
}


@pytest.mark.parametrize(
    "order", list(itertools.permutations(STATES)), ids=lambda order: "-".join(order)
)
def test_slowest_state_and_its_slew_win(order):
    tables = {name: STATES[name] for name in order}
    result, winners = slowest(tables, SMALL_SLEWS, SMALL_LOADS)
    print(f"order {order}: rise winners {winners['cell_rise']}, fall winners {winners['cell_fall']}")
    assert winners == EXPECTED_WINNERS
    for name in TABLES:
        assert result[name] == EXPECTED[name], name


def test_slowest_of_one_state_is_that_state():
    only = {"none": STATES["B1"]}
    result, winners = slowest(only, SMALL_SLEWS, SMALL_LOADS)
    assert result == STATES["B1"]
    assert winners == {"cell_rise": [["none"] * 2] * 2, "cell_fall": [["none"] * 2] * 2}


# helpers

def test_grid_table_rows_by_slew():
    measured = {
        (slew, load): {"cell_rise": 10 * i + j}
        for i, slew in enumerate(SMALL_SLEWS)
        for j, load in enumerate(SMALL_LOADS)
    }
    assert grid_table(SMALL_SLEWS, SMALL_LOADS, measured, "cell_rise") == [[0, 1], [10, 11]]


def test_grid_table_missing_point_fails():
    measured = {(0.1, 0.01): {"cell_rise": 1.0}}
    with pytest.raises(KeyError):
        grid_table(SMALL_SLEWS, SMALL_LOADS, measured, "cell_rise")


@pytest.mark.parametrize(
    "reference, allowed",
    [(1.0, 0.025), (-1.0, 0.025), (0.04, 0.001), (0.039, 0.001), (0.041, 0.041 * 0.025)],
)
def test_allowed_error_takes_the_larger(reference, allowed):
    assert allowed_error(reference, 2.5, 0.001) == pytest.approx(allowed)


def test_midpoint_kinds():
    assert midpoint([0.01, 0.04], 0) == pytest.approx(0.025)
    assert midpoint([0.01, 0.04], 0, geometric=True) == pytest.approx(0.02)
    assert midpoint([0.1, 0.2, 0.5], 1) == pytest.approx(0.35)
