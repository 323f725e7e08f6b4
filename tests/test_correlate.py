"""Path correlation tests"""

import math

import pytest

from conftest import ROOT
from gust import corners as cornerlib
from gust.paths import netlist as netlistlib
from gust.paths.correlate import (
    HEAVY_SHARE, PATH_LIMIT_PERCENT, PathResult, StageResult, WireFigures, correlate,
    heavy_shortfalls, median, relative_error, wire_class, within, worst,
)
from gust.paths.pathlist import CellStage, PathCase, WireStage
from gust.paths.sta import Arrivals
from gust.wires.configurations import FLIGHT_SHARE
from gust.wires.extract import read_layers
from gust.wires.reference import Line

PS = 1e-12
TYP = cornerlib.parse_corner("typ_1p20V_25C")
SLOW = cornerlib.parse_corner("slow_1p08V_125C")


def stage(kind, spice, sta=None):
    return StageResult(0, kind, "a", "b", "stage", "real", "rise", sta or spice, spice, 1.0, 1.0)


def result(sta, spice, name="p", corner=TYP, input_edge="rise", wire=0.0):
    """A PathResult whose wire stages carry wire of its ngspice delay spice."""
    stages = (stage("cell", spice - wire),) + ((stage("wire", wire),) if wire else ())
    return PathResult("spef", name, corner.name, input_edge, sta, spice, stages)


# limits

@pytest.mark.parametrize("value, passed", [
    (110.0, True), (90.0, True),
    (109.999, True), (90.001, True),
    (110.001, False), (89.999, False),
])
def test_path_limit_at_and_around_ten_percent(value, passed):
    error = relative_error(value, 100.0)
    print(f"{value} against 100: {error:+.4f} %")
    assert PATH_LIMIT_PERCENT == 10.0
    assert within(error, PATH_LIMIT_PERCENT) is passed
    assert result(value, 100.0).passed is passed


def test_exact_ten_percent_is_exact():
    assert relative_error(110.0, 100.0) == 10.0
    assert relative_error(90.0, 100.0) == -10.0


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_relative_error_without_a_reference_fails(value, reference):
    with pytest.raises(ValueError, match="no relative error"):
        relative_error(value, reference)


# worst and median

def test_worst_in_both_orders():
    small, large = result(105.0, 100.0, "small"), result(92.0, 100.0, "large")
    print(f"errors {small.error:+.1f} % and {large.error:+.1f} %")
    assert worst([small, large]).path == "large"
    assert worst([large, small]).path == "large"


def test_worst_of_equal_sizes_is_the_first():
    above, below = result(105.0, 100.0, "above"), result(95.0, 100.0, "below")
    print(f"errors {above.error:+.1f} % and {below.error:+.1f} %")
    assert above.error == -below.error
    assert worst([above, below]).path == "above"
    assert worst([below, above]).path == "below"


def test_worst_of_none_fails():
    with pytest.raises(ValueError):
        worst([])


def test_median():
    assert median([3.0, 1.0, 2.0]) == 2.0
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(ValueError):
        median([])


# wire-heavy paths

def test_wire_share():
    assert result(100.0, 100.0, wire=30.0).wire_share == pytest.approx(0.30)
    assert result(100.0, 100.0).wire_share == 0.0


def test_heavy_shortfall_names_the_edge():
    # Give typ two heavy paths on rise and one on fall, and slow two on each edge.
    results = [
        result(1.0, 10.0, "a", TYP, "rise", 3.0), result(1.0, 10.0, "b", TYP, "rise", 5.0),
        result(1.0, 10.0, "a", TYP, "fall", 3.0), result(1.0, 10.0, "b", TYP, "fall", 1.0),
    ]
    results += [result(1.0, 10.0, name, SLOW, edge, 4.0) for name in "ab" for edge in ("rise", "fall")]
    found = heavy_shortfalls(results, [TYP, SLOW])
    print(found)
    assert found == [(TYP.name, "fall", 1)]


def test_heavy_share_at_and_below_the_limit():
    # 3.0 / 10.0 is 0.3 exactly in floating point
    assert HEAVY_SHARE == 0.30
    at = [result(1.0, 10.0, name, TYP, "rise", 3.0) for name in "ab"]
    below = [result(1.0, 10.0, name, TYP, "rise", 2.999) for name in "ab"]
    print(f"shares {at[0].wire_share!r} and {below[0].wire_share!r}")
    assert at[0].wire_share == 0.30
    assert heavy_shortfalls(at, [TYP]) == [(TYP.name, "fall", 0)]
    assert heavy_shortfalls(below, [TYP]) == [(TYP.name, "rise", 0), (TYP.name, "fall", 0)]


# correlate

CASE = PathCase("p", "", 0.1, 0.01, (
    CellStage("sg13g2_inv_2", "A", "Y", ()),
    WireStage("metal1", 1000.0, 0.3, 0.0),
    CellStage("sg13g2_inv_2", "A", "Y", ()),
))

# OpenSTA arrivals in ps at each pin, with ideal nets from p_in to u1/A and u2/Y to p_out
ARRIVALS_PS = {
    "rise": {"p_in": 0.0, "p_u1/A": 0.0, "p_u1/Y": 40.0, "p_u2/A": 55.0, "p_u2/Y": 80.0,
             "p_out": 80.0},
    "fall": {"p_in": 0.0, "p_u1/A": 0.0, "p_u1/Y": 30.0, "p_u2/A": 46.0, "p_u2/Y": 90.0,
             "p_out": 90.0},
}

# ngspice times in ps over the points: input, u1/Y, u2/A, output
TIMES_PS = {"rise": [0.0, 42.0, 58.0, 85.0], "fall": [0.0, 31.0, 45.0, 88.0]}
EDGES = {"rise": ["rise", "fall", "fall", "rise"], "fall": ["fall", "rise", "rise", "fall"]}


def correlated(arrivals_ps=ARRIVALS_PS, view="spef", declared=None):
    netlist = netlistlib.build(CASE)
    arrivals = {
        edge: Arrivals({pin: value * PS for pin, value in pins.items()},
                       {pin: 20 * PS for pin in pins})
        for edge, pins in arrivals_ps.items()
    }
    times = {edge: [value * PS for value in values] for edge, values in TIMES_PS.items()}
    slews = {edge: [25 * PS] * 4 for edge in TIMES_PS}
    senses = {"p_u1": "negative_unate", "p_u2": "negative_unate"}
    figures = {
        ("p_n1", "fall"): figures_of(14.0, 15.0, "real", True),
        ("p_n1", "rise"): figures_of(15.0, 16.5, "complex", False),
    }
    return correlate(
        view, TYP, netlist, arrivals, times, slews, EDGES, senses, figures, declared
    )


def figures_of(model_ps, ladder_ps, pole_class="real", gated=True, elmore_ps=13.0):
    return WireFigures(
        "p_n1", TYP.name, "sg13g2_inv_2", model_ps * PS, 60.0 * PS, 60.0 * PS - model_ps * PS,
        ladder_ps * PS, 61.0 * PS, 61.0 * PS - ladder_ps * PS, elmore_ps * PS, 687.5, 2015.0,
        pole_class, gated,
    )


def test_correlate_stage_delays_and_path():
    rise, fall = correlated()
    assert [stage.sta / PS for stage in rise.stages] == pytest.approx([40.0, 15.0, 25.0])
    assert [stage.spice / PS for stage in rise.stages] == pytest.approx([42.0, 16.0, 27.0])
    assert [stage.sta / PS for stage in fall.stages] == pytest.approx([30.0, 16.0, 44.0])
    assert [stage.spice / PS for stage in fall.stages] == pytest.approx([31.0, 14.0, 43.0])
    for found, sta_ps, spice_ps in ((rise, 80.0, 85.0), (fall, 90.0, 88.0)):
        print(f"{found.input_edge}: OpenSTA {found.sta / PS:.1f} ps, ngspice {found.spice / PS:.1f} ps")
        assert found.sta == pytest.approx(sta_ps * PS)
        assert found.spice == pytest.approx(spice_ps * PS)
        assert found.sta == pytest.approx(sum(stage.sta for stage in found.stages))
        assert found.spice == pytest.approx(sum(stage.spice for stage in found.stages))


def test_correlate_classes():
    rise, fall = correlated()
    assert [stage.kind for stage in rise.stages] == ["cell", "wire", "cell"]
    assert [stage.arc_class for stage in rise.stages] == [
        "negative_unate fall", "real", "negative_unate rise",
    ]
    assert (rise.stages[1].gated_family, fall.stages[1].gated_family) == (True, False)
    assert fall.stages[1].arc_class == "complex"
    assert rise.stages[1].name == "metal1 1000 um"


def test_sdf_view_judged_only_where_gated():
    spef = correlated()
    gated = correlated(view="sdf", declared={"rise": "gated", "fall": "gated"})
    mapped = correlated(view="sdf", declared={"rise": "gated", "fall": "mapped"})
    print([(r.view, r.input_edge, r.declared, r.judged) for r in spef + gated + mapped])
    assert [r.judged for r in spef] == [True, True]
    assert [r.judged for r in gated] == [True, True]
    assert [r.judged for r in mapped] == [True, False]


def test_budget_terms_by_hand():
    # rise: cells 40 + 25 against 42 + 27, the wire 15 in OpenSTA against 16,
    # its model 14 and its linear ladder 15
    rise, _ = correlated()
    terms = rise.budget()
    share = 16.0 / 85.0
    cell = 100 * (65.0 - 69.0) / 69.0
    premise = 100 * (15.0 - 16.0) / 16.0
    model = 100 * (14.0 - 15.0) / 16.0
    print(terms)
    assert terms["share"] == pytest.approx(share)
    assert terms["cell"] == pytest.approx(cell)
    assert terms["premise"] == pytest.approx(premise)
    assert terms["model"] == pytest.approx(model)
    assert terms["total"] == pytest.approx((1 - share) * cell + share * (premise + model))

    # A view whose wire takes the model's value has exactly the budget's error.
    exact = result(65.0 * PS + 14.0 * PS, 85.0 * PS)
    assert relative_error(exact.sta, exact.spice) == pytest.approx(terms["total"])


def test_budget_of_a_path_without_wires_is_none():
    assert result(1.0, 1.0).budget() is None


def test_stage_premise_and_elmore_errors():
    rise, fall = correlated()
    wire = rise.stages[1]
    print(f"premise {wire.premise_error:+.3f} %, Elmore {wire.elmore_error:+.3f} %,"
          f" model {wire.wire.model_error:+.3f} %")
    assert wire.premise_error == pytest.approx(100 * (15.0 - 16.0) / 16.0)
    assert wire.elmore_error == pytest.approx(100 * (13.0 - 16.0) / 16.0)
    assert wire.wire.model_error == pytest.approx(100 * (14.0 - 15.0) / 15.0)
    assert wire.wire.ratio == pytest.approx(687.5 / 2015.0)
    assert rise.stages[0].gated_family is None


def test_correlate_without_an_arrival_fails():
    arrivals = {edge: dict(pins) for edge, pins in ARRIVALS_PS.items()}
    del arrivals["fall"]["p_u2/A"]
    with pytest.raises(ValueError, match="no arrival at p_u2/A"):
        correlated(arrivals)


# wire class

def line_of(layer, length_um, inductance_ph_per_um):
    row = read_layers(ROOT / "wires" / "layers.csv")[layer]
    return Line(
        f"{layer} {length_um:g} um", length_um * 1e-6, row["r_ohm_per_um"] * length_um,
        inductance_ph_per_um * 1e-12 * length_um, 0.0, row["c_ff_per_um"] * length_um * 1e-15,
        0.0, 0.0, 0.0,
    )


@pytest.mark.parametrize("inductance, gated", [(0.3, False), (0.1, True)])
def test_wire_class_of_a_millimetre_of_metal1(inductance, gated):
    # 1 mm of metal1 is 687.5 ohm and 84.9 fF, so 0.1 R (C/2 + CT) is 3.26 ps.
    # Flight is sqrt(L C), 5.05 ps at 0.3 pH/um and 2.91 ps at 0.1 pH/um.
    line = line_of("metal1", 1000.0, inductance)
    own = FLIGHT_SHARE * line.resistance * (line.capacitance / 2 + 5e-15)
    flight = math.sqrt(line.inductance * line.capacitance)
    print(f"L {inductance} pH/um: flight {flight / PS:.3f} ps against {own / PS:.3f} ps")
    assert own / PS == pytest.approx(3.262, abs=1e-3)
    assert (flight <= own) is gated
    assert wire_class(line, 2000.0, 5e-15) == ("real", gated)


def test_wire_class_flight_rule_fails_on_top_metal():
    # 100 um of TopMetal2 is 0.55 ohm and 7.0 fF: flight 1.18 ps against 0.47 fs.
    layers = read_layers(ROOT / "wires" / "layers.csv")
    assert layers["metal7"]["kit_name"] == "TopMetal2"
    line = line_of("metal7", 100.0, 2.0)
    own = FLIGHT_SHARE * line.resistance * (line.capacitance / 2 + 5e-15)
    print(f"TopMetal2: flight {line.time_of_flight / PS:.3f} ps against {own / PS:.5f} ps")
    assert line.time_of_flight > own
    assert wire_class(line, 2000.0, 5e-15)[1] is False
    assert wire_class(line, 100.0, 5e-15) == ("complex", False)
