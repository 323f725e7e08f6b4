"""SDF of a path"""

import math
import numbers
import re
from collections.abc import Mapping
from dataclasses import dataclass, replace

from gust.paths.deck import wire_line
from gust.paths.netlist import TOP
from gust.wires.delay import STEPS, Delay, far_end_delay, near_end_delay
from gust.wires.moments import Moments, moments
from gust.wires.reference import Line

# edges of a wire, in the order of the SDF's delay triples
EDGES = ("rise", "fall")

# the file's time unit, in s
TIMESCALE = "1ps"
PS = 1e-12

# Write at least this many decimals and this many significant digits, so
# that a read back holds the model to well under 1e-6 relative, also on a
# wire of a tenth of a ps.
DECIMALS = 6
SIGNIFICANT = 10

_INTERCONNECT = re.compile(
    r"^\s*\(INTERCONNECT\s+(\S+)\s+(\S+)\s+\(([^()]*)\)\s+\(([^()]*)\)\s*\)\s*$"
)


class SdfError(ValueError):
    """A wire that the SDF writer cannot time, or an SDF file it cannot read."""


def _where(net, driver, receiver, edge):
    return f"wire {net} from {driver} to {receiver}, {edge}"


@dataclass(frozen=True)
class WireModel:
    """Far-end and near-end model delays of one wire and edge.

    line holds the wire's totals with the driving arc's Rs, Ls = 0 and the
    receiving pin's capacitance as CT, in SI units. far and near are timed
    on the rising step, a falling wire at its mirrored levels.
    """

    net: str
    driver: str
    receiver: str
    edge: str
    line: Line
    moments: Moments
    far: Delay
    near: Delay

    @property
    def where(self):
        return _where(self.net, self.driver, self.receiver, self.edge)

    @property
    def interconnect(self):
        """Far-end less near-end model delay, in s."""
        missing = [
            f"{end} end: {delay.reason}"
            for end, delay in (("far", self.far), ("near", self.near)) if delay.delay is None
        ]
        if missing:
            raise SdfError(f"{self.where}: no model delay, {'; '.join(missing)}")
        return self.far.delay - self.near.delay


def model_wire(net, driver, receiver, edge, line, far_threshold, near_threshold, steps=STEPS):
    """Model delays of one wire and edge, or SdfError naming the wire and the reason.

    far_threshold and near_threshold are shares of the rising step, a
    falling wire's levels already mirrored. The far end is timed by its
    pole class, the near end at its upward crossing after its first
    minimum. A wire with no delay at either end, or whose far end comes
    at or before its near end, fails. steps bounds each solver run.
    """
    where = _where(net, driver, receiver, edge)
    if edge not in EDGES:
        raise SdfError(f"{where}: unknown edge {edge!r}, not {' or '.join(EDGES)}")

    # moments of the line behind Rs into CT
    try:
        found = moments(
            line.resistance, line.inductance, line.conductance, line.capacitance,
            line.source_resistance, line.source_inductance, line.load_capacitance,
        )
    except ValueError as error:
        raise SdfError(f"{where}: {error}") from None

    # both ends; a fit with c <= 0 is refused by the near end
    try:
        far = far_end_delay(found.b, found.c, found.a0, far_threshold, steps)
        near = near_end_delay(found.b, found.c, found.z1, found.z2, found.gain, near_threshold,
                              steps)
    except ValueError as error:
        raise SdfError(f"{where}: {error}") from None

    # refuse an end without a delay
    missing = [
        f"{end} end: {delay.reason}" for end, delay in (("far", far), ("near", near))
        if delay.delay is None
    ]
    if missing:
        raise SdfError(f"{where}: {'; '.join(missing)}")

    # Refuse a far end at or before the near end. OpenSTA would take a
    # negative INTERCONNECT without a word.
    if not far.delay > near.delay:
        raise SdfError(
            f"{where}: far end before the near end, far {far.delay / PS:.6g} ps,"
            f" near {near.delay / PS:.6g} ps"
        )
    return WireModel(net, driver, receiver, edge, line, found, far, near)


def _entry(table, key, name, where):
    if key not in table:
        raise SdfError(f"{where}: no {name} {key}")
    return table[key]


def _edge_value(values, edge, name, where, positive):
    if not isinstance(values, Mapping) or edge not in values:
        raise SdfError(f"{where}: no {edge} {name}")
    value = values[edge]
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SdfError(f"{where}: {edge} {name} {value!r} is not a number")
    if value < 0 or (positive and value == 0):
        raise SdfError(f"{where}: {edge} {name} {value!r} is not positive")
    return float(value)


def levels(thresholds, edge):
    """Far-end and near-end levels of one edge as shares of the rising step.

    The far end is timed at the receiver's input threshold, the near end at
    the driver's output threshold. A falling wire is the mirror of a rising
    step, so its levels are 1 less the thresholds.
    """
    if edge == "rise":
        return thresholds.input_rise, thresholds.output_rise
    if edge == "fall":
        return 1 - thresholds.input_fall, 1 - thresholds.output_fall
    raise SdfError(f"unknown edge {edge!r}, not {' or '.join(EDGES)}")


def wire_models(netlist, layers, drive, loads, thresholds, steps=STEPS):
    """WireModels of every wire of a path, in netlist order, rise then fall.

    drive maps a driver instance to its arc's Rs per output edge, in ohm,
    and loads a receiver pin or output port to its capacitance per edge, in
    pF. thresholds are the library's, as shares of VDD.
    """
    models = []
    for wire in netlist.wires:
        where = f"wire {wire.net} from {wire.driver} to {wire.receiver}"
        instance = wire.driver.split("/")[0]
        resistances = _entry(drive, instance, "Rs for driver instance", where)
        capacitances = _entry(loads, wire.receiver, "load for receiver", where)
        if wire.stage.layer not in layers:
            raise SdfError(f"{where}: layer {wire.stage.layer} is not in the layer table")
        bare = wire_line(wire, layers)
        for edge in EDGES:
            rs = _edge_value(resistances, edge, f"Rs of {instance}", where, positive=True)
            ct = _edge_value(capacitances, edge, f"load of {wire.receiver}", where, positive=False)

            # the line behind the arc's Rs into the pin, without Ls
            line = replace(
                bare, source_resistance=rs, source_inductance=0.0, load_capacitance=ct * 1e-12
            )
            far_level, near_level = levels(thresholds, edge)
            models.append(model_wire(
                wire.net, wire.driver, wire.receiver, edge, line, far_level, near_level, steps
            ))
    return models


def _picoseconds(seconds):
    value = seconds / PS
    decimals = max(DECIMALS, SIGNIFICANT - 1 - math.floor(math.log10(value)))
    return f"{value:.{decimals}f}"


def _triple(seconds):
    value = _picoseconds(seconds)
    return f"({value}:{value}:{value})"


def write_sdf(models, generator, version, design=TOP):
    """SDF 3.0 text with one INTERCONNECT per wire, rise and fall from the models.

    Each wire needs exactly one rise and one fall model, each with a
    positive INTERCONNECT. min, typ and max are equal.
    """
    # collect both edges of each wire
    wires = {}
    for model in models:
        pins = (model.driver, model.receiver)
        found = wires.setdefault(pins, {"net": model.net})
        if found["net"] != model.net:
            raise SdfError(
                f"{model.where}: pins {pins[0]} to {pins[1]} also belong to net {found['net']}"
            )
        if model.edge not in EDGES:
            raise SdfError(f"{model.where}: unknown edge {model.edge!r}")
        if model.edge in found:
            raise SdfError(f"{model.where}: a second {model.edge} model")
        delay = model.interconnect
        if not (math.isfinite(delay) and delay > 0):
            raise SdfError(f"{model.where}: INTERCONNECT {delay!r} s is not positive")
        found[model.edge] = delay
    if not wires:
        raise SdfError("no wire model to write")

    # header and the top cell
    lines = [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{design}")',
        '  (VENDOR "gust")',
        f'  (PROGRAM "{generator}")',
        f'  (VERSION "{version}")',
        "  (DIVIDER /)",
        f"  (TIMESCALE {TIMESCALE})",
        "  (CELL",
        f'    (CELLTYPE "{design}")',
        "    (INSTANCE)",
        "    (DELAY",
        "      (ABSOLUTE",
    ]

    # one INTERCONNECT per wire, rise then fall
    for (driver, receiver), found in wires.items():
        missing = [edge for edge in EDGES if edge not in found]
        if missing:
            raise SdfError(
                f"wire {found['net']} from {driver} to {receiver}: no {' or '.join(missing)} model"
            )
        lines.append(
            f"        (INTERCONNECT {driver} {receiver}"
            f" {_triple(found['rise'])} {_triple(found['fall'])})"
        )
    lines += ["      )", "    )", "  )", ")"]
    return "\n".join(lines) + "\n"


def _read_triple(text, where):
    values = text.split(":")
    if len(values) != 3:
        raise SdfError(f"{where}: ({text}) is not a min:typ:max triple")
    try:
        numbers_found = [float(value) for value in values]
    except ValueError:
        raise SdfError(f"{where}: ({text}) holds a value that is not a number") from None
    if len(set(numbers_found)) != 1:
        raise SdfError(f"{where}: min, typ and max of ({text}) differ")
    value = numbers_found[0]
    if not (math.isfinite(value) and value > 0):
        raise SdfError(f"{where}: ({text}) is not a positive delay")
    return value * PS


def read_interconnects(text):
    """INTERCONNECT delays of an SDF file as write_sdf lays it out, in s.

    Returns {(driver, receiver): {"rise": s, "fall": s}}. A file without a
    1 ps timescale, a garbled INTERCONNECT line, unequal min, typ and max
    or a pair written twice fails with the line.
    """
    lines = text.splitlines()
    if f"  (TIMESCALE {TIMESCALE})" not in lines:
        raise SdfError(f"no (TIMESCALE {TIMESCALE}) line")
    found = {}
    for number, line in enumerate(lines, start=1):
        if "INTERCONNECT" not in line:
            continue
        where = f"line {number} ({line.strip()})"
        match = _INTERCONNECT.match(line)
        if not match:
            raise SdfError(f"{where}: garbled INTERCONNECT")
        driver, receiver, rise, fall = match.groups()
        if (driver, receiver) in found:
            raise SdfError(f"{where}: {driver} to {receiver} appears twice")
        found[(driver, receiver)] = {
            "rise": _read_triple(rise, f"{where}, rise"),
            "fall": _read_triple(fall, f"{where}, fall"),
        }
    return found
