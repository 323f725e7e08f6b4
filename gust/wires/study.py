"""Wire study against the ladder and LTRA"""

import math
import subprocess
import time
from pathlib import Path

from gust import corners as cornerlib
from gust import kit as kitlib
from gust import pending as pendinglib
from gust.cells import drive as drivelib
from gust.cells.characterise import Workspace, deck_title
from gust.jobs import run_jobs
from gust.spice.runner import SpiceError, ngspice_version
from gust.progress import GENERATOR, say
from gust.wires import configurations as configlib
from gust.wires import delay as delaylib
from gust.wires import reference
from gust.wires import report as reportlib
from gust.wires.extract import TABLE, read_layers
from gust.wires.gate import Outcome, judge

# threshold of the source step at which every end is timed
THRESHOLD = 0.5

# reports of the study under build/reports
REPORTS = ("wires.md", "wires.csv", "wires.png")

# Rs of a configuration and of the drive table agree to this
DRIVE_AGREEMENT = 1e-9

# written cases that run beside a set's generated file: SET-*.toml
WRITTEN = "{corner_set}-*.toml"

# pending rows of map configurations whose reference run failed
PENDING_PREFIX = "own:wires:map:"


class StudyError(RuntimeError):
    """Inputs of the wire study that disagree with the configuration file."""


def _measured(name, build_deck, kit, line, title, run_folder, workspace, **options):
    """Ends of one reference run, or the Failed record of its last attempt."""
    started = time.monotonic()
    try:
        return reference.measure(
            kit, build_deck, line, title, run_folder, workspace.cache, workspace.failed,
            THRESHOLD, **options,
        )
    except SpiceError as error:
        return reference.Failed(name, str(error), error.said, time.monotonic() - started)


def _ladder_job(job, run_folder):
    kit, line, workspace = job
    title = deck_title(kit, f"wire {line.name} ladder")
    return _measured("ladder", reference.ladder_deck, kit, line, title, run_folder, workspace)


def _ltra_job(job, run_folder):
    kit, line, workspace, expected = job
    title = deck_title(kit, f"wire {line.name} ltra")
    return _measured(
        "LTRA", reference.ltra_deck, kit, line, title, run_folder, workspace, expected=expected
    )


def references(kit, lines, jobs, workspace):
    """Ladder and LTRA ends of every line, in the order of lines.

    A run that fails gives its Failed record in place of the ends. The
    ladders run first, because each LTRA window ends soon after its ladder's
    far-end time. Where the ladder failed, the LTRA window comes from the
    line's span. The LTRA runs start with the costliest, so that no worker
    is left with a long one at the end.
    """
    ladders = run_jobs(
        _ladder_job, [(kit, line, workspace) for line in lines], jobs, workspace.runs, "ladder"
    )
    order = sorted(range(len(lines)), key=lambda index: -reference.ltra_weight(lines[index]))
    work = [
        (kit, lines[index], workspace, _far_or_none(ladders[index])) for index in order
    ]
    found = run_jobs(_ltra_job, work, jobs, workspace.runs, "LTRA")
    ltras = [None] * len(lines)
    for index, ends in zip(order, found):
        ltras[index] = ends
    return list(zip(ladders, ltras))


def _far_or_none(ends):
    return ends.far if isinstance(ends, reference.Ends) else None


def configuration_files(corner_set, cases=None):
    """The set's generated file, then its written cases in name order."""
    cases = Path(configlib.CASES if cases is None else cases)
    written = sorted(cases.glob(WRITTEN.format(corner_set=corner_set)))
    return [cases / f"{corner_set}.toml"] + written


def read_all(paths):
    """Configurations of every file, with names unique across them."""
    found = []
    where = {}
    for path in paths:
        for configuration in configlib.read_configurations(path):
            if configuration.name in where:
                raise StudyError(
                    f"configuration {configuration.name} is in both {where[configuration.name]}"
                    f" and {path}"
                )
            where[configuration.name] = path
            found.append(configuration)
    return found


def failed_map(outcomes):
    """Failed runs of map configurations by name: one line per failed reference."""
    found = {}
    for outcome in outcomes:
        if outcome.gated:
            continue
        for failure in outcome.failures:
            said = failure.said or failure.message
            found.setdefault(outcome.name, []).append(f"{failure.reference}: {said}")
    return found


def check_pending(outcomes, path):
    """Problems of the pending list against the study's failed map runs.

    Each failed map configuration stands on the list as own:wires:map:NAME.
    A row whose configuration of this study ran on both references is stale.
    """
    rows = {
        row.key[len(PENDING_PREFIX):]: row
        for row in pendinglib.read_rows(path) if row.key.startswith(PENDING_PREFIX)
    }
    failed = failed_map(outcomes)
    problems = []
    for name, lines in failed.items():
        if name not in rows:
            problems.append(
                f"map configuration {name} failed ({'; '.join(lines)}) and {path} has no row"
                f" {PENDING_PREFIX}{name}"
            )
    for outcome in outcomes:
        if outcome.name in rows and not outcome.failures:
            problems.append(
                f"{path}:{rows[outcome.name].line}: {PENDING_PREFIX}{outcome.name} stands,"
                " but the configuration ran on the ladder and LTRA; remove the row"
            )
        elif outcome.name in rows and outcome.gated:
            problems.append(
                f"{path}:{rows[outcome.name].line}: {PENDING_PREFIX}{outcome.name} names a"
                " configuration of the gated family, whose failures fail its gate"
            )
    return problems


def drivers(build, corners):
    """Rs of the drive table by label 'CELL EDGE CORNER', in ohm."""
    table = {}
    for corner in corners:
        path = Path(build) / "drive" / f"{corner.name}.csv"
        for row in drivelib.read_drive(path):
            table[f"{row.cell} {row.edge} {corner.name}"] = row.rs_ohm
    return table


def check_drivers(configurations, table):
    """Every driver named by a configuration has its Rs in the drive table."""
    for configuration in configurations:
        if configuration.driver == configlib.DRAWN:
            continue
        if configuration.driver not in table:
            raise StudyError(
                f"configuration {configuration.name}: driver {configuration.driver!r}"
                " is not in the drive table"
            )
        measured = table[configuration.driver]
        if not math.isclose(measured, configuration.source_resistance_ohm,
                            rel_tol=DRIVE_AGREEMENT):
            raise StudyError(
                f"configuration {configuration.name}: Rs {configuration.source_resistance_ohm}"
                f" ohm of {configuration.driver} differs from the drive table's {measured} ohm;"
                " generate the configurations again"
            )


def prepare(configuration, layers):
    """Line, moments and family of a configuration, checked against its record."""
    line = configlib.to_line(configuration, layers)
    found = configlib.line_moments(line)
    kind = delaylib.pole_class(found.b, found.c)
    if kind != configuration.pole_class:
        raise StudyError(
            f"configuration {configuration.name} is {kind}, recorded as"
            f" {configuration.pole_class}; generate the configurations again"
        )
    member = configlib.in_family(line, found)
    if configuration.group in ("gated", "beyond", "near-double") and member != (
        configuration.group == "gated"
    ):
        where = "inside" if member else "outside"
        raise StudyError(
            f"configuration {configuration.name} lies {where} the gated family, recorded as"
            f" {configuration.group}; generate the configurations again"
        )
    return line, found, configuration.group == "gated"


def outcome(configuration, line, found, gated, ladder, ltra):
    """Model delays of a configuration beside its references."""
    far = delaylib.far_end_delay(found.b, found.c, found.a0, THRESHOLD)
    near = delaylib.near_end_delay(found.b, found.c, found.z1, found.z2, found.gain, THRESHOLD)
    return Outcome(configuration, line, found, far, near, ladder, ltra, gated)


def commit_of(root="."):
    """The checked-out commit, or a note where there is none."""
    try:
        done = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True
        )
    except FileNotFoundError:
        return "unknown (no git)"
    return done.stdout.strip() if done.returncode == 0 else "unknown (not a git checkout)"


def run(corner_set, jobs, build, command, pending="signoff/pending", cases=None):
    """Run the study of a corner set and write its report.

    Returns the verdicts and the problems of the pending list. A failed
    reference run stops nothing: in the gated family it fails its class's
    gate, in the map it must stand on the pending list by name.
    """
    build = Path(build)
    folder = build / "reports"

    # remove the old reports, so that a failed run leaves none to read
    for name in REPORTS:
        (folder / name).unlink(missing_ok=True)

    corners, _ = cornerlib.corner_set(corner_set)
    paths = configuration_files(corner_set, cases)
    configurations = read_all(paths)
    layers = read_layers(build / TABLE)
    check_drivers(configurations, drivers(build, corners))
    prepared = [prepare(configuration, layers) for configuration in configurations]

    # ladder and LTRA of every configuration
    kit = kitlib.open_kit()
    workspace = Workspace(build)
    shown = ", ".join(str(path) for path in paths)
    say(f"running {len(configurations)} wire configurations of {shown} on the ladder and LTRA")
    measured = references(kit, [line for line, _, _ in prepared], jobs, workspace)

    # model and baselines
    outcomes = [
        outcome(configuration, line, found, gated, ladder, ltra)
        for configuration, (line, found, gated), (ladder, ltra)
        in zip(configurations, prepared, measured)
    ]
    verdicts = judge(outcomes)
    problems = check_pending(outcomes, pending)

    # report
    sources = [
        f"Generated by {GENERATOR} with {command} at commit {commit_of()}.",
        f"Configurations from {shown}, layers from {build / TABLE},"
        f" drivers from {build / 'drive'}.",
        f"ngspice: {ngspice_version()}.",
    ]
    heading = f"Wire study of the {corner_set} set"
    written = [
        reportlib.write_markdown(folder / REPORTS[0], outcomes, verdicts, heading, sources),
        reportlib.write_table(folder / REPORTS[1], outcomes),
        reportlib.write_plot(folder / REPORTS[2], outcomes),
    ]
    for item in written:
        say(f"wrote {item}")
    for name, lines in failed_map(outcomes).items():
        say(f"map configuration {name} failed: {'; '.join(lines)}")
    for item in verdicts:
        say(item.describe())
    return verdicts, problems
