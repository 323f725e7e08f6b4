"""Arc drive resistance tests"""

import pytest

from gust.cells.drive import default_states, measure_drive
from gust.cells.logic import SideState, cell_logic
from gust.paths.arcs import ArcDrive, measure_arc

A221OI = "sg13g2_a221oi_1"

# the side state of C1 in the path nand_aoi
C1_STATE = SideState("C1", "Y", {"A1": 0, "A2": 1, "B1": 1, "B2": 0}, "negative_unate")


@pytest.mark.spice
def test_single_state_arc_matches_the_drive_table_method(kit, typ, typ_thresholds, tmp_path, cache):
    # inv_2 has one arc, so its arc Rs and the drive table's are the same run
    logic = cell_logic(kit, "sg13g2_inv_2", typ, "* gust test arc logic", tmp_path / "run", cache)
    (state,) = default_states(logic)
    arc = measure_arc(
        kit, typ, "sg13g2_inv_2", state, typ_thresholds, "* gust test arc drive",
        tmp_path / "run", cache,
    )
    rows = measure_drive(kit, typ, logic, typ_thresholds, "* gust test arc drive", tmp_path / "run", cache)
    print(f"arc {arc.rise_ohm:.1f} / {arc.fall_ohm:.1f} ohm, table {[row.rs_ohm for row in rows]}")
    assert (arc.rise_ohm, arc.fall_ohm) == tuple(row.rs_ohm for row in rows)
    assert arc.resistance("rise") == arc.rise_ohm and arc.resistance("fall") == arc.fall_ohm


@pytest.mark.spice
def test_a221oi_c1_arc_against_its_default_arc(kit, typ, typ_thresholds, tmp_path, cache):
    # The default arc is A1 under its slowest side state, and C1 pulls down
    # through one NMOS, so its falling Rs is about half (probe P1).
    logic = cell_logic(kit, A221OI, typ, "* gust test arc logic", tmp_path / "run", cache)
    rows = measure_drive(kit, typ, logic, typ_thresholds, "* gust test arc drive", tmp_path / "run", cache)
    default_fall = next(row.rs_ohm for row in rows if row.edge == "fall")
    arc = measure_arc(
        kit, typ, A221OI, C1_STATE, typ_thresholds, "* gust test arc drive", tmp_path / "run", cache
    )
    print(f"default arc fall {default_fall:.1f} ohm, C1 fall {arc.fall_ohm:.1f} ohm,"
          f" C1 rise {arc.rise_ohm:.1f} ohm")
    assert (arc.pin, arc.side_state) == ("C1", "A10_A21_B11_B20")
    assert arc.fall_ohm < 0.7 * default_fall
    assert arc.rise_ohm != arc.fall_ohm


def test_unknown_edge_fails():
    arc = ArcDrive("sg13g2_inv_2", "A", "none", "typ_1p20V_25C", 2000.0, 1600.0, ())
    with pytest.raises(ValueError, match="unknown output edge 'up'"):
        arc.resistance("up")
