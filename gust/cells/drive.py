"""Drive resistance"""

import csv
import math
import time
from dataclasses import dataclass
from pathlib import Path

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells import characterise as charlib
from gust.cells.logic import instance_ports, net
from gust.cells.nldm import (
    SETTLE_SHARE,
    START,
    Thresholds,
    output_edges,
    ramp_segments,
    ramp_source,
    side_sources,
)
from gust.jobs import run_jobs
from gust.progress import child_seconds, say
from gust.spice.runner import SpiceError, render, run_deck

# input edge, 20 to 80 % in 50 ps as the library's slew
SLEW_NS = 0.05

# the two loads, in pF
LOADS_PF = (0.01, 0.05)

# output edges in the order of the table
EDGES = ("rise", "fall")

# Size each window from its load, at 1.2 V and longer as the supply falls
# with (1.2 V / VDD)^2. The slowest ci output, a221oi_1's rise at the slow
# corner, settles within 1 % of VDD in 0.91 ns into 10 fF and 2.83 ns into
# 50 fF, and these windows give it 1.3 times that or more.
WINDOW_BASE = 0.6e-9
WINDOW_PER_PF = 48e-9
WINDOW_VDD = 1.2

# each retry widens every window by this factor, at most this often
RETRY_FACTOR = 4.0
RETRIES = 2

# Hold the largest step at 0.5 ps. Against runs at 0.1 ps with reltol 1e-5,
# t50 of inv_2 at typ, buf_8 at fast and nand3b_1 at slow was off by up to
# 0.1 % at a 4 ps step, 0.03 % at 2 ps and 0.005 % at 0.5 ps. Below 1 ps the
# default reltol sets what is left, and a finer step gains nothing.
STEP = 0.5e-12

TABLE = "drive"
COLUMNS = ["cell", "pin", "side_state", "edge", "t50_10ff_ps", "t50_50ff_ps", "rs_ohm"]
NUMBERS = COLUMNS[4:]


class DriveError(RuntimeError):
    """A drive table that gust cannot use."""


@dataclass(frozen=True)
class DriveRow:
    """Rs of one cell and output edge, with the t50 values it comes from."""

    cell: str
    pin: str
    side_state: str
    edge: str
    t50_10ff_ps: float
    t50_50ff_ps: float
    rs_ohm: float


# deck

def window_length(load_pf, vdd, factor=1.0):
    """Transient window after the input edge starts, in s."""
    return (WINDOW_BASE + WINDOW_PER_PF * load_pf) * max(1.0, (WINDOW_VDD / vdd) ** 2) * factor


def transient_block(key, state, load_pf, length, step, vdd, thresholds):
    """Control lines of both input edges of one side state into one load.

    Each input edge runs in its own transient from the DC operating point
    of its starting level.
    """
    lines = [f"* {key}: load {load_pf:g} pF", f"alter cl = {load_pf * 1e-12:.6e}"]
    lines += edge_lines(key, state, SLEW_NS, START + length, step, vdd, thresholds)
    return "\n".join(lines)


def edge_lines(key, state, slew_ns, stop, step, vdd, thresholds, outputs=EDGES):
    """Transient and measures of each input edge whose output edge is in outputs.

    Tag 1 is the rising input and tag 2 the falling one. Each measures the
    delay KEY_dTAG and the output's level KEY_eTAG at stop.
    """
    pin = net(state.pin)
    out = net(state.output)
    segments = ramp_segments(slew_ns, step)
    first, second = output_edges(state)
    edges = (
        ("1", first, "rise", thresholds.input_rise, 0.0, vdd),
        ("2", second, "fall", thresholds.input_fall, vdd, 0.0),
    )
    lines = []
    for tag, edge, input_edge, input_share, level_from, level_to in edges:
        if edge not in outputs:
            continue
        output_share = thresholds.output_rise if edge == "rise" else thresholds.output_fall
        lines += [
            f"alter @vin[pwl] = [ {ramp_source(slew_ns, level_from, level_to, segments)} ]",
            f"tran {step:.4e} {stop + 2 * step:.6e} 0 {step:.4e}",
            f"meas tran {key}_d{tag} trig v({pin}) val={vdd * input_share:.6g} {input_edge}=1"
            f" targ v({out}) val={vdd * output_share:.6g} {edge}=1",
            f"meas tran {key}_e{tag} find v({out}) at={stop:.6e}",
        ]
    return lines


def transient_key(state_index, load_index):
    return f"s{state_index}l{load_index}"


def drive_deck(kit, corner, cell, states, loads, factor, step, thresholds, title):
    """Deck text and expected names of every side state at every load.

    factor widens every window, and step is the largest internal step.
    """
    blocks = []
    expected = []
    for state_index, state in enumerate(states):
        sides = [
            f"alter vside_{net(pin)} dc={corner.vdd * level:.6g}"
            for pin, level in state.levels.items()
        ]
        blocks.append("\n".join([f"* side state {state.name}", *sides]))
        for load_index, load_pf in enumerate(loads):
            key = transient_key(state_index, load_index)
            length = window_length(load_pf, corner.vdd, factor)
            blocks.append(
                transient_block(key, state, load_pf, length, step, corner.vdd, thresholds)
            )
            expected += [f"{key}_{suffix}" for suffix in ("d1", "e1", "d2", "e2")]
    deck = render(
        "drive.sp",
        title=title,
        cell=cell,
        pin=states[0].pin,
        output=states[0].output,
        states=" ".join(state.name for state in states),
        corner_lib=kit.corner_lib,
        section=corner.section,
        netlist=kit.spice_netlist,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        sides=side_sources(states[0], corner.vdd) or "* none",
        ramp=ramp_source(SLEW_NS, 0.0, corner.vdd),
        pin_net=net(states[0].pin),
        ports=instance_ports(kit, cell),
        output_net=net(states[0].output),
        transients="\n\n".join(blocks),
    )
    return deck, expected


# measured values

def read_t50(values, states, loads, vdd, deck_name):
    """t50 of each side state, output edge and load, in s.

    Returns {state name: {edge: [t50 per load]}}. An output that has not
    settled within SETTLE_SHARE of VDD of its rail at the end of a
    transient fails, and so does a t50 that is not positive.
    """
    rails = {"rise": vdd, "fall": 0.0}
    found = {}
    for state_index, state in enumerate(states):
        by_edge = {edge: [] for edge in EDGES}
        for load_index, load_pf in enumerate(loads):
            key = transient_key(state_index, load_index)
            for tag, edge in zip(("1", "2"), output_edges(state)):
                where = f"{edge} edge of side state {state.name} at {load_pf:g} pF in {deck_name}"
                level = values[f"{key}_e{tag}"]
                if abs(level - rails[edge]) > SETTLE_SHARE * vdd:
                    raise SpiceError(f"output not settled ({level:.4g} V) at the {where}")
                t50 = values[f"{key}_d{tag}"]
                if not t50 > 0:
                    raise SpiceError(f"t50 {t50:g} s at the {where}")
                by_edge[edge].append(t50)
        found[state.name] = by_edge
    return found


def slowest_state(t50_by_state):
    """Name of the side state with the largest t50, the first of equals."""
    if not t50_by_state:
        raise ValueError("no side state to pick from")
    return max(t50_by_state, key=t50_by_state.get)


def resistance(t50_small, t50_large, span_pf, where):
    """Rs in ohm from t50 at two loads span_pf apart, both in s.

    A t50 that is not positive, or an Rs that is not, fails naming where.
    """
    for value in (t50_small, t50_large):
        if not value > 0:
            raise SpiceError(f"t50 {value:g} s in {where}")
    rs = (t50_large - t50_small) / (math.log(2) * span_pf * 1e-12)
    if not rs > 0:
        raise SpiceError(
            f"Rs {rs:g} ohm from t50 {t50_small:g} s and {t50_large:g} s in {where}"
        )
    return rs


def drive_rows(cell, t50, loads, deck_name):
    """Rows of both output edges from the slowest side state of each.

    t50 maps a state name to its t50 per edge and load, as read_t50
    returns it.
    """
    small, large = loads
    rows = []
    for edge in EDGES:
        name = slowest_state({state: by_edge[edge][1] for state, by_edge in t50.items()})
        t50_small, t50_large = t50[name][edge]
        where = f"the {edge} edge of side state {name} in {deck_name}"
        rs = resistance(t50_small, t50_large, large - small, where)
        rows.append((edge, name, t50_small, t50_large, rs))
    return rows


def measure_t50(kit, corner, cell, states, thresholds, title, run_folder, cache=None,
                failed=None, loads=LOADS_PF, factor=1.0, retries=RETRIES, check=None):
    """t50 of the side states of one pin at every load, in one ngspice run.

    factor widens the first windows. A failed run runs again in windows
    RETRY_FACTOR longer, at most retries times. check(t50, deck_name) may
    fail a run further before it enters the cache.
    """
    for attempt in range(retries + 1):
        deck, expected = drive_deck(
            kit, corner, cell, states, loads, factor, STEP, thresholds, title
        )

        def checked(values, deck_path, log):
            deck_name = f"{deck_path} (log {log})"
            t50 = read_t50(values, states, loads, corner.vdd, deck_name)
            if check is not None:
                check(t50, deck_name)

        try:
            values = run_deck(kit, deck, expected, run_folder, cache, failed, check=checked)
            return read_t50(values, states, loads, corner.vdd, title)
        except SpiceError:
            if attempt == retries:
                raise
            factor *= RETRY_FACTOR


def default_states(cell_logic):
    """Side states of the cell's default arc: its first input pin to its first output."""
    pin = cell_logic.inputs[0]
    output = cell_logic.outputs[0]
    states = [state for state in cell_logic.states if state.pin == pin and state.output == output]
    if not states:
        raise SpiceError(f"{cell_logic.cell} has no side state of pin {pin} to {output}")
    return states


def measure_drive(kit, corner, cell_logic, thresholds, title, run_folder, cache=None,
                  failed=None, factor=1.0, retries=RETRIES):
    """Rows of both output edges of one cell at one corner."""
    cell = cell_logic.cell
    states = default_states(cell_logic)

    def check(t50, deck_name):
        drive_rows(cell, t50, LOADS_PF, deck_name)

    t50 = measure_t50(
        kit, corner, cell, states, thresholds, title, run_folder, cache, failed,
        factor=factor, retries=retries, check=check,
    )
    return [
        DriveRow(cell, states[0].pin, name, edge, small * 1e12, large * 1e12, rs)
        for edge, name, small, large, rs in drive_rows(cell, t50, LOADS_PF, title)
    ]


# table

def _number(value):
    return f"{value:.6g}"


def write_drive(path, rows, command, generator):
    """Write one corner's rows, headed by a comment naming the generator."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {generator} with {command}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(
                [_number(getattr(row, name)) if name in NUMBERS else getattr(row, name)
                 for name in COLUMNS]
            )
    return path


def read_drive(path):
    """Rows of a drive table, failing on any flaw with the file and line."""
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"drive table missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise DriveError(f"{path} line 1: no comment naming the generator")
    records = list(csv.reader(lines[1:]))
    if not records or records[0] != COLUMNS:
        raise DriveError(f"{path} line 2: header is not {','.join(COLUMNS)}")

    rows = []
    seen = set()
    for number, fields in enumerate(records[1:], 3):
        if len(fields) != len(COLUMNS):
            raise DriveError(f"{path} line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        record = dict(zip(COLUMNS, fields))
        if record["edge"] not in EDGES:
            raise DriveError(f"{path} line {number}: unknown edge {record['edge']!r}")
        for name in NUMBERS:
            try:
                record[name] = float(record[name])
            except ValueError:
                raise DriveError(
                    f"{path} line {number}: {name} {record[name]!r} is not a number"
                ) from None
            if not (record[name] > 0 and math.isfinite(record[name])):
                raise DriveError(f"{path} line {number}: {name} is {record[name]}, not positive")
        key = (record["cell"], record["edge"])
        if key in seen:
            raise DriveError(f"{path} line {number}: {key[0]} {key[1]} appears twice")
        seen.add(key)
        rows.append(DriveRow(**record))
    return rows


def drive_resistance(rows, cell, edge):
    """Rs of one cell and output edge, in ohm."""
    for row in rows:
        if row.cell == cell and row.edge == edge:
            return row.rs_ohm
    raise DriveError(f"no Rs of {cell} {edge} among {len(rows)} rows")


# stage

def _drive_job(job, run_folder):
    kit, corner, cell_logic, thresholds, workspace = job
    title = charlib.deck_title(kit, f"drive {cell_logic.cell} {corner.name}")
    return measure_drive(
        kit, corner, cell_logic, thresholds, title, run_folder, workspace.cache, workspace.failed
    )


def drive(corner_set, cells, jobs, build, command, generator):
    """Measure Rs of the cells of a corner set and write one table per corner."""
    kit = kitlib.open_kit()
    corners, pairs = cornerlib.built_pairs(corner_set, cells)
    cells = list(dict.fromkeys(cell for cell, _ in pairs))
    workspace = charlib.Workspace(Path(build))
    folder = Path(build) / TABLE
    started = time.monotonic()
    core_started = child_seconds()

    # remove the old tables, so that a failed run leaves none to read
    for corner in corners:
        (folder / f"{corner.name}.csv").unlink(missing_ok=True)

    # logic and default arcs
    say(f"finding the logic of {len(cells)} cells at {len(corners)} corners")
    logic = charlib.find_logic(kit, pairs, jobs, workspace)
    thresholds = {
        process: Thresholds.from_header(kitlib.read_header(kit, process))
        for process in {corner.process for corner in corners}
    }

    # one ngspice run per cell and corner
    say(f"measuring Rs of {len(cells)} cells at {len(corners)} corners")
    work = [
        (kit, corner, logic[(cell, corner.name)], thresholds[corner.process], workspace)
        for cell, corner in pairs
    ]
    found = run_jobs(_drive_job, work, jobs, workspace.runs, "drive")
    by_pair = {(job[2].cell, job[1].name): rows for job, rows in zip(work, found)}

    # one table per corner
    written = []
    for corner in corners:
        rows = [
            row for cell, built in pairs if built == corner for row in by_pair[(cell, corner.name)]
        ]
        path = write_drive(folder / f"{corner.name}.csv", rows, command, generator)
        written.append(path)
        say(f"wrote {path}")
    elapsed = time.monotonic() - started
    core = child_seconds() - core_started
    say(
        f"measured Rs of {len(pairs)} cells and corners in {elapsed:.1f} s with {jobs} jobs,"
        f" {core:.0f} core-s"
    )
    return written
