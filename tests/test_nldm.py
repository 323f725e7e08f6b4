"""NLDM measurement tests"""

import pytest

from gust.cells.logic import SideState
from gust.cells.nldm import (
    Thresholds,
    Window,
    measure_state,
    output_edges,
    point_block,
    ramp,
    read_points,
)
from gust.spice.runner import SpiceError, run_deck

TABLE_NAMES = ["cell_fall", "fall_transition", "cell_rise", "rise_transition"]

# the reference decks' point, and the tolerance against them
POINT = (0.1, 0.02)
TOLERANCE = 0.02


INV_STATE = SideState("A", "Y", {}, "negative_unate")
NAND3B_STATE = SideState("B", "Y", {"A_N": 0, "C": 1}, "negative_unate")


def relative(value, reference):
    return abs(value - reference) / abs(reference)


def run_reference_deck(kit, reference_decks, name, tmp_path, cache):
    """Run a reference deck from tests/cases/decks and return its four values in ns."""
    text = (reference_decks / name).read_text()
    values = run_deck(kit, text, TABLE_NAMES, tmp_path / "reference", cache)
    return {table: values[table] * 1e9 for table in TABLE_NAMES}


def compare_with_reference(
    kit, typ, thresholds, cell, state, deck_name, reference_decks, tmp_path, cache
):
    """Measure one side state in gust and compare it with its reference deck."""
    reference = run_reference_deck(kit, reference_decks, deck_name, tmp_path, cache)
    title = f"* gust test nldm {cell} {state.pin} {state.name}"
    measured = measure_state(
        kit, typ, cell, state, [POINT], thresholds, title, tmp_path / "run", cache
    )[0]
    for table in TABLE_NAMES:
        print(
            f"{cell} {state.pin} {state.name} {table}: gust {measured[table] * 1000:.2f} ps,"
            f" reference deck {reference[table] * 1000:.2f} ps"
        )

    # each table against the same table of the reference deck
    for table in TABLE_NAMES:
        assert relative(measured[table], reference[table]) <= TOLERANCE, table

    # Show that the edges cannot be exchanged unseen: the reference deck's rise
    # and fall differ by more than both tolerances together, and each gust
    # value misses the other edge's reference value.
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert relative(reference[rise], reference[fall]) > 2 * TOLERANCE, rise
        assert relative(measured[rise], reference[fall]) > TOLERANCE, rise
        assert relative(measured[fall], reference[rise]) > TOLERANCE, fall


@pytest.mark.spice
def test_inv_2_against_reference_deck(kit, typ, typ_thresholds, reference_decks, tmp_path, cache):
    compare_with_reference(
        kit, typ, typ_thresholds, "sg13g2_inv_2", INV_STATE, "inv_2_hand.sp",
        reference_decks, tmp_path, cache,
    )


@pytest.mark.spice
def test_nand3b_1_pin_b_against_reference_deck(
    kit, typ, typ_thresholds, reference_decks, tmp_path, cache
):
    compare_with_reference(
        kit, typ, typ_thresholds, "sg13g2_nand3b_1", NAND3B_STATE, "nand3b_1_hand.sp",
        reference_decks, tmp_path, cache,
    )


@pytest.mark.spice
def test_single_point_measures(kit, typ, typ_thresholds, tmp_path, cache):
    values = measure_state(
        kit, typ, "sg13g2_inv_2", INV_STATE, [POINT], typ_thresholds,
        "* gust test nldm single point", tmp_path / "run", cache,
    )
    assert len(values) == 1
    assert values[0]["cell_fall"] > 0


# deck text

def test_ramp_full_swing():
    # 100 ps from 20 to 80 % is 60 % of the swing, so the full swing takes 166.67 ps
    assert ramp(0.1) == pytest.approx(166.6667e-12, rel=1e-6)


def test_output_edges_follow_sense():
    assert output_edges(INV_STATE) == ("fall", "rise")
    positive = SideState("A_N", "Y", {"B": 1, "C": 1}, "positive_unate")
    assert output_edges(positive) == ("rise", "fall")


def test_point_block_thresholds(typ_thresholds):
    block = point_block("p0", 0.1, 0.02, Window(1e-9, 1e-12), INV_STATE, 1.2, typ_thresholds)
    print(block)
    assert "meas tran p0_d1 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in block
    assert "meas tran p0_s1 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1" in block
    assert "meas tran p0_d2 trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1" in block
    assert "meas tran p0_s2 trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1" in block
    assert "alterparam tslew=1.000000e-10" in block
    assert "alterparam cl=2.000000e-14" in block


def test_thresholds_from_header(typ_thresholds):
    assert typ_thresholds == Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8)


# read_points on bad values

def point_values(**changes):
    values = {
        "p0_d1": 70e-12, "p0_s1": 40e-12, "p0_d2": 75e-12, "p0_s2": 50e-12,
        "p0_e1": 0.0, "p0_e2": 1.2,
    }
    values.update(changes)
    return values


def test_read_points_names_edges():
    result = read_points(point_values(), [POINT], INV_STATE, 1.2, "probe")
    assert result[0] == pytest.approx(
        {"cell_fall": 0.070, "fall_transition": 0.040, "cell_rise": 0.075, "rise_transition": 0.050}
    )


@pytest.mark.parametrize(
    "changes",
    [{"p0_e1": 0.013}, {"p0_e2": 1.187}, {"p0_e1": 1.2, "p0_e2": 0.0}],
    ids=["first edge unsettled", "second edge unsettled", "edges exchanged"],
)
def test_read_points_unsettled_output_fails(changes):
    with pytest.raises(SpiceError, match="not settled"):
        read_points(point_values(**changes), [POINT], INV_STATE, 1.2, "probe")


@pytest.mark.parametrize("name", ["p0_d1", "p0_s2"])
@pytest.mark.parametrize("value", [0.0, -5e-12])
def test_read_points_nonpositive_value_fails(name, value):
    with pytest.raises(SpiceError, match="ns at point"):
        read_points(point_values(**{name: value}), [POINT], INV_STATE, 1.2, "probe")


def test_read_points_settled_within_one_percent():
    # 1 % of 1.2 V is 12 mV: 11 mV is settled
    read_points(point_values(p0_e1=0.011, p0_e2=1.189), [POINT], INV_STATE, 1.2, "probe")
