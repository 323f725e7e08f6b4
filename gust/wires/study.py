"""Wire study against the ladder and LTRA"""

import math
import subprocess
from pathlib import Path

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells import drive as drivelib
from gust.cells.characterise import Workspace, deck_title
from gust.jobs import run_jobs
from gust.spice.runner import ngspice_version
from gust.stages import GENERATOR, say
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


class StudyError(RuntimeError):
    """Inputs of the wire study that disagree with the configuration file."""


def _ladder_job(job, run_folder):
    kit, line, workspace = job
    title = deck_title(kit, f"wire {line.name} ladder")
    return reference.measure(
        kit, reference.ladder_deck, line, title, run_folder,
        workspace.cache, workspace.failed, THRESHOLD,
    )


def _ltra_job(job, run_folder):
    kit, line, workspace, expected = job
    title = deck_title(kit, f"wire {line.name} ltra")
    return reference.measure(
        kit, reference.ltra_deck, line, title, run_folder,
        workspace.cache, workspace.failed, THRESHOLD, expected=expected,
    )


def references(kit, lines, jobs, workspace):
    """Ladder and LTRA ends of every line, in the order of lines.

    The ladders run first, because each LTRA window ends soon after its
    ladder's far-end time. The LTRA runs start with the costliest, so that
    no worker is left with a long one at the end.
    """
    ladders = run_jobs(
        _ladder_job, [(kit, line, workspace) for line in lines], jobs, workspace.runs, "ladder"
    )
    order = sorted(range(len(lines)), key=lambda index: -reference.ltra_weight(lines[index]))
    work = [(kit, lines[index], workspace, ladders[index].far) for index in order]
    found = run_jobs(_ltra_job, work, jobs, workspace.runs, "LTRA")
    ltras = [None] * len(lines)
    for index, ends in zip(order, found):
        ltras[index] = ends
    return list(zip(ladders, ltras))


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


def run(corner_set, jobs, build, command):
    """Run the study of a corner set, write its report and return the verdicts."""
    build = Path(build)
    folder = build / "reports"

    # remove the old reports, so that a failed run leaves none to read
    for name in REPORTS:
        (folder / name).unlink(missing_ok=True)

    corners, _ = cornerlib.corner_set(corner_set)
    path = configlib.CASES / f"{corner_set}.toml"
    configurations = configlib.read_configurations(path)
    layers = read_layers(build / TABLE)
    check_drivers(configurations, drivers(build, corners))
    prepared = [prepare(configuration, layers) for configuration in configurations]

    # ladder and LTRA of every configuration
    kit = kitlib.open_kit()
    workspace = Workspace(build)
    say(f"running {len(configurations)} wire configurations of {path} on the ladder and LTRA")
    measured = references(kit, [line for line, _, _ in prepared], jobs, workspace)

    # model and baselines
    outcomes = [
        outcome(configuration, line, found, gated, ladder, ltra)
        for configuration, (line, found, gated), (ladder, ltra)
        in zip(configurations, prepared, measured)
    ]
    verdicts = judge(outcomes)

    # report
    sources = [
        f"Generated by {GENERATOR} with {command} at commit {commit_of()}.",
        f"Configurations from {path}, layers from {build / TABLE},"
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
    for item in verdicts:
        say(item.describe())
    return verdicts
