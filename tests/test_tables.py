"""NLDM table tests"""

import itertools

import pytest

from gust.cells.logic import side_states
from gust.cells.tables import (
    TABLES, TableError, allowed_error, grid_table, interpolate, largest, midpoint,
)

# delay table and the slew table that goes with it
SLEW_OF = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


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


# largest value over the side states

SMALL_SLEWS = [0.1, 0.5]
SMALL_LOADS = [0.01, 0.1]


def state_tables(rise, fall, rise_slew, fall_slew):
    return {
        "cell_rise": rise,
        "rise_transition": rise_slew,
        "cell_fall": fall,
        "fall_transition": fall_slew,
    }


# Three states whose order changes from point to point, between edges and
# between a delay and its slew. Each state's slews are the smallest where
# its delay is the largest, so that the slew of the slowest state, the old
# rule, gives a different table.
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

# the largest of the three in each table, point by point, written out
EXPECTED_SOURCES = {
    "cell_rise": [["B0", "B1"], ["C1", "C1"]],
    "rise_transition": [["C1", "C1"], ["B1", "B1"]],
    "cell_fall": [["B1", "B0"], ["C1", "B1"]],
    "fall_transition": [["C1", "C1"], ["B1", "C1"]],
}
EXPECTED = {
    "cell_rise": [[0.30, 0.35], [0.25, 0.30]],
    "rise_transition": [[0.093, 0.093], [0.092, 0.092]],
    "cell_fall": [[0.30, 0.40], [0.30, 0.35]],
    "fall_transition": [[0.093, 0.093], [0.092, 0.093]],
}


@pytest.mark.parametrize(
    "order", list(itertools.permutations(STATES)), ids=lambda order: "-".join(order)
)
def test_largest_value_of_each_table(order):
    tables = {name: STATES[name] for name in order}
    result, sources = largest(tables, SMALL_SLEWS, SMALL_LOADS, "sg13g2_made_up", "A")
    for name in TABLES:
        print(f"order {order}: {name} from {sources[name]}")
    assert sources == EXPECTED_SOURCES
    for name in TABLES:
        assert result[name] == EXPECTED[name], name

    # check that no slew follows its delay's state, as the old rule had it
    for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        for i in range(len(SMALL_SLEWS)):
            for j in range(len(SMALL_LOADS)):
                assert sources[slew][i][j] != sources[delay][i][j], (slew, i, j)


# two states whose delays are negative, as behind a slow ramp into a light
# load; the one nearer zero is the larger, and each slew is taken on its own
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
def test_largest_of_negative_delays_is_the_one_nearer_zero(order):
    tables = {name: NEGATIVE_STATES[name] for name in order}
    result, sources = largest(tables, SMALL_SLEWS, SMALL_LOADS, "sg13g2_a221oi_1", "C1")
    print(f"order {order}: rise {sources['cell_rise'][0][0]}, fall {sources['cell_fall'][0][0]}")
    assert sources["cell_rise"][0][0] == "A11" and sources["cell_fall"][0][0] == "A10"
    assert result["cell_rise"][0][0] == -0.0076 and result["rise_transition"][0][0] == 0.201
    assert result["cell_fall"][0][0] == -0.0076 and result["fall_transition"][0][0] == 0.211


def test_largest_of_one_state_is_that_state():
    only = {"none": STATES["B1"]}
    result, sources = largest(only, SMALL_SLEWS, SMALL_LOADS, "sg13g2_inv_2", "A")
    assert result == STATES["B1"]
    assert sources == {name: [["none"] * 2] * 2 for name in TABLES}


# xnor2_1 A at 2.5074 ns, rows of one slew and columns of 4.8 and 9.5 fF,
# as in the typ sample library: B has the larger delay at 4.8 fF and !B at
# 9.5 fF, while !B has the larger rising slew at both
XNOR_LOADS = [0.0048374, 0.0094782]
XNOR_SLEWS = [2.5074]
XNOR_STATES = {
    "B1": state_tables(
        rise=[[0.3765, 0.4028]], fall=[[0.3001, 0.3102]],
        rise_slew=[[0.0893, 0.1049]], fall_slew=[[0.0601, 0.0702]],
    ),
    "B0": state_tables(
        rise=[[0.3436, 0.4332]], fall=[[0.2950, 0.3203]],
        rise_slew=[[0.3284, 0.3912]], fall_slew=[[0.0580, 0.0711]],
    ),
}


@pytest.mark.parametrize("order", [("B1", "B0"), ("B0", "B1")], ids="-".join)
def test_xnor_rise_where_the_slowest_state_changes(order):
    tables = {name: XNOR_STATES[name] for name in order}
    result, sources = largest(tables, XNOR_SLEWS, XNOR_LOADS, "sg13g2_xnor2_1", "A")
    print(f"order {order}: cell_rise {result['cell_rise']} from {sources['cell_rise']},"
          f" rise_transition {result['rise_transition']} from {sources['rise_transition']}")

    # the delay changes state between the two loads, the slew does not
    assert sources["cell_rise"] == [["B1", "B0"]]
    assert result["cell_rise"] == [[0.3765, 0.4332]]
    assert sources["rise_transition"] == [["B0", "B0"]]
    assert result["rise_transition"] == [[0.3284, 0.3912]]

    # the falling output changes state in each table on its own
    assert sources["cell_fall"] == [["B1", "B0"]] and sources["fall_transition"] == [["B1", "B0"]]
    assert result["fall_transition"] == [[0.0601, 0.0711]]


# a missing or garbled state table

def garbled(name, rows):
    tables = {state: dict(XNOR_STATES[state]) for state in XNOR_STATES}
    if rows is None:
        del tables["B0"][name]
    else:
        tables["B0"][name] = rows
    return tables


@pytest.mark.parametrize("name, rows, message", [
    ("rise_transition", None, "no rise_transition table"),
    ("cell_fall", [[0.3]], "cell_fall is not 1 rows of 2 values"),
    ("cell_fall", [[0.3, 0.3], [0.3, 0.3]], "cell_fall is not 1 rows of 2 values"),
    ("fall_transition", [[0.06, float("nan")]], "fall_transition holds nan, not a number"),
    ("cell_rise", [[0.3, "0.4"]], "cell_rise holds '0.4', not a number"),
    ("cell_rise", [[0.3, None]], "cell_rise holds None, not a number"),
], ids=["missing", "short row", "extra row", "not finite", "text", "none"])
def test_garbled_state_table_fails_with_cell_pin_and_state(name, rows, message):
    with pytest.raises(TableError) as caught:
        largest(garbled(name, rows), XNOR_SLEWS, XNOR_LOADS, "sg13g2_xnor2_1", "A")
    print(caught.value)
    assert str(caught.value) == f"sg13g2_xnor2_1 pin A side state B0: {message}"


def test_no_state_fails():
    with pytest.raises(TableError, match="sg13g2_xnor2_1 pin A: no side state"):
        largest({}, XNOR_SLEWS, XNOR_LOADS, "sg13g2_xnor2_1", "A")


# largest value over the side states of a221oi_1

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
    the seven faster states have the largest slews of all, so that the slew
    of the slowest state, the old rule, differs from the largest slew.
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
def test_a221oi_largest_delay_and_slew(order):
    tables = a221oi_c1_tables()
    ordered = {state: tables[state] for state in order}
    result, sources = largest(ordered, A221_SLEWS, A221_LOADS, "sg13g2_a221oi_1", "C1")
    print(f"rise sources {sources['cell_rise']}")
    print(f"fall sources {sources['cell_fall']}")
    assert {delay: sources[delay] for delay in SLEW_OF} == A221_WINNERS

    # The last of the faster states has the largest slews, 0.96 ns and up.
    faster = [state for state in C1_STATES if state not in (X, Y)][-1]
    for delay, slew_table in SLEW_OF.items():
        for i in range(len(A221_SLEWS)):
            for j in range(len(A221_LOADS)):
                winner = A221_WINNERS[delay][i][j]
                assert result[delay][i][j] == A221_DELAYS[winner][delay][i][j]
                assert sources[slew_table][i][j] == faster
                assert result[slew_table][i][j] == pytest.approx(0.96 + 0.001 * (3 * i + j))
                assert result[slew_table][i][j] > tables[winner][slew_table][i][j]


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
