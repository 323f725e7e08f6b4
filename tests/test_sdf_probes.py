"""SDF probe cases"""

import pytest

from conftest import ROOT
from gust.cells.drive import measure_drive
from gust.cells.logic import cell_logic
from gust.paths import netlist as netlistlib
from gust.paths.pathlist import CellStage, PathCase, WireStage
from gust.paths.pins import pin_capacitances
from gust.paths.sdf import levels, wire_models
from gust.wires import reference
from gust.wires.extract import read_layers

LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"
PS = 1e-12

# the wire gate's bound on the model against the linear ladder
MODEL_BOUND = 0.05

# buf_8 behind 3 mm of metal1 into inv_2, the plan's beyond-family probe
SHIELDED = PathCase("shielded", "", 0.1, 0.005, (
    CellStage("sg13g2_buf_8", "A", "X", ()),
    WireStage("metal1", 3000.0, 0.3, 0.0),
    CellStage("sg13g2_inv_2", "A", "Y", ()),
))


# The near end of a wire at Rw/Rs near 3.5 rises fast to near its
# threshold and then slowly, which two moments do not follow. The path list
# keeps its mapped buf_8 wires at Rw/Rs of 2.1 to 2.5.
@pytest.mark.spice
@pytest.mark.parametrize("edge", [
    pytest.param("rise", marks=pytest.mark.xfail(strict=True, reason=(
        "buf_8 behind 3 mm of metal1 at typ_1p20V_25C, Rw/Rs 3.48: model far less near"
        " +8.24 % against the linear ladder; own:paths:probe:shielded-near-end"))),
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, reason=(
        "buf_8 behind 3 mm of metal1 at typ_1p20V_25C, Rw/Rs 3.60: model far less near"
        " +8.94 % against the linear ladder; own:paths:probe:shielded-near-end"))),
])
def test_shielded_near_end_against_the_ladder(kit, typ, typ_thresholds, run_folder, cache, edge):
    logic = cell_logic(kit, "sg13g2_buf_8", typ, "* gust test sdf probe logic", run_folder, cache)
    rows = measure_drive(kit, typ, logic, typ_thresholds, "* gust test sdf probe", run_folder, cache)
    drive = {"shielded_u1": {row.edge: row.rs_ohm for row in rows}}
    loads = {"shielded_u2/A": pin_capacitances(LIBRARY)[("sg13g2_inv_2", "A")]}
    layers = read_layers(ROOT / "wires" / "layers.csv")
    models = wire_models(netlistlib.build(SHIELDED), layers, drive, loads, typ_thresholds)
    model = next(model for model in models if model.edge == edge)
    level, _ = levels(typ_thresholds, edge)
    ends = reference.measure(
        kit, reference.ladder_deck, model.line, f"* gust test sdf probe {edge}", run_folder,
        cache, threshold=level,
    )
    ladder = ends.far - ends.near
    error = model.interconnect / ladder - 1
    print(f"{edge}: Rw/Rs {model.line.resistance / model.line.source_resistance:.2f};"
          f" model {model.interconnect / PS:.3f} ps (far {model.far.delay / PS:.3f},"
          f" near {model.near.delay / PS:.3f}); ladder {ladder / PS:.3f} ps"
          f" (far {ends.far / PS:.3f}, near {ends.near / PS:.3f}); {100 * error:+.2f} %")
    assert abs(error) <= MODEL_BOUND
