"""NLDM measurement decks"""

import math
from dataclasses import dataclass

from gust.cells.logic import instance_ports, net
from gust.cells.tables import interpolate
from gust.spice.runner import SpiceError, render, run_deck

# time before the input edge, in s
START = 20e-12

# window of the probe runs that size every other window, in s
PROBE_SETTLE = 15e-9

# an output within this share of VDD of its rail has settled
SETTLE_SHARE = 0.01

# two printed crossing times this close are the same crossing, in s
SAME_CROSSING = 1e-15

# each retry widens every window by this factor, at most this often
RETRY_FACTOR = 4.0
RETRIES = 2

# internal steps across an edge, and the floor of any step
STEPS_PER_EDGE = 20
SMALLEST_STEP = 0.1e-12

# straight segments of an input ramp that the largest step would cross too
# fast, each ending on a breakpoint
RAMP_SEGMENTS = 20

# a window spans the ramp and this many estimated delays and output slews
WINDOW_DELAYS = 1.5
WINDOW_SLEWS = 3
WINDOW_MARGIN = 20e-12

# step rules: "edge" lets the output edge set the largest step, "fixed"
# holds the step of the faster of ramp and output edge over the whole window
STEP_RULES = ("edge", "fixed")


@dataclass(frozen=True)
class Thresholds:
    """Measurement thresholds as shares of VDD, from the library header."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float

    @classmethod
    def from_header(cls, header):
        return cls(
            header["input_threshold_pct_rise"] / 100,
            header["input_threshold_pct_fall"] / 100,
            header["output_threshold_pct_rise"] / 100,
            header["output_threshold_pct_fall"] / 100,
            header["slew_lower_threshold_pct_rise"] / 100,
            header["slew_upper_threshold_pct_rise"] / 100,
            header["slew_lower_threshold_pct_fall"] / 100,
            header["slew_upper_threshold_pct_fall"] / 100,
        )


@dataclass
class Window:
    """Length and largest internal step of one transient, in s."""

    length: float
    step: float


def ramp(slew_ns):
    """Full-swing time of a straight ramp whose 20-80 % time is the slew, in s."""
    return slew_ns * 1e-9 / 0.6


def ramp_segments(slew_ns, step):
    """Straight segments of the ramp for a transient whose largest step is step.

    The ramp is split only where the step is coarser than a segment, so that
    the simulator never crosses the input faster than the fixed rule would.
    """
    if ramp(slew_ns) / RAMP_SEGMENTS < step:
        return RAMP_SEGMENTS
    return 1


def ramp_source(slew_ns, level_from, level_to, segments=RAMP_SEGMENTS):
    """PWL corners of the input ramp from one level to the other, as numbers."""
    full = ramp(slew_ns)
    corners = [(0.0, level_from), (START, level_from)]
    for segment in range(1, segments + 1):
        share = segment / segments
        corners.append((START + full * share, level_from + (level_to - level_from) * share))
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in corners)


def side_sources(state, vdd):
    """DC sources that hold the side inputs of a side state."""
    return "\n".join(
        f"vside_{net(pin)} {net(pin)} 0 {vdd * level:.6g}" for pin, level in state.levels.items()
    )


def output_edges(state):
    """Output edge of the rising and of the falling input edge."""
    if state.sense == "positive_unate":
        return "rise", "fall"
    return "fall", "rise"


def edge_measures(key, tag, state, edge, stop, vdd, thresholds):
    """Measures of one output edge: delay, own crossing, first and last crossing, slew, level.

    Tag 1 is the rising input and tag 2 the falling one.
    """
    pin = net(state.pin)
    out = net(state.output)
    input_edge, input_share = (
        ("rise", thresholds.input_rise) if tag == "1" else ("fall", thresholds.input_fall)
    )
    output_share = thresholds.output_rise if edge == "rise" else thresholds.output_fall
    lines = [
        f"meas tran {key}_d{tag} trig v({pin}) val={vdd * input_share:.6g} {input_edge}=1"
        f" targ v({out}) val={vdd * output_share:.6g} {edge}=1"
    ]

    # time the output's own edge, and its first and last crossing either way
    level = f"v({out})={vdd * output_share:.6g}"
    lines += [
        f"meas tran {key}_t{tag} when {level} {edge}=1",
        f"meas tran {key}_f{tag} when {level} cross=1",
        f"meas tran {key}_l{tag} when {level} cross=LAST",
    ]
    if edge == "rise":
        low, high = thresholds.lower_rise, thresholds.upper_rise
        lines.append(
            f"meas tran {key}_s{tag} trig v({out}) val={vdd * low:.6g} rise=1"
            f" targ v({out}) val={vdd * high:.6g} rise=1"
        )
    else:
        low, high = thresholds.lower_fall, thresholds.upper_fall
        lines.append(
            f"meas tran {key}_s{tag} trig v({out}) val={vdd * high:.6g} fall=1"
            f" targ v({out}) val={vdd * low:.6g} fall=1"
        )
    lines.append(f"meas tran {key}_e{tag} find v({out}) at={stop:.6e}")
    return lines


def point_block(key, slew_ns, load_pf, windows, state, vdd, thresholds):
    """Control lines that simulate one table point and measure both edges.

    Each input edge runs in its own transient from the DC operating point of
    its starting level, so that no inner node of a stack keeps charge from
    an earlier edge. windows holds the rising and the falling input's window.
    """
    first, second = output_edges(state)
    lines = [
        f"* point {key}: slew {slew_ns:g} ns, load {load_pf:g} pF",
        f"alter cl = {load_pf * 1e-12:.6e}",
    ]
    edges = (("1", first, 0.0, vdd), ("2", second, vdd, 0.0))
    for (tag, edge, level_from, level_to), window in zip(edges, windows):
        stop = START + window.length
        segments = ramp_segments(slew_ns, window.step)
        lines += [
            f"alter @vin[pwl] = [ {ramp_source(slew_ns, level_from, level_to, segments)} ]",
            f"tran {window.step:.4e} {stop + 2 * window.step:.6e} 0 {window.step:.4e}",
        ]
        lines += edge_measures(key, tag, state, edge, stop, vdd, thresholds)
    return "\n".join(lines)


def point_names(key):
    return [
        f"{key}_{kind}{tag}" for tag in ("1", "2") for kind in ("d", "s", "e", "t", "f", "l")
    ]


def state_deck(kit, corner, cell, state, points, windows, thresholds, title):
    """Deck text and expected names for a list of (slew, load) points."""
    blocks = []
    expected = []
    for index, ((slew_ns, load_pf), window) in enumerate(zip(points, windows)):
        key = f"p{index}"
        blocks.append(point_block(key, slew_ns, load_pf, window, state, corner.vdd, thresholds))
        expected.extend(point_names(key))
    deck = render(
        "nldm.sp",
        title=title,
        cell=cell,
        pin=state.pin,
        output=state.output,
        state=state.name,
        corner_lib=kit.corner_lib,
        section=corner.section,
        netlist=kit.spice_netlist,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        ramp=ramp_source(0.1, 0.0, corner.vdd),
        sides=side_sources(state, corner.vdd) or "* none",
        pin_net=net(state.pin),
        ports=instance_ports(kit, cell),
        output_net=net(state.output),
        points="\n\n".join(blocks),
    )
    return deck, expected


def check_crossing(values, key, tag, edge, where):
    """Fail unless the output's delay threshold is crossed once, by its own edge.

    A delay may be negative, where the output passes its threshold before
    the input does. It is refused where the crossing is not the cell's own
    edge: one before the input ramp starts, a first crossing the other way,
    or a second crossing in the window.
    """
    own = values[f"{key}_t{tag}"]
    first = values[f"{key}_f{tag}"]
    last = values[f"{key}_l{tag}"]
    if not own > START:
        raise SpiceError(
            f"output {edge} crosses its delay threshold at {own:.4g} s, before the input ramp"
            f" starts at {START:g} s, {where}"
        )
    if abs(first - own) > SAME_CROSSING:
        raise SpiceError(
            f"output first crosses its delay threshold at {first:.4g} s against its {edge} at"
            f" {own:.4g} s, {where}"
        )
    if abs(last - own) > SAME_CROSSING:
        raise SpiceError(
            f"output crosses its delay threshold again at {last:.4g} s after its {edge} at"
            f" {own:.4g} s, {where}"
        )


def read_edge(values, key, tag, edge, vdd, where):
    """Delay and slew of one output edge, in s, after the checks of its crossing.

    The output must have settled within SETTLE_SHARE of VDD of its rail, its
    delay threshold must be crossed by its own edge alone, and its slew must
    be above zero. where names the point and deck in any message.
    """
    level = values[f"{key}_e{tag}"]
    rail = vdd if edge == "rise" else 0.0
    if abs(level - rail) > SETTLE_SHARE * vdd:
        raise SpiceError(f"output not settled ({level:.4g} V) at e{tag} {where}")
    check_crossing(values, key, tag, edge, where)
    delay, slew = values[f"{key}_d{tag}"], values[f"{key}_s{tag}"]
    if not math.isfinite(delay):
        raise SpiceError(f"delay of the output {edge} {delay!r} is not a number {where}")
    if not (math.isfinite(slew) and slew > 0):
        raise SpiceError(f"slew of the output {edge} {slew:g} s is not above zero {where}")
    return delay, slew


def read_points(values, points, state, vdd, deck_name):
    """Delay and slew of both output edges at each point, in ns.

    An output that has not settled at the end of either transient fails,
    because its edge may not be whole. A delay may be negative, and a slew
    must be above zero.
    """
    first, second = output_edges(state)
    results = []
    for index, point in enumerate(points):
        key = f"p{index}"
        measured = {}
        for tag, edge in (("1", first), ("2", second)):
            delay, slew = read_edge(values, key, tag, edge, vdd, f"at point {point} in {deck_name}")
            measured[f"cell_{edge}"] = delay * 1e9
            measured[f"{edge}_transition"] = slew * 1e9
        results.append(measured)
    return results


def _checker(points, state, vdd):
    """Check of a run's values, run before they may enter the cache."""

    def check(values, deck, log):
        read_points(values, points, state, vdd, f"{deck} (log {log})")

    return check


def probe_windows(kit, corner, cell, state, slews, loads, thresholds, title, run_folder, cache, failed):
    """Measure the four corners of the index to size every point's window."""
    probe_points = sorted(
        {(slew, load) for slew in (min(slews), max(slews)) for load in (min(loads), max(loads))}
    )
    settle = PROBE_SETTLE * max(1.0, (1.2 / corner.vdd) ** 2)
    probe = None
    for attempt in range(RETRIES + 1):
        windows = []
        for slew, _ in probe_points:
            window = Window(ramp(slew) + settle, (ramp(slew) + settle / 50) / STEPS_PER_EDGE)
            windows.append((window, window))
        deck, expected = state_deck(kit, corner, cell, state, probe_points, windows, thresholds, title)
        try:
            values = run_deck(
                kit, deck, expected, run_folder, cache, failed,
                check=_checker(probe_points, state, corner.vdd),
            )
            probe = read_points(values, probe_points, state, corner.vdd, "probe")
            break
        except SpiceError:
            if attempt == RETRIES:
                raise
            settle *= RETRY_FACTOR
    return probe_points, probe


def estimate_window(slew_ns, load_pf, probe_points, probe, state, factor=1.0, rule="edge"):
    """Windows of the rising and the falling input edge at one point.

    Delay and output slew are interpolated bilinearly between the four
    probed corners of the index, and a retry widens the window by factor.
    Under the edge rule the largest step resolves the output edge alone,
    and the ramp's breakpoints hold the step across the input. Under the
    fixed rule it resolves the faster of the ramp and the output edge.
    """
    if rule not in STEP_RULES:
        raise ValueError(f"unknown step rule {rule!r}; known: {', '.join(STEP_RULES)}")
    slews = sorted({slew for slew, _ in probe_points})
    loads = sorted({load for _, load in probe_points})
    by_point = dict(zip(probe_points, probe))

    # repeat a lone index value, so that a single row or column interpolates flat
    slew_index = slews if len(slews) > 1 else [slews[0], slews[0] * 2]
    load_index = loads if len(loads) > 1 else [loads[0], loads[0] * 2]

    def estimate(name):
        table = [
            [by_point[(min(slew, slews[-1]), min(load, loads[-1]))][name] for load in load_index]
            for slew in slew_index
        ]
        slew = min(max(slew_ns, slew_index[0]), slew_index[-1])
        load = min(max(load_pf, load_index[0]), load_index[-1])
        return interpolate(slew_index, load_index, table, slew, load) * 1e-9

    edge_ramp = ramp(slew_ns)
    windows = []
    for edge in output_edges(state):
        delay = estimate(f"cell_{edge}")
        slew_out = estimate(f"{edge}_transition")
        # hold the window at its full length where the delay is negative
        length = (
            edge_ramp + WINDOW_DELAYS * max(delay, 0.0) + WINDOW_SLEWS * slew_out + WINDOW_MARGIN
        ) * factor
        if rule == "edge":
            step = slew_out / STEPS_PER_EDGE
        else:
            step = min(edge_ramp, slew_out) / STEPS_PER_EDGE
        windows.append(Window(length, max(step, SMALLEST_STEP)))
    return tuple(windows)


def measure_state(
    kit, corner, cell, state, points, thresholds, title, run_folder, cache=None, failed=None,
    span=None, rule="edge",
):
    """Measure delay and slew of one side state at every (slew, load) point.

    The windows are sized from the extremes of span, by default the points
    themselves, so that a point measured in any list gets the same deck lines.
    """
    slews = sorted({slew for slew, _ in span or points})
    loads = sorted({load for _, load in span or points})
    probe_points, probe = probe_windows(
        kit, corner, cell, state, slews, loads, thresholds, title, run_folder, cache, failed
    )
    factor = 1.0
    for attempt in range(RETRIES + 1):
        windows = [
            estimate_window(slew, load, probe_points, probe, state, factor, rule)
            for slew, load in points
        ]
        deck, expected = state_deck(kit, corner, cell, state, points, windows, thresholds, title)
        try:
            values = run_deck(
                kit, deck, expected, run_folder, cache, failed,
                check=_checker(points, state, corner.vdd),
            )
            return read_points(values, points, state, corner.vdd, "tables")
        except SpiceError:
            if attempt == RETRIES:
                raise
            factor *= RETRY_FACTOR
