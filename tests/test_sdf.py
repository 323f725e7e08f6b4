"""SDF writer tests"""

import math
import re
import subprocess
from dataclasses import replace

import numpy
import pytest
import scipy.optimize

from conftest import ROOT
from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells.drive import measure_drive
from gust.cells.logic import cell_logic
from gust.cells.nldm import Thresholds
from gust.paths import netlist as netlistlib
from gust.paths.deck import wire_line
from gust.paths.pathlist import CellStage, PathCase, WireStage
from gust.paths.pins import pin_capacitances
from gust.paths.sdf import (
    SdfError,
    levels,
    model_wire,
    read_interconnects,
    wire_models,
    write_sdf,
)
from gust.paths.spef import write_spef
from gust.paths.verilog import write_verilog
from gust.wires import reference
from gust.wires.delay import far_end_delay, near_end_delay
from gust.wires.extract import read_layers
from gust.wires.moments import moments
from gust.wires.reference import Line

LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"
PS = 1e-12

# the writer against the hand calculation, per edge
HAND_AGREEMENT = 1e-6

# SDF far less near against the ladder, and the ladder against itself
LADDER_BOUND = 0.10
SECTION_AGREEMENT = LADDER_BOUND / 10

# two a221oi_1 stages, entered by A1 and by C1, each driving metal1
HAND = PathCase("hand", "", 0.1, 0.01, (
    CellStage("sg13g2_a221oi_1", "A1", "Y", (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 0))),
    WireStage("metal1", 600.0, 0.3, 0.0),
    CellStage("sg13g2_a221oi_1", "C1", "Y", (("A1", 0), ("A2", 1), ("B1", 1), ("B2", 0))),
    WireStage("metal1", 700.0, 0.0, 1e-10),
))

# Rs per instance and edge in ohm, all different
HAND_DRIVE = {
    "hand_u1": {"rise": 5210.0, "fall": 6102.0},
    "hand_u2": {"rise": 2790.0, "fall": 3184.0},
}

# CT per receiver and edge in pF, rise unlike fall
HAND_LOADS = {
    "hand_u2/C1": {"rise": 0.0037, "fall": 0.0052},
    "hand_out": {"rise": 0.012, "fall": 0.009},
}

# Made-up thresholds, unequal so that exchanged ends or an unmirrored fall
# move every value. The kit's typ and fast headers put all four at 50 %.
HAND_THRESHOLDS = Thresholds(
    input_rise=0.50, input_fall=0.49, output_rise=0.49, output_fall=0.50,
    lower_rise=0.2, upper_rise=0.8, lower_fall=0.2, upper_fall=0.8,
)

# a second path for the round trip, with L and G on metal2
TAIL = PathCase("tail", "", 0.1, 0.01, (
    CellStage("sg13g2_buf_8", "A", "X", ()),
    WireStage("metal2", 1500.0, 0.6, 1e-9),
))
TAIL_DRIVE = {"tail_u1": {"rise": 593.5, "fall": 572.9}}
TAIL_LOADS = {"tail_out": {"rise": 0.02, "fall": 0.02}}

# 1 mm of metal1 behind inv_2 into nand3b_1 C
ONE_WIRE = PathCase("one", "", 0.1, 0.01, (
    CellStage("sg13g2_inv_2", "A", "Y", ()),
    WireStage("metal1", 1000.0, 0.3, 0.0),
    CellStage("sg13g2_nand3b_1", "C", "Y", (("A_N", 0), ("B", 1))),
))

# 3 mm of metal1 behind buf_8 into inv_2 A
BUF_8_WIRE = PathCase("heavy", "", 0.1, 0.01, (
    CellStage("sg13g2_buf_8", "A", "X", ()),
    WireStage("metal1", 3000.0, 0.3, 0.0),
    CellStage("sg13g2_inv_2", "A", "Y", ()),
))


def topmetal1(rs):
    """1 mm of TopMetal1 with L = 0.6 pH/um, R = 10 ohm, C = 80 fF, into CT = 5 fF."""
    return Line("topmetal1", 1e-3, 10.0, 0.6e-9, 0.0, 80e-15, rs, 0.0, 5e-15)


@pytest.fixture
def layers():
    return read_layers(ROOT / "wires" / "layers.csv")


@pytest.fixture
def hand_models(layers):
    return wire_models(netlistlib.build(HAND), layers, HAND_DRIVE, HAND_LOADS, HAND_THRESHOLDS)


def relative(value, reference_value):
    return abs(value - reference_value) / abs(reference_value)


# the hand calculation

def near_response(wire, times):
    """Near-end step response gain (1 + z1 s + z2 s^2) / (1 + b s + c s^2), from numpy's roots."""
    times = numpy.asarray(times, dtype=float)
    response = numpy.ones_like(times)
    for pole in numpy.roots([wire.c, wire.b, 1.0]):
        numerator = 1 + wire.z1 * pole + wire.z2 * pole * pole
        weight = numerator / (pole * (wire.b + 2 * wire.c * pole))
        response = response + (weight * numpy.exp(pole * times)).real
    return wire.gain * response


def dense_near(wire, level):
    """Upward crossing of level after the near end's first minimum, in s."""
    times = numpy.linspace(0.0, 5 * wire.b, 200_001)
    response = near_response(wire, times)

    # find the first minimum, or the start where the response only rises
    rising = numpy.nonzero(numpy.diff(response) > 0)[0]
    lowest = int(rising[0])
    assert response[lowest] < level, "near end never falls below its level"

    # refine the first grid step past the level
    index = lowest + int(numpy.nonzero(response[lowest:] >= level)[0][0])
    return scipy.optimize.brentq(
        lambda time: near_response(wire, [time])[0] - level,
        times[index - 1], times[index], xtol=1e-30, rtol=1e-15,
    )


def hand_interconnect(layers, stage, rs, ct_pf, far_level, near_level):
    """Far less near of a wire stage from the layer table and the closed forms, in s."""
    row = layers[stage.layer]
    length = stage.length_um
    wire = moments(
        row["r_ohm_per_um"] * length,
        stage.inductance_ph_per_um * 1e-12 * length,
        stage.conductance_s_per_um * length,
        row["c_ff_per_um"] * length * 1e-15,
        rs, 0.0, ct_pf * 1e-12,
    )

    # far end: the real class's dominant pole at v = vth a0
    discriminant = wire.b * wire.b - 4 * wire.c
    assert discriminant > 0.4 * wire.b * wire.b, "hand wire outside the gated real class"
    root = math.sqrt(discriminant)
    s1 = -2 / (wire.b + root)
    level = far_level * wire.a0
    far = math.log(2 * root * (1 - level) / (wire.b + root)) / s1
    return far - dense_near(wire, near_level)


def written_values(text):
    """INTERCONNECT triples by (driver, receiver), in ps, read without the module's reader."""
    found = {}
    for driver, receiver, rise, fall in re.findall(
        r"\(INTERCONNECT (\S+) (\S+) \(([^)]*)\) \(([^)]*)\)\)", text
    ):
        found[(driver, receiver)] = {
            "rise": [float(value) for value in rise.split(":")],
            "fall": [float(value) for value in fall.split(":")],
        }
    return found


def test_writer_against_the_hand_calculation(layers, hand_models):
    text = write_sdf(hand_models, "gust test", "0")
    written = written_values(text)
    netlist = netlistlib.build(HAND)
    assert [(model.net, model.edge) for model in hand_models] == [
        ("hand_n1", "rise"), ("hand_n1", "fall"), ("hand_out", "rise"), ("hand_out", "fall"),
    ]
    assert list(written) == [("hand_u1/Y", "hand_u2/C1"), ("hand_u2/Y", "hand_out")]

    for wire in netlist.wires:
        instance = wire.driver.split("/")[0]
        for edge in ("rise", "fall"):
            # mirror the fall's levels by hand
            thresholds = HAND_THRESHOLDS
            if edge == "rise":
                far_level, near_level = thresholds.input_rise, thresholds.output_rise
            else:
                far_level, near_level = 1 - thresholds.input_fall, 1 - thresholds.output_fall
            expected = hand_interconnect(
                layers, wire.stage, HAND_DRIVE[instance][edge], HAND_LOADS[wire.receiver][edge],
                far_level, near_level,
            )
            triple = written[(wire.driver, wire.receiver)][edge]
            print(f"{wire.net} {edge}: written {triple[0]:.9f} ps, by hand {expected / PS:.9f} ps,"
                  f" {relative(triple[0] * PS, expected):.2g} relative")
            assert triple[0] == triple[1] == triple[2]
            assert relative(triple[0] * PS, expected) <= HAND_AGREEMENT


def test_swapped_edges_and_arcs_move_every_value(layers, hand_models):
    netlist = netlistlib.build(HAND)
    right = {(model.net, model.edge): model.interconnect for model in hand_models}

    # exchange rise and fall Rs of each instance, then the two instances' Rs
    swapped_edges = {
        instance: {"rise": values["fall"], "fall": values["rise"]}
        for instance, values in HAND_DRIVE.items()
    }
    swapped_arcs = {"hand_u1": HAND_DRIVE["hand_u2"], "hand_u2": HAND_DRIVE["hand_u1"]}
    for name, drive in (("edges", swapped_edges), ("arcs", swapped_arcs)):
        for model in wire_models(netlist, layers, drive, HAND_LOADS, HAND_THRESHOLDS):
            moved = relative(model.interconnect, right[(model.net, model.edge)])
            print(f"swapped {name}: {model.net} {model.edge} {model.interconnect / PS:.6f} ps"
                  f" against {right[(model.net, model.edge)] / PS:.6f} ps, {moved:.3g} relative")
            assert moved > 1000 * HAND_AGREEMENT


def test_fall_levels_are_mirrored():
    assert levels(HAND_THRESHOLDS, "rise") == (0.50, 0.49)
    assert levels(HAND_THRESHOLDS, "fall") == pytest.approx((0.51, 0.50), abs=1e-15)
    with pytest.raises(SdfError):
        levels(HAND_THRESHOLDS, "high")


def test_models_carry_the_line_behind_the_arc(layers, hand_models):
    # check the line's totals, Rs, Ls and CT of the first wire's fall
    model = hand_models[1]
    row = layers["metal1"]
    print(model.line)
    assert model.line.resistance == pytest.approx(row["r_ohm_per_um"] * 600.0, rel=1e-12)
    assert model.line.capacitance == pytest.approx(row["c_ff_per_um"] * 600.0e-15, rel=1e-12)
    assert model.line.inductance == pytest.approx(0.3e-12 * 600.0, rel=1e-12)
    assert model.line.source_resistance == 6102.0
    assert model.line.source_inductance == 0.0
    assert model.line.load_capacitance == pytest.approx(0.0052e-12, rel=1e-12)
    assert model.interconnect == model.far.delay - model.near.delay


# ngspice: the one wire of the plan

@pytest.mark.spice
def test_metal1_wire_behind_inv_2_against_the_ladder(
    kit, typ, typ_thresholds, layers, run_folder, cache
):
    # Rs of inv_2 and CT of nand3b_1 C
    logic = cell_logic(kit, "sg13g2_inv_2", typ, "* gust test sdf inv_2 logic", run_folder, cache)
    rows = measure_drive(
        kit, typ, logic, typ_thresholds, "* gust test sdf inv_2", run_folder, cache
    )
    drive = {"one_u1": {row.edge: row.rs_ohm for row in rows}}
    loads = {"one_u2/C": pin_capacitances(LIBRARY)[("sg13g2_nand3b_1", "C")]}
    print(f"inv_2 Rs {drive['one_u1']} ohm, nand3b_1 C {loads['one_u2/C']} pF")

    models = wire_models(netlistlib.build(ONE_WIRE), layers, drive, loads, typ_thresholds)
    assert [model.edge for model in models] == ["rise", "fall"]
    for model in models:
        # The ladder deck has one level for both ends, which the kit's
        # thresholds allow.
        far_level, near_level = levels(typ_thresholds, model.edge)
        assert far_level == near_level

        ladders = {
            sections: reference.measure(
                kit, reference.ladder_deck, model.line,
                f"* gust test sdf one wire {model.edge} {sections} sections", run_folder, cache,
                threshold=far_level, sections=sections,
            )
            for sections in (100, 400)
        }
        pin_to_pin = {sections: ends.far - ends.near for sections, ends in ladders.items()}
        sections_apart = relative(pin_to_pin[400], pin_to_pin[100])
        error = model.interconnect / pin_to_pin[100] - 1
        print(f"{model.edge}: Rs {model.line.source_resistance:.1f} ohm,"
              f" CT {model.line.load_capacitance * 1e15:.4f} fF, {model.far.pole_class} class;"
              f" model {model.interconnect / PS:.4f} ps (far {model.far.delay / PS:.4f},"
              f" near {model.near.delay / PS:.4f}); ladder 100 {pin_to_pin[100] / PS:.4f} ps,"
              f" 400 {pin_to_pin[400] / PS:.4f} ps, {100 * sections_apart:.3f} % apart;"
              f" model {100 * error:+.2f} %")
        assert sections_apart <= SECTION_AGREEMENT
        assert abs(error) <= LADDER_BOUND


# the TopMetal1 wire of the near-end example

# The ladder's figure follows the deck's time step. At the ladder deck's own
# step of 0.1 ps it is 0.375 ps, and a probe of the same 100 sections gave
# 0.86 ps at a step of 0.01 ps and 1.08 ps at 0.002 ps.
@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason=(
    "TopMetal1 1 mm behind 1 kohm: model far less near 0.132 ps against the 100-section"
    " ladder's 0.375 ps, -64.8 %; both pins climb a staircase of one step per 13.8 ps"
    " round trip, which two moments do not follow"
))
def test_topmetal1_wire_against_the_ladder(kit, run_folder, cache):
    line = topmetal1(1000.0)
    model = model_wire("s1_n1", "s1_u1/Y", "s1_u2/A", "rise", line, 0.5, 0.5)
    ends = reference.measure(kit, reference.ladder_deck, line, "* gust test sdf topmetal1",
                             run_folder, cache, threshold=0.5)
    error = model.interconnect / (ends.far - ends.near) - 1
    print(f"model {model.interconnect / PS:.4f} ps (far {model.far.delay / PS:.4f},"
          f" near {model.near.delay / PS:.4f}); ladder {(ends.far - ends.near) / PS:.4f} ps"
          f" (far {ends.far / PS:.4f}, near {ends.near / PS:.4f}); {100 * error:+.1f} %")
    assert abs(error) <= LADDER_BOUND


def test_far_end_before_the_near_end_fails():
    # behind 1 kohm the far end is 0.13 ps after the near end
    kept = model_wire("s1_n1", "s1_u1/Y", "s1_u2/A", "rise", topmetal1(1000.0), 0.5, 0.5)
    print(f"1 kohm: far less near {kept.interconnect / PS:.4f} ps")
    assert kept.interconnect > 0

    with pytest.raises(SdfError) as caught:
        model_wire("s1_n1", "s1_u1/Y", "s1_u2/A", "rise", topmetal1(300.0), 0.5, 0.5)
    print(caught.value)
    message = str(caught.value)
    assert "wire s1_n1 from s1_u1/Y to s1_u2/A, rise" in message
    assert "far end before the near end" in message


def far_less_near(rs):
    """Far-end less near-end model delay of the TopMetal1 wire behind rs, in s."""
    found = moments(10.0, 0.6e-9, 0.0, 80e-15, rs, 0.0, 5e-15)
    far = far_end_delay(found.b, found.c, found.a0, 0.5)
    near = near_end_delay(found.b, found.c, found.z1, found.z2, found.gain, 0.5)
    return far.delay - near.delay


@pytest.mark.parametrize("share, kept", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_far_end_just_after_and_just_before_the_near_end(share, kept):
    # find the Rs between 300 ohm and 1 kohm where the two ends meet
    low, high = 300.0, 1000.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (low, middle) if far_less_near(middle) > 0 else (middle, high)
    rs = high * share
    print(f"ends meet behind {high:.9g} ohm; far less near behind {rs:.9g} ohm:"
          f" {far_less_near(rs) / PS:.3g} ps")
    if kept:
        model = model_wire("s1_n1", "s1_u1/Y", "s1_u2/A", "rise", topmetal1(rs), 0.5, 0.5)
        found = read_interconnects(write_sdf(
            [model, replace(model, edge="fall")], "gust test", "0"
        ))
        value = found[("s1_u1/Y", "s1_u2/A")]["rise"]
        print(f"written and read {value / PS:.6g} ps")
        assert model.interconnect > 0
        assert relative(value, model.interconnect) <= HAND_AGREEMENT
    else:
        with pytest.raises(SdfError, match="wire s1_n1 .* rise: far end before the near end"):
            model_wire("s1_n1", "s1_u1/Y", "s1_u2/A", "rise", topmetal1(rs), 0.5, 0.5)


@pytest.mark.spice
def test_near_end_that_never_crosses_fails(kit, layers, run_folder, cache):
    fast = cornerlib.parse_corner("fast_1p32V_m40C")
    thresholds = Thresholds.from_header(kitlib.read_header(kit, "fast"))

    # Rs of buf_8 at fast
    logic = cell_logic(kit, "sg13g2_buf_8", fast, "* gust test sdf buf_8 logic", run_folder, cache)
    rows = measure_drive(kit, fast, logic, thresholds, "* gust test sdf buf_8", run_folder, cache)
    drive = {"heavy_u1": {row.edge: row.rs_ohm for row in rows}}

    # Take CT from inv_2 A in the committed typ library. No fast library is
    # committed, and the tests run before the build.
    loads = {"heavy_u2/A": pin_capacitances(LIBRARY)[("sg13g2_inv_2", "A")]}
    print(f"buf_8 Rs {drive['heavy_u1']} ohm at {fast.name}, CT {loads['heavy_u2/A']} pF")

    netlist = netlistlib.build(BUF_8_WIRE)
    (wire,) = netlist.wires
    for edge in ("rise", "fall"):
        line = replace(
            wire_line(wire, layers), source_resistance=drive["heavy_u1"][edge],
            load_capacitance=loads["heavy_u2/A"][edge] * 1e-12,
        )
        found = moments(
            line.resistance, line.inductance, line.conductance, line.capacitance,
            line.source_resistance, 0.0, line.load_capacitance,
        )
        print(f"{edge}: Rw / Rs {line.resistance / line.source_resistance:.2f},"
              f" near end starts at z2/c = {found.z2 / found.c:.4f}")
        with pytest.raises(SdfError) as caught:
            model_wire(wire.net, wire.driver, wire.receiver, edge, line,
                       *levels(thresholds, edge))
        print(caught.value)
        message = str(caught.value)
        assert f"wire heavy_n1 from heavy_u1/X to heavy_u2/A, {edge}" in message
        assert "near end: response does not fall below the level after t = 0" in message

    # the path's own call stops the same way
    with pytest.raises(SdfError, match="heavy_n1 .* rise: near end: response does not fall"):
        wire_models(netlist, layers, drive, loads, thresholds)


# errors

def conductance_at_limit(line, level):
    """G at which the far end settles exactly at level of the step, by bisection."""
    def settled(conductance):
        found = moments(line.resistance, line.inductance, conductance, line.capacitance,
                        line.source_resistance, line.source_inductance, line.load_capacitance)
        return 1 / found.a0

    low, high = 0.0, 1e-2
    for _ in range(200):
        middle = (low + high) / 2
        if settled(middle) > level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("share, reaches", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_far_end_that_never_reaches_the_threshold(share, reaches):
    # 100 um of metal1 behind 1 kohm into 5 fF, G about 1 mS so that vth a0 = 1
    line = Line("leaky", 1e-4, 68.7505, 0.0, 0.0, 8.48991e-15, 1000.0, 0.0, 5e-15)
    limit = conductance_at_limit(line, 0.5)
    leaky = replace(line, conductance=limit * share)
    print(f"G at vth a0 = 1: {limit:.9g} S; trying {leaky.conductance:.9g} S")
    if reaches:
        model = model_wire("leak_n1", "leak_u1/Y", "leak_u2/A", "fall", leaky, 0.5, 0.5)
        print(f"far end {model.far.delay / PS:.3f} ps at a normalised {model.far.threshold:.9f}")
        assert model.interconnect > 0
    else:
        with pytest.raises(SdfError) as caught:
            model_wire("leak_n1", "leak_u1/Y", "leak_u2/A", "fall", leaky, 0.5, 0.5)
        print(caught.value)
        assert "wire leak_n1 from leak_u1/Y to leak_u2/A, fall" in str(caught.value)
        assert "far end: never reaches the threshold" in str(caught.value)


def test_no_convergence_fails(layers):
    line = topmetal1(1000.0)
    model = model_wire("s1_n1", "s1_u1/Y", "s1_u2/A", "rise", line, 0.5, 0.5)
    print(f"near end in {model.near.steps} steps")
    with pytest.raises(SdfError) as caught:
        model_wire("s1_n1", "s1_u1/Y", "s1_u2/A", "rise", line, 0.5, 0.5, steps=1)
    print(caught.value)
    assert "wire s1_n1 from s1_u1/Y to s1_u2/A, rise" in str(caught.value)
    assert "near end" in str(caught.value) and "no two steps agreed" in str(caught.value)

    # the path's call passes the bound through
    with pytest.raises(SdfError, match="wire hand_n1 .* rise: near end.*no two steps agreed"):
        wire_models(netlistlib.build(HAND), layers, HAND_DRIVE, HAND_LOADS, HAND_THRESHOLDS,
                    steps=1)


def test_single_pole_wire_fails():
    # a lumped RC has c = 0, which the near end's fit refuses
    line = Line("lumped", 1e-4, 68.75, 0.0, 0.0, 0.0, 1000.0, 0.0, 5e-15)
    with pytest.raises(SdfError) as caught:
        model_wire("lump_n1", "lump_u1/Y", "lump_u2/A", "rise", line, 0.5, 0.5)
    print(caught.value)
    assert "wire lump_n1 from lump_u1/Y to lump_u2/A, rise" in str(caught.value)
    assert "c must be positive" in str(caught.value)


def test_unknown_edge_fails():
    with pytest.raises(SdfError, match="wire s1_n1 .*unknown edge 'up'"):
        model_wire("s1_n1", "s1_u1/Y", "s1_u2/A", "up", topmetal1(1000.0), 0.5, 0.5)


@pytest.mark.parametrize("missing, named", [
    ("drive", "wire hand_out from hand_u2/Y to hand_out: no Rs for driver instance hand_u2"),
    ("loads", "wire hand_n1 from hand_u1/Y to hand_u2/C1: no load for receiver hand_u2/C1"),
    ("drive edge", "wire hand_n1 from hand_u1/Y to hand_u2/C1: no fall Rs of hand_u1"),
    ("load edge", "wire hand_out from hand_u2/Y to hand_out: no rise load of hand_out"),
])
def test_missing_drive_or_load_fails(layers, missing, named):
    drive = {instance: dict(values) for instance, values in HAND_DRIVE.items()}
    loads = {pin: dict(values) for pin, values in HAND_LOADS.items()}
    if missing == "drive":
        del drive["hand_u2"]
    elif missing == "loads":
        del loads["hand_u2/C1"]
    elif missing == "drive edge":
        del drive["hand_u1"]["fall"]
    else:
        del loads["hand_out"]["rise"]
    with pytest.raises(SdfError) as caught:
        wire_models(netlistlib.build(HAND), layers, drive, loads, HAND_THRESHOLDS)
    print(caught.value)
    assert named in str(caught.value)


@pytest.mark.parametrize("table, value", [
    ("drive", 0.0), ("drive", -5210.0), ("drive", math.nan), ("drive", "5210"), ("drive", True),
    ("loads", -0.0037), ("loads", math.inf), ("loads", None),
])
def test_garbled_drive_or_load_fails(layers, table, value):
    drive = {instance: dict(values) for instance, values in HAND_DRIVE.items()}
    loads = {pin: dict(values) for pin, values in HAND_LOADS.items()}
    if table == "drive":
        drive["hand_u1"]["rise"] = value
    else:
        loads["hand_u2/C1"]["rise"] = value
    with pytest.raises(SdfError) as caught:
        wire_models(netlistlib.build(HAND), layers, drive, loads, HAND_THRESHOLDS)
    print(caught.value)
    assert "wire hand_n1 from hand_u1/Y to hand_u2/C1" in str(caught.value)


def test_layer_missing_from_the_table_fails(layers):
    shorter = {name: row for name, row in layers.items() if name != "metal1"}
    with pytest.raises(SdfError) as caught:
        wire_models(netlistlib.build(HAND), shorter, HAND_DRIVE, HAND_LOADS, HAND_THRESHOLDS)
    print(caught.value)
    assert "wire hand_n1 from hand_u1/Y to hand_u2/C1: layer metal1" in str(caught.value)


def test_missing_or_second_model_fails(hand_models):
    with pytest.raises(SdfError) as caught:
        write_sdf(hand_models[:3], "gust test", "0")
    print(caught.value)
    assert "wire hand_out from hand_u2/Y to hand_out: no fall model" in str(caught.value)

    with pytest.raises(SdfError) as caught:
        write_sdf(hand_models + hand_models[:1], "gust test", "0")
    print(caught.value)
    assert "wire hand_n1 from hand_u1/Y to hand_u2/C1, rise: a second rise model" \
        in str(caught.value)

    with pytest.raises(SdfError, match="no wire model"):
        write_sdf([], "gust test", "0")


def test_writer_refuses_a_model_without_a_positive_interconnect(hand_models):
    # a model put together by hand, its far end moved before its near end
    model = hand_models[2]
    early = replace(model, far=replace(model.far, delay=model.near.delay * 0.99))
    with pytest.raises(SdfError) as caught:
        write_sdf([hand_models[0], hand_models[1], early, hand_models[3]], "gust test", "0")
    print(caught.value)
    assert "wire hand_out from hand_u2/Y to hand_out, rise: INTERCONNECT" in str(caught.value)

    # one without a near-end delay
    lost = replace(model, near=replace(model.near, delay=None, reason="made up"))
    with pytest.raises(SdfError) as caught:
        write_sdf([hand_models[0], hand_models[1], lost, hand_models[3]], "gust test", "0")
    print(caught.value)
    assert "wire hand_out from hand_u2/Y to hand_out, rise: no model delay, near end: made up" \
        in str(caught.value)


def garbled(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def written_number(text, pins, edge):
    """The number of one edge's triple on a pair's INTERCONNECT line, as written."""
    line = next(line for line in text.splitlines() if f"INTERCONNECT {pins} " in line)
    rise, fall = re.findall(r"\(([0-9.]+):", line)
    return rise if edge == "rise" else fall


def test_read_back_fails_on_a_garbled_line(hand_models):
    text = write_sdf(hand_models, "gust test", "0")
    value = written_number(text, "hand_u1/Y hand_u2/C1", "rise")
    lines = text.splitlines()
    number = next(index for index, line in enumerate(lines, 1) if "hand_u1/Y hand_u2/C1" in line)

    # break a closing parenthesis, an opening one, a number, the count of values
    for old, new, said in (
        (f"{value})", f"{value}", "garbled INTERCONNECT"),
        (") (", ")  ", "garbled INTERCONNECT"),
        (f"({value}:", "(x:", "not a number"),
        (f"({value}:{value}:", f"({value}:{value}::", "not a min:typ:max triple"),
    ):
        broken = garbled(text, old, new)
        with pytest.raises(SdfError) as caught:
            read_interconnects(broken)
        print(caught.value)
        assert str(caught.value).startswith(f"line {number} (")
        assert said in str(caught.value)

    # a file without the writer's timescale
    with pytest.raises(SdfError, match="TIMESCALE 1ps"):
        read_interconnects(garbled(text, "(TIMESCALE 1ps)", "(TIMESCALE 1ns)"))


@pytest.mark.parametrize("position", [0, 1, 2])
def test_read_back_fails_on_unequal_min_typ_max(hand_models, position):
    text = write_sdf(hand_models, "gust test", "0")
    value = written_number(text, "hand_u2/Y hand_out", "fall")
    triple = [value] * 3
    triple[position] = f"{float(value) * (1 + 1e-6):.10g}"
    broken = garbled(text, f"({value}:{value}:{value})", f"({':'.join(triple)})")
    with pytest.raises(SdfError) as caught:
        read_interconnects(broken)
    print(caught.value)
    assert "INTERCONNECT hand_u2/Y hand_out" in str(caught.value)
    assert "fall: min, typ and max" in str(caught.value)


def test_read_back_fails_on_a_pair_written_twice(hand_models):
    text = write_sdf(hand_models, "gust test", "0")
    line = next(line for line in text.splitlines() if "hand_u2/Y hand_out" in line)
    with pytest.raises(SdfError, match="hand_u2/Y to hand_out appears twice"):
        read_interconnects(text.replace(line, f"{line}\n{line}"))


# round trip

def test_round_trip(layers, hand_models):
    tail = wire_models(netlistlib.build(TAIL), layers, TAIL_DRIVE, TAIL_LOADS, HAND_THRESHOLDS)
    models = hand_models + tail
    found = read_interconnects(write_sdf(models, "gust test", "0"))
    assert len(found) == 3
    for model in models:
        value = found[(model.driver, model.receiver)][model.edge]
        print(f"{model.net} {model.edge}: model {model.interconnect!r} s, read {value!r} s,"
              f" {model.far.pole_class} class")
        assert relative(value, model.interconnect) <= HAND_AGREEMENT


# OpenSTA

def test_opensta_reads_the_sdf_as_written(layers, hand_models, tmp_path):
    netlists = [netlistlib.build(HAND)]
    (tmp_path / "top.v").write_text(write_verilog(netlists, "gust test", "pytest"))
    (tmp_path / "top.spef").write_text(write_spef(netlists, layers, "gust test", "0"))
    (tmp_path / "top.sdf").write_text(write_sdf(hand_models, "gust test", "0"))

    # read the SDF and write OpenSTA's own view of it back, in ns
    script = tmp_path / "script.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBRARY}", "read_verilog top.v", "link_design top",
        "read_spef top.spef", "read_sdf top.sdf", "write_sdf -digits 9 back.sdf",
    ]) + "\n")
    done = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)],
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
    )
    output = done.stdout + done.stderr
    print(output)
    assert done.returncode == 0
    assert not [line for line in output.splitlines() if re.match(r"\s*(warning|error)", line, re.I)]

    # OpenSTA keeps delays in single precision
    back = {}
    for driver, receiver, rise, fall in re.findall(
        r"\(INTERCONNECT (\S+) (\S+) \(([^)]*)\) \(([^)]*)\)\)", (tmp_path / "back.sdf").read_text()
    ):
        back[(driver, receiver)] = {"rise": rise, "fall": fall}
    for model in hand_models:
        value = float(back[(model.driver, model.receiver)][model.edge].split(":")[0]) * 1e-9
        print(f"{model.net} {model.edge}: OpenSTA {value / PS:.6f} ps, model"
              f" {model.interconnect / PS:.6f} ps")
        assert relative(value, model.interconnect) <= HAND_AGREEMENT
