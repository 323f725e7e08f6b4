"""Logic function and side state tests"""

import itertools

import pytest

from gust.cells.logic import (
    SideState,
    cell_logic,
    liberty_function,
    pin_sense,
    read_level,
    side_states,
)
from gust.spice.runner import SpiceError

# truth tables given in full, vectors in input order

NAND3B_INPUTS = ["A_N", "B", "C"]
NAND3B = {
    (0, 0, 0): 1,
    (0, 0, 1): 1,
    (0, 1, 0): 1,
    (0, 1, 1): 0,
    (1, 0, 0): 1,
    (1, 0, 1): 1,
    (1, 1, 0): 1,
    (1, 1, 1): 1,
}

XNOR2_INPUTS = ["A", "B"]
XNOR2 = {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}

# a 2-to-1 multiplexer: Y = S ? A1 : A0
MUX2_INPUTS = ["A0", "A1", "S"]
MUX2 = {
    (0, 0, 0): 0,
    (0, 0, 1): 0,
    (0, 1, 0): 0,
    (0, 1, 1): 1,
    (1, 0, 0): 1,
    (1, 0, 1): 0,
    (1, 1, 0): 1,
    (1, 1, 1): 1,
}


def as_table(levels):
    return {vector: {"Y": level} for vector, level in levels.items()}


def state_set(states):
    return {(state.pin, tuple(sorted(state.levels.items())), state.sense) for state in states}


@pytest.mark.parametrize(
    "inputs, levels",
    [(NAND3B_INPUTS, NAND3B), (XNOR2_INPUTS, XNOR2), (MUX2_INPUTS, MUX2)],
    ids=["nand3b", "xnor2", "mux2"],
)
def test_function_matches_every_vector(inputs, levels, liberty_eval):
    function = liberty_function(inputs, as_table(levels), "Y")
    print(f"function {function}")
    for vector, level in levels.items():
        assert liberty_eval(function, dict(zip(inputs, vector))) == level, vector


@pytest.mark.parametrize("level, text", [(0, "0"), (1, "1")])
def test_constant_function(level, text):
    table = {vector: {"Y": level} for vector in itertools.product((0, 1), repeat=2)}
    assert liberty_function(["A", "B"], table, "Y") == text


def test_nand3b_side_states():
    states = side_states(NAND3B_INPUTS, as_table(NAND3B), "Y")
    assert state_set(states) == {
        ("A_N", (("B", 1), ("C", 1)), "positive_unate"),
        ("B", (("A_N", 0), ("C", 1)), "negative_unate"),
        ("C", (("A_N", 0), ("B", 1)), "negative_unate"),
    }
    assert len(states) == 3


def test_xnor2_side_states():
    states = side_states(XNOR2_INPUTS, as_table(XNOR2), "Y")
    assert state_set(states) == {
        ("A", (("B", 0),), "negative_unate"),
        ("A", (("B", 1),), "positive_unate"),
        ("B", (("A", 0),), "negative_unate"),
        ("B", (("A", 1),), "positive_unate"),
    }


def test_mux2_side_states():
    states = side_states(MUX2_INPUTS, as_table(MUX2), "Y")
    assert state_set(states) == {
        ("A0", (("A1", 0), ("S", 0)), "positive_unate"),
        ("A0", (("A1", 1), ("S", 0)), "positive_unate"),
        ("A1", (("A0", 0), ("S", 1)), "positive_unate"),
        ("A1", (("A0", 1), ("S", 1)), "positive_unate"),
        ("S", (("A0", 0), ("A1", 1)), "positive_unate"),
        ("S", (("A0", 1), ("A1", 0)), "negative_unate"),
    }


def test_side_state_names_and_conditions():
    state = SideState("B", "Y", {"A_N": 0, "C": 1}, "negative_unate")
    assert state.name == "A_N0_C1"
    assert state.when == "!A_N&C"
    assert state.sdf_cond == "A_N == 1'b0 && C == 1'b1"
    assert SideState("A", "Y", {}, "negative_unate").name == "none"


def test_side_state_when_matches_its_levels(liberty_eval):
    # each state's when holds for its own levels and fails when any one flips
    for state in side_states(MUX2_INPUTS, as_table(MUX2), "Y"):
        assert liberty_eval(state.when, state.levels) == 1
        for pin in state.levels:
            flipped = dict(state.levels, **{pin: 1 - state.levels[pin]})
            assert liberty_eval(state.when, flipped) == 0


@pytest.mark.parametrize(
    "senses, expected",
    [
        (["positive_unate"], "positive_unate"),
        (["negative_unate", "negative_unate"], "negative_unate"),
        (["positive_unate", "negative_unate"], "non_unate"),
        (["negative_unate", "positive_unate"], "non_unate"),
    ],
)
def test_pin_sense(senses, expected):
    states = [SideState("A", "Y", {"B": index}, sense) for index, sense in enumerate(senses)]
    assert pin_sense(states) == expected


def test_pin_sense_from_tables():
    nand3b = side_states(NAND3B_INPUTS, as_table(NAND3B), "Y")
    xnor2 = side_states(XNOR2_INPUTS, as_table(XNOR2), "Y")

    def sense(states, pin):
        return pin_sense([state for state in states if state.pin == pin])

    assert sense(nand3b, "A_N") == "positive_unate"
    assert sense(nand3b, "B") == "negative_unate"
    assert sense(xnor2, "A") == "non_unate"
    assert sense(xnor2, "B") == "non_unate"


# output levels

@pytest.mark.parametrize(
    "value, level", [(1.2, 1), (1.081, 1), (0.0, 0), (0.119, 0)], ids=str
)
def test_read_level(value, level):
    assert read_level(value, 1.2, "probe") == level


@pytest.mark.parametrize("value", [0.6, 1.079, 0.121], ids=str)
def test_undecided_level_fails(value):
    with pytest.raises(SpiceError, match="neither 0 nor 1"):
        read_level(value, 1.2, "probe")


# ngspice

@pytest.mark.spice
def test_nand3b_logic_in_ngspice(kit, typ, run_folder, cache, liberty_eval):
    logic = cell_logic(kit, "sg13g2_nand3b_1", typ, "* gust test logic nand3b_1", run_folder, cache)
    function = logic.functions["Y"]
    print(f"sg13g2_nand3b_1 at {typ.name}: Y = {function}")
    assert logic.inputs == NAND3B_INPUTS
    assert logic.outputs == ["Y"]

    # compare with !(!A_N & B & C) on every vector
    for vector in itertools.product((0, 1), repeat=3):
        a_n, b, c = vector
        expected = 1 - ((1 - a_n) & b & c)
        assert liberty_eval(function, dict(zip(NAND3B_INPUTS, vector))) == expected, vector
        assert logic.table[vector]["Y"] == expected

    assert len(logic.states) == 3
    assert state_set(logic.states) == state_set(side_states(NAND3B_INPUTS, as_table(NAND3B), "Y"))
