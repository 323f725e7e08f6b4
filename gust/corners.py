"""Corner table"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

# MOS corner sections of cornerMOSlv.lib
PROCESS_SECTION = {
    "typ": "mos_tt",
    "slow": "mos_ss",
    "fast": "mos_ff",
}

# signoff's short process names
PROCESS_SHORT = {
    "typ": "tt",
    "slow": "ss",
    "fast": "ff",
}


class CornerError(ValueError):
    """A corner set, corner name or cell selection that gust cannot build."""


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = int(round(self.temp))
        degrees = f"m{-temp}" if temp < 0 else f"{temp}"
        return f"{self.process}_{volts}V_{degrees}C"

    @property
    def section(self):
        return PROCESS_SECTION[self.process]

    @property
    def short_process(self):
        return PROCESS_SHORT[self.process]


def parse_corner(name):
    """Read a corner name such as typ_1p20V_25C."""
    parts = name.split("_")
    if len(parts) != 3 or parts[0] not in PROCESS_SECTION:
        raise CornerError(f"not a corner name: {name!r}")
    process, volts, degrees = parts
    if not volts.endswith("V") or not degrees.endswith("C"):
        raise CornerError(f"not a corner name: {name!r}")
    try:
        vdd = float(volts[:-1].replace("p", "."))
        temp = float(degrees[:-1].replace("m", "-"))
    except ValueError:
        raise CornerError(f"not a corner name: {name!r}") from None
    corner = Corner(process, vdd, temp)
    if corner.name != name:
        raise CornerError(f"not a corner name: {name!r}")
    return corner


# kit corners at the 1.2 V class, where the kit ships tables
CI = [
    Corner("typ", 1.20, 25),
    Corner("slow", 1.08, 125),
    Corner("fast", 1.32, -40),
]

# typical points on both sides of the temperature inversion
INVERSION = [
    Corner("typ", 0.90, -40),
    Corner("typ", 0.90, 125),
    Corner("typ", 1.65, -40),
    Corner("typ", 1.65, 125),
]

# the kit's six corners
KIT = CI + [
    Corner("typ", 1.50, 25),
    Corner("slow", 1.35, 125),
    Corner("fast", 1.65, -40),
]

GRID_VOLTAGES = [0.90, 1.00, 1.10, 1.20, 1.30, 1.40, 1.50, 1.65]
GRID_TEMPERATURES = [-40, 25, 125]


def _grid():
    corners = list(KIT)
    for vdd in GRID_VOLTAGES:
        for temp in GRID_TEMPERATURES:
            corner = Corner("typ", vdd, temp)
            if corner not in corners:
                corners.append(corner)
    return corners


GRID = _grid()

# the grid's ends, where the tables bend most: the kit's six corners and the
# typical grid's extremes of supply and temperature
ENDS = KIT + [
    Corner("typ", min(GRID_VOLTAGES), min(GRID_TEMPERATURES)),
    Corner("typ", min(GRID_VOLTAGES), max(GRID_TEMPERATURES)),
    Corner("typ", max(GRID_VOLTAGES), min(GRID_TEMPERATURES)),
    Corner("typ", max(GRID_VOLTAGES), max(GRID_TEMPERATURES)),
]

# supply and temperature span of every set, the grid's own
SUPPLY_SPAN = (min(GRID_VOLTAGES), max(GRID_VOLTAGES))
TEMPERATURE_SPAN = (min(GRID_TEMPERATURES), max(GRID_TEMPERATURES))

CELLS_CI = [
    "sg13g2_inv_2",
    "sg13g2_buf_8",
    "sg13g2_nand3b_1",
    "sg13g2_a221oi_1",
    "sg13g2_mux2_1",
    "sg13g2_xnor2_1",
]

CELLS_INVERSION = [
    "sg13g2_inv_2",
    "sg13g2_nand3b_1",
]

# corner sets with the cells each one builds
SETS = {
    "ci": (CI, CELLS_CI),
    "inversion": (INVERSION, CELLS_INVERSION),
    "grid": (GRID, CELLS_CI),
    "ends": (ENDS, CELLS_CI),
}


# signoff's process names, the other way round
PROCESS_LONG = {short: process for process, short in PROCESS_SHORT.items()}


def limits_corners(path):
    """Corners of a signoff limits file, each checked against its own name.

    A missing or garbled file, a corner without a name, process, vdd or
    temp, or one whose name does not spell its figures fails.
    """
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"limits file missing: {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("corner")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"limits file {path} is not readable: {error}") from None
    if not isinstance(rows, list) or not rows:
        raise CornerError(f"limits file {path} names no corner")
    corners = []
    for row in rows:
        try:
            corner = Corner(PROCESS_LONG[row["process"]], float(row["vdd"]), float(row["temp"]))
            name = str(row["name"])
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"limits file {path}: corner {row!r} is not readable") from None
        if corner.name != name:
            raise CornerError(f"limits file {path}: corner {name} holds the figures of {corner.name}")
        corners.append(corner)
    return corners


def check_set_against_limits(name, path):
    """Fail unless a corner set holds exactly the corners of a signoff limits file."""
    ours = {corner.name for corner in SETS[name][0]}
    theirs = {corner.name for corner in limits_corners(path)}
    if ours != theirs:
        missing = sorted(theirs - ours)
        extra = sorted(ours - theirs)
        raise CornerError(
            f"corner set {name!r} differs from {path}: lacks {', '.join(missing) or 'none'},"
            f" holds besides {', '.join(extra) or 'none'}"
        )


def corner_set(name):
    """Return the corners and cells of a named set, or of one corner by name.

    A lone corner, such as typ_1p20V_25C for a benchmark, holds the six cells.
    """
    if name in SETS:
        return SETS[name]
    try:
        corner = parse_corner(name)
    except CornerError:
        raise CornerError(
            f"unknown corner set {name!r}; known: {', '.join(SETS)} or a corner name"
        ) from None

    # refuse a point outside the release grid
    low, high = SUPPLY_SPAN
    cold, hot = TEMPERATURE_SPAN
    if not (low <= corner.vdd <= high and cold <= corner.temp <= hot):
        raise CornerError(
            f"corner {name!r} lies outside gust's span of {low:.2f} to {high:.2f} V"
            f" and {cold} to {hot} C"
        )
    return [corner], CELLS_CI


def selection(names, cells=None):
    """Corners and (cell, corner) pairs of comma-separated sets.

    cells, where given, replaces each set's own cell list.
    """
    corners = []
    pairs = []
    for name in names.split(","):
        set_corners, set_cells = corner_set(name.strip())
        for corner in set_corners:
            if corner not in corners:
                corners.append(corner)
            for cell in cells or set_cells:
                if (cell, corner) not in pairs:
                    pairs.append((cell, corner))
    return corners, pairs


def built_pairs(names, cells=None):
    """Corners and (cell, corner) pairs of comma-separated sets, each cell only
    where its set builds it, and only the given cells where named."""
    corners, pairs = selection(names)
    if cells:
        unknown = sorted(set(cells) - {cell for cell, _ in pairs})
        if unknown:
            raise CornerError(f"{', '.join(unknown)} not built in corner set {names!r}")
        pairs = [(cell, corner) for cell, corner in pairs if cell in cells]
    corners = [corner for corner in corners if any(corner == built for _, built in pairs)]
    return corners, pairs
