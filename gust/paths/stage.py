"""Path stage"""

import time
from pathlib import Path

import gust
from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells import drive as drivelib
from gust.cells.characterise import Workspace, deck_title, find_logic
from gust.cells.logic import pin_sense
from gust.cells.nldm import Thresholds
from gust.jobs import run_jobs
from gust.paths import correlate as correlatelib
from gust.paths import deck as decklib
from gust.paths import netlist as netlistlib
from gust.paths import report as reportlib
from gust.paths import sta as stalib
from gust.paths.pathlist import PATHS, PathError, corners_of, read_paths, side_state
from gust.paths.pins import pin_capacitances
from gust.paths.spef import write_spef
from gust.paths.verilog import write_verilog
from gust.progress import GENERATOR, child_seconds, say
from gust.wires.extract import TABLE, read_layers

# the view that this stage times
VIEW = "spef"


def library_path(build, corner):
    return Path(build) / "liberty" / f"gust_{corner.name}.lib"


def _path_job(job, run_folder):
    kit, corner, case, netlist, states, layers, thresholds, workspace = job
    title = deck_title(kit, f"path {case.name} {corner.name}")
    return decklib.measure_path(
        kit, corner, case, netlist, states, layers, thresholds, title, run_folder,
        workspace.cache, workspace.failed,
    )


def plan(corner_set, cases):
    """(case, corner) pairs in corner order: every corner whose library holds the path's cells."""
    corners, _ = cornerlib.selection(corner_set)
    pairs = []
    for corner in corners:
        for case in cases:
            if corner in corners_of(case, corner_set):
                pairs.append((case, corner))
    return corners, pairs


def resolve_states(cases_by_corner, logic):
    """Side state of every instance of every path, per corner; a wrong one fails."""
    states = {}
    for corner, cases in cases_by_corner.items():
        for case, netlist in cases:
            found = {}
            for instance in netlist.instances:
                where = f"path {case.name}, {instance.name}: "
                cell_logic = logic[(instance.stage.cell, corner.name)]
                found[instance.name] = side_state(instance.stage, cell_logic, where)
            states[(case.name, corner.name)] = found
    return states


def arc_senses(netlist, cell_logic_of):
    """Liberty timing sense of each instance's path pin: its default group's sense."""
    senses = {}
    for instance in netlist.instances:
        stage = instance.stage
        states = [
            state for state in cell_logic_of(stage.cell).states
            if state.pin == stage.pin and state.output == stage.output
        ]
        senses[instance.name] = pin_sense(states)
    return senses


def wire_classes(netlist, layers, drive_rows, pins, load_pf):
    """Pole class and family of each wired net for each edge at its driver.

    Rs is the drive table's, of the driving cell and edge; CT is the
    receiving pin's capacitance for that edge, or the path's load.
    """
    found = {}
    cells = {instance.name: instance.stage for instance in netlist.instances}
    for wire in netlist.wires:
        line = decklib.wire_line(wire, layers)
        driver = cells[wire.driver.split("/")[0]]
        for edge in drivelib.EDGES:
            rs = drivelib.drive_resistance(drive_rows, driver.cell, edge)
            if wire.receiver == netlist.output_port:
                load = load_pf
            else:
                receiver = cells[wire.receiver.split("/")[0]]
                load = pins[(receiver.cell, receiver.pin)][edge]
            found[(wire.net, edge)] = correlatelib.wire_class(line, rs, load * 1e-12)
    return found


def run(corner_set, jobs, build, command, paths_file=PATHS):
    """Time every path of the list at every corner of the sets in OpenSTA and ngspice.

    Returns the PathResults in corner order. Any missing input, OpenSTA
    warning or failed ngspice run raises.
    """
    kit = kitlib.open_kit()
    build = Path(build)
    workspace = Workspace(build)

    # remove the old reports, so that a failed run leaves none to read
    (build / "reports" / "paths.md").unlink(missing_ok=True)
    for corner in cornerlib.selection(corner_set)[0]:
        for name in ("paths.md", "paths.csv"):
            (build / "reports" / corner.name / name).unlink(missing_ok=True)
    started = time.monotonic()
    core_started = child_seconds()

    # inputs
    layers = read_layers(build / TABLE)
    cases = read_paths(paths_file, kit, layers)
    corners, pairs = plan(corner_set, cases)
    if not pairs:
        raise PathError(f"no path of {paths_file} runs at the corners of {corner_set!r}")
    corners = [corner for corner in corners if any(built == corner for _, built in pairs)]
    for corner in corners:
        if not library_path(build, corner).is_file():
            raise PathError(
                f"library missing: {library_path(build, corner)}; run gust characterise first"
            )

    # pin capacitances and, where a path has a wire, drive resistances
    pins = {corner.name: pin_capacitances(library_path(build, corner)) for corner in corners}
    drive_rows = {
        corner.name: drivelib.read_drive(build / drivelib.TABLE / f"{corner.name}.csv")
        for corner in corners
        if any(built == corner and case.wires for case, built in pairs)
    }
    say(f"{len(cases)} paths of {paths_file}, {len(pairs)} paths and corners")

    # side states
    cell_pairs = sorted({
        (stage.cell, corner) for case, corner in pairs for stage in case.cells
    }, key=lambda pair: (pair[0], pair[1].name))
    logic = find_logic(kit, cell_pairs, jobs, workspace)
    by_corner = {corner: [] for corner in corners}
    for case, corner in pairs:
        by_corner[corner].append((case, netlistlib.build(case)))
    states = resolve_states(by_corner, logic)

    # ngspice, one run per path and corner
    thresholds = {
        process: Thresholds.from_header(kitlib.read_header(kit, process))
        for process in {corner.process for corner in corners}
    }
    work = [
        (kit, corner, case, netlist, states[(case.name, corner.name)], layers,
         thresholds[corner.process], workspace)
        for corner in corners for case, netlist in by_corner[corner]
    ]
    say(f"simulating {len(work)} path decks")
    simulated = run_jobs(_path_job, work, jobs, workspace.runs, "paths")
    spice = {(job[2].name, job[1].name): found for job, found in zip(work, simulated)}

    # OpenSTA, one run per corner, and the correlation
    results_by_corner = {}
    for corner in corners:
        folder = build / "paths" / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.json"):
            old.unlink()
        netlists = [netlist for _, netlist in by_corner[corner]]
        (folder / "top.v").write_text(write_verilog(netlists, GENERATOR, command))
        wired = any(netlist.wires for netlist in netlists)
        spef = folder / "top.spef"
        spef.unlink(missing_ok=True)
        if wired:
            spef.write_text(write_spef(netlists, layers, GENERATOR, gust.__version__))
        for case, _ in by_corner[corner]:
            (folder / f"{case.name}.sp").write_text(spice[(case.name, corner.name)].deck)
        files = {
            "liberty": library_path(build, corner).resolve(),
            "verilog": "top.v",
            "spef": "top.spef" if wired else None,
        }
        slews = {case.name: case.slew_ns for case, _ in by_corner[corner]}
        loads = {case.name: case.load_pf for case, _ in by_corner[corner]}
        script = folder / "sta_spef.tcl"
        script.write_text(
            stalib.script(corner, netlists, slews, loads, files, GENERATOR, command)
        )
        say(f"timing {len(netlists)} paths at {corner.name} in OpenSTA")
        stalib.run_sta(script, folder)

        results = []
        for case, netlist in by_corner[corner]:
            arrivals = {
                edge: stalib.read_report(folder / stalib.report_name(netlist, edge), netlist)
                for edge in stalib.REPORTS
            }
            found = spice[(case.name, corner.name)]
            senses = arc_senses(netlist, lambda cell: logic[(cell, corner.name)])
            classes = wire_classes(
                netlist, layers, drive_rows.get(corner.name, []), pins[corner.name], case.load_pf
            )
            results += correlatelib.correlate(
                VIEW, corner, netlist, arrivals, found.times, found.slews, found.edges,
                senses, classes,
            )
        results_by_corner[corner.name] = results
        sources = f"{library_path(build, corner)}, {paths_file}, {build / TABLE}"
        report = reportlib.write_corner(
            build / "reports" / corner.name / "paths.md", corner, results, command, sources
        )
        reportlib.write_csv(build / "reports" / corner.name / "paths.csv", results)
        say(f"wrote {report}")

    summary = reportlib.write_summary(build / "reports" / "paths.md", results_by_corner, command)
    say(f"wrote {summary}")
    elapsed = time.monotonic() - started
    core = child_seconds() - core_started
    say(f"correlated {len(pairs)} paths and corners in {elapsed:.1f} s with {jobs} jobs, {core:.0f} core-s")
    return [result for results in results_by_corner.values() for result in results]
