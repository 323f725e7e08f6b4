"""Path correlation"""

import math
from dataclasses import dataclass

from gust.wires import delay as delaylib
from gust.wires.configurations import FLIGHT_SHARE, REAL_GATED_FROM
from gust.wires.moments import moments

# the path bound: OpenSTA against ngspice, each path, input edge and corner
PATH_LIMIT_PERCENT = 10.0

# At each corner of the ci set and each input edge, at least this many
# paths carry this share of their ngspice delay in wires, so that the path
# bound also judges the wires.
HEAVY_SHARE = 0.30
HEAVY_PATHS = 2


@dataclass(frozen=True)
class StageResult:
    """One stage of one path and input edge: OpenSTA against ngspice, in s."""

    index: int
    kind: str
    start: str
    end: str
    name: str
    arc_class: str
    edge: str
    sta: float
    spice: float
    sta_slew: float
    spice_slew: float
    gated_family: bool | None = None

    @property
    def error(self):
        return relative_error(self.sta, self.spice)

    @property
    def slew_error(self):
        return relative_error(self.sta_slew, self.spice_slew)


@dataclass(frozen=True)
class PathResult:
    """Path delay of one view, path, corner and input edge against ngspice, in s."""

    view: str
    path: str
    corner: str
    input_edge: str
    sta: float
    spice: float
    stages: tuple

    @property
    def error(self):
        return relative_error(self.sta, self.spice)

    @property
    def passed(self):
        return within(self.error, PATH_LIMIT_PERCENT)

    @property
    def wire_share(self):
        """Share of the ngspice path delay in its wire stages."""
        wires = sum(stage.spice for stage in self.stages if stage.kind == "wire")
        return wires / self.spice


def relative_error(value, reference):
    """(value - reference) / reference in percent; a reference of zero fails."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise ValueError(f"no relative error of {value!r} against {reference!r}")
    return 100.0 * (value - reference) / reference


def within(error_percent, limit_percent):
    return abs(error_percent) <= limit_percent


def worst(results):
    """The result of largest error by size, the first of equals; none fails."""
    results = list(results)
    if not results:
        raise ValueError("no result to pick the worst of")
    return max(results, key=lambda result: abs(result.error))


def heavy_shortfalls(results, corners):
    """(corner, input edge, count) where fewer than HEAVY_PATHS paths are wire-heavy.

    Only the named corners are judged; one of them with no result at all
    counts as none.
    """
    shortfalls = []
    for corner in corners:
        for input_edge in ("rise", "fall"):
            heavy = [
                result for result in results
                if result.corner == corner.name and result.input_edge == input_edge
                and result.wire_share >= HEAVY_SHARE
            ]
            if len(heavy) < HEAVY_PATHS:
                shortfalls.append((corner.name, input_edge, len(heavy)))
    return shortfalls


def median(values):
    values = sorted(values)
    if not values:
        raise ValueError("no value to take the median of")
    middle = len(values) // 2
    if len(values) % 2:
        return values[middle]
    return (values[middle - 1] + values[middle]) / 2


def wire_class(line, source_resistance, load_capacitance):
    """Pole class of a wire behind Rs into CT, and whether it lies in the gated family.

    A wire stage is placed in the family by its time of flight against the
    wire's own R(C/2 + CT), not against the stage's M1, which holds the
    driver. The real class also needs D of at least REAL_GATED_FROM b^2.
    """
    found = moments(
        line.resistance, line.inductance, line.conductance, line.capacitance,
        source_resistance, 0.0, load_capacitance,
    )
    kind = delaylib.pole_class(found.b, found.c)
    own = line.resistance * (line.capacitance / 2 + load_capacitance)
    short = line.time_of_flight <= FLIGHT_SHARE * own
    ratio = found.discriminant / (found.b * found.b)
    gated = short and (kind != delaylib.REAL or ratio >= REAL_GATED_FROM)
    return kind, gated


def arc_class(sense, edge):
    """Arc class of a cell stage: the pin's timing sense and the output edge."""
    return f"{sense} {edge}"


def correlate(view, corner, netlist, arrivals, times, slews, edges, arc_senses, wire_classes):
    """PathResult of each input edge of one path.

    arrivals maps an input edge to OpenSTA's Arrivals; times, slews and
    edges to ngspice's lists over the path's points. arc_senses gives the
    default timing sense of each instance's pin, and wire_classes the pole
    class and family of each wired net.
    """
    pins = [netlist.input_port] + [step.end.pin for step in netlist.steps]
    starts = [step.start.pin for step in netlist.steps]
    results = []
    for input_edge, found in arrivals.items():
        missing = [pin for pin in dict.fromkeys(pins + starts) if pin not in found.arrival]
        if missing:
            raise ValueError(f"OpenSTA reported no arrival at {', '.join(missing)} of {netlist.name}")
        stages = []
        for position, step in enumerate(netlist.steps, start=1):
            start = position - 1
            first = step.start.pin
            edge = edges[input_edge][position]
            if step.kind == "cell":
                instance = step.stage
                name = f"{instance.stage.cell} {instance.stage.pin}"
                kind = arc_class(arc_senses[instance.name], edge)
                family = None
            else:
                wire = step.stage
                name = f"{wire.stage.layer} {wire.stage.length_um:g} um"
                kind, family = wire_classes[(wire.net, edge)]
            stages.append(StageResult(
                index=step.index, kind=step.kind, start=first, end=pins[position], name=name,
                arc_class=kind, edge=edge,
                sta=found.arrival[pins[position]] - found.arrival[first],
                spice=times[input_edge][position] - times[input_edge][start],
                sta_slew=found.slew[pins[position]], spice_slew=slews[input_edge][position],
                gated_family=family,
            ))
        results.append(PathResult(
            view, netlist.name, corner.name, input_edge,
            found.arrival[pins[-1]] - found.arrival[netlist.input_port],
            times[input_edge][-1], tuple(stages),
        ))
    return results
