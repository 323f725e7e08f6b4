"""Settled stop in the table decks"""

from pathlib import Path

import pytest

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells.characterise import Workspace, find_logic
from gust.cells.nldm import (
    START,
    Window,
    measure_state,
    read_points,
    state_deck,
    window_ends,
)
from gust.cells.refine import cell_template, read_template
from gust.cells.tables import TABLES
from gust.spice.runner import Cache, SpiceError, run_deck

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "liberty" / "template.toml"

CELLS = (
    "sg13g2_inv_2", "sg13g2_buf_8", "sg13g2_nand3b_1",
    "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1",
)


def written(value):
    """A table value as the library writer prints it."""
    return f"{value:.6g}"


def spread(index):
    """The first, middle and last value of an index."""
    return [index[0], index[len(index) // 2], index[-1]]


@pytest.fixture(scope="module")
def first_states(tmp_path_factory):
    """The first side state of each cell at typ_1p20V_25C, found in ngspice."""
    kit = kitlib.open_kit()
    corner = cornerlib.parse_corner("typ_1p20V_25C")
    workspace = Workspace(tmp_path_factory.mktemp("logic"))
    logic = find_logic(kit, [(cell, corner) for cell in CELLS], 1, workspace)
    return {cell: logic[(cell, corner.name)].states[0] for cell in CELLS}


# the same tables with and without the stop

@pytest.mark.spice
@pytest.mark.parametrize("cell", CELLS)
def test_tables_equal_with_and_without_the_stop(cell, first_states, kit, typ, typ_thresholds,
                                                tmp_path):
    # take nine points that span the cell's index, its windows sized as the library's
    slews, loads = cell_template(read_template(TEMPLATE), cell, TEMPLATE)
    points = [(slew, load) for slew in spread(slews) for load in spread(loads)]
    span = [(slews[0], loads[0]), (slews[-1], loads[-1])]
    state = first_states[cell]

    # measure both endings without the cache
    found = {}
    for ending in ("window", "settled"):
        found[ending] = measure_state(
            kit, typ, cell, state, points, typ_thresholds,
            f"* gust test endings {cell} {state.name} {ending}", tmp_path / ending, None,
            span=span, ending=ending,
        )

    # compare the written digits of every table at every point
    for point, before, after in zip(points, found["window"], found["settled"]):
        for table in TABLES:
            assert written(after[table]) == written(before[table]), (cell, point, table)
    print(f"{cell} {state.name}: {len(points)} points equal in all four tables")


# a stop that never fires

@pytest.mark.spice
def test_stop_that_never_fires_fails_the_point(kit, typ, typ_thresholds, first_states, tmp_path):
    # Give inv_2 at 300 fF a window of 1.1 ns, past each edge's far slew
    # threshold (about 0.75 and 0.93 ns) and short of its settled rail
    # (1.21 and 1.74 ns), so that every measure is found and only the stop fails.
    state = first_states["sg13g2_inv_2"]
    points = [(0.1, 0.3)]
    windows = [(Window(1.1e-9, 5e-12), Window(1.1e-9, 5e-12))]
    deck, expected = state_deck(
        kit, typ, "sg13g2_inv_2", state, points, windows, typ_thresholds,
        "* gust test endings inv_2 short window",
    )
    ends = window_ends(windows, "settled")
    cache = Cache(tmp_path / "cache")

    def check(values, deck_path, log):
        read_points(values, points, state, typ.vdd, f"{deck_path} (log {log})", ends)

    with pytest.raises(SpiceError) as caught:
        run_deck(kit, deck, expected, tmp_path / "run", cache, tmp_path / "failed", check=check)
    message = str(caught.value)
    print(message)
    assert f"output fall did not reach its settled rail before the window's end at {START + 1.1e-9:.4g} s" in message
    assert "deck.sp" in message
    assert cache.get(deck) is None
