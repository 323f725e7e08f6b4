"""Derating to the grid's neighbours"""

from pathlib import Path

import pytest

from gust import corners as cornerlib
from gust import kit as kitlib
from gust import pending as pendinglib
from gust.cells.characterise import Workspace, find_logic
from gust.cells.logic import SideState
from gust.cells.nldm import Thresholds
from gust.spice.runner import run_deck
from gust.temperature import kfactors, signtest
from gust.temperature import neighbours as neighbourlib
from gust.temperature.kfactors import KFactor
from gust.temperature.neighbours import MAGNITUDE, SIGN, NeighbourResult
from gust.temperature.stage import TemperatureRun, bows

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases" / "decks"
PS = 1e-12

TYP = cornerlib.parse_corner("typ_1p20V_25C")


def corner(name):
    return cornerlib.parse_corner(name)


# the grid neighbours of a library

@pytest.mark.parametrize("name, temperatures, voltages", [
    ("typ_1p20V_25C", ["typ_1p20V_m40C", "typ_1p20V_125C"], ["typ_1p10V_25C", "typ_1p30V_25C"]),
    ("typ_0p90V_m40C", ["typ_0p90V_25C"], ["typ_1p00V_m40C"]),
    ("typ_1p65V_125C", ["typ_1p65V_25C"], ["typ_1p50V_125C"]),
    ("typ_1p50V_25C", ["typ_1p50V_m40C", "typ_1p50V_125C"], ["typ_1p40V_25C", "typ_1p65V_25C"]),
])
def test_neighbours_at_the_grid_and_its_edges(name, temperatures, voltages):
    found = neighbourlib.neighbours(corner(name))
    print([(target.corner.name, target.kind, target.label, target.token) for target in found])
    assert [t.corner.name for t in found if t.kind == neighbourlib.TEMPERATURE] == temperatures
    assert [t.corner.name for t in found if t.kind == neighbourlib.VOLTAGE] == voltages


def test_target_labels_and_tokens():
    cold, low = neighbourlib.neighbours(corner("typ_1p10V_25C"))[0::2]
    assert (cold.label, cold.token) == ("-40 C", "m40C")
    assert (low.label, low.token) == ("1.00 V", "1p00V")


@pytest.mark.parametrize("name", ["fast_1p32V_m40C", "slow_1p35V_125C", "typ_1p25V_25C"])
def test_corner_off_the_typical_grid_has_no_neighbours(name):
    with pytest.raises(neighbourlib.NeighbourError, match=f"{name} is not a typical corner"):
        neighbourlib.neighbours(corner(name))


def test_grid_targets_skip_the_kit_corners():
    corners = list(cornerlib.GRID)
    pairs = neighbourlib.grid_targets(corners)
    libraries = {library.name for library, _ in pairs}
    print(f"{len(pairs)} deratings of {len(libraries)} libraries")
    assert "fast_1p32V_m40C" not in libraries and "slow_1p08V_125C" not in libraries
    assert len(libraries) == 24
    # 8 voltages with four temperature neighbours each, 3 temperatures with 14 voltage ones
    assert len(pairs) == 8 * 4 + 3 * 14


def test_library_without_its_neighbour_built_fails():
    corners = [c for c in cornerlib.GRID if c.name != "typ_1p30V_25C"]
    with pytest.raises(neighbourlib.NeighbourError) as caught:
        neighbourlib.grid_targets(corners)
    print(caught.value)
    assert "typ_1p20V_25C" in str(caught.value) and "typ_1p30V_25C" in str(caught.value)


# the guard between the sign and the size

def result(error_ps, residual, change_ps, sta_change_ps, spice_ps=100.0):
    """A made-up derating whose library misses ngspice by error_ps at its own point."""
    return NeighbourResult(
        "gust_typ_1p20V_25C", "125 C", neighbourlib.TEMPERATURE, "125C", "sg13g2_inv_2", "A",
        "fall", (spice_ps + error_ps) * PS, (spice_ps + error_ps + sta_change_ps) * PS,
        spice_ps * PS, (spice_ps + change_ps) * PS, residual,
    )


@pytest.mark.parametrize("error_ps, residual", [(1.0, 0.005), (0.5, 0.01)])
def test_guard_takes_the_larger_in_either_order(error_ps, residual):
    # one of the two is 1 ps at 100 ps, the other half of it
    over = result(error_ps, residual, 1.0 + 1e-6, 2.0)
    under = result(error_ps, residual, 1.0 - 1e-6, -2.0)
    print(f"guard {over.guard / PS:.4f} ps: {over.judged}, {under.judged}")
    assert over.guard == pytest.approx(1.0 * PS, rel=1e-9)
    assert over.judged == SIGN and over.held
    assert under.judged == MAGNITUDE


@pytest.mark.parametrize("sta_change_ps, held", [(+0.5, True), (-0.5, False), (0.0, False)])
def test_sign_is_held_past_the_guard(sta_change_ps, held):
    found = result(0.2, 0.001, 3.0, sta_change_ps)
    assert found.judged == SIGN
    assert found.held is held


def test_size_is_held_within_the_guard():
    # 5 % of ngspice's 300.5 ps there, and the 2 ps floor on a short delay
    inside = result(0.0, 0.01, 0.5, 0.5 + 15.025 - 1e-6, spice_ps=300.0)
    outside = result(0.0, 0.01, 0.5, 0.5 + 15.025 + 1e-6, spice_ps=300.0)
    assert inside.judged == outside.judged == MAGNITUDE
    assert inside.held and not outside.held
    short = result(0.0, 0.01, 0.1, 0.1 - 2.0 + 1e-6, spice_ps=10.0)
    shorter = result(0.0, 0.01, 0.1, 0.1 - 2.0 - 1e-6, spice_ps=10.0)
    assert short.bound == 2 * PS
    assert short.held and not shorter.held


# the 25 C bow

def bowed_arc(cell, edge, cold, middle, hot):
    values = {(1.2, -40.0): (cold * PS, 1.0), (1.2, 25.0): (middle * PS, 1.0),
              (1.2, 125.0): (hot * PS, 1.0)}
    state = SideState("A", "Y", {}, "negative_unate")
    return kfactors.ArcRuns("gust_typ_1p20V_25C", cell, "A", state, edge, values, state)


def test_bow_against_a_hand_calculation():
    # the line through 90 ps at -40 C and 123 ps at 125 C gives 103 ps at 25 C
    arc = bowed_arc("sg13g2_inv_2", "fall", 90.0, 100.0, 123.0)
    assert neighbourlib.bow(arc, 0) == pytest.approx(-3.0 / 100.0, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bow_of_a_row_takes_the_largest_size(order):
    arcs = [bowed_arc("sg13g2_inv_2", "fall", 90.0, 100.0, 123.0),
            bowed_arc("sg13g2_inv_2", "fall", 90.0, 104.0, 123.0)]
    arcs = [arcs[index] for index in order]
    rows = [KFactor("gust_typ_1p20V_25C", "sg13g2_inv_2", "k_temp_cell_fall", 1e-3, 0.01, 4),
            KFactor("gust_typ_1p20V_25C", "sg13g2_inv_2", "k_volt_cell_fall", -1.0, 0.01, 2)]
    found = bows(rows, {TYP: arcs})
    print(found)
    assert found == {("gust_typ_1p20V_25C", "sg13g2_inv_2", "k_temp_cell_fall"):
                     pytest.approx(-3.0 / 100.0)}


# listed misses and stale rows

def test_listed_miss_and_stale_rows(tmp_path):
    missed = result(0.0, 0.001, 3.0, -1.0)
    held = NeighbourResult(*[getattr(missed, name) for name in (
        "library", "target", "kind", "token", "cell", "pin")], "rise", missed.sta_nominal,
        missed.sta_derated + 6 * PS, missed.spice_nominal, missed.spice_derated, 0.001)
    keys = [neighbourlib.pending_key(missed), neighbourlib.pending_key(held),
            f"{neighbourlib.PENDING_PREFIX}gust_typ_1p20V_25C/to_1p30V/sg13g2_inv_2/A/rise",
            f"{neighbourlib.PENDING_PREFIX}gust_typ_1p00V_25C/to_25C/sg13g2_inv_2/A/rise",
            f"{neighbourlib.PENDING_PREFIX}gust_typ_1p20V_25C/sg13g2_inv_2/A/rise"]
    path = tmp_path / "pending"
    path.write_text("# made-up list\n" + "".join(f"{key}  made-up reason\n" for key in keys))
    listed, problems = neighbourlib.check_pending(
        [missed, held], pendinglib.read_rows(path), {"gust_typ_1p20V_25C"}
    )
    print("\n".join(problems))
    assert listed == [missed]
    assert len(problems) == 2
    assert "to_125C/sg13g2_inv_2/A/rise stands, but the test holds" in problems[0]
    assert "to_1p30V/sg13g2_inv_2/A/rise names no arc" in problems[1]

    # a miss that is not listed fails the stage, with its figures
    run = TemperatureRun((), (), neighbours=(missed, held), neighbours_listed=())
    (failure,) = run.failures()
    print(failure)
    assert failure.startswith("grid derating: gust_typ_1p20V_25C sg13g2_inv_2 A fall to 125 C,")
    assert TemperatureRun((), (), neighbours=(missed,), neighbours_listed=(missed,)).failures() == []


def test_neighbour_spice_refuses_another_side_state():
    state = SideState("B", "Y", {"A_N": 1, "C": 1}, "negative_unate")
    values = {(1.2, 25.0): (100 * PS, 50 * PS)}
    arc = kfactors.ArcRuns("gust_typ_1p20V_25C", "sg13g2_nand3b_1", "B", state, "rise", values,
                           state)
    with pytest.raises(neighbourlib.NeighbourError, match="defaults to side state"):
        neighbourlib.neighbour_spice([arc], [arc], TYP, TYP)


def test_missing_residual_fails():
    with pytest.raises(neighbourlib.NeighbourError, match="has no k_volt_cell_rise of"):
        neighbourlib.residual_of([], "gust_typ_1p20V_25C", "sg13g2_inv_2",
                                 neighbourlib.VOLTAGE, "rise")


# a second simulation at a neighbour

@pytest.mark.spice
def test_neighbour_delay_against_a_hand_deck(kit, tmp_path):
    there = corner("typ_1p10V_25C")
    thresholds = Thresholds.from_header(kitlib.read_header(kit, there.process))

    # the hand deck at the neighbour
    values = run_deck(kit, (DECKS / "inv_2_neighbour.sp").read_text(),
                      ["cell_fall", "level_after"], tmp_path / "hand")
    assert abs(values["level_after"]) < 0.01 * there.vdd

    # both libraries' own runs, as the derating takes them
    runs = {}
    for at in (TYP, there):
        logic = find_logic(kit, [("sg13g2_inv_2", at)], 1, Workspace(tmp_path / "build"))
        runs[at] = kfactors.measure_cell(
            kit, at, "sg13g2_inv_2", logic[("sg13g2_inv_2", at.name)], thresholds,
            f"* gust test neighbour inv_2 {at.name}", tmp_path / at.name,
        )
    spice = neighbourlib.neighbour_spice(runs[TYP], runs[there], TYP, there)
    own, found = spice[("sg13g2_inv_2", "A", "fall")]
    rise = spice[("sg13g2_inv_2", "A", "rise")][1]
    print(f"inv_2 A fall: {own / PS:.3f} ps at {TYP.name}, {found / PS:.3f} ps at {there.name},"
          f" hand deck {values['cell_fall'] / PS:.3f} ps; rise there {rise / PS:.3f} ps")
    assert found == pytest.approx(values["cell_fall"], rel=0.01)
    assert rise != pytest.approx(values["cell_fall"], rel=0.05)
    assert own < found
