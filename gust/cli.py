"""Command line"""

import argparse
import shlex
import sys

from gust import pending, progress, stages
from gust.cells import drive
from gust.cells.refine import TemplateError
from gust.cells.tables import TableError
from gust.corners import CornerError
from gust.jobs import default_jobs
from gust.kit import KitError
from gust.liberty import yosys
from gust.liberty.yosys import MappingError
from gust.paths import stage as pathstage
from gust.paths.pathlist import PATHS, PathError
from gust.paths.pins import PinError
from gust.paths.sdf import SdfError
from gust.paths.sta import StaError
from gust.pending import PendingError
from gust.report import stage as reportstage
from gust.report.tables import ReportError
from gust.spice.runner import SpiceError
from gust.temperature import stage as temperaturestage
from gust.temperature.derating import DeratingError
from gust.temperature.kfactors import KFactorError
from gust.temperature.signtest import SignError
from gust.wires import configurations, extract, study
from gust.wires.moments import MomentsError

# known failures of every stage, which end in one line and not a trace; any
# other exception is a fault in gust and keeps its trace
STAGE_ERRORS = (
    CornerError, TemplateError, KitError, SpiceError, drive.DriveError,
    configurations.ConfigurationError, study.StudyError, extract.ExtractError, MomentsError,
    PathError, PinError, SdfError, StaError, ReportError, SignError, MappingError, PendingError,
    KFactorError, DeratingError, TableError,
)


def _common(parser):
    parser.add_argument("--corners", default="ci", help="corner set: ci, inversion or grid")
    parser.add_argument("--cells", nargs="*", help="cells to build (default: the set's cells)")
    parser.add_argument("--jobs", type=int, default=default_jobs(), help="worker processes")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--template", default=str(stages.TEMPLATE), help="index template")


def _fail(prefix, message):
    print(f"FAIL: {prefix}{message}")


def _guarded(prefix, function, *arguments):
    """Call function and return (status, result); a known failure prints one line."""
    try:
        return 0, function(*arguments)
    except STAGE_ERRORS as error:
        _fail(prefix, error)
        return 1, None


def _extract(build, command, prefix=""):
    """Run the extract stage and return the exit status."""
    return _guarded(prefix, extract.extract, build, command)[0]


def _drive(arguments, command, prefix=""):
    """Run the drive stage and return the exit status."""
    return _guarded(
        prefix, drive.drive, arguments.corners, arguments.cells, arguments.jobs,
        arguments.build, command, progress.GENERATOR,
    )[0]


def _wires(corner_set, jobs, build, command, pending_path="signoff/pending", prefix=""):
    """Run the wire study and return the exit status.

    The status is 1 where a gate missed, or where the pending list and the
    failed map runs disagree.
    """
    status, found = _guarded(prefix, study.run, corner_set, jobs, build, command, pending_path)
    if status:
        return status
    verdicts, problems = found
    missed = [verdict for verdict in verdicts if not verdict.passed]
    for verdict in missed:
        _fail(prefix, f"{verdict.describe()}: {', '.join(verdict.misses) or 'nothing to judge'}")
    for problem in problems:
        _fail(prefix, f"pending list: {problem}")
    return 1 if missed or problems else 0


def _paths(corner_set, jobs, build, command, paths_file=PATHS, prefix=""):
    """Run the path stage and return the exit status.

    The status is 1 where a judged path missed its bound, the SDF wire gate
    missed, or the SDF family or the wire-heavy paths fell short.
    """
    status, found = _guarded(prefix, pathstage.run, corner_set, jobs, build, command, paths_file)
    if status:
        return status
    failures = found.failures()
    for failure in failures:
        _fail(prefix, failure)
    if not failures:
        judged = [result for result in found.results if result.judged]
        mapped = [
            result for result in found.results
            if result.view == "sdf" and not result.judged
        ]
        print(
            f"paths: {len(judged)} judged path delays within"
            f" {pathstage.correlatelib.PATH_LIMIT_PERCENT:g} % of ngspice, {len(mapped)} mapped"
            f" in the SDF view; SDF wire gate and family passed"
        )
    return 1 if failures else 0


def _temperature(corner_set, jobs, build, command, pending_path="signoff/pending", prefix=""):
    """Run the temperature stage and return the exit status.

    The status is 1 where a sign differs or a neighbour derating misses and
    is not a listed miss, or where the pending list and the derating tests
    disagree.
    """
    status, found = _guarded(
        prefix, temperaturestage.run, corner_set, jobs, build, command, pending_path
    )
    if status:
        return status
    failures = found.failures()
    for failure in failures:
        _fail(prefix, failure)
    if not failures:
        crossed = sum(1 for row in found.rows if row.crossings)
        libraries = len({row.library for row in found.factors})
        print(
            f"temperature: {len(found.rows)} arcs and edges swept, {crossed} with an inversion"
            f" voltage; {len(found.signs)} signs of the sign test agree with ngspice, and"
            f" {len(found.deratings) - len(found.listed)} of the derating tests with"
            f" {len(found.listed)} listed misses; k factors in {libraries} libraries"
        )
        if found.neighbours:
            held = sum(result.held for result in found.neighbours)
            print(
                f"temperature: {held} of {len(found.neighbours)} arcs and edges of the grid's"
                f" neighbour deratings held, with {len(found.neighbours_listed)} listed misses"
            )
    return 1 if failures else 0


def _report(corner_set, build, command, prefix=""):
    """Write the report index and return the exit status."""
    return _guarded(prefix, reportstage.run, corner_set, build, command)[0]


def _characterise(arguments, command, prefix=""):
    """Write the set's libraries and return the exit status."""
    return _guarded(
        prefix, stages.characterise, arguments.corners, arguments.cells, arguments.jobs,
        arguments.build, arguments.template, command,
    )[0]


def _run(arguments, command):
    """Run every built stage in order, stopping at the first that fails.

    Each line of a failed stage names the stage, so that the user sees
    where the run stopped and why.
    """
    stages_in_order = [
        ("characterise", lambda prefix: _characterise(arguments, command, prefix)),
        ("drive", lambda prefix: _drive(arguments, command, prefix)),
        ("extract", lambda prefix: _extract(arguments.build, command, prefix)),
        ("wires", lambda prefix: _wires(
            arguments.corners, arguments.jobs, arguments.build, command, prefix=prefix
        )),
        ("paths", lambda prefix: _paths(
            arguments.corners, arguments.jobs, arguments.build, command, prefix=prefix
        )),
        ("report", lambda prefix: _report(arguments.corners, arguments.build, command, prefix)),
    ]
    for name, stage in stages_in_order:
        if stage(f"run stopped at stage {name}: "):
            return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m gust", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    _common(commands.add_parser("characterise", help="NLDM Liberty per corner"))
    refining = commands.add_parser("refine", help="refine the index template")
    _common(refining)
    refining.add_argument(
        "--start", default="kit", choices=stages.REFINE_STARTS,
        help="start from the kit's index of each cell or from the committed template",
    )
    _common(commands.add_parser("run", help="every built stage for a corner set"))
    _common(commands.add_parser("steps", help="compare the edge step rule with the fixed step"))
    _common(commands.add_parser("endings", help="compare the settled stop with the whole window"))
    _common(commands.add_parser("drive", help="drive resistance Rs per cell, edge and corner"))
    wires = commands.add_parser("wires", help="wire model against the ladder and LTRA")
    wires.add_argument("--corners", default="ci", help="corner set of the configurations")
    wires.add_argument("--jobs", type=int, default=default_jobs(), help="worker processes")
    wires.add_argument("--build", default="build", help="build folder")
    wires.add_argument(
        "--pending", default="signoff/pending", help="open items list of failed map runs"
    )
    generation = commands.add_parser(
        "configurations", help="generate tests/cases/wires/SET.toml for the wire study"
    )
    generation.add_argument("--corners", default="ci", help="corner set")
    generation.add_argument("--build", default="build", help="build folder")
    timing = commands.add_parser("paths", help="time the path list in OpenSTA and ngspice")
    timing.add_argument("--corners", default="ci,inversion", help="corner sets, comma-separated")
    timing.add_argument("--jobs", type=int, default=default_jobs(), help="worker processes")
    timing.add_argument("--build", default="build", help="build folder")
    timing.add_argument("--paths", default=str(PATHS), help="path list")
    listing = commands.add_parser("pending", help="print the open items and refuse accuracy rows")
    listing.add_argument("path", nargs="?", default="signoff/pending")
    mapping = commands.add_parser("map", help="map a small design in Yosys with each library")
    mapping.add_argument("--corners", default="ci", help="corner set: ci, inversion or grid")
    mapping.add_argument("--build", default="build", help="build folder")
    extraction = commands.add_parser("extract", help="per-unit wire R and C from Magic")
    extraction.add_argument("--build", default="build", help="build folder")
    sweeping = commands.add_parser(
        "temperature", help="inversion voltage of every arc and OpenSTA's sign test"
    )
    sweeping.add_argument(
        "--corners", default="ci,inversion",
        help="corner sets whose cells are swept and whose libraries get k factors",
    )
    sweeping.add_argument("--jobs", type=int, default=default_jobs(), help="worker processes")
    sweeping.add_argument("--build", default="build", help="build folder")
    sweeping.add_argument(
        "--pending", default="signoff/pending", help="open items list of derating misses"
    )
    reporting = commands.add_parser("report", help="the report index and its histograms")
    reporting.add_argument("--corners", default="ci,inversion", help="corner sets, comma-separated")
    reporting.add_argument("--build", default="build", help="build folder")
    arguments = parser.parse_args(argv)

    if arguments.command == "pending":
        status, found = _guarded("", pending.check, arguments.path)
        return status or (1 if found else 0)

    if arguments.command == "map":
        status, failures = _guarded("", yosys.map_corners, arguments.corners, arguments.build)
        return status or (1 if failures else 0)

    command = "python -m gust " + " ".join(shlex.quote(word) for word in argv)

    if arguments.command == "extract":
        return _extract(arguments.build, command)

    if arguments.command == "drive":
        return _drive(arguments, command)

    if arguments.command == "wires":
        return _wires(
            arguments.corners, arguments.jobs, arguments.build, command, arguments.pending
        )

    if arguments.command == "paths":
        return _paths(
            arguments.corners, arguments.jobs, arguments.build, command, arguments.paths
        )

    if arguments.command == "report":
        return _report(arguments.corners, arguments.build, command)

    if arguments.command == "temperature":
        return _temperature(
            arguments.corners, arguments.jobs, arguments.build, command, arguments.pending
        )

    if arguments.command == "configurations":
        status, path = _guarded(
            "", configurations.generate_file, arguments.corners, arguments.build, command,
            progress.GENERATOR,
        )
        if not status:
            progress.say(f"wrote {path}")
        return status

    if arguments.command == "refine":
        return _guarded(
            "", stages.refine, arguments.corners, arguments.cells, arguments.jobs,
            arguments.build, arguments.template, command, arguments.start,
        )[0]

    if arguments.command == "steps":
        status, passed = _guarded(
            "", stages.compare_steps, arguments.corners, arguments.cells, arguments.jobs,
            arguments.build, arguments.template, command,
        )
        return status or (0 if passed else 1)

    if arguments.command == "endings":
        status, same = _guarded(
            "", stages.compare_endings, arguments.corners, arguments.cells, arguments.jobs,
            arguments.build, arguments.template, command,
        )
        return status or (0 if same else 1)

    if arguments.command == "run":
        return _run(arguments, command)

    return _characterise(arguments, command)
