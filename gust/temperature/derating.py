"""Derating tests"""

from dataclasses import dataclass
from pathlib import Path

from gust import pending as pendinglib
from gust.paths.sta import KEEP_EDGE, StaError, run_sta
from gust.temperature import signtest as signlib
from gust.temperature.kfactors import KFactorError, read_factors

# library corner and the temperature it is derated to, in C
DERATINGS = (
    ("typ_0p90V_m40C", 125.0),
    ("typ_1p65V_m40C", 125.0),
    ("slow_1p08V_125C", -40.0),
)

# report labels of the underated and the derated run
LABELS = ("nominal", "derated")
SCRIPT = "derate.tcl"


class DeratingError(RuntimeError):
    """A derating test that could not run or read its figures."""


@dataclass(frozen=True)
class DeratingResult:
    """OpenSTA's underated and derated delay of one arc and edge, and ngspice's, in s."""

    library: str
    cell: str
    pin: str
    edge: str
    temperature: float
    sta_nominal: float
    sta_derated: float
    spice_nominal: float
    spice_derated: float

    @property
    def sta_sign(self):
        return signlib.sign_of(self.sta_derated - self.sta_nominal)

    @property
    def spice_sign(self):
        return signlib.sign_of(self.spice_derated - self.spice_nominal)

    @property
    def agrees(self):
        """True where both changes have the same sign and neither is 0."""
        return self.sta_sign == self.spice_sign != 0

    @property
    def error(self):
        """OpenSTA's derated delay against ngspice's at the derated point, relative."""
        return (self.sta_derated - self.spice_derated) / self.spice_derated


def derating_script(library, temperature=None, arcs=signlib.ARCS, voltage=None):
    """Tcl text that times every arc at the library's own point and again under set_pvt.

    The library is derated to temperature, in C, or to voltage, in V.
    """
    if (temperature is None) == (voltage is None):
        raise DeratingError("a derating needs one of a temperature and a voltage")
    target = f"{temperature:g} C" if voltage is None else f"{voltage:.2f} V"
    option = f"-temperature {temperature:g}" if voltage is None else f"-voltage {voltage:g}"
    lines = [
        f"# gust derating test, {Path(library).name} to {target}",
        "",
        KEEP_EDGE.read_text().strip(),
        "",
        f"read_liberty {Path(library).resolve()}",
        f"read_verilog {signlib.DESIGN}",
        f"link_design {signlib.MODULE}",
        "",
    ]
    lines += signlib.arc_constraints(arcs)
    lines += ["", "# every arc at the library's own point"]
    lines += signlib.report_lines(LABELS[0], arcs)

    # Derate each instance with set_pvt. set_operating_conditions would need
    # a group of that name in the library.
    lines += [
        "",
        "# every arc derated on its instance",
        f"set_pvt [get_cells *] {option}",
    ]
    lines += signlib.report_lines(LABELS[1], arcs)
    return "\n".join(lines) + "\n"


def sta_delays(library, folder, spice, arcs=signlib.ARCS, temperature=None, voltage=None):
    """OpenSTA's underated and derated delay of every arc and edge, by (cell, pin, edge, label).

    spice must hold ngspice's figures of every arc and edge, keyed by (cell,
    pin, output edge). A library without k factors, a missing ngspice
    figure, an OpenSTA warning or a missing report fails.
    """
    library = Path(library)
    try:
        read_factors(library)
    except KFactorError as error:
        raise DeratingError(f"derating test of {library.name}: {error}") from None
    for cell, pin, _, _ in arcs:
        for edge in signlib.EDGES:
            if (cell, pin, edge) not in spice:
                raise DeratingError(
                    f"derating test of {library.name}: no ngspice delays of {cell} {pin}"
                    f" output {edge}"
                )

    # one OpenSTA run, its old reports removed
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.json"):
        old.unlink()
    signlib.write_design(folder, arcs)
    script = folder / SCRIPT
    script.write_text(derating_script(library, temperature, arcs, voltage))
    try:
        run_sta(script, folder)
        return signlib.read_delays(folder, arcs, LABELS)
    except (StaError, signlib.SignError) as error:
        raise DeratingError(f"derating test of {library.name}: {error}") from None


def run_derating(library, temperature, folder, spice, arcs=signlib.ARCS):
    """Derate one library in OpenSTA and compare the sign of each change with ngspice.

    spice maps (cell, pin, output edge) to ngspice's delay at the library's
    own point and at the derated temperature, in s.
    """
    delays = sta_delays(library, folder, spice, arcs, temperature=temperature)
    results = []
    for cell, pin, _, _ in arcs:
        for edge in signlib.EDGES:
            spice_nominal, spice_derated = spice[(cell, pin, edge)]
            results.append(DeratingResult(
                library=Path(library).stem, cell=cell, pin=pin, edge=edge,
                temperature=temperature,
                sta_nominal=delays[(cell, pin, edge, LABELS[0])],
                sta_derated=delays[(cell, pin, edge, LABELS[1])],
                spice_nominal=float(spice_nominal), spice_derated=float(spice_derated),
            ))
    return results


# pending rows of derated arcs whose sign differs from ngspice's
PENDING_PREFIX = "own:temperature:derating/"


def pending_key(result):
    """Pending row key of one derated arc and edge."""
    return f"{PENDING_PREFIX}{result.library}/{result.cell}/{result.pin}/{result.edge}"


def check_pending(results, path):
    """Listed misses among the results, and the problems of the pending list against them.

    A sign that differs stands on the list as a listed miss with its
    figures, or it is a problem. A row whose arc's sign agrees, or that
    names no arc of these tests, is stale. Rows of the grid's neighbour
    deratings, whose keys name a target with to_, are not these tests'.
    """
    rows = {
        row.key: row for row in pendinglib.read_rows(path)
        if row.key.startswith(PENDING_PREFIX) and "/to_" not in row.key
    }
    by_key = {pending_key(result): result for result in results}
    listed, problems = [], []
    for key, result in by_key.items():
        if result.agrees and key in rows:
            problems.append(
                f"{path}:{rows[key].line}: {key} stands, but its sign agrees with ngspice;"
                " remove the row"
            )
        elif not result.agrees and key in rows:
            listed.append(result)
    for key, row in rows.items():
        if key not in by_key:
            problems.append(f"{path}:{row.line}: {key} names no arc of the derating tests")
    return listed, problems
