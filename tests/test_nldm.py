"""NLDM measurement tests"""

import math
import re
from pathlib import Path

import pytest

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells import refine
from gust.cells.logic import SideState
from gust.cells.nldm import (
    ENDINGS,
    RAMP_SEGMENTS,
    SMALLEST_STEP,
    START,
    STEPS_PER_EDGE,
    Thresholds,
    Window,
    estimate_window,
    measure_state,
    output_edges,
    point_block,
    probe_windows,
    ramp,
    ramp_segments,
    ramp_source,
    read_points,
    state_deck,
)
from gust.cells.tables import largest
from gust.spice.runner import SpiceError, run_deck

TABLE_NAMES = ["cell_fall", "fall_transition", "cell_rise", "rise_transition"]

# the reference decks' point, and the tolerance against them
POINT = (0.1, 0.02)
TOLERANCE = 0.02

# The hand decks of the newer tests differ from gust's decks only in time
# step and ramp corners, so hold them to the step rule's 0.5 %. At 2 % the
# xnor2_1 test could not tell B at 0's cell_fall from B at 1's cell_rise,
# which lie 1.5 % apart.
TIGHT_TOLERANCE = 0.005

# the step rule's limit, relative and absolute in ns
STEP_RULE_SHARE = 0.005
STEP_RULE_FLOOR = 0.0005


INV_STATE = SideState("A", "Y", {}, "negative_unate")
NAND3B_STATE = SideState("B", "Y", {"A_N": 0, "C": 1}, "negative_unate")
XNOR_STATES = {
    "B0": SideState("A", "Y", {"B": 0}, "negative_unate"),
    "B1": SideState("A", "Y", {"B": 1}, "positive_unate"),
}
A221OI_STATE = SideState("A1", "Y", {"A2": 1, "B1": 0, "B2": 0, "C1": 0}, "negative_unate")


def relative(value, reference):
    return abs(value - reference) / abs(reference)


def run_hand_deck(kit, reference_decks, name, names, tmp_path, cache):
    """Run a hand deck from tests/cases/decks and return the named values in s."""
    text = (reference_decks / name).read_text()
    return run_deck(kit, text, names, tmp_path / "reference", cache)


def run_reference_deck(kit, reference_decks, name, tmp_path, cache):
    """Run a reference deck from tests/cases/decks and return its four values in ns."""
    values = run_hand_deck(kit, reference_decks, name, TABLE_NAMES, tmp_path, cache)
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


# slew behind a coupled bump

# xnor2_1 B rising with A at 1, 4 ps into 1.05 fF at typ_0p90V_m40C: the fast
# input couples a bump of 0.1817 V onto Y, past its 20 % level of 0.18 V,
# about 125 ps before Y's edge. A run of the same deck at a fixed 0.05 ps
# step, with the waveform written out, crossed 20 % at 151.38 ps and 80 % at
# 194.03 ps on the edge itself.
BUMP_POINT = (0.004, 0.00105)
BUMP_EDGE_SLEW_NS = 0.19403 - 0.15138
BUMP_SPAN = [(0.004, 0.001), (2.5074, 0.3)]


@pytest.mark.spice
def test_slew_behind_a_coupled_bump_is_the_edge(kit, tmp_path, cache):
    corner = cornerlib.parse_corner("typ_0p90V_m40C")
    thresholds = Thresholds.from_header(kitlib.read_header(kit, corner.process))
    state = SideState("B", "Y", {"A": 1}, "positive_unate")
    values = measure_state(
        kit, corner, "sg13g2_xnor2_1", state, [BUMP_POINT], thresholds,
        "* gust test slew behind a coupled bump", tmp_path / "run", cache,
        span=BUMP_SPAN, rule="edge",
    )
    slew = values[0]["rise_transition"]
    print(f"rise_transition {slew * 1000:.2f} ps against {BUMP_EDGE_SLEW_NS * 1000:.2f} ps")
    assert relative(slew, BUMP_EDGE_SLEW_NS) < TIGHT_TOLERANCE


# non-unate arc

def as_tables(measured):
    """One measured point as four 1 by 1 tables."""
    return {table: [[value]] for table, value in measured.items()}


@pytest.mark.spice
def test_xnor2_1_non_unate_against_reference_deck(
    kit, typ, typ_thresholds, reference_decks, tmp_path, cache
):
    # run the hand deck, one cell per side state and input edge
    names = [f"{table}_{state.lower()}" for state in XNOR_STATES for table in TABLE_NAMES]
    values = run_hand_deck(kit, reference_decks, "xnor2_1_hand.sp", names, tmp_path, cache)
    reference = {
        state: {table: values[f"{table}_{state.lower()}"] * 1e9 for table in TABLE_NAMES}
        for state in XNOR_STATES
    }

    # measure each side state in gust
    measured = {}
    for state, side_state in XNOR_STATES.items():
        measured[state] = measure_state(
            kit, typ, "sg13g2_xnor2_1", side_state, [POINT], typ_thresholds,
            f"* gust test nldm xnor2_1 A {state}", tmp_path / "run", cache,
        )[0]
        for table in TABLE_NAMES:
            print(
                f"sg13g2_xnor2_1 A {state} ({side_state.sense}) {table}:"
                f" gust {measured[state][table] * 1000:.2f} ps,"
                f" reference deck {reference[state][table] * 1000:.2f} ps"
            )

    # hold each state's tables to the same state's reference values
    for state in XNOR_STATES:
        for table in TABLE_NAMES:
            assert relative(measured[state][table], reference[state][table]) <= TIGHT_TOLERANCE, (
                state, table,
            )

    # Show that an exchanged edge or sense cannot pass unseen. Each reference
    # delay differs from the other three by more than both tolerances, and
    # each gust delay misses them. The same holds for the slews.
    for kind in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        entries = [(state, table) for state in XNOR_STATES for table in kind]
        for state, table in entries:
            for other_state, other_table in entries:
                if (state, table) == (other_state, other_table):
                    continue
                other = reference[other_state][other_table]
                where = (state, table, other_state, other_table)
                assert relative(reference[state][table], other) > 2 * TIGHT_TOLERANCE, where
                assert relative(measured[state][table], other) > TIGHT_TOLERANCE, where

    # build the default group from both states, in both orders of the states
    groups = []
    for order in (list(XNOR_STATES), list(reversed(XNOR_STATES))):
        states_tables = {state: as_tables(measured[state]) for state in order}
        groups.append(largest(states_tables, [POINT[0]], [POINT[1]], "sg13g2_xnor2_1", "A"))
    assert groups[0] == groups[1]
    default, sources = groups[0]

    # Check each table of the default group. Either input edge can cause an
    # output edge, so each table takes the largest value of that output edge
    # over both states, whichever input edge each state needs.
    for table in TABLE_NAMES:
        source = max(XNOR_STATES, key=lambda state: reference[state][table])
        print(
            f"sg13g2_xnor2_1 A default {table}: gust {default[table][0][0] * 1000:.2f} ps"
            f" from {sources[table][0][0]}, reference deck"
            f" {reference[source][table] * 1000:.2f} ps from {source}"
        )
        assert default[table][0][0] == max(measured[state][table] for state in XNOR_STATES)
        assert sources[table][0][0] == source
        assert relative(default[table][0][0], reference[source][table]) <= TIGHT_TOLERANCE


# series stack from DC

@pytest.mark.spice
def test_a221oi_1_stack_edge_from_dc(kit, typ, typ_thresholds, reference_decks, tmp_path, cache):
    # run the hand deck, the falling edge from DC and after a rising edge
    point = (0.1, 0.005)
    values = run_hand_deck(
        kit, reference_decks, "a221oi_1_hand.sp",
        ["cell_rise_dc", "cell_rise_after", "level_after"], tmp_path, cache,
    )
    from_dc = values["cell_rise_dc"] * 1e9
    after_edge = values["cell_rise_after"] * 1e9

    # measure the same arc in gust
    measured = measure_state(
        kit, typ, "sg13g2_a221oi_1", A221OI_STATE, [point], typ_thresholds,
        "* gust test nldm a221oi_1 A1 stack", tmp_path / "run", cache,
    )[0]["cell_rise"]
    print(
        f"sg13g2_a221oi_1 A1 {A221OI_STATE.name} cell_rise at {point}:"
        f" gust {measured * 1000:.2f} ps, from DC {from_dc * 1000:.2f} ps,"
        f" after a rising edge {after_edge * 1000:.2f} ps"
        f" (output {values['level_after'] * 1000:.2f} mV before the edge)"
    )

    # check the second copy's output is low before its falling edge
    assert abs(values["level_after"]) < 0.01 * typ.vdd

    # hold gust to the case from DC, which differs clearly from the other
    assert relative(after_edge, from_dc) > 2 * TIGHT_TOLERANCE
    assert relative(measured, from_dc) <= TIGHT_TOLERANCE
    assert relative(measured, after_edge) > TIGHT_TOLERANCE


# time-step rule

def transient_steps(deck):
    """Largest step of every tran line of a deck, in s."""
    return [float(line.split()[1]) for line in deck.splitlines() if line.startswith("tran ")]


@pytest.mark.spice
def test_edge_step_rule_against_fixed_step(kit, typ, typ_thresholds, tmp_path, cache):
    # measure one fast-ramp, large-load point under both rules
    point = (0.0186, 0.3)
    title = "* gust test nldm inv_2 step rule"
    measured = {}
    for rule in ("edge", "fixed"):
        measured[rule] = measure_state(
            kit, typ, "sg13g2_inv_2", INV_STATE, [point], typ_thresholds, title,
            tmp_path / rule, cache, rule=rule,
        )[0]
    for table in TABLE_NAMES:
        edge, fixed = measured["edge"][table], measured["fixed"][table]
        print(
            f"sg13g2_inv_2 {table} at {point}: edge rule {edge * 1000:.3f} ps,"
            f" fixed rule {fixed * 1000:.3f} ps, {(edge - fixed) * 1000:+.3f} ps"
        )
        assert abs(edge - fixed) <= max(STEP_RULE_SHARE * abs(fixed), STEP_RULE_FLOOR), table

    # Rebuild both decks from the cached probe and check that they are the
    # decks that ran, and that the edge rule's steps are the larger.
    probe_points, probe = probe_windows(
        kit, typ, "sg13g2_inv_2", INV_STATE, [point[0]], [point[1]], typ_thresholds, title,
        tmp_path / "probe", cache, None,
    )
    steps = {}
    for rule in ("edge", "fixed"):
        windows = [estimate_window(*point, probe_points, probe, INV_STATE, rule=rule)]
        deck, _ = state_deck(
            kit, typ, "sg13g2_inv_2", INV_STATE, [point], windows, typ_thresholds, title
        )
        assert deck == (tmp_path / rule / "deck.sp").read_text(), rule
        steps[rule] = transient_steps(deck)
        print(f"{rule} rule steps: " + ", ".join(f"{step * 1e12:.3f} ps" for step in steps[rule]))
    assert len(steps["edge"]) == len(steps["fixed"]) == 2
    for edge, fixed in zip(steps["edge"], steps["fixed"]):
        assert edge > fixed


# window estimate

PROBE_POINTS = [(0.05, 0.01), (0.05, 0.1), (0.5, 0.01), (0.5, 0.1)]
POSITIVE_STATE = SideState("A", "Y", {"B": 1}, "positive_unate")


def flat_probe(cell_rise, rise_transition, cell_fall, fall_transition):
    """The same made-up values, in ns, at all four probe points."""
    values = {
        "cell_rise": cell_rise, "rise_transition": rise_transition,
        "cell_fall": cell_fall, "fall_transition": fall_transition,
    }
    return [dict(values) for _ in PROBE_POINTS]


def expected_length(slew_ns, delay_ns, transition_ns, factor=1.0):
    return (ramp(slew_ns) + 1.5 * delay_ns * 1e-9 + 3 * transition_ns * 1e-9 + 20e-12) * factor


@pytest.mark.parametrize("state", [INV_STATE, POSITIVE_STATE], ids=["negative", "positive"])
def test_estimate_window_edge_rule_follows_output_edge(state):
    probe = flat_probe(0.08, 0.06, 0.05, 0.03)
    windows = estimate_window(0.1, 0.05, PROBE_POINTS, probe, state)
    print(state.sense, windows)
    assert len(windows) == 2

    # check each input edge's window against its own output edge
    edge_values = {"rise": (0.08, 0.06), "fall": (0.05, 0.03)}
    for window, edge in zip(windows, output_edges(state)):
        delay, transition = edge_values[edge]
        assert window.step == pytest.approx(transition * 1e-9 / STEPS_PER_EDGE, rel=1e-9), edge
        assert window.length == pytest.approx(expected_length(0.1, delay, transition), rel=1e-9)
    assert windows[0].step != pytest.approx(windows[1].step, rel=1e-3)


def test_estimate_window_fixed_rule_takes_faster_edge():
    # 24 ps from 20 to 80 % is a 40 ps ramp, between the 30 ps fall and 60 ps rise
    probe = flat_probe(0.08, 0.06, 0.05, 0.03)
    rising_input, falling_input = estimate_window(
        0.024, 0.05, PROBE_POINTS, probe, INV_STATE, rule="fixed"
    )
    print(rising_input, falling_input)
    assert rising_input.step == pytest.approx(30e-12 / STEPS_PER_EDGE, rel=1e-9)
    assert falling_input.step == pytest.approx(40e-12 / STEPS_PER_EDGE, rel=1e-9)


def test_estimate_window_factor_widens_length_only():
    probe = flat_probe(0.08, 0.06, 0.05, 0.03)
    plain = estimate_window(0.1, 0.05, PROBE_POINTS, probe, INV_STATE)
    wide = estimate_window(0.1, 0.05, PROBE_POINTS, probe, INV_STATE, factor=4.0)
    for narrow, widened in zip(plain, wide):
        assert widened.length == pytest.approx(4 * narrow.length, rel=1e-12)
        assert widened.step == narrow.step


@pytest.mark.parametrize(
    "rule, slew_ns, transition_ns, step",
    [
        ("edge", 0.1, 0.0018, SMALLEST_STEP),
        ("edge", 0.1, 0.0022, 0.11e-12),
        ("fixed", 0.0011, 0.03, SMALLEST_STEP),
        ("fixed", 0.0013, 0.03, 0.0013e-9 / 0.6 / STEPS_PER_EDGE),
    ],
    ids=["edge below floor", "edge above floor", "fixed below floor", "fixed above floor"],
)
def test_estimate_window_smallest_step(rule, slew_ns, transition_ns, step):
    probe = flat_probe(0.01, transition_ns, 0.01, transition_ns)
    windows = estimate_window(slew_ns, 0.05, PROBE_POINTS, probe, INV_STATE, rule=rule)
    print(rule, windows)
    for window in windows:
        assert window.step == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("rule", ["Edge", "", "adaptive"])
def test_estimate_window_unknown_rule_fails(rule):
    probe = flat_probe(0.08, 0.06, 0.05, 0.03)
    with pytest.raises(ValueError, match="unknown step rule"):
        estimate_window(0.1, 0.05, PROBE_POINTS, probe, INV_STATE, rule=rule)


# deck text

def test_ramp_full_swing():
    # 100 ps from 20 to 80 % is 60 % of the swing, so the full swing takes 166.67 ps
    assert ramp(0.1) == pytest.approx(166.6667e-12, rel=1e-6)


def test_output_edges_follow_sense():
    assert output_edges(INV_STATE) == ("fall", "rise")
    positive = SideState("A_N", "Y", {"B": 1, "C": 1}, "positive_unate")
    assert output_edges(positive) == ("rise", "fall")


def pwl_corners(lines):
    """(time, level) corners of the one PWL ramp set in some deck lines."""
    ramps = [line for line in lines if "pwl" in line.lower()]
    assert len(ramps) == 1, ramps
    numbers = [float(number) for number in re.findall(r"[-+]?\d[\d.]*(?:e[-+]?\d+)?", ramps[0])]
    assert len(numbers) % 2 == 0, ramps[0]
    return list(zip(numbers[0::2], numbers[1::2]))


def crossing(corners, level):
    """First time a PWL ramp crosses a level, in s."""
    for (time_a, level_a), (time_b, level_b) in zip(corners, corners[1:]):
        if min(level_a, level_b) <= level <= max(level_a, level_b) and level_a != level_b:
            return time_a + (level - level_a) * (time_b - time_a) / (level_b - level_a)
    raise AssertionError(f"ramp never crosses {level} V")


# each input edge's stop: the input at its final rail, then the output
STOPS = (
    "stop when v(a) > 1.188 when v(y) > -0.012 when v(y) < 0.012",
    "stop when v(a) < 0.012 when v(y) > 1.188 when v(y) < 1.212",
)


@pytest.mark.parametrize("ending", ENDINGS)
def test_point_block_thresholds(typ_thresholds, ending):
    # give the two transients unequal windows, so that an exchange shows
    windows = (Window(1e-9, 1e-12), Window(3e-9, 2.5e-12))
    block = point_block("p0", 0.1, 0.02, windows, INV_STATE, 1.2, typ_thresholds, ending)
    print(block)
    assert "meas tran p0_d1 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in block
    assert "meas tran p0_a1 when v(y)=0.96 fall=LAST" in block
    assert "meas tran p0_b1 when v(y)=0.24 fall=LAST" in block
    assert "meas tran p0_d2 trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1" in block
    assert "meas tran p0_a2 when v(y)=0.24 rise=LAST" in block
    assert "meas tran p0_b2 when v(y)=0.96 rise=LAST" in block
    assert "meas tran p0_t1 when v(y)=0.6 fall=1" in block
    assert "meas tran p0_t2 when v(y)=0.6 rise=1" in block
    for tag in ("1", "2"):
        assert f"meas tran p0_f{tag} when v(y)=0.6 cross=1" in block
        assert f"meas tran p0_l{tag} when v(y)=0.6 cross=LAST" in block
    assert re.search(r"^alter(param)? cl ?= ?2\.000000e-14$", block, re.M)
    assert "uic" not in block

    # split the block before the falling input's ramp
    lines = block.splitlines()
    split = [i for i, line in enumerate(lines) if line.startswith("alter @vin")][1]
    transients = (lines[:split], lines[split:])

    # check each transient's window, measures, ending and ramp
    for tag, part, window, (level_from, level_to), stop_line in zip(
        ("1", "2"), transients, windows, ((0.0, 1.2), (1.2, 0.0)), STOPS
    ):
        tran_lines = [line for line in part if line.startswith("tran ")]
        assert len(tran_lines) == 1, part
        step, stop = float(tran_lines[0].split()[1]), float(tran_lines[0].split()[2])
        assert step == pytest.approx(window.step, rel=1e-4)
        assert stop >= START + window.length
        measures = sorted(re.findall(r"^meas tran (p0_\w+)", "\n".join(part), re.M))
        if ending == "window":
            assert measures == [f"p0_{kind}{tag}" for kind in "abdeflt"]
            settle = re.search(
                rf"^meas tran p0_e{tag} find v\(y\) at=(\S+)$", "\n".join(part), re.M
            )
            assert float(settle.group(1)) == pytest.approx(START + window.length, rel=1e-6)
            assert not any(line.startswith(("stop ", "let ", "delete ")) for line in part)
        else:
            assert measures == [f"p0_{kind}{tag}" for kind in "abdflt"]
            assert [line for line in part if line.startswith("stop ")] == [stop_line]
            assert part.index(stop_line) < part.index(tran_lines[0])
            assert f"let p0_e{tag} = v(y)[length(v(y)) - 1]" in part
            assert f"let p0_h{tag} = time[length(time) - 1]" in part
            assert part[-2:] == [f"print p0_e{tag} p0_h{tag}", "delete all"]

        # check the ramp leaves its level at START and takes 100 ps from 20 to 80 %
        corners = pwl_corners(part)
        assert corners[0] == (0.0, level_from)
        assert corners[-1][1] == level_to
        low = crossing(corners, level_from + 0.2 * (level_to - level_from))
        high = crossing(corners, level_from + 0.8 * (level_to - level_from))
        assert high - low == pytest.approx(100e-12, rel=1e-4)
        start = max(time for time, level in corners if level == level_from)
        assert start == pytest.approx(START, rel=1e-6)


def test_thresholds_from_header(typ_thresholds):
    assert typ_thresholds == Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8)


# read_points on bad values

# the output's own crossing of each edge, with the input's 50 % at 70 ps
CROSSING_1 = 140e-12
CROSSING_2 = 145e-12


# window ends of both edges, and where the settled ending stopped each
ENDS = [(400e-12, 500e-12)]


def point_values(**changes):
    values = {
        "p0_d1": 70e-12, "p0_a1": 120e-12, "p0_b1": 160e-12,
        "p0_d2": 75e-12, "p0_a2": 120e-12, "p0_b2": 170e-12,
        "p0_e1": 0.0, "p0_e2": 1.2, "p0_h1": 300e-12, "p0_h2": 330e-12,
        "p0_t1": CROSSING_1, "p0_f1": CROSSING_1, "p0_l1": CROSSING_1,
        "p0_t2": CROSSING_2, "p0_f2": CROSSING_2, "p0_l2": CROSSING_2,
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


@pytest.mark.parametrize("tag", ["1", "2"])
@pytest.mark.parametrize("slew", [0.0, -5e-12])
def test_read_points_slew_not_above_zero_fails(tag, slew):
    start = 130e-12
    changes = {f"p0_a{tag}": start, f"p0_b{tag}": start + slew}
    with pytest.raises(SpiceError, match=r"slew of the output (rise|fall) .* not above zero at point \(0\.1, 0\.02\) in probe"):
        read_points(point_values(**changes), [POINT], INV_STATE, 1.2, "probe")


@pytest.mark.parametrize(
    "changes, holds",
    [
        ({"p0_a1": CROSSING_1}, True),
        ({"p0_a1": CROSSING_1 + 1e-15}, False),
        ({"p0_b1": CROSSING_1}, True),
        ({"p0_b1": CROSSING_1 - 1e-15}, False),
        ({"p0_a2": CROSSING_2 + 1e-15, "p0_b2": CROSSING_2 + 40e-12}, False),
        ({"p0_a2": CROSSING_2 - 80e-12, "p0_b2": CROSSING_2 - 40e-12}, False),
    ],
    ids=["start at the crossing", "start 1 fs after it", "end at the crossing",
         "end 1 fs before it", "slew after the edge", "slew before the edge"],
)
def test_read_points_slew_must_hold_the_delay_crossing(changes, holds):
    values = point_values(**changes)
    if holds:
        read_points(values, [POINT], INV_STATE, 1.2, "probe")
        return
    with pytest.raises(SpiceError, match="which does not hold its delay crossing at .* in probe"):
        read_points(values, [POINT], INV_STATE, 1.2, "probe")


@pytest.mark.parametrize("name", ["p0_d1", "p0_d2"])
@pytest.mark.parametrize("value", [-1e-15, 1e-15, 0.0, -38e-12])
def test_read_points_keeps_a_delay_of_either_sign(name, value):
    result = read_points(point_values(**{name: value}), [POINT], INV_STATE, 1.2, "probe")
    table = "cell_fall" if name == "p0_d1" else "cell_rise"
    assert result[0][table] == pytest.approx(value * 1e9, abs=1e-9)


@pytest.mark.parametrize(
    "name, reason", [("p0_d1", "nan is not a number"), ("p0_b2", "nan s is not above zero")]
)
def test_read_points_value_that_is_no_number_fails(name, reason):
    with pytest.raises(SpiceError, match=f"{reason} at point"):
        read_points(point_values(**{name: math.nan}), [POINT], INV_STATE, 1.2, "probe")


@pytest.mark.parametrize(
    "changes, reason",
    [
        ({"p0_t1": 19e-12, "p0_f1": 19e-12, "p0_l1": 19e-12}, "before the input ramp starts"),
        ({"p0_t2": 20e-12, "p0_f2": 20e-12, "p0_l2": 20e-12}, "before the input ramp starts"),
        ({"p0_f1": 100e-12}, "first crosses its delay threshold at 1e-10 s against its fall"),
        ({"p0_l2": 300e-12}, "crosses its delay threshold again at 3e-10 s after its rise"),
        ({"p0_l1": CROSSING_1 + 2e-15}, "again at"),
    ],
    ids=["before the ramp", "at the ramp's start", "first crossing the other way",
         "second crossing", "second crossing 2 fs later"],
)
@pytest.mark.parametrize("ends", [None, ENDS], ids=["window", "settled"])
def test_read_points_crossing_that_is_not_the_edge_fails(changes, reason, ends):
    with pytest.raises(SpiceError) as caught:
        read_points(
            point_values(**changes), [POINT], INV_STATE, 1.2, "deck.sp (log deck.log)", ends
        )
    message = str(caught.value)
    print(message)
    assert reason in message
    assert "at point (0.1, 0.02) in deck.sp (log deck.log)" in message


def test_read_points_same_crossing_within_a_femtosecond():
    read_points(point_values(p0_l1=CROSSING_1 + 0.5e-15), [POINT], INV_STATE, 1.2, "probe")


@pytest.mark.parametrize("name, value", [("p0_d1", -38e-12), ("p0_d2", -1e-15)])
def test_read_points_keeps_a_negative_delay_where_the_transient_stopped(name, value):
    result = read_points(point_values(**{name: value}), [POINT], INV_STATE, 1.2, "probe", ENDS)
    table = "cell_fall" if name == "p0_d1" else "cell_rise"
    assert result[0][table] == pytest.approx(value * 1e9, abs=1e-9)


@pytest.mark.parametrize("name, halted", [("p0_h1", 399.9e-12), ("p0_h2", 499.9e-12)])
def test_read_points_stop_just_inside_the_window_passes(name, halted):
    read_points(point_values(**{name: halted}), [POINT], INV_STATE, 1.2, "probe", ENDS)


@pytest.mark.parametrize(
    "name, halted, edge",
    [("p0_h1", 400e-12, "fall"), ("p0_h1", 402e-12, "fall"), ("p0_h2", 502e-12, "rise")],
    ids=["first edge at its end", "first edge past it", "second edge past it"],
)
def test_read_points_stop_that_never_fires_fails(name, halted, edge):
    with pytest.raises(SpiceError) as caught:
        read_points(
            point_values(**{name: halted}), [POINT], INV_STATE, 1.2, "deck.sp (log deck.log)",
            ENDS,
        )
    message = str(caught.value)
    print(message)
    assert f"output {edge} did not reach its settled rail before the window's end" in message
    assert "at point (0.1, 0.02) in deck.sp (log deck.log)" in message


def test_read_points_settled_ending_needs_its_halt_time():
    values = point_values()
    del values["p0_h2"]
    with pytest.raises(KeyError, match="p0_h2"):
        read_points(values, [POINT], INV_STATE, 1.2, "probe", ENDS)


@pytest.mark.parametrize("vdd, rise_level, fall_level", [
    (1.2, 1.188, 0.012), (1.2, 1.212, -0.012), (1.08, 1.0692, 0.0108), (1.08, 1.0908, -0.0108),
], ids=["1.2 V inside", "1.2 V past the rail", "1.08 V inside", "1.08 V past the rail"])
def test_read_points_level_on_the_band_edge_is_settled(vdd, rise_level, fall_level):
    # the settled stop lands on the band's edge, as printed in the deck
    read_points(point_values(p0_e1=fall_level, p0_e2=rise_level), [POINT], INV_STATE, vdd,
                "probe", ENDS)


@pytest.mark.parametrize("name, level", [
    ("p0_e2", 1.18799), ("p0_e2", 1.21201), ("p0_e1", 0.01201), ("p0_e1", -0.01201),
], ids=["rise short", "rise past", "fall short", "fall past"])
def test_read_points_level_just_off_the_band_fails(name, level):
    with pytest.raises(SpiceError, match="not settled"):
        read_points(point_values(**{name: level}), [POINT], INV_STATE, 1.2, "probe", ENDS)


def test_read_points_settled_within_one_percent():
    # 1 % of 1.2 V is 12 mV: 11 mV is settled
    read_points(point_values(p0_e1=0.011, p0_e2=1.189), [POINT], INV_STATE, 1.2, "probe")


# ramp breakpoints

@pytest.mark.parametrize("share, segments", [(0.99, 1), (1.01, RAMP_SEGMENTS)], ids=["finer", "coarser"])
def test_ramp_split_only_where_the_step_is_coarser(share, segments):
    # 100 ps from 20 to 80 % is a 166.67 ps ramp, so a segment is 8.33 ps
    step = ramp(0.1) / RAMP_SEGMENTS * share
    assert ramp_segments(0.1, step) == segments


def test_ramp_source_corners_in_both_directions():
    rising = [float(value) for value in ramp_source(0.1, 0.0, 1.2, 4).split()]
    falling = [float(value) for value in ramp_source(0.1, 1.2, 0.0, 4).split()]
    print("rising", rising)
    times, levels = rising[0::2], rising[1::2]
    assert times[:2] == [0.0, START]
    assert times[-1] == pytest.approx(START + ramp(0.1))
    assert levels == pytest.approx([0.0, 0.0, 0.3, 0.6, 0.9, 1.2])
    assert falling[1::2] == pytest.approx([1.2, 1.2, 0.9, 0.6, 0.3, 0.0])


# negative delay against a second simulation

TEMPLATE = Path(__file__).resolve().parent.parent / "liberty" / "template.toml"
C1_STATE = SideState("C1", "Y", {"A1": 0, "A2": 0, "B1": 0, "B2": 0}, "negative_unate")


def first_crossing(times, levels, level, edge):
    """Time of the first crossing of level in the direction of edge, by linear interpolation."""
    for index in range(1, len(times)):
        before, after = levels[index - 1], levels[index]
        if (edge == "rise" and before < level <= after) or (edge == "fall" and before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"no {edge} through {level} V in the waveform")


@pytest.mark.spice
def test_a221oi_1_negative_delay_against_its_waveform(kit, reference_decks, tmp_path):
    corner = cornerlib.parse_corner("fast_1p65V_m40C")
    thresholds = Thresholds.from_header(kitlib.read_header(kit, corner.process))
    point = (2.5074, 0.001)

    # run the hand deck, which writes its waveforms
    folder = tmp_path / "reference"
    values = run_hand_deck(
        kit, reference_decks, "a221oi_1_negative.sp", ["level_before", "level_after"],
        tmp_path, None,
    )
    rows = [line.split() for line in (folder / "waveforms.txt").read_text().splitlines()]
    times = [float(row[0]) for row in rows]
    c1 = [float(row[1]) for row in rows]
    y = [float(row[2]) for row in rows]
    half = corner.vdd * 0.5
    waveform = (first_crossing(times, y, half, "fall") - first_crossing(times, c1, half, "rise")) * 1e9

    # measure the same point through the table deck, its window sized as in the library
    slews, loads = refine.read_template(TEMPLATE)["sg13g2_a221oi_1"]
    assert point == (slews[-1], loads[0])
    measured = measure_state(
        kit, corner, "sg13g2_a221oi_1", C1_STATE, [point], thresholds,
        "* gust test nldm a221oi_1 C1 negative", tmp_path / "run", None,
        span=[(slew, load) for slew in slews for load in loads],
    )[0]
    print(
        f"sg13g2_a221oi_1 C1 {C1_STATE.name} at {corner.name}, {point}: table cell_fall"
        f" {measured['cell_fall'] * 1000:.2f} ps, waveform {waveform * 1000:.2f} ps,"
        f" table cell_rise {measured['cell_rise'] * 1000:.2f} ps"
    )

    # hold the edge from rail to rail, then the table to the waveform within 2 ps
    assert values["level_before"] > 0.99 * corner.vdd and abs(values["level_after"]) < 0.01 * corner.vdd
    assert waveform < -0.010
    assert abs(measured["cell_fall"] - waveform) <= 0.002
    assert abs(measured["cell_rise"] - waveform) > 0.004
