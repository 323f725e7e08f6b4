"""Pin capacitance tests"""

import pytest

from gust.cells.logic import SideState
from gust.cells.pincap import measure_pincap, pincap_deck
from gust.corners import parse_corner

INV_STATE = SideState("A", "Y", {}, "negative_unate")


@pytest.mark.spice
def test_known_capacitor_gives_its_value(kit, typ, run_folder, cache):
    # Replace the cell by 10 fF on the pin net: the charge over a full swing
    # is 10 fF x 1.2 V = 12 fC, so both edges read 12 fC / 1.2 V = 0.010 pF.
    # The resistor ties the output net, which the cell would drive, so that
    # the load capacitor has a DC path.
    dut = "c_known a 0 10f\nr_tie y 0 1k"
    values = measure_pincap(
        kit, typ, "sg13g2_inv_2", INV_STATE, "* gust test pincap known", run_folder, cache, dut=dut
    )
    print(f"10 fF capacitor: {values}")
    assert values["rise_capacitance"] == pytest.approx(0.010, rel=0.01)
    assert values["fall_capacitance"] == pytest.approx(0.010, rel=0.01)


@pytest.mark.spice
def test_known_capacitor_at_another_supply(kit, run_folder, cache):
    # the charge scales with VDD and the capacitance must not
    corner = parse_corner("typ_0p90V_125C")
    dut = "c_known a 0 25f\nr_tie y 0 1k"
    values = measure_pincap(
        kit, corner, "sg13g2_inv_2", INV_STATE, "* gust test pincap 0.9 V", run_folder, cache, dut=dut
    )
    assert values["rise_capacitance"] == pytest.approx(0.025, rel=0.01)
    assert values["fall_capacitance"] == pytest.approx(0.025, rel=0.01)


@pytest.mark.spice
def test_inv_2_capacitance_is_plausible(kit, typ, run_folder, cache):
    values = measure_pincap(kit, typ, "sg13g2_inv_2", INV_STATE, "* gust test pincap inv_2", run_folder, cache)
    print(f"sg13g2_inv_2 pin A at {typ.name}: {values}")

    # A sanity bound only: a small inverter's input is a few fF. It catches a
    # unit or sign slip, not an error of a few percent.
    for name in ("rise_capacitance", "fall_capacitance"):
        assert 0.002 < values[name] < 0.020, name


def test_deck_holds_the_cell_unless_replaced(kit, typ):
    plain = pincap_deck(kit, typ, "sg13g2_inv_2", INV_STATE, "* title")
    assert "x1 y a vdd vss sg13g2_inv_2" in plain
    replaced = pincap_deck(kit, typ, "sg13g2_inv_2", INV_STATE, "* title", dut="c_known a 0 10f")
    assert "x1 y a vdd vss sg13g2_inv_2" not in replaced
    assert "* cell under test and load\nc_known a 0 10f\n" in replaced
