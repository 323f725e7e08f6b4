"""NLDM table tests"""

import itertools

import pytest

from gust.cells.logic import side_states
from gust.cells.tables import (
    SLEW_OF, TABLES, allowed_error, grid_table, interpolate, midpoint, slowest,
)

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


# two states whose delays are negative, as behind a slow ramp into a light
# load; the one nearer zero is the slower, and its slew goes with it
NEGATIVE_STATES = {
    "A10": state_tables(
        rise=[[-0.0384, 0.02], [0.03, 0.04]],
        fall=[[-0.0076, 0.02], [0.03, 0.04]],
        rise_slew=[[0.101, 0.102], [0.103, 0.104]],
        fall_slew=[[0.111, 0.112], [0.113, 0.114]],
    ),
    "A11": state_tables(
        rise=[[-0.0076, 0.01], [0.02, 0.03]],
        fall=[[-0.0384, 0.01], [0.02, 0.03]],
        rise_slew=[[0.201, 0.202], [0.203, 0.204]],
        fall_slew=[[0.211, 0.212], [0.213, 0.214]],
    ),
}


@pytest.mark.parametrize("order", [("A10", "A11"), ("A11", "A10")], ids="-".join)
def test_slowest_of_negative_delays_is_the_one_nearer_zero(order):
    tables = {name: NEGATIVE_STATES[name] for name in order}
    result, winners = slowest(tables, SMALL_SLEWS, SMALL_LOADS)
    print(f"order {order}: rise {winners['cell_rise'][0][0]}, fall {winners['cell_fall'][0][0]}")
    assert winners["cell_rise"][0][0] == "A11" and winners["cell_fall"][0][0] == "A10"
    assert result["cell_rise"][0][0] == -0.0076 and result["rise_transition"][0][0] == 0.201
    assert result["cell_fall"][0][0] == -0.0076 and result["fall_transition"][0][0] == 0.111


def test_slowest_of_one_state_is_that_state():
    only = {"none": STATES["B1"]}
    result, winners = slowest(only, SMALL_SLEWS, SMALL_LOADS)
    assert result == STATES["B1"]
    assert winners == {"cell_rise": [["none"] * 2] * 2, "cell_fall": [["none"] * 2] * 2}


# slowest side state of a221oi_1

A221OI_INPUTS = ["A1", "A2", "B1", "B2", "C1"]

# C1's side states, where neither A1&A2 nor B1&B2 holds
C1_STATES = [
    "A10_A20_B10_B20", "A10_A20_B10_B21", "A10_A20_B11_B20",
    "A10_A21_B10_B20", "A10_A21_B10_B21", "A10_A21_B11_B20",
    "A11_A20_B10_B20", "A11_A20_B10_B21", "A11_A20_B11_B20",
]

X = "A10_A20_B10_B20"
Y = "A11_A20_B10_B20"

A221_SLEWS = [0.02, 0.2, 1.0]
A221_LOADS = [0.001, 0.03, 0.3]

# Made-up delays of X and Y, unequal at every point, with the larger one
# changing from point to point, and in another pattern for the falling edge.
A221_DELAYS = {
    X: {
        "cell_rise": [[0.050, 0.120, 0.610], [0.090, 0.150, 0.640], [0.210, 0.260, 0.700]],
        "cell_fall": [[0.040, 0.100, 0.500], [0.070, 0.130, 0.520], [0.180, 0.230, 0.600]],
    },
    Y: {
        "cell_rise": [[0.055, 0.110, 0.620], [0.085, 0.160, 0.630], [0.220, 0.250, 0.710]],
        "cell_fall": [[0.035, 0.095, 0.490], [0.075, 0.125, 0.530], [0.185, 0.235, 0.590]],
    },
}

# the larger of X and Y, point by point, written out
A221_WINNERS = {
    "cell_rise": [[Y, X, Y], [X, Y, X], [Y, X, Y]],
    "cell_fall": [[X, X, X], [Y, X, Y], [Y, Y, X]],
}


def a221oi_truth_table():
    table = {}
    for vector in itertools.product((0, 1), repeat=len(A221OI_INPUTS)):
        a1, a2, b1, b2, c1 = vector
        table[vector] = {"Y": int(not ((a1 and a2) or (b1 and b2) or c1))}
    return table


def a221oi_c1_tables():
    """Four tables for each C1 side state, X and Y slowest, the rest faster.

    A state's slew is small where its own delay wins and large elsewhere, and
    the seven faster states have the largest slews of all, so that a slew
    taken from any but the winning state shows.
    """
    tables = {}
    for state in (X, Y):
        tables[state] = dict(A221_DELAYS[state])
        offset = 0.010 if state == X else 0.020
        for delay, slew_table in SLEW_OF.items():
            tables[state][slew_table] = [
                [
                    offset + 0.001 * (3 * i + j)
                    + (0.0 if A221_WINNERS[delay][i][j] == state else 0.5)
                    for j in range(len(A221_LOADS))
                ]
                for i in range(len(A221_SLEWS))
            ]
    others = [state for state in C1_STATES if state not in (X, Y)]
    for number, state in enumerate(others):
        tables[state] = {}
        for delay, slew_table in SLEW_OF.items():
            tables[state][delay] = [
                [
                    min(A221_DELAYS[X][delay][i][j], A221_DELAYS[Y][delay][i][j])
                    - 0.002 * (number + 1)
                    for j in range(len(A221_LOADS))
                ]
                for i in range(len(A221_SLEWS))
            ]
            tables[state][slew_table] = [
                [0.9 + 0.01 * number + 0.001 * (3 * i + j) for j in range(len(A221_LOADS))]
                for i in range(len(A221_SLEWS))
            ]
    return tables


def test_a221oi_c1_state_names():
    states = side_states(A221OI_INPUTS, a221oi_truth_table(), "Y")
    c1 = [state for state in states if state.pin == "C1"]
    print(f"C1 states: {[state.name for state in c1]}")
    assert [state.name for state in c1] == C1_STATES
    assert {state.sense for state in c1} == {"negative_unate"}


def test_a221oi_made_up_delays_change_order():
    # X and Y are unequal everywhere, and each wins somewhere on both edges
    for delay in SLEW_OF:
        x_wins = y_wins = 0
        for i in range(len(A221_SLEWS)):
            for j in range(len(A221_LOADS)):
                x_value = A221_DELAYS[X][delay][i][j]
                y_value = A221_DELAYS[Y][delay][i][j]
                assert x_value != y_value
                x_wins += x_value > y_value
                y_wins += y_value > x_value
        print(f"{delay}: X wins at {x_wins} points, Y at {y_wins}")
        assert x_wins and y_wins


A221_ORDERS = {
    "kit order": C1_STATES,
    "reversed": C1_STATES[::-1],
    "Y first": [Y] + [state for state in C1_STATES if state != Y],
    "X last, Y first": [Y] + [state for state in C1_STATES if state not in (X, Y)] + [X],
}


@pytest.mark.parametrize("order", list(A221_ORDERS.values()), ids=list(A221_ORDERS))
def test_a221oi_slowest_state_and_its_slew(order):
    tables = a221oi_c1_tables()
    ordered = {state: tables[state] for state in order}
    result, winners = slowest(ordered, A221_SLEWS, A221_LOADS)
    print(f"rise winners {winners['cell_rise']}")
    print(f"fall winners {winners['cell_fall']}")
    assert winners == A221_WINNERS

    for delay, slew_table in SLEW_OF.items():
        for i in range(len(A221_SLEWS)):
            for j in range(len(A221_LOADS)):
                winner = A221_WINNERS[delay][i][j]
                assert result[delay][i][j] == A221_DELAYS[winner][delay][i][j]
                assert result[slew_table][i][j] == tables[winner][slew_table][i][j]

                # the winner's slew is the smallest here, so a separate pick would differ
                largest_slew = max(tables[state][slew_table][i][j] for state in tables)
                assert result[slew_table][i][j] < largest_slew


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
