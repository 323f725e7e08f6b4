"""Path wire sizing"""

import math
from dataclasses import dataclass

from gust.paths.deck import wire_line
from gust.paths.pathlist import PathError
from gust.wires.moments import moments

# a length computed from rw_over_rs is rounded to this step, in um
LENGTH_STEP_UM = 10

# A near end that starts at this share of its final value or more is
# refused before any deck runs. From about one half it never crosses the
# driver's 50 % level upward, so the SDF would have no near-end delay.
NEAR_START_LIMIT = 0.45

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class SizedWire:
    """One wire of a path at one corner: how it was sized and its figures.

    drive_ohm is the smaller of the driving arc's two Rs, length_um the
    length that the deck and SPEF use, near_start the near end's z2/c by
    edge, from the model behind drive_ohm into the receiver's CT.
    """

    path: str
    corner: str
    net: str
    layer: str
    rw_over_rs: float | None
    drive_ohm: float
    length_um: float
    wire_ohm: float
    near_start: tuple


@dataclass(frozen=True)
class NetLoad:
    """Total capacitance of one net driven by a path cell, against the driver's max_capacitance, in pF."""

    path: str
    corner: str
    net: str
    driver_cell: str
    total_pf: float
    max_pf: float

    @property
    def passed(self):
        return self.total_pf <= self.max_pf


def _resistances(drive, instance, where):
    """Rise and fall Rs of a driver instance; a missing or bad one fails."""
    if instance not in drive:
        raise PathError(f"{where}: no Rs for driver instance {instance}")
    found = drive[instance]
    values = {}
    for edge in EDGES:
        value = found.get(edge) if isinstance(found, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise PathError(f"{where}: no {edge} Rs for driver instance {instance}")
        if not (math.isfinite(value) and value > 0):
            raise PathError(f"{where}: {edge} Rs {value!r} of {instance} is not positive")
        values[edge] = float(value)
    return values


def ratio_length(ratio, resistances, ohm_per_um, where=""):
    """Length in um at which a wire's R is ratio times the smaller Rs.

    resistances holds the driving arc's Rs by output edge, in ohm. The
    length is rounded to the nearest LENGTH_STEP_UM, half a step up. A
    wire shorter than half a step fails.
    """
    if not (math.isfinite(ohm_per_um) and ohm_per_um > 0):
        raise PathError(f"{where}R per um {ohm_per_um!r} is not positive")
    exact = ratio * min(resistances.values()) / ohm_per_um
    steps = math.floor(exact / LENGTH_STEP_UM + 0.5)
    if steps < 1:
        raise PathError(
            f"{where}rw_over_rs {ratio:g} gives {exact:.3g} um, under half of"
            f" {LENGTH_STEP_UM} um"
        )
    return float(steps * LENGTH_STEP_UM)


def size_path(case, netlist, corner_name, drive, layers):
    """The path with every wire's length at one corner, and its SizedWires.

    netlist is the path's netlist, built before sizing, and drive maps
    each driver instance to its arc's Rs by output edge, in ohm. A wire
    given by rw_over_rs takes its length from the smaller Rs; a wire given
    in um keeps it.
    """
    lengths = []
    for stage, wire in zip(case.wires, netlist.wires):
        where = f"path {case.name} at {corner_name}, wire {wire.net}: "
        instance = wire.driver.split("/")[0]
        resistances = _resistances(drive, instance, where.rstrip(": "))
        if stage.rw_over_rs is None:
            lengths.append(stage.length_um)
        else:
            row = layers[stage.layer]
            lengths.append(ratio_length(stage.rw_over_rs, resistances, row["r_ohm_per_um"], where))
    return case.with_lengths(lengths)


def _receiver_pf(netlist, receiver, pins, cells, load_pf):
    """Capacitance of a receiving pin by edge, in pF: its pin's, or the path's load."""
    if receiver == netlist.output_port:
        return {"rise": load_pf, "fall": load_pf}
    stage = cells[receiver.split("/")[0]]
    return pins[(stage.cell, stage.pin)]


def wire_records(case, netlist, corner_name, drive, layers, pins):
    """A SizedWire for each wire of a sized path, with its near end's z2/c per edge."""
    cells = {instance.name: instance.stage for instance in netlist.instances}
    records = []
    for stage, wire in zip(case.wires, netlist.wires):
        where = f"path {case.name} at {corner_name}, wire {wire.net}"
        resistances = _resistances(drive, wire.driver.split("/")[0], where)
        smaller = min(resistances.values())
        line = wire_line(wire, layers)
        receiver = _receiver_pf(netlist, wire.receiver, pins, cells, case.load_pf)

        # near end's start behind the smaller Rs, without Ls
        starts = []
        for edge in EDGES:
            found = moments(
                line.resistance, line.inductance, line.conductance, line.capacitance,
                smaller, 0.0, receiver[edge] * 1e-12,
            )
            starts.append((edge, found.z2 / found.c))
        records.append(SizedWire(
            case.name, corner_name, wire.net, stage.layer, stage.rw_over_rs, smaller,
            wire.stage.length_um, line.resistance, tuple(starts),
        ))
    return records


def net_loads(case, netlist, corner_name, layers, pins, max_capacitances):
    """A NetLoad for the output net of every cell of a sized path.

    A net's total is its wire's C and the larger of its receiver's two
    pin capacitances, or the path's load at the output port.
    """
    cells = {instance.name: instance.stage for instance in netlist.instances}
    wires = {wire.net: wire for wire in netlist.wires}
    receivers = {instance.input_net: f"{instance.name}/{instance.stage.pin}"
                 for instance in netlist.instances}
    loads = []
    for instance in netlist.instances:
        net = instance.output_net
        receiver = netlist.output_port if net == netlist.output_port else receivers[net]
        total = max(_receiver_pf(netlist, receiver, pins, cells, case.load_pf).values())
        if net in wires:
            total += wire_line(wires[net], layers).capacitance * 1e12
        key = (instance.stage.cell, instance.stage.output)
        if key not in max_capacitances:
            raise PathError(
                f"path {case.name} at {corner_name}: no max_capacitance for {key[1]} of {key[0]}"
            )
        loads.append(NetLoad(
            case.name, corner_name, net, instance.stage.cell, total, max_capacitances[key]
        ))
    return loads


def refusals(records, loads):
    """A message for each wire whose near end starts too high and each net past its max_capacitance."""
    found = []
    for record in records:
        for edge, start in record.near_start:
            if start >= NEAR_START_LIMIT:
                found.append(
                    f"path {record.path} at {record.corner}: wire {record.net} ({edge}) starts its"
                    f" near end at z2/c {start:.3f}, at or above {NEAR_START_LIMIT:g}, behind Rs"
                    f" {record.drive_ohm:.1f} ohm on {record.length_um:g} um of {record.layer}"
                )
    for load in loads:
        if not load.passed:
            found.append(
                f"path {load.path} at {load.corner}: net {load.net} holds {1e3 * load.total_pf:.1f}"
                f" fF, past the max_capacitance of {load.driver_cell},"
                f" {1e3 * load.max_pf:.1f} fF"
            )
    return found

