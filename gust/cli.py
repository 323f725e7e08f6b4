"""Command line"""

import argparse
import shlex
import sys

from gust import pending, stages
from gust.jobs import default_jobs
from gust.kit import KitError
from gust.liberty import yosys
from gust.wires import extract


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m gust", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    _common(commands.add_parser("characterise", help="NLDM Liberty per corner"))
    _common(commands.add_parser("refine", help="refine the index template"))
    _common(commands.add_parser("run", help="every built stage for a corner set"))
    _common(commands.add_parser("steps", help="compare the edge step rule with the fixed step"))
    listing = commands.add_parser("pending", help="print the open items and refuse accuracy rows")
    listing.add_argument("path", nargs="?", default="signoff/pending")
    mapping = commands.add_parser("map", help="map a small design in Yosys with each library")
    mapping.add_argument("--corners", default="ci", help="corner set: ci, inversion or grid")
    mapping.add_argument("--build", default="build", help="build folder")
    extraction = commands.add_parser("extract", help="per-unit wire R and C from Magic")
    extraction.add_argument("--build", default="build", help="build folder")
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
        if _extract(arguments.build, command):
            return 1
        stages.say("the drive, wires, paths, temperature and report stages are not built yet")
    return 0
