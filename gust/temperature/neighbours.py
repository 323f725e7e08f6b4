"""Derating to the grid's neighbours"""

from dataclasses import dataclass

from gust import corners as cornerlib
from gust.temperature import signtest as signlib

# kinds of a neighbour, and the k factors that derate to it
TEMPERATURE = "temperature"
VOLTAGE = "voltage"
FACTOR_KIND = {TEMPERATURE: "temp", VOLTAGE: "volt"}

# A change within the guard is held to direct ngspice in size, to this
# share or this floor in s, whichever is larger. These are the library's
# own bound against ngspice.
MAGNITUDE_SHARE = 0.05
MAGNITUDE_FLOOR = 2e-12

SIGN = "sign"
MAGNITUDE = "magnitude"


class NeighbourError(ValueError):
    """A grid library whose neighbours cannot be derated to."""


@dataclass(frozen=True)
class Target:
    """A grid neighbour of a library: its corner and whether it differs in temperature or voltage."""

    corner: object
    kind: str

    @property
    def label(self):
        if self.kind == TEMPERATURE:
            return f"{self.corner.temp:g} C"
        return f"{self.corner.vdd:.2f} V"

    @property
    def token(self):
        """The target in a pending key: the neighbour's temperature or voltage as in its name."""
        return self.corner.name.split("_", 1)[1].split("_")[0 if self.kind == VOLTAGE else 1]


def _adjacent(values, value):
    """The entries of a sorted list next to value, below then above."""
    index = values.index(value)
    return [values[at] for at in (index - 1, index + 1) if 0 <= at < len(values)]


def neighbours(corner):
    """Grid neighbours of a typical grid corner: the grid temperatures next to its own
    at its voltage, then the grid voltages next to its own at its temperature."""
    if corner not in cornerlib.GRID or corner.process != "typ":
        raise NeighbourError(f"{corner.name} is not a typical corner of the grid")
    found = [
        Target(cornerlib.Corner("typ", corner.vdd, temperature), TEMPERATURE)
        for temperature in _adjacent(cornerlib.GRID_TEMPERATURES, corner.temp)
    ]
    found += [
        Target(cornerlib.Corner("typ", vdd, corner.temp), VOLTAGE)
        for vdd in _adjacent(cornerlib.GRID_VOLTAGES, corner.vdd)
    ]
    return found


def grid_targets(corners):
    """(library corner, Target) of every typical grid library among corners.

    Every neighbour must be among corners too, since its own direct runs
    are what the derated library should give; one that is not fails with
    both names.
    """
    names = {corner.name for corner in corners}
    pairs = []
    for corner in corners:
        if corner not in cornerlib.GRID or corner.process != "typ":
            continue
        for target in neighbours(corner):
            if target.corner.name not in names:
                raise NeighbourError(
                    f"the derating of {corner.name} to {target.label} needs the library of"
                    f" {target.corner.name}, which this run does not build"
                )
            pairs.append((corner, target))
    return pairs


@dataclass(frozen=True)
class NeighbourResult:
    """One arc and edge of a library derated to a grid neighbour, in s.

    residual is the relative RMS residual of the cell's k factor that
    derates the arc's delay there.
    """

    library: str
    target: str
    kind: str
    token: str
    cell: str
    pin: str
    edge: str
    sta_nominal: float
    sta_derated: float
    spice_nominal: float
    spice_derated: float
    residual: float

    @property
    def spice_change(self):
        return self.spice_derated - self.spice_nominal

    @property
    def guard(self):
        """The larger of the library's own error at its point and the fit's residual, in s."""
        return max(abs(self.sta_nominal - self.spice_nominal), self.residual * self.spice_nominal)

    @property
    def judged(self):
        """SIGN where ngspice's change exceeds the guard, MAGNITUDE otherwise."""
        return SIGN if abs(self.spice_change) > self.guard else MAGNITUDE

    @property
    def bound(self):
        return max(MAGNITUDE_SHARE * self.spice_derated, MAGNITUDE_FLOOR)

    @property
    def held(self):
        if self.judged == SIGN:
            sta = signlib.sign_of(self.sta_derated - self.sta_nominal)
            return sta == signlib.sign_of(self.spice_change) != 0
        return abs(self.sta_derated - self.spice_derated) <= self.bound

    @property
    def error(self):
        return (self.sta_derated - self.spice_derated) / self.spice_derated

    def describe(self):
        return (
            f"{self.library} {self.cell} {self.pin} {self.edge} to {self.target}, judged by"
            f" {self.judged}: OpenSTA {self.sta_nominal * 1e12:.2f} to"
            f" {self.sta_derated * 1e12:.2f} ps, ngspice {self.spice_nominal * 1e12:.2f} to"
            f" {self.spice_derated * 1e12:.2f} ps, guard {self.guard * 1e12:.3f} ps"
        )


def neighbour_spice(own_arcs, target_arcs, corner, target_corner):
    """ngspice's delay of each sign test arc at the library's point and at its neighbour's, in s.

    Both come from each library's own direct runs at its own point. An arc
    whose default side state there is not the one that OpenSTA times fails.
    """
    held = {(cell, pin): dict(sides) for cell, pin, _, sides in signlib.ARCS}

    def nominal(arcs, at):
        found = {}
        for arc in arcs:
            if (arc.cell, arc.pin) not in held:
                continue
            if dict(arc.state.levels) != held[(arc.cell, arc.pin)]:
                raise NeighbourError(
                    f"{arc.cell} {arc.pin} {arc.edge} at {at.name} defaults to side state"
                    f" {arc.state.name}, and the derating test holds {held[(arc.cell, arc.pin)]}"
                )
            found[(arc.cell, arc.pin, arc.edge)] = arc.values[(at.vdd, float(at.temp))][0]
        return found

    own = nominal(own_arcs, corner)
    there = nominal(target_arcs, target_corner)
    return {key: (own[key], there[key]) for key in own if key in there}


def residual_of(factors, library, cell, kind, edge):
    """Residual of the cell's own factor that derates its delay of one output edge."""
    name = f"k_{FACTOR_KIND[kind]}_cell_{edge}"
    for row in factors:
        if row.library == library and row.cell == cell and row.factor == name:
            return row.residual
    raise NeighbourError(f"{library} has no {name} of {cell}")


def bow(arc, measure_index):
    """How far an arc's value at 25 C lies from the line through -40 and 125 C, relative.

    The three points are at the arc's library voltage.
    """
    vdd = next(iter(arc.values))[0]
    cold, middle, hot = (arc.values[(vdd, float(t))][measure_index] for t in (-40, 25, 125))
    line = cold + (hot - cold) * (25 - (-40)) / (125 - (-40))
    return (middle - line) / middle


# pending rows of neighbour deratings that hold neither the sign nor the size
PENDING_PREFIX = "own:temperature:derating/"


def pending_key(result):
    return (
        f"{PENDING_PREFIX}{result.library}/to_{result.token}/{result.cell}/{result.pin}"
        f"/{result.edge}"
    )


def check_pending(results, rows, libraries):
    """Listed misses among the results, and the problems of the pending rows against them.

    rows are the pending list's rows; only keys with a neighbour target, of
    the libraries named, are this test's. A miss stands on the list with its
    figures or is a problem, and a row of an arc that holds, or of no arc
    of these tests, is stale.
    """
    mine = {
        row.key: row for row in rows
        if row.key.startswith(PENDING_PREFIX) and "/to_" in row.key
        and row.key[len(PENDING_PREFIX):].split("/")[0] in libraries
    }
    by_key = {pending_key(result): result for result in results}
    listed, problems = [], []
    for key, result in by_key.items():
        if result.held and key in mine:
            problems.append(f"line {mine[key].line}: {key} stands, but the test holds; remove the row")
        elif not result.held and key in mine:
            listed.append(result)
    for key, row in mine.items():
        if key not in by_key:
            problems.append(f"line {row.line}: {key} names no arc of the neighbour deratings")
    return listed, problems
