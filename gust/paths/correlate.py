"""Path correlation"""

import math
from dataclasses import dataclass

from gust.paths.pathlist import GATED
from gust.wires import delay as delaylib
from gust.wires.configurations import FLIGHT_SHARE, REAL_GATED_FROM
from gust.wires.moments import moments

# the path bound: OpenSTA against ngspice, each path, input edge and corner
PATH_LIMIT_PERCENT = 10.0

# OpenSTA's default delay calculator, the one that the bound judges
DEFAULT_CALCULATOR = "dmp_ceff_elmore"

# At each corner of the ci set and each input edge, at least this many
# paths carry this share of their ngspice delay in wires, so that the path
# bound also judges the wires.
HEAVY_SHARE = 0.30
HEAVY_PATHS = 2


@dataclass(frozen=True)
class WireFigures:
    """The SDF model of one wire and edge beside its linear ladder, in s and ohm.

    model is far less near, the INTERCONNECT value, and ladder the same
    difference of the 100-section ladder behind the same step through Rs.
    elmore is the wire's own R(C/2 + CT). pole_class and gated_family place
    the wire as the wire study places its configurations.
    """

    net: str
    corner: str
    driver_cell: str
    model: float
    far_model: float
    near_model: float
    ladder: float
    far_ladder: float
    near_ladder: float
    elmore: float
    wire_ohm: float
    drive_ohm: float
    pole_class: str
    gated_family: bool

    @property
    def ratio(self):
        """Rw / Rs."""
        return self.wire_ohm / self.drive_ohm

    @property
    def model_error(self):
        """Far less near against the linear ladder, in percent."""
        return relative_error(self.model, self.ladder)

    @property
    def far_error(self):
        """Far end alone against the linear ladder, in percent."""
        return relative_error(self.far_model, self.far_ladder)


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
    wire: WireFigures | None = None

    @property
    def gated_family(self):
        """Whether a wire stage lies in the wire study's gated family; None for a cell."""
        return None if self.wire is None else self.wire.gated_family

    @property
    def error(self):
        return relative_error(self.sta, self.spice)

    @property
    def premise_error(self):
        """The linear ladder against the real cells' pin-to-pin time, in percent."""
        return relative_error(self.wire.ladder, self.spice)

    @property
    def elmore_error(self):
        """The Elmore difference R(C/2 + CT) against the real cells, in percent."""
        return relative_error(self.wire.elmore, self.spice)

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
    declared: str = GATED
    calculator: str = DEFAULT_CALCULATOR

    @property
    def error(self):
        return relative_error(self.sta, self.spice)

    @property
    def judged(self):
        """The SPEF view is judged on every path, the SDF view on the gated ones.

        Only OpenSTA's default delay calculator is judged. The others are
        reported beside it.
        """
        if self.calculator != DEFAULT_CALCULATOR:
            return False
        return self.view == "spef" or self.declared == GATED

    @property
    def passed(self):
        return within(self.error, PATH_LIMIT_PERCENT)

    def budget(self):
        """Terms of (1 - w) e_cell + w (e_premise + e_model), in percent, and their sum.

        e_cell is the cell stages' summed error, e_premise the linear ladder
        against the real cells over the wire stages, and e_model the model
        against the linear ladder, both over the wire stages' ngspice time
        so that the terms add. Returns None for a path without wires.
        """
        cells = [stage for stage in self.stages if stage.kind == "cell"]
        wires = [stage for stage in self.stages if stage.kind == "wire"]
        if not wires:
            return None
        spice_wires = sum(stage.spice for stage in wires)
        share = self.wire_share
        cell = relative_error(
            sum(stage.sta for stage in cells), sum(stage.spice for stage in cells)
        )
        ladder = sum(stage.wire.ladder for stage in wires)
        model = sum(stage.wire.model for stage in wires)
        premise = 100.0 * (ladder - spice_wires) / spice_wires
        own = 100.0 * (model - ladder) / spice_wires
        total = (1 - share) * cell + share * (premise + own)
        return {"share": share, "cell": cell, "premise": premise, "model": own, "total": total}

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


def correlate(view, corner, netlist, arrivals, times, slews, edges, arc_senses, wire_figures,
              declared=None, calculator=DEFAULT_CALCULATOR):
    """PathResult of each input edge of one path.

    arrivals maps an input edge to OpenSTA's Arrivals; times, slews and
    edges to ngspice's lists over the path's points. arc_senses gives the
    default timing sense of each instance's pin, wire_figures the
    WireFigures of each wired net and edge, declared the SDF declaration
    of each input edge (gated where not given), and calculator OpenSTA's
    delay calculator.
    """
    declared = declared or {}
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
                figures = None
            else:
                wire = step.stage
                name = f"{wire.stage.layer} {wire.stage.length_um:g} um"
                figures = wire_figures[(wire.net, edge)]
                kind = figures.pole_class
            stages.append(StageResult(
                index=step.index, kind=step.kind, start=first, end=pins[position], name=name,
                arc_class=kind, edge=edge,
                sta=found.arrival[pins[position]] - found.arrival[first],
                spice=times[input_edge][position] - times[input_edge][start],
                sta_slew=found.slew[pins[position]], spice_slew=slews[input_edge][position],
                wire=figures,
            ))
        results.append(PathResult(
            view, netlist.name, corner.name, input_edge,
            found.arrival[pins[-1]] - found.arrival[netlist.input_port],
            times[input_edge][-1], tuple(stages), declared.get(input_edge, GATED), calculator,
        ))
    return results
