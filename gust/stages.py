"""Flow stages"""

import time
from pathlib import Path

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells import characterise as charlib
from gust.cells import refine as refinelib
from gust.cells import steps as stepslib
from gust.cells.nldm import Thresholds
from gust.jobs import run_jobs
from gust.liberty.writer import write_library
from gust.progress import GENERATOR, child_seconds, say

TEMPLATE = Path("liberty") / "template.toml"

# the release grid's locked corners, which the grid set must match
GRID_LIMITS = Path("signoff") / "grid.limits.toml"


def _headers(kit, corners):
    return {corner.process: kitlib.read_header(kit, corner.process) for corner in corners}


def characterise(corner_set, cells, jobs, build, template, command):
    """Characterise the cells of a corner set on the committed templates."""
    if "grid" in [name.strip() for name in corner_set.split(",")]:
        cornerlib.check_set_against_limits("grid", GRID_LIMITS)
    kit = kitlib.open_kit()
    corners, pairs = cornerlib.selection(corner_set, cells)
    cells = sorted({cell for cell, _ in pairs})
    kitlib.check_cells(kit, cells)
    committed = refinelib.read_template(template)
    templates = {cell: refinelib.cell_template(committed, cell, template) for cell in cells}
    workspace = charlib.Workspace(Path(build))
    headers = _headers(kit, corners)
    started = time.monotonic()
    core_started = child_seconds()

    # logic and arcs
    say(f"finding the logic of {len(cells)} cells at {len(corners)} corners")
    spent = {}
    logic = charlib.find_logic(kit, pairs, jobs, workspace, spent)

    # tables and capacitance
    points = {
        cell: [(slew, load) for slew in slews for load in loads]
        for cell, (slews, loads) in templates.items()
    }
    states = sum(len(found.states) for found in logic.values())
    table_points = sum(
        len(found.states) * len(points[cell]) for (cell, _), found in logic.items()
    )
    say(f"measuring {states} side states at {table_points} table points")
    measured = charlib.measure_points(
        kit, logic, corners, points, headers, jobs, workspace, "tables", spent=spent
    )
    capacitance = charlib.measure_capacitance(kit, logic, corners, jobs, workspace, spent)

    # build every model before any library is written, so that a failed run
    # leaves each corner's earlier library as it was
    models = {
        corner: charlib.build_models(kit, logic, corner, templates, measured, capacitance)
        for corner in corners
    }

    # libraries
    folder = Path(build) / "liberty"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        path = folder / f"gust_{corner.name}.lib"
        write_library(path, corner, headers[corner.process], models[corner], command, GENERATOR)
        written.append(path)
        say(f"wrote {path}")
    elapsed = time.monotonic() - started
    core = child_seconds() - core_started
    say(
        f"characterised {states} side states, {table_points} table points in {elapsed:.1f} s"
        f" with {jobs} jobs, {core:.0f} core-s, {core / table_points:.3f} core-s per point,"
        f" {core / states:.1f} core-s per side state"
    )

    # core-seconds of each corner, from its own jobs
    for corner in corners:
        corner_points = sum(
            len(found.states) * len(points[cell])
            for (cell, name), found in logic.items() if name == corner.name
        )
        say(
            f"{corner.name}: {corner_points} table points, {spent.get(corner.name, 0.0):.0f}"
            f" core-s, {spent.get(corner.name, 0.0) / corner_points:.3f} core-s per point"
        )
    return written


# where refinement starts: the kit's index of each cell, or the committed template
REFINE_STARTS = ("kit", "template")


def refine(corner_set, cells, jobs, build, template, command, start="kit"):
    """Refine each cell's index over corner sets and write the templates.

    Each cell starts from the kit's own index for that cell, whose loads
    the kit scales with the cell's drive, or where start is "template" from
    its index in the committed template, and is refined on its own tables
    at the corners where it is built. Every point is simulated once: a
    point's window and deck block depend on the point and the index corners
    alone, which refinement never moves.
    """
    if start not in REFINE_STARTS:
        raise refinelib.TemplateError(
            f"unknown start {start!r} of refinement; known: {', '.join(REFINE_STARTS)}"
        )
    kit = kitlib.open_kit()
    corners, pairs = cornerlib.built_pairs(corner_set, cells)
    cells = sorted({cell for cell, _ in pairs})
    kitlib.check_cells(kit, cells)
    workspace = charlib.Workspace(Path(build))
    headers = _headers(kit, corners)
    kit_starts = {
        cell: refinelib.starting_index(kitlib.cell_index(kit, cell, corners[0].process))
        for cell in cells
    }
    earlier = {cell: [] for cell in cells}
    if start == "template":
        committed = refinelib.read_template(template)
        starts = {cell: refinelib.cell_template(committed, cell, template) for cell in cells}
        refinelib.check_within(starts, kit_starts, template)
        earlier = refinelib.histories(template)
        described = f"{template}"
    else:
        starts = kit_starts
        described = "the kit's index"
    for cell, (slews, loads) in starts.items():
        say(
            f"starting {cell} from {described}, {len(slews)} x {len(loads)}, slews from"
            f" {slews[0]:g} ns, loads to {loads[-1]:g} pF"
        )

    logic = charlib.find_logic(kit, pairs, jobs, workspace)
    span = {
        cell: [(slews[0], loads[0]), (slews[-1], loads[-1])]
        for cell, (slews, loads) in starts.items()
    }
    rounds = iter(range(1, refinelib.ROUNDS + 2))

    def measure(missing):
        return charlib.measure_points(
            kit, logic, corners, missing, headers, jobs, workspace, f"round {next(rounds)}",
            span=span,
        )

    found = refinelib.refine_cells(starts, measure, say)
    refined = {}
    for cell, (slews, loads, history) in found.items():
        built_at = sorted({corner.name for name, corner in pairs if name == cell})
        start_slews, start_loads = starts[cell]
        if start == "template":
            origin = f"the committed template {template}"
        else:
            origin = (
                f"the kit's index of the cell to {start_loads[-1]:g} pF with a first slew of"
                f" {refinelib.FASTEST_SLEW_NS:g} ns"
            )
        refined[cell] = (slews, loads, [
            *earlier.get(cell, []),
            f"generated by {command}",
            f"corners: {', '.join(built_at)}",
            f"start: {len(start_slews)} x {len(start_loads)}, {origin}",
            *history,
        ])
    refinelib.write_template(template, refined, command)
    for cell, (slews, loads, _) in refined.items():
        say(f"wrote {cell} to {template}: {len(slews)} x {len(loads)}")
    return refined


def _steps_job(job, run_folder):
    kit, cell, corners, headers, slews, loads, state, workspace = job
    title = charlib.deck_title(kit, f"steps {cell} {state.pin} {state.name}")
    corner, delays = stepslib.slowest_corner(
        kit, cell, state, corners, headers, slews, loads, title, run_folder, None
    )
    thresholds = Thresholds.from_header(headers[corner.process])
    points = [(slew, load) for slew in slews for load in loads]
    worst, seconds = stepslib.compare_state(
        kit, corner, cell, state, points, thresholds, title, run_folder, workspace.failed
    )
    return corner, delays, worst, seconds


def _comparison(corner_set, cells, jobs, build, template):
    """Kit, corners, built pairs, cells, committed template, workspace, headers and
    logic of a comparison run."""
    kit = kitlib.open_kit()
    corners, pairs = cornerlib.built_pairs(corner_set, cells)
    cells = sorted({cell for cell, _ in pairs})
    kitlib.check_cells(kit, cells)
    committed = refinelib.read_template(template)
    workspace = charlib.Workspace(Path(build))
    headers = _headers(kit, corners)
    logic = charlib.find_logic(kit, pairs, jobs, workspace)
    return kit, corners, pairs, cells, committed, workspace, headers, logic


def compare_steps(corner_set, cells, jobs, build, template, command):
    """Compare the edge step rule with the fixed step at each cell's slowest corner.

    One side state of each cell, its first, runs at every point of the
    cell's template under both rules, without the cache.
    """
    kit, corners, pairs, cells, committed, workspace, headers, logic = _comparison(
        corner_set, cells, jobs, build, template
    )
    work = []
    for cell in cells:
        slews, loads = refinelib.cell_template(committed, cell, template)
        built_at = [corner for corner in corners if (cell, corner) in pairs]
        state = logic[(cell, built_at[0].name)].states[0]
        work.append((kit, cell, built_at, headers, slews, loads, state, workspace))
    found = run_jobs(_steps_job, work, jobs, workspace.runs, "step rules")

    limit = f"{stepslib.LIMIT_PERCENT:g} % or {stepslib.LIMIT_NS * 1000:g} ps"
    lines = [
        "# Step rule against the fixed step",
        "",
        f"Generated by `{command}`.",
        f"Each row is the largest change of one table over every template point, against {limit}.",
        "",
        "| cell | state | corner | points | table | point (ns, pF) | fixed (ps) | edge (ps)"
        " | change (ps) | of limit | fixed (core-s) | edge (core-s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    passed = True
    for job, (corner, delays, worst, seconds) in zip(work, found):
        cell, state = job[1], job[6]
        points = len(job[4]) * len(job[5])
        for difference in worst:
            passed = passed and difference.ratio <= 1.0
            lines.append(
                f"| {cell} | {state.pin} {state.name} | {corner.name} | {points}"
                f" | {difference.table} | {difference.point[0]:g}, {difference.point[1]:g}"
                f" | {difference.fixed_ns * 1000:.2f} | {difference.edge_ns * 1000:.2f}"
                f" | {difference.change_ns * 1000:.3f} | {difference.ratio:.2f}"
                f" | {seconds['fixed']:.1f} | {seconds['edge']:.1f} |"
            )
        say(
            f"{cell} at {corner.name}: worst change {max(d.ratio for d in worst):.2f} of the limit,"
            f" {seconds['fixed']:.1f} core-s fixed, {seconds['edge']:.1f} core-s edge"
        )
    lines += ["", f"Result: {'every change within' if passed else 'a change beyond'} {limit}.", ""]
    report = Path(build) / "reports" / "steps.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines))
    say(f"wrote {report}")
    return passed


def _endings_job(job, run_folder):
    kit, corner, cell, header, slews, loads, state, workspace = job
    title = charlib.deck_title(kit, f"endings {cell} {state.pin} {state.name} {corner.name}")
    points = [(slew, load) for slew in slews for load in loads]
    return stepslib.compare_endings(
        kit, corner, cell, state, points, Thresholds.from_header(header), title, run_folder,
        workspace.failed,
    )


def compare_endings(corner_set, cells, jobs, build, template, command):
    """Compare the settled stop with the whole window at every corner of a set.

    One side state of each cell, its first, runs at every point of the
    cell's template under both endings, without the cache. Every window
    deck of a corner and cell runs before its settled deck in the same job,
    so that both share the host's load.
    """
    kit, corners, pairs, cells, committed, workspace, headers, logic = _comparison(
        corner_set, cells, jobs, build, template
    )
    work = []
    for corner in corners:
        for cell in cells:
            if (cell, corner) not in pairs:
                continue
            slews, loads = refinelib.cell_template(committed, cell, template)
            state = logic[(cell, corner.name)].states[0]
            work.append(
                (kit, corner, cell, headers[corner.process], slews, loads, state, workspace)
            )
    found = run_jobs(_endings_job, work, jobs, workspace.runs, "endings")

    lines = [
        "# Settled stop against the whole window",
        "",
        f"Generated by `{command}`.",
        "Each row runs one side state at every template point with each ending, uncached,"
        " and counts the points whose written tables differ.",
        "",
        "| corner | cell | state | points | points that differ | window (core-s per point)"
        " | settled (core-s per point) | settled / window |",
        "|---|---|---|---|---|---|---|---|",
    ]
    same = True
    totals = {"window": 0.0, "settled": 0.0}
    count = 0
    for job, (changed, seconds) in zip(work, found):
        corner, cell, state = job[1], job[2], job[6]
        points = len(job[4]) * len(job[5])
        same = same and not changed
        count += points
        for ending in totals:
            totals[ending] += seconds[ending]
        lines.append(
            f"| {corner.name} | {cell} | {state.pin} {state.name} | {points} | {len(changed)}"
            f" | {seconds['window'] / points:.4f} | {seconds['settled'] / points:.4f}"
            f" | {seconds['settled'] / seconds['window']:.2f} |"
        )
        say(
            f"{cell} at {corner.name}: {len(changed)} of {points} points differ,"
            f" {seconds['window'] / points:.4f} core-s per point whole window,"
            f" {seconds['settled'] / points:.4f} settled"
        )
    lines += [
        f"| all | | | {count} | | {totals['window'] / count:.4f}"
        f" | {totals['settled'] / count:.4f} | {totals['settled'] / totals['window']:.2f} |",
        "",
        f"Result: {'every written table the same' if same else 'a written table differs'}.",
        "",
    ]
    report = Path(build) / "reports" / "endings.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines))
    say(f"wrote {report}")
    return same
