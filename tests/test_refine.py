"""Index refinement tests"""

from pathlib import Path

import pytest

from gust.cells import refine
from gust.cells.refine import Decision, check_points, decide, read_template, split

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


# committed template

def test_read_template(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(
        "[template]\n"
        "input_net_transition = [0.0186, 0.1, 2.5074]\n"
        "total_output_net_capacitance = [0.001, 0.02, 0.3]\n"
    )
    assert read_template(path) == ([0.0186, 0.1, 2.5074], [0.001, 0.02, 0.3])


def test_read_template_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="template missing"):
        read_template(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "text",
    [
        "[template\ninput_net_transition = [0.1, 0.2]\n",
        "[template]\ninput_net_transition = [0.1, 0.2]\n",
        "[template]\ninput_net_transition = [0.1, 0.2]\ntotal_output_net_capacitance = 0.01\n",
        "[template]\ninput_net_transition = [0.1, \"fast\"]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "[template]\ninput_net_transition = [0.2, 0.1]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "[template]\ninput_net_transition = [0.1, 0.2]\n"
        "total_output_net_capacitance = [0.0, 0.02]\n",
        "[template]\ninput_net_transition = [0.1]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
        "[template]\ninput_net_transition = [0.1, 0.1]\n"
        "total_output_net_capacitance = [0.01, 0.02]\n",
    ],
    ids=[
        "broken toml", "no load index", "load not a list", "word in index",
        "falling index", "zero load", "single slew", "repeated slew",
    ],
)
def test_read_template_garbled(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_template(path)


def test_committed_template_reads():
    root = Path(__file__).resolve().parent.parent
    slews, loads = read_template(root / "liberty" / "template.toml")
    assert len(slews) >= 7 and len(loads) >= 7
