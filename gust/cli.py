"""Command line"""

import argparse
import shlex
import sys

from gust import pending, progress, stages
from gust.cells import drive
from gust.jobs import default_jobs
from gust.kit import KitError
from gust.liberty import yosys
from gust.paths import stage as pathstage
from gust.paths.pathlist import PATHS, PathError
from gust.paths.pins import PinError
from gust.paths.sta import StaError
from gust.report import stage as reportstage
from gust.report.tables import ReportError
from gust.temperature import stage as temperaturestage
from gust.temperature.signtest import SignError
from gust.spice.runner import SpiceError
from gust.wires import configurations, extract, study
from gust.wires.moments import MomentsError

# failures of the drive, wire and path stages that end in a message, not a
# trace; ValueError covers an unknown corner set
STAGE_ERRORS = (
    drive.DriveError, configurations.ConfigurationError, study.StudyError,
    extract.ExtractError, KitError, SpiceError, MomentsError, PathError, PinError, StaError,
    ReportError, SignError, ValueError,
)


def _common(parser):
    parser.add_argument("--corners", default="ci", help="corner set: ci, inversion or grid")
    parser.add_argument("--cells", nargs="*", help="cells to build (default: the set's cells)")
    parser.add_argument("--jobs", type=int, default=default_jobs(), help="worker processes")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--template", default=str(stages.TEMPLATE), help="index template")


def _extract(build, command):
    """Run the extract stage and return the exit status."""
    try:
        extract.extract(build, command)
    except (extract.ExtractError, KitError) as error:
        print(f"FAIL: {error}")
        return 1
    return 0


def _drive(arguments, command):
    """Run the drive stage and return the exit status."""
    try:
        drive.drive(
            arguments.corners, arguments.cells, arguments.jobs, arguments.build, command,
            progress.GENERATOR,
        )
    except STAGE_ERRORS as error:
        print(f"FAIL: {error}")
        return 1
    return 0


def _wires(corner_set, jobs, build, command, pending_path="signoff/pending"):
    """Run the wire study and return the exit status.

    The status is 1 where a gate missed, or where the pending list and the
    failed map runs disagree.
    """
    try:
        verdicts, problems = study.run(corner_set, jobs, build, command, pending_path)
    except STAGE_ERRORS as error:
        print(f"FAIL: {error}")
        return 1
    missed = [verdict for verdict in verdicts if not verdict.passed]
    for verdict in missed:
        print(f"FAIL: {verdict.describe()}: {', '.join(verdict.misses) or 'nothing to judge'}")
    for problem in problems:
        print(f"FAIL: pending list: {problem}")
    return 1 if missed or problems else 0


def _paths(corner_set, jobs, build, command, paths_file=PATHS):
    """Run the path stage and return the exit status.

    The status is 1 where a judged path missed its bound, the SDF wire gate
    missed, or the SDF family or the wire-heavy paths fell short.
    """
    try:
        found = pathstage.run(corner_set, jobs, build, command, paths_file)
    except STAGE_ERRORS as error:
        print(f"FAIL: {error}")
        return 1
    failures = found.failures()
    for failure in failures:
        print(f"FAIL: {failure}")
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


def _temperature(corner_set, jobs, build, command):
    """Run the temperature stage and return the exit status: 1 where a sign differs."""
    try:
        found = temperaturestage.run(corner_set, jobs, build, command)
    except STAGE_ERRORS as error:
        print(f"FAIL: {error}")
        return 1
    failures = found.failures()
    for failure in failures:
        print(f"FAIL: {failure}")
    if not failures:
        crossed = sum(1 for row in found.rows if row.crossings)
        print(
            f"temperature: {len(found.rows)} arcs and edges swept, {crossed} with an inversion"
            f" voltage; {len(found.signs)} signs of the sign test agree with ngspice"
        )
    return 1 if failures else 0


def _report(corner_set, build, command):
    """Write the report index and return the exit status."""
    try:
        reportstage.run(corner_set, build, command)
    except STAGE_ERRORS as error:
        print(f"FAIL: {error}")
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m gust", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    _common(commands.add_parser("characterise", help="NLDM Liberty per corner"))
    _common(commands.add_parser("refine", help="refine the index template"))
    _common(commands.add_parser("run", help="every built stage for a corner set"))
    _common(commands.add_parser("steps", help="compare the edge step rule with the fixed step"))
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
    sweeping.add_argument("--corners", default="ci", help="corner sets whose cells are swept")
    sweeping.add_argument("--jobs", type=int, default=default_jobs(), help="worker processes")
    sweeping.add_argument("--build", default="build", help="build folder")
    reporting = commands.add_parser("report", help="the report index and its histograms")
    reporting.add_argument("--corners", default="ci,inversion", help="corner sets, comma-separated")
    reporting.add_argument("--build", default="build", help="build folder")
    arguments = parser.parse_args(argv)

    if arguments.command == "pending":
        try:
            return 1 if pending.check(arguments.path) else 0
        except pending.PendingError as error:
            print(f"FAIL: {error}")
            return 1

    if arguments.command == "map":
        try:
            failures = yosys.map_corners(arguments.corners, arguments.build)
        except ValueError as error:
            print(f"FAIL: {error}")
            return 1
        return 1 if failures else 0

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
        return _temperature(arguments.corners, arguments.jobs, arguments.build, command)

    if arguments.command == "configurations":
        try:
            path = configurations.generate_file(
                arguments.corners, arguments.build, command, progress.GENERATOR
            )
        except STAGE_ERRORS as error:
            print(f"FAIL: {error}")
            return 1
        progress.say(f"wrote {path}")
        return 0

    if arguments.command == "refine":
        stages.refine(
            arguments.corners, arguments.cells, arguments.jobs, arguments.build,
            arguments.template, command,
        )
        return 0

    if arguments.command == "steps":
        passed = stages.compare_steps(
            arguments.corners, arguments.cells, arguments.jobs, arguments.build,
            arguments.template, command,
        )
        return 0 if passed else 1

    stages.characterise(
        arguments.corners, arguments.cells, arguments.jobs, arguments.build,
        arguments.template, command,
    )
    if arguments.command == "run":
        if _drive(arguments, command) or _extract(arguments.build, command):
            return 1
        if _wires(arguments.corners, arguments.jobs, arguments.build, command):
            return 1
        if _paths(arguments.corners, arguments.jobs, arguments.build, command):
            return 1
        if _report(arguments.corners, arguments.build, command):
            return 1
    return 0
