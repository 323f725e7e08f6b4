"""Flow stages"""

import resource
import sys
import time
from pathlib import Path

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells import characterise as charlib
from gust.cells import refine as refinelib
from gust.liberty.writer import write_library

TEMPLATE = Path("liberty") / "template.toml"
GENERATOR = "gust (python -m gust)"


def say(message):
    print(f"gust: {message}", file=sys.stderr, flush=True)


def _child_seconds():
    """CPU seconds of finished child processes: workers and their ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _headers(kit, corners):
    return {corner.process: kitlib.read_header(kit, corner.process) for corner in corners}


def characterise(corner_set, cells, jobs, build, template, command):
    """Characterise the cells of a corner set on the committed template."""
    kit = kitlib.open_kit()
    corners, pairs = cornerlib.selection(corner_set, cells)
    cells = sorted({cell for cell, _ in pairs})
    slews, loads = refinelib.read_template(template)
    workspace = charlib.Workspace(Path(build))
    headers = _headers(kit, corners)
    started = time.monotonic()
    core_started = _child_seconds()

    # remove this set's old libraries, so that a failed run leaves none to sign off
    for corner in corners:
        (Path(build) / "liberty" / f"gust_{corner.name}.lib").unlink(missing_ok=True)

    # logic and arcs
    say(f"finding the logic of {len(cells)} cells at {len(corners)} corners")
    logic = charlib.find_logic(kit, pairs, jobs, workspace)

    # tables and capacitance
    points = [(slew, load) for slew in slews for load in loads]
    states = sum(len(found.states) for found in logic.values())
    say(f"measuring {states} side states at {len(points)} points each")
    measured = charlib.measure_points(
        kit, logic, corners, points, headers, jobs, workspace, "tables"
    )
    capacitance = charlib.measure_capacitance(kit, logic, corners, jobs, workspace)

    # libraries
    folder = Path(build) / "liberty"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        models = charlib.build_models(kit, logic, corner, slews, loads, measured, capacitance)
        path = folder / f"gust_{corner.name}.lib"
        write_library(path, corner, headers[corner.process], slews, loads, models, command, GENERATOR)
        written.append(path)
        say(f"wrote {path}")
    elapsed = time.monotonic() - started
    core = _child_seconds() - core_started
    say(
        f"characterised {states} side states x {len(points)} points in {elapsed:.1f} s"
        f" with {jobs} jobs, {core:.0f} core-s, {core / (states * len(points)):.3f} core-s per point"
    )
    return written


def refine(corner_set, cells, jobs, build, template, command):
    """Refine the index over corner sets and write the template.

    Every point is simulated once: a point's window and deck block depend on
    the point and the index corners alone, which refinement never moves.
    """
    kit = kitlib.open_kit()
    corners, pairs = cornerlib.selection(corner_set, cells)
    workspace = charlib.Workspace(Path(build))
    headers = _headers(kit, corners)
    source = kitlib.delay_template(headers[corners[0].process])
    slews, loads = list(source["index_1"]), list(source["index_2"])
    say(f"starting from the kit's {len(slews)} x {len(loads)} template")

    logic = charlib.find_logic(kit, pairs, jobs, workspace)
    span = [(slews[0], loads[0]), (slews[-1], loads[-1])]
    known = {}
    simulated = set()
    history = [f"start: {len(slews)} x {len(loads)}, the kit's delay template"]
    for round_number in range(1, refinelib.ROUNDS + 2):

        # simulate the points no earlier round has
        grid = [(slew, load) for slew in slews for load in loads]
        wanted = sorted(set(grid) | set(refinelib.check_points(slews, loads)))
        missing = [point for point in wanted if point not in simulated]
        if missing:
            measured = charlib.measure_points(
                kit, logic, corners, missing, headers, jobs, workspace, f"round {round_number}",
                span=span,
            )
            for key, values in measured.items():
                known.setdefault(key, {}).update(zip(missing, values))
            simulated.update(missing)

        # decide the splits
        by_state = {key: {point: values[point] for point in wanted} for key, values in known.items()}
        decision = refinelib.decide_all(slews, loads, by_state)
        worst = max(decision.misses, key=lambda miss: miss.error_ns / miss.allowed_ns, default=None)
        summary = (
            f"round {round_number}: {len(slews)} x {len(loads)}, "
            f"{len(decision.misses)} centre misses"
        )
        if worst is not None:
            summary += (
                f", worst {worst.table} cell ({worst.slew_interval}, {worst.load_interval})"
                f" {worst.error_ns * 1000:.2f} ps over {worst.allowed_ns * 1000:.2f} ps"
            )
        say(summary)
        history.append(summary)
        if not decision.misses or round_number > refinelib.ROUNDS:
            break
        slews, loads = refinelib.split(slews, loads, decision)

    refinelib.write_template(template, slews, loads, command, history)
    say(f"wrote {template}: {len(slews)} x {len(loads)}")
    return slews, loads
