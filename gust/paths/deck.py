"""ngspice deck of a path"""

from dataclasses import dataclass

from gust.cells.logic import net
from gust.cells.nldm import (
    RETRIES,
    RETRY_FACTOR,
    SAME_CROSSING,
    SETTLE_SHARE,
    SMALLEST_STEP,
    START,
    STEPS_PER_EDGE,
    Window,
    ramp,
    ramp_segments,
    ramp_source,
)
from gust.kit import subckt_ports
from gust.paths.netlist import far_node, input_point
from gust.paths.spef import wire_totals
from gust.spice.runner import SpiceError, render, run_deck
from gust.wires import reference
from gust.wires.reference import Line

# sections of each wire's ladder, as in the wire study
SECTIONS = reference.LADDER_SECTIONS

# The probe run that sizes each window spans the ramp and this settling time
# at 1.2 V, longer as (1.2 V / VDD)^2, with this largest step.
PROBE_SETTLE = 10e-9
PROBE_STEP = 2e-12
PROBE_VDD = 1.2

# a window spans the ramp and this many times the probe's last crossing and
# largest slew, and a margin
WINDOW_DELAYS = 1.5
WINDOW_SLEWS = 3
WINDOW_MARGIN = 50e-12

# input edges, each in its own transient
INPUT_EDGES = ("rise", "fall")


@dataclass(frozen=True)
class PathTimes:
    """50 % times after the input's 50 % and 20-80 % slews at every point, in s.

    times and slews map each input edge to a list over points(netlist);
    edges gives the edge of each point.
    """

    times: dict
    slews: dict
    edges: dict
    windows: dict
    deck: str


def points(netlist):
    """Points of the path in order: the input, then the end of every step."""
    return [input_point(netlist)] + [step.end for step in netlist.steps]


def point_kinds(netlist):
    """Whether each point is a cell output, which sets its thresholds."""
    return [False] + [step.kind == "cell" for step in netlist.steps]


def point_edges(netlist, states, input_edge):
    """Edge of every point for one input edge.

    states gives the side state of each instance, whose sense turns the
    edge through the cell.
    """
    edge = input_edge
    edges = [edge]
    for step in netlist.steps:
        if step.kind == "cell" and states[step.stage.name].sense == "negative_unate":
            edge = "fall" if edge == "rise" else "rise"
        edges.append(edge)
    return edges


def wire_line(wire, layers):
    """The wire as a line of the wire study, without source or load."""
    resistance, capacitance_pf = wire_totals(wire.stage, layers)
    length = wire.stage.length_um
    return Line(
        name=wire.net,
        length=length * 1e-6,
        resistance=resistance,
        inductance=wire.stage.inductance_ph_per_um * 1e-12 * length,
        conductance=wire.stage.conductance_s_per_um * length,
        capacitance=capacitance_pf * 1e-12,
        source_resistance=0.0,
        source_inductance=0.0,
        load_capacitance=0.0,
    )


def _joints(wire_net):
    def joint(index):
        if index == 0:
            return wire_net
        if index == SECTIONS:
            return far_node(wire_net)
        return f"{wire_net}_{index}"
    return joint


def _cells(kit, netlist):
    lines = []
    for instance in netlist.instances:
        stage = instance.stage
        nodes = {stage.output: instance.output_net, "VDD": "vdd", "VSS": "vss"}
        nodes[stage.pin] = instance.input_net
        for wire_net in (wire.net for wire in netlist.wires):
            if instance.input_net == wire_net:
                nodes[stage.pin] = far_node(wire_net)
        for pin, _ in stage.sides:
            nodes[pin] = instance.side_port(pin)
        ports = " ".join(net(nodes[port]) for port in subckt_ports(kit, stage.cell))
        lines.append(f"x{instance.name} {ports} {stage.cell}")
    return "\n".join(lines)


def _thresholds(thresholds, edge, output):
    """Delay threshold and 20-80 % levels of a point, as shares of VDD."""
    if edge == "rise":
        level = thresholds.output_rise if output else thresholds.input_rise
        return level, thresholds.lower_rise, thresholds.upper_rise
    level = thresholds.output_fall if output else thresholds.input_fall
    return level, thresholds.upper_fall, thresholds.lower_fall


def transient_block(tag, slew_ns, netlist, edges, outputs, window, vdd, thresholds):
    """Control lines of one input edge: the ramp, the transient and every measure."""
    stop = START + window.length
    level_from, level_to = (0.0, vdd) if edges[0] == "rise" else (vdd, 0.0)
    segments = ramp_segments(slew_ns, window.step)
    input_share = thresholds.input_rise if edges[0] == "rise" else thresholds.input_fall
    lines = [
        f"* input {edges[0]}",
        f"alter @vin[pwl] = [ {ramp_source(slew_ns, level_from, level_to, segments)} ]",
        f"tran {window.step:.4e} {stop + 2 * window.step:.6e} 0 {window.step:.4e}",
    ]
    for index, (point, edge, output) in enumerate(zip(points(netlist), edges, outputs)):
        node = net(point.node)
        level, first, second = _thresholds(thresholds, edge, output)
        if index > 0:
            lines.append(
                f"meas tran {tag}_t{index} trig v({net(netlist.input_port)}) val={vdd * input_share:.6g}"
                f" {edges[0]}=1 targ v({node}) val={vdd * level:.6g} {edge}=1"
            )

        # time the point's own edge, and its first and last crossing either way
        crossing = f"v({node})={vdd * level:.6g}"
        lines += [
            f"meas tran {tag}_c{index} when {crossing} {edge}=1",
            f"meas tran {tag}_f{index} when {crossing} cross=1",
            f"meas tran {tag}_l{index} when {crossing} cross=LAST",
        ]

        # time the slew on the last crossing of each level, as the table decks do
        lines += [
            f"meas tran {tag}_a{index} when v({node})={vdd * first:.6g} {edge}=LAST",
            f"meas tran {tag}_b{index} when v({node})={vdd * second:.6g} {edge}=LAST",
            f"meas tran {tag}_e{index} find v({node}) at={stop:.6e}",
        ]
    return "\n".join(lines)


def _tag(input_edge):
    return "r" if input_edge == "rise" else "f"


def expected_names(netlist):
    names = []
    for input_edge in INPUT_EDGES:
        tag = _tag(input_edge)
        for index in range(len(points(netlist))):
            if index > 0:
                names.append(f"{tag}_t{index}")
            names += [f"{tag}_{kind}{index}" for kind in "cflabe"]
    return names


def path_deck(kit, corner, case, netlist, states, layers, thresholds, windows, title):
    """Deck text of one path at one corner, both input edges.

    windows maps each input edge to its Window.
    """
    outputs = point_kinds(netlist)
    blocks = [
        transient_block(
            _tag(edge), case.slew_ns, netlist, point_edges(netlist, states, edge), outputs,
            windows[edge], corner.vdd, thresholds,
        )
        for edge in INPUT_EDGES
    ]
    sides = [
        f"v{net(port)} {net(port)} 0 {corner.vdd * level:.6g}"
        for port, level, _ in netlist.side_ports
    ]
    wires = []
    for wire in netlist.wires:
        line = wire_line(wire, layers)
        wires.append(f"* {wire.net}: {wire.stage.layer} {wire.stage.length_um:g} um, "
                     f"{wire.stage.inductance_ph_per_um:g} pH/um, "
                     f"{wire.stage.conductance_s_per_um:g} S/um")
        wires += reference.ladder_elements(line, SECTIONS, _joints(net(wire.net)), f"{net(wire.net)}_")
    output = netlist.output_port
    load_node = far_node(output) if any(wire.net == output for wire in netlist.wires) else output
    summary = " -> ".join(
        f"{step.stage.stage.cell} {step.stage.stage.pin}" if step.kind == "cell"
        else f"{step.stage.stage.layer} {step.stage.stage.length_um:g} um"
        for step in netlist.steps
    )
    return render(
        "path.sp",
        title=title,
        name=case.name,
        corner=corner.name,
        summary=summary,
        corner_lib=kit.corner_lib,
        section=corner.section,
        netlist=kit.spice_netlist,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        sides="\n".join(sides) or "* none",
        input=net(netlist.input_port),
        ramp=ramp_source(case.slew_ns, 0.0, corner.vdd),
        cells=_cells(kit, netlist),
        sections=SECTIONS,
        wires="\n".join(wires) or "* none",
        load_node=net(load_node),
        load=f"{case.load_pf * 1e-12:.6e}",
        transients="\n\n".join(blocks),
    )


def read_times(values, netlist, states, vdd, slew_ns, deck_name):
    """Times and slews of every point for both input edges, in s.

    A point that has not settled within SETTLE_SHARE of VDD of its rail at
    the end of a transient fails, and so does a point that crosses its delay
    level more than once or before the input ramp starts, and a slew that is
    not above zero or does not hold the point's crossing.
    """
    rails = {"rise": vdd, "fall": 0.0}
    times, slews, edges = {}, {}, {}
    for input_edge in INPUT_EDGES:
        tag = _tag(input_edge)
        along = point_edges(netlist, states, input_edge)
        found_times, found_slews = [0.0], []
        for index, (point, edge) in enumerate(zip(points(netlist), along)):
            where = f"{point.pin} ({edge}) of the {input_edge} input in {deck_name}"
            level = values[f"{tag}_e{index}"]
            if not abs(level - rails[edge]) <= SETTLE_SHARE * vdd:
                raise SpiceError(f"not settled ({level:.4g} V) at {where}")
            found_slews.append(_slew(values, tag, index, edge, where))
            if index > 0:
                time = values[f"{tag}_t{index}"]
                if not time > -ramp(slew_ns) / 2:
                    raise SpiceError(f"crossing {time:g} s before the ramp starts at {where}")
                found_times.append(time)
        times[input_edge], slews[input_edge], edges[input_edge] = found_times, found_slews, along
    return times, slews, edges


def _slew(values, tag, index, edge, where):
    """Slew of one point after the checks of its crossing, in s.

    The point must cross its delay level once, by its own edge. A bump
    coupled onto the point before its edge would otherwise start the slew
    there, as it did in a table deck of xnor2_1.
    """
    own = values[f"{tag}_c{index}"]
    for kind, said in (("f", "first crosses"), ("l", "last crosses")):
        other = values[f"{tag}_{kind}{index}"]
        if not abs(other - own) <= SAME_CROSSING:
            raise SpiceError(
                f"{said} its delay level at {other:.4g} s against its {edge} at {own:.4g} s"
                f" at {where}"
            )
    start, end = values[f"{tag}_a{index}"], values[f"{tag}_b{index}"]
    slew = end - start
    if not slew > 0:
        raise SpiceError(f"slew {slew:g} s at {where}")
    if not start <= own <= end:
        raise SpiceError(
            f"slew from {start:.4g} to {end:.4g} s does not hold the crossing at {own:.4g} s"
            f" at {where}"
        )
    return slew


def probe_window(corner, factor=1.0):
    settle = PROBE_SETTLE * max(1.0, (PROBE_VDD / corner.vdd) ** 2)
    return settle * factor


def sized_windows(case, times, slews, step_share=1.0):
    """Window and largest step of each input edge from a probe's times and slews.

    The step is a STEPS_PER_EDGE-th of the fastest edge on the path, the
    input ramp or the quickest 20-80 % slew, times step_share.
    """
    edge_ramp = ramp(case.slew_ns)
    windows = {}
    for input_edge in INPUT_EDGES:
        last = max(times[input_edge])
        length = edge_ramp + WINDOW_DELAYS * last + WINDOW_SLEWS * max(slews[input_edge])
        fastest = min([edge_ramp] + slews[input_edge])
        step = max(fastest / STEPS_PER_EDGE * step_share, SMALLEST_STEP)
        windows[input_edge] = Window(length + WINDOW_MARGIN, step)
    return windows


def measure_path(kit, corner, case, netlist, states, layers, thresholds, title, run_folder,
                 cache=None, failed=None, step_share=1.0):
    """Times and slews of every point of a path at one corner.

    A probe with a long window and a coarse step sizes each input edge's
    window and step, and the path then runs again in them. A run that fails
    runs again with every window RETRY_FACTOR longer, at most RETRIES times,
    as the table decks do.
    """
    names = expected_names(netlist)

    def check(values, deck, log):
        read_times(values, netlist, states, corner.vdd, case.slew_ns, f"{deck} (log {log})")

    def run(windows):
        deck = path_deck(kit, corner, case, netlist, states, layers, thresholds, windows, title)
        values = run_deck(kit, deck, names, run_folder, cache, failed, check=check)
        return (*read_times(values, netlist, states, corner.vdd, case.slew_ns, title), deck)

    # probe
    factor = 1.0
    for attempt in range(RETRIES + 1):
        length = ramp(case.slew_ns) + probe_window(corner, factor)
        window = Window(length, PROBE_STEP)
        try:
            times, slews, _, _ = run({edge: window for edge in INPUT_EDGES})
            break
        except SpiceError:
            if attempt == RETRIES:
                raise
            factor *= RETRY_FACTOR

    # sized run
    factor = 1.0
    for attempt in range(RETRIES + 1):
        windows = sized_windows(case, times, slews, step_share)
        windows = {
            edge: Window(window.length * factor, window.step) for edge, window in windows.items()
        }
        try:
            times_found, slews_found, edges, deck = run(windows)
            return PathTimes(times_found, slews_found, edges, windows, deck)
        except SpiceError:
            if attempt == RETRIES:
                raise
            factor *= RETRY_FACTOR
