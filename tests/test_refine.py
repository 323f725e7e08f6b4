"""Index refinement tests"""

import collections
import math
import re
from pathlib import Path

import pytest

from gust import corners
from gust import kit as kitlib
from gust.cells import refine
from gust.cells.refine import (
    Decision, TemplateError, cell_template, check_points, decide, read_template, refine_cells, split,
    write_template,
)
from gust.cells.tables import TABLES, allowed_error, interpolate

ROOT = Path(__file__).resolve().parent.parent

SLEWS = [0.1, 0.3, 0.9]
LOADS = [0.01, 0.04, 0.2]


def flat_case(value, slews=SLEWS, loads=LOADS):
    """A flat table and a reference that matches it at every check point."""
    table = [[value for _ in loads] for _ in slews]
    reference = {point: value for point in check_points(slews, loads)}
    return table, reference


def centre(i, j, slews=SLEWS, loads=LOADS):
    return refine.slew_midpoints(slews)[i], refine.load_midpoints(loads)[j]


# trigger limits

def test_trigger_values_are_the_specification():
    assert refine.TRIGGER_PERCENT == 2.5
    assert refine.TRIGGER_NS == 0.001


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize(
    "percent, splits", [(2.4, False), (2.6, True)], ids=["2.4 %", "2.6 %"]
)
def test_percent_trigger_at_the_edge(percent, splits, sign):
    # Interpolate 1 ns everywhere and let the simulated centre sit off by the
    # share. At 1 ns, 2.5 % is 25 ps, far above the 1 ps floor.
    table, reference = flat_case(1.0)
    point = centre(1, 1)
    reference[point] = 1.0 / (1 + sign * percent / 100)
    error = abs(1.0 - reference[point]) / reference[point] * 100
    assert error == pytest.approx(percent, rel=1e-9)

    decision = decide(SLEWS, LOADS, table, reference, "cell_rise", Decision())
    print(f"centre error {error:.3f} %: {len(decision.misses)} misses")
    assert bool(decision.misses) == splits
    assert bool(decision.slew_splits or decision.load_splits) == splits


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("error_ps, splits", [(0.9, False), (1.1, True)], ids=["0.9 ps", "1.1 ps"])
def test_floor_trigger_at_the_edge(error_ps, splits, sign):
    # At 20 ps, 2.5 % is 0.5 ps, so the 1 ps floor rules.
    table, reference = flat_case(0.020)
    point = centre(0, 1)
    reference[point] = 0.020 - sign * error_ps / 1000

    decision = decide(SLEWS, LOADS, table, reference, "cell_fall", Decision())
    print(f"centre error {error_ps} ps: {len(decision.misses)} misses")
    assert bool(decision.misses) == splits
    assert bool(decision.slew_splits or decision.load_splits) == splits


def test_matching_centres_ask_for_nothing():
    table, reference = flat_case(0.5)
    decision = decide(SLEWS, LOADS, table, reference, "cell_rise", Decision())
    assert decision.misses == []
    assert decision.slew_splits == set()
    assert decision.load_splits == set()


# axis choice

def axis_case(slew_edge_value, load_edge_value, side=1):
    """Centre of cell (1, 0) misses, and so does one midpoint on each of its edges.

    side picks the edge: 0 for the lower load and slew, 1 for the upper.
    """
    table, reference = flat_case(1.0)
    slew_mid = refine.slew_midpoints(SLEWS)[1]
    load_mid = refine.load_midpoints(LOADS)[0]
    reference[(slew_mid, load_mid)] = 0.95
    reference[(slew_mid, LOADS[0 + side])] = slew_edge_value
    reference[(SLEWS[1 + side], load_mid)] = load_edge_value
    return table, reference


@pytest.mark.parametrize("side", [0, 1], ids=["lower edges", "upper edges"])
@pytest.mark.parametrize(
    "slew_edge, load_edge, axis",
    [(0.96, 0.97, "slew"), (0.97, 0.96, "load"), (0.99, 0.90, "load"), (0.90, 0.99, "slew")],
    ids=["slew misses more", "load misses more", "load far more", "slew far more"],
)
def test_axis_whose_midpoints_miss_more_is_split(slew_edge, load_edge, axis, side):
    table, reference = axis_case(slew_edge, load_edge, side)
    decision = decide(SLEWS, LOADS, table, reference, "cell_rise", Decision())
    assert len(decision.misses) == 1
    miss = decision.misses[0]
    print(f"slew edge {slew_edge}, load edge {load_edge}: split {miss.axis}")
    assert (miss.slew_interval, miss.load_interval) == (1, 0)
    assert miss.axis == axis
    if axis == "slew":
        assert decision.slew_splits == {1}
        assert decision.load_splits == set()
    else:
        assert decision.slew_splits == set()
        assert decision.load_splits == {0}


def test_miss_records_error_and_allowance():
    table, reference = axis_case(0.96, 0.97)
    decision = decide(SLEWS, LOADS, table, reference, "cell_rise", Decision())
    miss = decision.misses[0]
    assert miss.table == "cell_rise"
    assert miss.error_ns == pytest.approx(0.05)
    assert miss.allowed_ns == pytest.approx(0.95 * 0.025)


# split

def test_split_midpoints_per_axis_and_interval():
    # Geometric in the first load interval: sqrt(0.01 * 0.04) = 0.02, where
    # the arithmetic midpoint would be 0.025. Elsewhere arithmetic:
    # (0.04 + 0.2) / 2 = 0.12, and on the slew axis (0.1 + 0.3) / 2 = 0.2,
    # where a geometric one would be 0.1732.
    decision = Decision(slew_splits={0, 1}, load_splits={0, 1})
    slews, loads = split(SLEWS, LOADS, decision)
    assert slews == pytest.approx([0.1, 0.2, 0.3, 0.6, 0.9], rel=1e-12)
    assert loads == pytest.approx([0.01, 0.02, 0.04, 0.12, 0.2], rel=1e-12)


def test_split_touches_only_named_intervals():
    slews, loads = split(SLEWS, LOADS, Decision(slew_splits={1}, load_splits={1}))
    assert slews == pytest.approx([0.1, 0.3, 0.6, 0.9], rel=1e-12)
    assert loads == pytest.approx([0.01, 0.04, 0.12, 0.2], rel=1e-12)

    slews, loads = split(SLEWS, LOADS, Decision(load_splits={0}))
    assert slews == SLEWS
    assert loads == pytest.approx([0.01, 0.02, 0.04, 0.2], rel=1e-12)


def test_check_points_hold_centres_and_edge_midpoints():
    points = set(check_points([0.1, 0.3], [0.01, 0.04]))
    assert points == {(0.2, 0.02), (0.2, 0.01), (0.2, 0.04), (0.1, 0.02), (0.3, 0.02)}




# refinement loop on made-up cells

class MadeUpMeasure:
    """Stand-in for ngspice that counts how often each point is asked for.

    tables maps a cell to a function (corner, slew, load) -> {table: ns}.
    """

    def __init__(self, tables, corner_names=("typ_1p20V_25C",)):
        self.tables = tables
        self.corner_names = corner_names
        self.counts = collections.Counter()
        self.rounds = 0

    def __call__(self, missing):
        self.rounds += 1
        found = {}
        for cell, points in sorted(missing.items()):
            if not points:
                continue
            self.counts.update((cell, point) for point in points)
            print(f"measure round {self.rounds}: {cell} at {len(points)} points")
            for corner in self.corner_names:
                found[(cell, corner, "A", "none")] = [
                    self.tables[cell](corner, slew, load) for slew, load in points
                ]
        return found


def four_tables(delay, slew):
    """Four tables from one delay, the transitions with a slope of their own."""
    return {
        "cell_rise": delay,
        "rise_transition": 0.7 * delay + 0.05 * slew,
        "cell_fall": 0.8 * delay,
        "fall_transition": 0.6 * delay + 0.04 * slew,
    }


CORNER_SCALE = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 1.6}

START_SLEWS = [0.02, 0.2, 0.8, 2.0]
START_LOADS = [0.001, 0.03, 0.1, 0.3]


def bent(slew, load):
    """Delay that bends hard along load below 10 fF and is near linear above."""
    return (
        0.02 + 0.3 * slew + 1.5 * load + 0.04 * slew * load
        + 0.03 * (1 - math.exp(-load / 0.004))
    )


def nearly_bilinear(slew, load):
    """Delay with a slight bend along slew, 0.36 ps at the last slew midpoint."""
    return 0.01 + 0.2 * slew + 2.0 * load + 0.05 * slew * load + 0.001 * slew * slew


FORMULAS = {"sg13g2_a221oi_1": bent, "sg13g2_buf_8": nearly_bilinear}


def formula_tables(formula):
    def tables(corner, slew, load):
        return four_tables(CORNER_SCALE[corner] * formula(slew, load), slew)
    return tables


def centres(slews, loads):
    """Grid-cell centres, geometric along load in the first interval."""
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = (slews[i] + slews[i + 1]) / 2
            if j == 0:
                load = math.sqrt(loads[0] * loads[1])
            else:
                load = (loads[j] + loads[j + 1]) / 2
            yield slew, load


def worst_centre_ratio(formula, slews, loads):
    """Largest centre error over the trigger, over both corners and all tables."""
    worst = 0.0
    for corner in CORNER_SCALE:
        tables = formula_tables(formula)
        grid = [[tables(corner, slew, load) for load in loads] for slew in slews]
        for name in TABLES:
            values = [[point[name] for point in row] for row in grid]
            for slew, load in centres(slews, loads):
                reference = tables(corner, slew, load)[name]
                error = abs(interpolate(slews, loads, values, slew, load) - reference)
                allowed = allowed_error(reference, refine.TRIGGER_PERCENT, refine.TRIGGER_NS)
                worst = max(worst, error / allowed)
    return worst


def test_made_up_tables_have_unequal_corners():
    # every grid cell of the start index has four different values in every table
    for cell, formula in FORMULAS.items():
        tables = formula_tables(formula)
        for corner in CORNER_SCALE:
            for i in range(len(START_SLEWS) - 1):
                for j in range(len(START_LOADS) - 1):
                    corner_points = [
                        tables(corner, START_SLEWS[i + a], START_LOADS[j + b])
                        for a in (0, 1) for b in (0, 1)
                    ]
                    for name in TABLES:
                        values = [point[name] for point in corner_points]
                        assert len(set(values)) == 4, (cell, corner, i, j, name)


def test_each_cell_is_refined_on_its_own_tables():
    # The start index misses on the bent cell and holds on the nearly bilinear one,
    # read here by interpolating the formulas directly.
    start_bent = worst_centre_ratio(bent, START_SLEWS, START_LOADS)
    start_flat = worst_centre_ratio(nearly_bilinear, START_SLEWS, START_LOADS)
    print(
        f"start index: bent cell {start_bent:.2f},"
        f" nearly bilinear {start_flat:.2f} of the trigger"
    )
    assert start_bent > 1.0
    assert start_flat < 1.0

    measure = MadeUpMeasure(
        {cell: formula_tables(formula) for cell, formula in FORMULAS.items()},
        corner_names=tuple(CORNER_SCALE),
    )
    lines = []
    start = {cell: (START_SLEWS, START_LOADS) for cell in FORMULAS}
    found = refine_cells(start, measure, report=lines.append)
    for line in lines:
        print(line)

    # the nearly bilinear cell keeps the start index after one clean round
    slews, loads, history = found["sg13g2_buf_8"]
    assert (slews, loads) == (START_SLEWS, START_LOADS)
    assert history == ["round 1: 4 x 4, 0 centre misses"]

    # the bent cell gains load points in the first interval only
    slews, loads, history = found["sg13g2_a221oi_1"]
    print(f"bent cell: {len(slews)} x {len(loads)}, loads {loads}")
    assert slews == START_SLEWS
    assert set(START_LOADS) <= set(loads)
    added = sorted(set(loads) - set(START_LOADS))
    assert added
    assert all(START_LOADS[0] < load < START_LOADS[1] for load in added)

    # the first split is the geometric midpoint sqrt(0.001 * 0.03), to 5 digits
    assert 0.0054772 in loads
    assert history[0].startswith("round 1: 4 x 4, ")
    assert history[-1].endswith(", 0 centre misses")
    assert not any(line.startswith("stopped") for line in history)
    assert len(history) <= refine.ROUNDS + 1

    # the refined index meets the trigger at every centre, read from the formula
    final_bent = worst_centre_ratio(bent, slews, loads)
    print(f"refined index: bent cell {final_bent:.2f} of the trigger")
    assert final_bent <= 1.0

    assert found["sg13g2_a221oi_1"][:2] != found["sg13g2_buf_8"][:2]

    # each reported line is one history line, led by its cell
    assert sorted(lines) == sorted(
        f"{cell} {line}" for cell in FORMULAS for line in found[cell][2]
    )


def test_each_point_is_measured_once():
    measure = MadeUpMeasure(
        {cell: formula_tables(formula) for cell, formula in FORMULAS.items()},
        corner_names=tuple(CORNER_SCALE),
    )
    start = {cell: (START_SLEWS, START_LOADS) for cell in FORMULAS}
    found = refine_cells(start, measure, report=print)
    repeated = {key: count for key, count in measure.counts.items() if count != 1}
    print(f"{len(measure.counts)} points over {measure.rounds} rounds, {len(repeated)} repeated")
    assert repeated == {}

    # every point of each final grid and its check points was measured
    for cell, (slews, loads, _) in found.items():
        wanted = {(slew, load) for slew in slews for load in loads}
        wanted |= set(check_points(slews, loads))
        asked = {point for name, point in measure.counts if name == cell}
        assert wanted <= asked, cell


def kink(slew, load):
    """Delay with a kink at 43.7 fF, which four rounds of halving cannot reach."""
    return 0.01 + 0.1 * slew + 2.5 * abs(load - 0.0437)


def test_refinement_stops_after_four_rounds():
    measure = MadeUpMeasure({"sg13g2_nand3b_1": formula_tables(kink)})
    found = refine_cells(
        {"sg13g2_nand3b_1": (START_SLEWS, START_LOADS)}, measure, report=print
    )
    slews, loads, history = found["sg13g2_nand3b_1"]
    print(f"kink: {len(slews)} x {len(loads)} after {measure.rounds} measure rounds")
    assert refine.ROUNDS == 4
    assert measure.rounds == refine.ROUNDS + 1
    assert [line.split(":")[0] for line in history[:-1]] == [
        f"round {number}" for number in range(1, refine.ROUNDS + 2)
    ]
    assert history[-1] == "stopped after 4 rounds with misses"
    assert len(loads) - len(START_LOADS) >= refine.ROUNDS
    assert max(measure.counts.values()) == 1


# trigger through the refinement loop

def bilinear_tables(coefficients):
    """Four exactly bilinear tables, so that only a planted value can miss."""
    a, b, c, d = coefficients

    def tables(corner, slew, load):
        delay = a + b * slew + c * load + d * slew * load
        return {
            "cell_rise": delay,
            "rise_transition": 0.9 * delay,
            "cell_fall": 1.1 * delay,
            "fall_transition": 0.8 * delay,
        }
    return tables


def planted(tables, point, name, shift):
    """Tables with one value at one point moved by shift(value)."""
    def moved(corner, slew, load):
        values = dict(tables(corner, slew, load))
        if (slew, load) == point:
            values[name] = shift(values[name])
        return values
    return moved


def refine_one(tables):
    measure = MadeUpMeasure({"sg13g2_inv_2": tables})
    found = refine_cells({"sg13g2_inv_2": (SLEWS, LOADS)}, measure, report=print)
    return found["sg13g2_inv_2"], measure


def expect_split(result, point, splits):
    """One centre coordinate added on one axis where a split is due, else nothing."""
    slews, loads, history = result
    if not splits:
        assert (slews, loads) == (SLEWS, LOADS)
        assert history == ["round 1: 3 x 3, 0 centre misses"]
        return
    added_slews = sorted(set(slews) - set(SLEWS))
    added_loads = sorted(set(loads) - set(LOADS))
    assert (added_slews, added_loads) in (([point[0]], []), ([], [point[1]]))
    assert history[0].startswith("round 1: 3 x 3, 1 centre misses")
    assert history[1].endswith(", 0 centre misses")
    assert len(history) == 2


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize(
    "percent, splits", [(2.49, False), (2.51, True)], ids=["2.49 %", "2.51 %"]
)
def test_percent_trigger_through_refinement(percent, splits, sign):
    # Values near 1.4 ns put 2.5 % at 34 ps, far above the 1 ps floor.
    point = centre(1, 1)
    tables = planted(
        bilinear_tables((0.8, 0.5, 2.0, 0.3)), point, "cell_rise",
        lambda value: value / (1 + sign * percent / 100),
    )
    reference = tables("typ_1p20V_25C", *point)["cell_rise"]
    exact = bilinear_tables((0.8, 0.5, 2.0, 0.3))("typ_1p20V_25C", *point)["cell_rise"]
    error = abs(exact - reference) / reference * 100
    print(f"planted centre error {error:.3f} % at {point}")
    assert error == pytest.approx(percent, rel=1e-9)

    result, measure = refine_one(tables)
    print(f"index {len(result[0])} x {len(result[1])}: {result[2]}")
    expect_split(result, point, splits)
    assert max(measure.counts.values()) == 1


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize(
    "error_ps, splits", [(0.99, False), (1.01, True)], ids=["0.99 ps", "1.01 ps"]
)
def test_floor_trigger_through_refinement(error_ps, splits, sign):
    # Values below 28 ps put 2.5 % under 0.7 ps, so the 1 ps floor rules everywhere.
    point = centre(0, 1)
    coefficients = (0.015, 0.005, 0.02, 0.01)
    tables = planted(
        bilinear_tables(coefficients), point, "cell_fall",
        lambda value: value - sign * error_ps / 1000,
    )
    largest = max(
        value for slew in SLEWS for load in LOADS
        for value in bilinear_tables(coefficients)("typ_1p20V_25C", slew, load).values()
    )
    print(f"planted centre error {error_ps} ps at {point}, largest value {largest * 1000:.1f} ps")
    assert largest * refine.TRIGGER_PERCENT / 100 < refine.TRIGGER_NS

    result, measure = refine_one(tables)
    print(f"index {len(result[0])} x {len(result[1])}: {result[2]}")
    expect_split(result, point, splits)
    assert max(measure.counts.values()) == 1


@pytest.mark.parametrize("extra", [-1, 1], ids=["one short", "one over"])
def test_wrong_number_of_values_fails(extra):
    tables = bilinear_tables((0.8, 0.5, 2.0, 0.3))

    def measure(missing):
        found = {}
        for cell, points in missing.items():
            values = [tables("typ_1p20V_25C", slew, load) for slew, load in points]
            if extra < 0:
                values = values[:extra]
            else:
                values = values + values[:extra]
            found[(cell, "typ_1p20V_25C", "A", "none")] = values
        return found

    with pytest.raises(ValueError, match="values for"):
        refine_cells({"sg13g2_inv_2": (SLEWS, LOADS)}, measure, report=print)


def test_cell_without_measured_state_fails():
    tables = bilinear_tables((0.8, 0.5, 2.0, 0.3))

    # answer for inv_2 alone, leaving buf_8 without a side state
    def measure(missing):
        points = missing["sg13g2_inv_2"]
        return {
            ("sg13g2_inv_2", "typ_1p20V_25C", "A", "none"):
                [tables("typ_1p20V_25C", slew, load) for slew, load in points]
        }

    start = {"sg13g2_inv_2": (SLEWS, LOADS), "sg13g2_buf_8": (SLEWS, LOADS)}
    with pytest.raises(ValueError, match="no side state of sg13g2_buf_8"):
        refine_cells(start, measure, report=print)


# committed templates

TWO_CELLS = (
    "[cell.sg13g2_inv_2]\n"
    "# round 1: 3 x 3, 0 centre misses\n"
    "input_net_transition = [0.0186, 0.1, 2.5074]\n"
    "total_output_net_capacitance = [0.001, 0.0021994, 0.3]\n"
    "\n"
    "[cell.sg13g2_buf_8]\n"
    "input_net_transition = [0.0186, 0.0966, 0.174, 2.5074]\n"
    "total_output_net_capacitance = [0.001, 0.0234, 0.3]\n"
)


def test_read_template(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TWO_CELLS)
    templates = read_template(path)
    print(f"read {sorted(templates)}")
    assert templates == {
        "sg13g2_inv_2": ([0.0186, 0.1, 2.5074], [0.001, 0.0021994, 0.3]),
        "sg13g2_buf_8": ([0.0186, 0.0966, 0.174, 2.5074], [0.001, 0.0234, 0.3]),
    }


def test_read_template_missing(tmp_path):
    with pytest.raises(refine.TemplateError, match="template missing"):
        read_template(tmp_path / "absent.toml")


GOOD_CELL = (
    "[cell.sg13g2_buf_8]\n"
    "input_net_transition = [0.1, 0.2]\n"
    "total_output_net_capacitance = [0.01, 0.02]\n"
)


@pytest.mark.parametrize(
    "text",
    [
        "[cell.sg13g2_inv_2\ninput_net_transition = [0.1, 0.2]\n",
        "",
        "[template]\ninput_net_transition = [0.1, 0.2]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "cell = 3\n",
        "[cell]\n",
        "[cell]\nsg13g2_inv_2 = 3\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [0.1, 0.2]\n",
        "[cell.sg13g2_inv_2]\ntotal_output_net_capacitance = [0.01, 0.02]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [0.1, 0.2]\n"
        "total_output_net_capacitance = 0.01\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [0.1, \"fast\"]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [0.2, 0.1]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [0.1, 0.2]\n"
        "total_output_net_capacitance = [0.0, 0.02]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [-0.1, 0.2]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [0.1]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [0.1, 0.1]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        GOOD_CELL + "[cell.sg13g2_inv_2]\ninput_net_transition = [0.1, 0.2]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [nan, 0.2]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [0.1, 0.2]\n"
        "total_output_net_capacitance = [0.01, inf]\n",
        "[cell.sg13g2_inv_2]\ninput_net_transition = [true, 2]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
    ],
    ids=[
        "broken toml", "empty file", "single template of old", "cell not a table",
        "no cell tables", "cell entry not a table", "no load index", "no slew index",
        "load not a list", "word in index", "falling index", "zero load", "negative slew",
        "single slew", "repeated slew", "one good cell and one without loads",
        "nan in index", "infinite load", "true in index",
    ],
)
def test_read_template_garbled(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text)
    with pytest.raises(ValueError) as failure:
        read_template(path)
    print(failure.value)
    assert str(path) in str(failure.value)


def test_cell_missing_from_template(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TWO_CELLS)
    templates = read_template(path)
    assert cell_template(templates, "sg13g2_inv_2", path) == templates["sg13g2_inv_2"]
    with pytest.raises(ValueError, match="no index for sg13g2_a221oi_1"):
        cell_template(templates, "sg13g2_a221oi_1", path)


def cell_section(text, cell):
    """Lines of one [cell.NAME] table, up to the next table."""
    lines = text.splitlines()
    start = lines.index(f"[cell.{cell}]")
    end = next(
        (number for number in range(start + 1, len(lines)) if lines[number].startswith("[")),
        len(lines),
    )
    return lines[start + 1:end]


REFINED = {
    "sg13g2_inv_2": (
        [0.0186, 0.0381, 0.0966, 2.5074],
        [0.001, 0.0021994, 0.0048374, 0.3],
        ["generated by python -m gust refine --corners ci", "round 1: 3 x 3, 4 centre misses",
         "round 2: 4 x 4, 0 centre misses"],
    ),
    "sg13g2_buf_8": (
        [0.0186, 0.174, 2.5074],
        [0.001, 0.0234, 0.108, 0.3],
        ["round 1: 3 x 4, 0 centre misses"],
    ),
}


def test_write_then_read_back(tmp_path):
    path = tmp_path / "template.toml"
    write_template(path, REFINED, "python -m gust refine --corners ci")
    text = path.read_text()
    print(text)
    assert read_template(path) == {
        cell: (slews, loads) for cell, (slews, loads, _) in REFINED.items()
    }
    assert "# Generated by python -m gust refine --corners ci" in text.splitlines()
    for cell, (_, _, history) in REFINED.items():
        comments = [line[2:] for line in cell_section(text, cell) if line.startswith("# ")]
        assert comments == history, cell


def test_write_keeps_other_cells(tmp_path):
    path = tmp_path / "template.toml"
    write_template(path, REFINED, "python -m gust refine --corners ci")

    # refine buf_8 alone, then add a221oi_1 alone
    again = {
        "sg13g2_buf_8": (
            [0.0186, 0.0966, 0.174, 2.5074], [0.001, 0.0234, 0.3],
            ["round 1: 4 x 3, 0 centre misses"],
        ),
    }
    write_template(path, again, "python -m gust refine --corners ci --cells sg13g2_buf_8")
    added = {
        "sg13g2_a221oi_1": (
            [0.0186, 1.263, 2.5074], [0.001, 0.0234, 0.0648, 0.3],
            ["round 1: 3 x 4, 0 centre misses"],
        ),
    }
    write_template(path, added, "python -m gust refine --corners ci --cells sg13g2_a221oi_1")
    text = path.read_text()
    print(text)

    expected = {**REFINED, **again, **added}
    assert read_template(path) == {
        cell: (slews, loads) for cell, (slews, loads, _) in expected.items()
    }
    for cell, (_, _, history) in expected.items():
        comments = [line[2:] for line in cell_section(text, cell) if line.startswith("# ")]
        print(f"{cell}: {comments}")
        assert comments == history, cell


def test_write_over_garbled_template_fails(tmp_path):
    path = tmp_path / "template.toml"
    garbled = "[cell.sg13g2_inv_2]\ninput_net_transition = [0.2, 0.1]\n"
    path.write_text(garbled)
    with pytest.raises(ValueError):
        write_template(path, REFINED, "python -m gust refine --corners ci")
    assert path.read_text() == garbled


def test_committed_template_holds_every_ci_cell(kit):
    # a missing committed template fails here, never skips
    path = ROOT / "liberty" / "template.toml"
    templates = read_template(path)
    assert len(corners.CELLS_CI) == 6
    for cell in corners.CELLS_CI:
        slews, loads = cell_template(templates, cell, path)
        start = kitlib.cell_index(kit, cell, "typ")
        print(f"{cell}: {len(slews)} x {len(loads)} to {loads[-1]:g} pF")

        # refinement only adds points inside the kit's own index of the cell
        assert set(start["index_1"]) <= set(slews), cell
        assert set(start["index_2"]) <= set(loads), cell
        assert loads[-1] == start["index_2"][-1] == start["max_capacitance"], cell
        assert slews[0] == refine.FASTEST_SLEW_NS, cell


# starting index

def test_starting_index_leads_with_the_fastest_slew():
    template = {"index_1": [0.0186, 0.0576, 2.5074], "index_2": [0.001, 0.3]}
    slews, loads = refine.starting_index(template)
    print(f"start: slews {slews}, loads {loads}")
    assert slews == [refine.FASTEST_SLEW_NS, 0.0186, 0.0576, 2.5074]
    assert loads == [0.001, 0.3]


def test_starting_index_keeps_a_faster_first_slew():
    for first in (refine.FASTEST_SLEW_NS, refine.FASTEST_SLEW_NS / 2):
        template = {"index_1": [first, 0.0186], "index_2": [0.001, 0.3]}
        assert refine.starting_index(template)[0] == [first, 0.0186]


def test_starting_index_refuses_an_empty_template():
    with pytest.raises(ValueError, match="empty index"):
        refine.starting_index({"index_1": [], "index_2": [0.001]})


def test_sample_library_max_capacitance_is_the_kits(kit):
    # read each cell's output max_capacitance from the committed sample library
    sample = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"
    text = sample.read_text()
    for cell in corners.CELLS_CI:
        start = text.index(f"\n  cell ({cell}) {{")
        end = text.find("\n  cell (", start + 1)
        written = re.findall(r"max_capacitance : ([0-9.e-]+);", text[start:end])
        shipped = kitlib.cell_index(kit, cell, "typ")["max_capacitance"]
        print(f"{cell}: written {written}, kit {shipped:g} pF")
        assert [float(value) for value in written] == [shipped], cell


# refinement from the committed template

KIT_START = {"sg13g2_inv_2": ([0.004, 0.0186, 2.5074], [0.001, 0.0468, 0.6])}


@pytest.mark.parametrize("index", [
    ([0.004, 0.0186, 2.5074], [0.001, 0.0468, 0.6]),
    ([0.004, 0.0186, 1.0, 2.5074], [0.001, 0.002, 0.0468, 0.3, 0.6]),
], ids=["the kit's own", "refined"])
def test_committed_index_within_the_kit_passes(index):
    refine.check_within({"sg13g2_inv_2": index}, KIT_START, "template.toml")


@pytest.mark.parametrize("index, message", [
    (([0.004, 2.5074], [0.001, 0.0468, 0.6]), "lacks points of the kit's index"),
    (([0.004, 0.0186, 2.5074], [0.001, 0.0468, 0.3]), "lacks points of the kit's index"),
    (([0.004, 0.0186, 2.5074], [0.001, 0.0468, 0.6, 1.2]), "does not end where"),
    (([0.002, 0.004, 0.0186, 2.5074], [0.001, 0.0468, 0.6]), "does not end where"),
], ids=["a slew missing", "the last load missing", "a load past the end", "a slew before"])
def test_committed_index_off_the_kit_fails(index, message):
    with pytest.raises(TemplateError, match=f"template.toml: sg13g2_inv_2 {message}"):
        refine.check_within({"sg13g2_inv_2": index}, KIT_START, "template.toml")


def test_refine_from_an_unknown_start_fails(tmp_path):
    from gust import stages

    with pytest.raises(TemplateError, match="unknown start 'nokit' of refinement"):
        stages.refine("ends", None, 1, tmp_path, ROOT / "liberty" / "template.toml", "test",
                      "nokit")
