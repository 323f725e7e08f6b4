"""Temperature sweep"""

from gust.cells import drive as drivelib
from gust.cells.logic import instance_ports, net
from gust.cells.nldm import (
    RETRIES,
    RETRY_FACTOR,
    SETTLE_SHARE,
    START,
    output_edges,
    ramp_source,
    side_sources,
)
from gust.spice.runner import SpiceError, render, run_deck
from gust.temperature.inversion import COLD_C, HOT_C, ArcSweep

# the sweep's input slew and load
SLEW_NS = 0.1
LOAD_PF = 0.02

# supplies of the sweep, 0.90 to 1.65 V in 50 mV steps, and its temperatures
VOLTAGES = tuple(round(0.90 + 0.05 * step, 2) for step in range(16))
TEMPERATURES = (COLD_C, HOT_C)

# the plan's point, where each pin's slowest side state is chosen
PLAN_VDD = 1.2
PLAN_TEMPERATURE = 25.0

# Hold the largest step at 2 ps. The same sweep at the drive stage's 0.5 ps
# put every inversion voltage within 1.6 mV of this one and cost 778 core-s
# on 8 workers, against 226 core-s here.
STEP = 2e-12

EDGES = ("rise", "fall")


def window_length(vdd, factor=1.0):
    """Transient window after the input edge starts, as the drive stage sizes it, in s."""
    return drivelib.window_length(LOAD_PF, vdd, factor)


def point_key(state_index, voltage_index, temperature_index):
    return f"s{state_index}v{voltage_index}t{temperature_index}"


def point_block(key, state, vdd, temperature, factor, thresholds, outputs=EDGES):
    """Control lines of one side state at one supply and temperature.

    outputs names the output edges to run, each from its own input edge.
    """
    lines = [
        f"* {key}: {state.name}, {vdd:g} V, {temperature:g} C",
        f"option temp={temperature:g}",
        f"alter vdd dc={vdd:g}",
    ]
    lines += [
        f"alter vside_{net(side)} dc={vdd * level:.6g}" for side, level in state.levels.items()
    ]
    stop = START + window_length(vdd, factor)
    lines += drivelib.edge_lines(key, state, SLEW_NS, stop, STEP, vdd, thresholds, outputs)
    return "\n".join(lines)


def tags(state, outputs):
    """Measure tags of the output edges that run, 1 for the rising input, 2 for the falling."""
    return [tag for tag, edge in zip(("1", "2"), output_edges(state)) if edge in outputs]


def sweep_deck(kit, cell, states, points, factor, thresholds, title, outputs=None):
    """Deck text and expected names of the side states at (vdd, temperature) points.

    points is a list of (voltage index, vdd, temperature index, temperature),
    and outputs maps a state's name to the output edges it runs, both where
    not given. Every state of one deck shares the cell's pin.
    """
    outputs = outputs or {}
    blocks = []
    expected = []
    for state_index, state in enumerate(states):
        runs = outputs.get(state.name, EDGES)
        for voltage_index, vdd, temperature_index, temperature in points:
            key = point_key(state_index, voltage_index, temperature_index)
            blocks.append(point_block(key, state, vdd, temperature, factor, thresholds, runs))
            for tag in tags(state, runs):
                expected += [f"{key}_d{tag}", f"{key}_e{tag}"]
    first_vdd, first_temperature = points[0][1], points[0][3]
    deck = render(
        "sweep.sp",
        title=title,
        cell=cell,
        pin=states[0].pin,
        output=states[0].output,
        states=" ".join(state.name for state in states),
        corner_lib=kit.corner_lib,
        section="mos_tt",
        netlist=kit.spice_netlist,
        temp=f"{first_temperature:g}",
        vdd=f"{first_vdd:g}",
        sides=side_sources(states[0], first_vdd) or "* none",
        ramp=ramp_source(SLEW_NS, 0.0, first_vdd),
        pin_net=net(states[0].pin),
        ports=instance_ports(kit, cell),
        output_net=net(states[0].output),
        load=f"{LOAD_PF * 1e-12:.6e}",
        transients="\n\n".join(blocks),
    )
    return deck, expected


def read_delays(values, states, points, deck_name, outputs=None):
    """Delay of each side state, output edge and point, in s.

    Returns {(state name, edge, voltage index, temperature index): delay}. An
    output that has not settled within SETTLE_SHARE of VDD of its rail at the
    end of a transient fails, and so does a delay that is not above zero.
    """
    outputs = outputs or {}
    found = {}
    for state_index, state in enumerate(states):
        runs = outputs.get(state.name, EDGES)
        for voltage_index, vdd, temperature_index, temperature in points:
            key = point_key(state_index, voltage_index, temperature_index)
            for tag, edge in zip(("1", "2"), output_edges(state)):
                if edge not in runs:
                    continue
                where = (
                    f"{edge} edge of {state.pin} in side state {state.name} at {vdd:g} V and"
                    f" {temperature:g} C in {deck_name}"
                )
                rail = vdd if edge == "rise" else 0.0
                level = values[f"{key}_e{tag}"]
                if abs(level - rail) > SETTLE_SHARE * vdd:
                    raise SpiceError(f"output not settled ({level:.4g} V) at the {where}")
                delay = values[f"{key}_d{tag}"]
                if not delay > 0:
                    raise SpiceError(f"delay {delay:g} s at the {where}")
                found[(state.name, edge, voltage_index, temperature_index)] = delay
    return found


def measure(kit, cell, states, points, thresholds, title, run_folder, cache=None, failed=None,
            outputs=None):
    """Delays of the side states at the points, in one ngspice run.

    outputs maps a state's name to the output edges it runs, both where not
    given. A failed run runs again in windows RETRY_FACTOR longer, at most
    RETRIES times, as the table decks do.
    """
    factor = 1.0
    for attempt in range(RETRIES + 1):
        deck, expected = sweep_deck(
            kit, cell, states, points, factor, thresholds, title, outputs
        )

        def check(values, deck_path, log):
            read_delays(values, states, points, f"{deck_path} (log {log})", outputs)

        try:
            values = run_deck(kit, deck, expected, run_folder, cache, failed, check=check)
            return read_delays(values, states, points, title, outputs)
        except SpiceError:
            if attempt == RETRIES:
                raise
            factor *= RETRY_FACTOR


def plan_points():
    return [(0, PLAN_VDD, 0, PLAN_TEMPERATURE)]


def sweep_points():
    return [
        (voltage_index, vdd, temperature_index, temperature)
        for voltage_index, vdd in enumerate(VOLTAGES)
        for temperature_index, temperature in enumerate(TEMPERATURES)
    ]


def slowest_states(states, delays):
    """The side state of each output edge whose delay at the plan's point is the largest.

    The group without when holds the largest delay of the states, and the
    sweep measures delay alone, so no state is picked by its slew.

    delays holds the plan run's delays as read_delays gives them. The first
    of equals is taken.
    """
    chosen = {}
    for edge in EDGES:
        best = None
        for state in states:
            delay = delays.get((state.name, edge, 0, 0))
            if delay is None:
                continue
            if best is None or delay > best[1]:
                best = (state, delay)
        if best is None:
            raise SpiceError(f"no side state of pin {states[0].pin} gives a {edge} output")
        chosen[edge] = best[0]
    return chosen


def arc_sweeps(cell, chosen, delays):
    """ArcSweep of each output edge from the sweep run of the chosen states."""
    sweeps = []
    for edge in EDGES:
        state = chosen[edge]
        cold = tuple(delays[(state.name, edge, index, 0)] for index in range(len(VOLTAGES)))
        hot = tuple(delays[(state.name, edge, index, 1)] for index in range(len(VOLTAGES)))
        sweeps.append(ArcSweep(cell, state.pin, state.name, edge, VOLTAGES, cold, hot))
    return sweeps


def measure_pin(kit, cell, states, thresholds, title, run_folder, cache=None, failed=None):
    """ArcSweeps of one pin: its slowest side state at the plan's point, swept.

    The plan's point runs every side state of the pin at 1.2 V and 25 C.
    The sweep then runs the chosen state of each output edge, for that edge
    only, at every supply and both temperatures.
    """
    plan = measure(
        kit, cell, states, plan_points(), thresholds, f"{title} at the plan's point",
        run_folder, cache, failed,
    )
    chosen = slowest_states(states, plan)

    # run each chosen state only for the output edges it was chosen for
    swept_states = list({state.name: state for state in chosen.values()}.values())
    outputs = {
        state.name: tuple(edge for edge in EDGES if chosen[edge].name == state.name)
        for state in swept_states
    }
    swept = measure(
        kit, cell, swept_states, sweep_points(), thresholds, f"{title} over the sweep",
        run_folder, cache, failed, outputs,
    )
    return arc_sweeps(cell, chosen, swept)
