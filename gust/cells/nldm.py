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

# endings: "settled" stops a transient once input and output are within
# SETTLE_SHARE of VDD of their final rails, "window" runs the whole window
ENDINGS = ("settled", "window")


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


def edge_measures(key, tag, state, edge, vdd, thresholds):
    """Measures of one output edge: delay, own crossing, first and last crossing, slew.

    Tag 1 is the rising input and tag 2 the falling one. The slew's two
    levels are timed at their last crossing in the output's direction. A fast
    input can couple a bump onto the output before its edge, and where the
    bump passes the slew's first level, its first crossing would start the
    slew there (xnor2_1 B with A at 1, 4 ps into 1.05 fF at typ_0p90V_m40C:
    167.9 ps against the edge's own 42.7 ps).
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

    # time the slew on the output's last crossing of each level, its own edge
    if edge == "rise":
        start, end = thresholds.lower_rise, thresholds.upper_rise
    else:
        start, end = thresholds.upper_fall, thresholds.lower_fall
    lines += [
        f"meas tran {key}_a{tag} when v({out})={vdd * start:.6g} {edge}=LAST",
        f"meas tran {key}_b{tag} when v({out})={vdd * end:.6g} {edge}=LAST",
    ]
    return lines


def window_level(key, tag, state, stop):
    """Measure of the output's level at the end of a whole window."""
    return [f"meas tran {key}_e{tag} find v({net(state.output)}) at={stop:.6e}"]


def settled_stop(tag, state, edge, vdd):
    """Breakpoint that ends a transient once input and output sit at their final rails.

    The output must lie within SETTLE_SHARE of VDD of its rail on either
    side, because a fast input overshoots it past the rail. The stop waits
    for the input ramp's end as well, so that a negative delay, whose output
    settles before the input crosses its threshold, keeps its measure. Every
    level that a measure needs lies before both.
    """
    pin, out = net(state.pin), net(state.output)
    input_low, input_high = settle_band(vdd, "rise" if tag == "1" else "fall")
    input_done = f"v({pin}) > {input_low:.6g}" if tag == "1" else f"v({pin}) < {input_high:.6g}"
    low, high = settle_band(vdd, edge)
    return f"stop when {input_done} when v({out}) > {low:.6g} when v({out}) < {high:.6g}"


def settle_band(vdd, edge):
    """Lowest and highest settled level of an edge's final rail, in V, as a deck prints them.

    The check of a level uses the printed numbers, because the stop lands on
    the band's edge and a band computed afresh can miss it by rounding.
    """
    rail = vdd if edge == "rise" else 0.0
    band = SETTLE_SHARE * vdd
    return float(f"{rail - band:.6g}"), float(f"{rail + band:.6g}")


def settled_level(key, tag, state):
    """The output's level and the time where a transient ended, then its breakpoint cleared."""
    out = net(state.output)
    return [
        f"let {key}_e{tag} = v({out})[length(v({out})) - 1]",
        f"let {key}_h{tag} = time[length(time) - 1]",
        f"print {key}_e{tag} {key}_h{tag}",
        "delete all",
    ]


def point_block(key, slew_ns, load_pf, windows, state, vdd, thresholds, ending="settled"):
    """Control lines that simulate one table point and measure both edges.

    Each input edge runs in its own transient from the DC operating point of
    its starting level, so that no inner node of a stack keeps charge from
    an earlier edge. windows holds the rising and the falling input's window.
    Under the settled ending each transient stops where input and output
    have reached their final rails, and under the window ending it runs to
    the window's end.
    """
    if ending not in ENDINGS:
        raise ValueError(f"unknown ending {ending!r}; known: {', '.join(ENDINGS)}")
    first, second = output_edges(state)
    lines = [
        f"* point {key}: slew {slew_ns:g} ns, load {load_pf:g} pF",
        f"alter cl = {load_pf * 1e-12:.6e}",
    ]
    edges = (("1", first, 0.0, vdd), ("2", second, vdd, 0.0))
    for (tag, edge, level_from, level_to), window in zip(edges, windows):
        stop = START + window.length
        segments = ramp_segments(slew_ns, window.step)
        lines.append(
            f"alter @vin[pwl] = [ {ramp_source(slew_ns, level_from, level_to, segments)} ]"
        )
        if ending == "settled":
            lines.append(settled_stop(tag, state, edge, vdd))
        lines.append(f"tran {window.step:.4e} {stop + 2 * window.step:.6e} 0 {window.step:.4e}")
        lines += edge_measures(key, tag, state, edge, vdd, thresholds)
        if ending == "settled":
            lines += settled_level(key, tag, state)
        else:
            lines += window_level(key, tag, state, stop)
    return "\n".join(lines)


def point_names(key, ending="settled"):
    kinds = ("d", "a", "b", "e", "t", "f", "l") + (("h",) if ending == "settled" else ())
    return [f"{key}_{kind}{tag}" for tag in ("1", "2") for kind in kinds]


def state_deck(kit, corner, cell, state, points, windows, thresholds, title, ending="settled"):
    """Deck text and expected names for a list of (slew, load) points."""
    blocks = []
    expected = []
    for index, ((slew_ns, load_pf), window) in enumerate(zip(points, windows)):
        key = f"p{index}"
        blocks.append(
            point_block(key, slew_ns, load_pf, window, state, corner.vdd, thresholds, ending)
        )
        expected.extend(point_names(key, ending))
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


def read_edge(values, key, tag, edge, vdd, where, end=None):
    """Delay and slew of one output edge, in s, after the checks of its crossing.

    Where end is given, the transient stopped at its settled rails and must
    have done so before the window's end, in s. The output must have settled
    within SETTLE_SHARE of VDD of its rail, its delay threshold must be
    crossed by its own edge alone, and its slew must be above zero and hold
    that crossing. where names the point and deck in any message.
    """
    if end is not None:
        halted = values[f"{key}_h{tag}"]
        if not halted < end:
            raise SpiceError(
                f"output {edge} did not reach its settled rail before the window's end at"
                f" {end:.4g} s (the transient ran to {halted:.4g} s) {where}"
            )
    level = values[f"{key}_e{tag}"]
    low, high = settle_band(vdd, edge)
    if not low <= level <= high:
        raise SpiceError(f"output not settled ({level:.6g} V) at e{tag} {where}")
    check_crossing(values, key, tag, edge, where)
    delay = values[f"{key}_d{tag}"]
    slew_start, slew_end = values[f"{key}_a{tag}"], values[f"{key}_b{tag}"]
    slew = slew_end - slew_start
    if not math.isfinite(delay):
        raise SpiceError(f"delay of the output {edge} {delay!r} is not a number {where}")
    if not (math.isfinite(slew) and slew > 0):
        raise SpiceError(f"slew of the output {edge} {slew:g} s is not above zero {where}")

    # refuse a slew whose levels lie on another edge than the delay's crossing
    own = values[f"{key}_t{tag}"]
    if not slew_start <= own <= slew_end:
        raise SpiceError(
            f"slew of the output {edge} runs from {slew_start:.4g} to {slew_end:.4g} s, which"
            f" does not hold its delay crossing at {own:.4g} s, {where}"
        )
    return delay, slew


def read_points(values, points, state, vdd, deck_name, ends=None):
    """Delay and slew of both output edges at each point, in ns.

    ends, for the settled ending, holds each point's window ends of the
    rising and the falling input, and a transient that did not stop before
    its end fails. An output that has not settled at the end of either
    transient fails, because its edge may not be whole. A delay may be
    negative, and a slew must be above zero.
    """
    first, second = output_edges(state)
    results = []
    for index, point in enumerate(points):
        key = f"p{index}"
        measured = {}
        point_ends = ends[index] if ends is not None else (None, None)
        for (tag, edge), end in zip((("1", first), ("2", second)), point_ends):
            delay, slew = read_edge(
                values, key, tag, edge, vdd, f"at point {point} in {deck_name}", end
            )
            measured[f"cell_{edge}"] = delay * 1e9
            measured[f"{edge}_transition"] = slew * 1e9
        results.append(measured)
    return results


def _checker(points, state, vdd, ends):
    """Check of a run's values, run before they may enter the cache."""

    def check(values, deck, log):
        read_points(values, points, state, vdd, f"{deck} (log {log})", ends)

    return check


def window_ends(windows, ending):
    """Each point's window ends for read_points under the settled ending, else None."""
    if ending == "window":
        return None
    return [tuple(START + window.length for window in pair) for pair in windows]


def probe_windows(
    kit, corner, cell, state, slews, loads, thresholds, title, run_folder, cache, failed,
    ending="settled",
):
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
        deck, expected = state_deck(
            kit, corner, cell, state, probe_points, windows, thresholds, title, ending
        )
        ends = window_ends(windows, ending)
        try:
            values = run_deck(
                kit, deck, expected, run_folder, cache, failed,
                check=_checker(probe_points, state, corner.vdd, ends),
            )
            probe = read_points(values, probe_points, state, corner.vdd, "probe", ends)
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
    span=None, rule="edge", ending="settled",
):
    """Measure delay and slew of one side state at every (slew, load) point.

    The windows are sized from the extremes of span, by default the points
    themselves, so that a point measured in any list gets the same deck lines.
    """
    slews = sorted({slew for slew, _ in span or points})
    loads = sorted({load for _, load in span or points})
    probe_points, probe = probe_windows(
        kit, corner, cell, state, slews, loads, thresholds, title, run_folder, cache, failed,
        ending,
    )
    factor = 1.0
    for attempt in range(RETRIES + 1):
        windows = [
            estimate_window(slew, load, probe_points, probe, state, factor, rule)
            for slew, load in points
        ]
        deck, expected = state_deck(
            kit, corner, cell, state, points, windows, thresholds, title, ending
        )
        ends = window_ends(windows, ending)
        try:
            values = run_deck(
                kit, deck, expected, run_folder, cache, failed,
                check=_checker(points, state, corner.vdd, ends),
            )
            return read_points(values, points, state, corner.vdd, "tables", ends)
        except SpiceError:
            if attempt == RETRIES:
                raise
            factor *= RETRY_FACTOR
