"""Path stage"""

import time
from dataclasses import dataclass, replace
from pathlib import Path

import gust
from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells.characterise import Workspace, deck_title, find_logic
from gust.cells.logic import pin_sense
from gust.cells.nldm import Thresholds
from gust.jobs import run_jobs
from gust.paths import arcs as arclib
from gust.paths import correlate as correlatelib
from gust.paths import deck as decklib
from gust.paths import family as familylib
from gust.paths import netlist as netlistlib
from gust.paths import report as reportlib
from gust.paths import sdf as sdflib
from gust.paths import sizing as sizinglib
from gust.paths import sta as stalib
from gust.paths.pathlist import PATHS, PathError, corners_of, read_paths, side_state
from gust.paths.pins import max_capacitances, pin_capacitances
from gust.paths.spef import write_spef
from gust.paths.verilog import write_verilog
from gust.progress import GENERATOR, child_seconds, say
from gust.wires import gate as gatelib
from gust.wires import reference
from gust.wires.extract import TABLE, read_layers

# the two views that this stage times
VIEWS = ("spef", "sdf")

# each INTERCONNECT read back from the SDF against its model
READ_BACK_SHARE = 1e-6


@dataclass(frozen=True)
class PathRun:
    """Everything one run of the stage found.

    results holds the PathResults of both views and of every delay
    calculator, verdicts the SDF wire gate's, memberships the SDF family of
    every path, corner and input edge, full_corners the names of the
    corners that ran every path of the list, and calculators each corner's
    CalculatorRuns by corner name.
    """

    results: tuple
    verdicts: tuple
    memberships: tuple
    full_corners: tuple
    calculators: tuple = ()

    def failures(self):
        """One message for each path, gate and family rule that missed."""
        found = []
        for result in self.results:
            if result.judged and not result.passed:
                found.append(
                    f"path {result.path} at {result.corner}, input {result.input_edge},"
                    f" {result.view} view: OpenSTA {result.sta * 1e12:.2f} ps against ngspice"
                    f" {result.spice * 1e12:.2f} ps, {result.error:+.2f} %, beyond"
                    f" {correlatelib.PATH_LIMIT_PERCENT:g} %"
                )
        spef = [
            result for result in self.results
            if result.view == "spef" and result.calculator == correlatelib.DEFAULT_CALCULATOR
        ]
        judged = [cornerlib.parse_corner(name) for name in self.full_corners]
        for corner, input_edge, count in correlatelib.heavy_shortfalls(spef, judged):
            found.append(
                f"{count} paths at {corner}, input {input_edge}, carry"
                f" {100 * correlatelib.HEAVY_SHARE:g} % or more of their delay in wires,"
                f" fewer than {correlatelib.HEAVY_PATHS}"
            )
        found += [verdict.describe() for verdict in self.verdicts if not verdict.passed]
        found += familylib.mismatches(self.memberships)
        corners = list(dict.fromkeys(membership.corner for membership in self.memberships))
        found += familylib.shortfalls(self.memberships, corners, self.full_corners)
        return found


def library_path(build, corner):
    return Path(build) / "liberty" / f"gust_{corner.name}.lib"


def _path_job(job, run_folder):
    kit, corner, case, netlist, states, layers, thresholds, workspace = job
    title = deck_title(kit, f"path {case.name} {corner.name}")
    return decklib.measure_path(
        kit, corner, case, netlist, states, layers, thresholds, title, run_folder,
        workspace.cache, workspace.failed,
    )


def _arc_job(job, run_folder):
    kit, corner, cell, state, thresholds, workspace = job
    title = deck_title(kit, f"arc drive {cell} {state.pin} {state.name} {corner.name}")
    return arclib.measure_arc(
        kit, corner, cell, state, thresholds, title, run_folder, workspace.cache, workspace.failed
    )


def _ladder_job(job, run_folder):
    kit, line, threshold, workspace = job
    title = deck_title(kit, f"linear ladder {line.name}")
    return reference.measure(
        kit, reference.ladder_deck, line, title, run_folder, workspace.cache, workspace.failed,
        threshold=threshold,
    )


def ladder_threshold(model, thresholds):
    """The one level at which the linear ladder times both ends of a wire.

    The ladder deck measures both ends at one level, so a library whose
    driver output and receiver input thresholds differ fails here.
    """
    far, near = sdflib.levels(thresholds, model.edge)
    if far != near:
        raise sdflib.SdfError(
            f"{model.where}: the far end's level {far:g} and the near end's {near:g} differ,"
            " and the linear ladder times both at one"
        )
    return far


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


def drivers(netlist):
    """Instance that drives each wired net."""
    return {wire.net: wire.driver.split("/")[0] for wire in netlist.wires}


def driver_cells(netlist):
    """Cell that drives each wired net."""
    cells = {instance.name: instance.stage.cell for instance in netlist.instances}
    return {net: cells[name] for net, name in drivers(netlist).items()}


def driving_arcs(netlist, instance_states, corner_name):
    """Arc key (cell, pin, side state, corner) and side state of each wire's driver."""
    cells = driver_cells(netlist)
    found = {}
    for net, name in drivers(netlist).items():
        state = instance_states[name]
        found[name] = ((cells[net], state.pin, state.name, corner_name), state)
    return found


def receiver_loads(netlist, pins, load_pf):
    """CT of each wire's receiver for each edge, in pF: its pin capacitance, or the path's load."""
    cells = {instance.name: instance.stage for instance in netlist.instances}
    loads = {}
    for wire in netlist.wires:
        if wire.receiver == netlist.output_port:
            loads[wire.receiver] = {"rise": load_pf, "fall": load_pf}
        else:
            receiver = cells[wire.receiver.split("/")[0]]
            loads[wire.receiver] = dict(pins[(receiver.cell, receiver.pin)])
    return loads


def wire_figures(corner, models, ladders, driver_cells):
    """WireFigures of each SDF wire and edge of one path, by (net, edge).

    ladders maps (net, edge) to the linear ladder's Ends, and driver_cells
    a wired net to the cell that drives it.
    """
    figures = {}
    for model in models:
        ends = ladders[(model.net, model.edge)]
        line = model.line
        kind, gated = correlatelib.wire_class(line, line.source_resistance, line.load_capacitance)
        figures[(model.net, model.edge)] = correlatelib.WireFigures(
            net=model.net,
            corner=corner.name,
            driver_cell=driver_cells[model.net],
            model=model.interconnect,
            far_model=model.far.delay,
            near_model=model.near.delay,
            ladder=ends.far - ends.near,
            far_ladder=ends.far,
            near_ladder=ends.near,
            elmore=line.resistance * (line.capacitance / 2 + line.load_capacitance),
            wire_ohm=line.resistance,
            drive_ohm=line.source_resistance,
            pole_class=kind,
            gated_family=gated,
        )
    return figures


def wire_verdicts(figures):
    """The SDF wire gate: far less near against the linear ladder, per pole class.

    Only the wires of the wire study's gated family are judged, as the study
    judges its own. A class with no such wire is not judged; no judged wire
    at all fails.
    """
    judged = {}
    for (corner, net, edge), figure in sorted(figures.items()):
        if figure.gated_family:
            judged.setdefault(figure.pole_class, []).append(gatelib.Judged(
                f"{net} {edge} at {corner}", figure.model, figure.ladder, gatelib.MODEL_SHARE,
            ))
    if not judged:
        return (gatelib.Verdict("SDF wire gate", 0, None, ()),)
    return tuple(
        gatelib.verdict(
            f"SDF wire gate, {kind} class, far less near against the linear ladder", judged[kind]
        )
        for kind in gatelib.CLASSES if kind in judged
    )


def check_sdf(text, models, share=READ_BACK_SHARE):
    """Read an SDF text back and hold each INTERCONNECT to its model, to share relative."""
    written = sdflib.read_interconnects(text)
    for model in models:
        value = written.get((model.driver, model.receiver), {}).get(model.edge)
        if value is None or abs(value - model.interconnect) > share * model.interconnect:
            raise sdflib.SdfError(
                f"{model.where}: the SDF holds {value!r} s against the model's"
                f" {model.interconnect!r} s"
            )


@dataclass(frozen=True)
class PathPlan:
    """Inputs of one run: the paths, the corners each runs at and each corner's library figures.

    pairs holds (case, corner) in corner order, unsized; netlists maps
    (path, corner) to the netlist of the unsized path, whose names do not
    depend on any length. full_corners are the corners that run every path
    of the list, where the coverage rules apply.
    """

    paths_file: Path
    layers: dict
    cases: tuple
    corners: tuple
    pairs: tuple
    netlists: dict
    pins: dict
    max_capacitances: dict
    full_corners: tuple


def plan_run(corner_set, build, kit, paths_file=PATHS):
    """Read the path list, the layer table and each corner's library; any flaw fails."""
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

    # every wired path declares its SDF view at each of its corners
    for case, corner in pairs:
        for input_edge in stalib.REPORTS:
            case.declaration(corner.name, input_edge)

    full = tuple(
        corner.name for corner in corners
        if sum(1 for _, built in pairs if built == corner) == len(cases)
    )
    return PathPlan(
        Path(paths_file), layers, tuple(cases), tuple(corners), tuple(pairs),
        {(case.name, corner.name): netlistlib.build(case) for case, corner in pairs},
        {corner.name: pin_capacitances(library_path(build, corner)) for corner in corners},
        {corner.name: max_capacitances(library_path(build, corner)) for corner in corners},
        full,
    )


def find_states(kit, path_plan, jobs, workspace):
    """Logic of every cell at every corner, and the side state of every instance."""
    cell_pairs = sorted({
        (stage.cell, corner) for case, corner in path_plan.pairs for stage in case.cells
    }, key=lambda pair: (pair[0], pair[1].name))
    logic = find_logic(kit, cell_pairs, jobs, workspace)
    by_corner = {corner: [] for corner in path_plan.corners}
    for case, corner in path_plan.pairs:
        by_corner[corner].append((case, path_plan.netlists[(case.name, corner.name)]))
    return logic, resolve_states(by_corner, logic)


def measure_drive(kit, path_plan, states, thresholds, jobs, workspace):
    """ArcDrive of every arc that drives a wire, by arc key, and each path's Rs by instance.

    The second mapping takes (path, corner) to {instance: {edge: ohm}}.
    """
    arc_work = {}
    arcs_of = {}
    for case, corner in path_plan.pairs:
        netlist = path_plan.netlists[(case.name, corner.name)]
        arcs = driving_arcs(netlist, states[(case.name, corner.name)], corner.name)
        arcs_of[(case.name, corner.name)] = arcs
        for key, state in arcs.values():
            arc_work.setdefault(
                key, (kit, corner, key[0], state, thresholds[corner.process], workspace)
            )
    say(f"measuring Rs of {len(arc_work)} arcs that drive wires")
    measured = run_jobs(_arc_job, arc_work.values(), jobs, workspace.runs, "arcs")
    arc_drive = dict(zip(arc_work, measured))

    # Rs of each path's driver instances
    drive = {
        pair: {
            name: {edge: arc_drive[key].resistance(edge) for edge in ("rise", "fall")}
            for name, (key, _) in arcs.items()
        }
        for pair, arcs in arcs_of.items()
    }
    return arc_drive, drive


def size_paths(path_plan, drive):
    """Every path sized at each of its corners, with its wires' and nets' records.

    Returns {corner: [(sized case, netlist)]}, the SizedWires and the
    NetLoads. A wire whose near end starts at NEAR_START_LIMIT or more, or
    a net past its driver's max_capacitance, at any corner fails the run
    here, before any path deck, each named with its corner.
    """
    by_corner = {corner: [] for corner in path_plan.corners}
    records = []
    loads = []
    for case, corner in path_plan.pairs:
        key = (case.name, corner.name)
        sized = sizinglib.size_path(
            case, path_plan.netlists[key], corner.name, drive[key], path_plan.layers
        )
        netlist = netlistlib.build(sized)
        records += sizinglib.wire_records(
            sized, netlist, corner.name, drive[key], path_plan.layers, path_plan.pins[corner.name]
        )
        loads += sizinglib.net_loads(
            sized, netlist, corner.name, path_plan.layers, path_plan.pins[corner.name],
            path_plan.max_capacitances[corner.name],
        )
        by_corner[corner].append((sized, netlist))
    refused = sizinglib.refusals(records, loads)
    if refused:
        raise PathError("the path list is refused:\n" + "\n".join(refused))
    return by_corner, tuple(records), tuple(loads)


def model_wires(path_plan, by_corner, drive, thresholds):
    """WireModels of every wire of every path, by (path, corner), each line named for its ladder run."""
    models = {}
    for corner in path_plan.corners:
        for case, netlist in by_corner[corner]:
            if not netlist.wires:
                continue
            loads = receiver_loads(netlist, path_plan.pins[corner.name], case.load_pf)
            found = sdflib.wire_models(
                netlist, path_plan.layers, drive[(case.name, corner.name)], loads,
                thresholds[corner.process],
            )
            models[(case.name, corner.name)] = [
                replace(model, line=replace(
                    model.line, name=f"{corner.name}_{model.net}_{model.edge}"
                ))
                for model in found
            ]
    return models


def simulate(kit, path_plan, by_corner, states, models, thresholds, jobs, workspace):
    """Linear ladder ends by line name, and each path's ngspice result by (path, corner)."""
    ladder_work = [
        (kit, model.line, ladder_threshold(model, thresholds[corner.process]), workspace)
        for corner in path_plan.corners for case, _ in by_corner[corner]
        for model in models.get((case.name, corner.name), [])
    ]
    path_work = [
        (kit, corner, case, netlist, states[(case.name, corner.name)], path_plan.layers,
         thresholds[corner.process], workspace)
        for corner in path_plan.corners for case, netlist in by_corner[corner]
    ]
    say(f"simulating {len(ladder_work)} linear ladders and {len(path_work)} path decks")
    ladder_ends = run_jobs(_ladder_job, ladder_work, jobs, workspace.runs, "ladders")
    ladders = {job[1].name: ends for job, ends in zip(ladder_work, ladder_ends)}
    simulated = run_jobs(_path_job, path_work, jobs, workspace.runs, "paths")
    spice = {(job[2].name, job[1].name): found for job, found in zip(path_work, simulated)}
    return ladders, spice


@dataclass(frozen=True)
class CornerFiles:
    """What OpenSTA read and wrote at one corner."""

    folder: Path
    netlists: tuple
    models: tuple
    files: dict
    slews: dict
    loads: dict
    views: tuple


def write_corner_files(build, corner, cases_here, models, spice, layers, command):
    """Verilog, SPEF, SDF and the decks of one corner, each SDF read back against its models."""
    folder = build / "paths" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("*.json"), folder / "top.sdf", folder / stalib.ANNOTATION]:
        old.unlink(missing_ok=True)
    netlists = tuple(netlist for _, netlist in cases_here)
    (folder / "top.v").write_text(write_verilog(netlists, GENERATOR, command))
    wired = any(netlist.wires for netlist in netlists)
    spef = folder / "top.spef"
    spef.unlink(missing_ok=True)
    corner_models = tuple(
        model for case, _ in cases_here for model in models.get((case.name, corner.name), [])
    )
    if wired:
        spef.write_text(write_spef(netlists, layers, GENERATOR, gust.__version__))
        text = sdflib.write_sdf(corner_models, GENERATOR, gust.__version__)
        check_sdf(text, corner_models)
        (folder / "top.sdf").write_text(text)
    for case, _ in cases_here:
        (folder / f"{case.name}.sp").write_text(spice[(case.name, corner.name)].deck)
    files = {
        "liberty": library_path(build, corner).resolve(),
        "verilog": "top.v",
        "spef": "top.spef" if wired else None,
        "sdf": "top.sdf" if wired else None,
    }
    return CornerFiles(
        folder, netlists, corner_models, files,
        {case.name: case.slew_ns for case, _ in cases_here},
        {case.name: case.load_pf for case, _ in cases_here},
        VIEWS if wired else ("spef",),
    )


def time_views(corner, written, command):
    """OpenSTA on both views of one corner; each INTERCONNECT read back from the annotation."""
    for view in written.views:
        script = written.folder / f"sta_{view}.tcl"
        script.write_text(stalib.script(
            corner, written.netlists, written.slews, written.loads, written.files, GENERATOR,
            command, view=view,
        ))
        say(f"timing {len(written.netlists)} paths at {corner.name} in OpenSTA's {view.upper()} view")
        stalib.run_sta(script, written.folder)
    if "sdf" in written.views:
        stalib.read_annotation(
            written.folder / stalib.ANNOTATION,
            [(model.driver, model.receiver) for model in written.models if model.edge == "rise"],
        )


def read_arrivals(folder, netlist, view, calculator=correlatelib.DEFAULT_CALCULATOR):
    """OpenSTA's arrivals of one path for each input edge, from one view and calculator."""
    return {
        edge: stalib.read_report(
            folder / stalib.report_name(netlist, edge, view, calculator), netlist
        )
        for edge in stalib.REPORTS
    }


def correlate_corner(corner, cases_here, written, models, ladders, spice, logic):
    """Both views against ngspice at one corner: PathResults, Memberships and wire figures."""
    figures = {}
    for case, netlist in cases_here:
        found = models.get((case.name, corner.name), [])
        ends = {(model.net, model.edge): ladders[model.line.name] for model in found}
        figures.update(wire_figures(corner, found, ends, driver_cells(netlist)))

    results = []
    memberships = []
    for case, netlist in cases_here:
        found = spice[(case.name, corner.name)]
        senses = arc_senses(netlist, lambda cell: logic[(cell, corner.name)])
        declared = {
            input_edge: case.declaration(corner.name, input_edge)
            for input_edge in stalib.REPORTS
        }
        for view in written.views:
            arrivals = read_arrivals(written.folder, netlist, view)
            results += correlatelib.correlate(
                view, corner, netlist, arrivals, found.times, found.slews, found.edges,
                senses, figures, declared,
            )

        # place both input edges of the path in the family
        for result in results[-len(stalib.REPORTS):]:
            members = tuple(
                familylib.Member(
                    stage.wire.net, stage.wire.driver_cell, stage.edge, stage.wire.wire_ohm,
                    stage.wire.drive_ohm,
                )
                for stage in result.stages if stage.kind == "wire"
            )
            memberships.append(familylib.Membership(
                case.name, corner.name, result.input_edge, result.declared, members,
                result.wire_share,
            ))
    return results, memberships, figures


def time_calculators(corner, cases_here, written, spice, logic, figures, command):
    """OpenSTA's other delay calculators on the SPEF view of one corner, reported only."""
    results = []
    runs = []
    for calculator in stalib.CALCULATORS:
        script = written.folder / f"sta_spef_{calculator}.tcl"
        script.write_text(stalib.script(
            corner, written.netlists, written.slews, written.loads, written.files, GENERATOR,
            command, calculator=calculator,
        ))
        say(f"timing {len(written.netlists)} paths at {corner.name} with {calculator}")
        found = stalib.run_calculator(script, written.folder, calculator)
        runs.append(found)
        if found.refused:
            say(f"OpenSTA refused {calculator}: {found.refused}")
            continue
        for case, netlist in cases_here:
            simulated = spice[(case.name, corner.name)]
            arrivals = read_arrivals(written.folder, netlist, "spef", calculator)
            results += correlatelib.correlate(
                "spef", corner, netlist, arrivals, simulated.times, simulated.slews,
                simulated.edges, arc_senses(netlist, lambda cell: logic[(cell, corner.name)]),
                figures, calculator=calculator,
            )
    return results, tuple(runs)


def clear_reports(build, corner_set):
    """Remove the old reports, so that a failed run leaves none to read."""
    (build / "reports" / "paths.md").unlink(missing_ok=True)
    for corner in cornerlib.selection(corner_set)[0]:
        for name in ("paths.md", "paths.csv", "calculators.csv"):
            (build / "reports" / corner.name / name).unlink(missing_ok=True)


def run(corner_set, jobs, build, command, paths_file=PATHS):
    """Time every path of the list at every corner of the sets in OpenSTA and ngspice.

    Returns a PathRun. Any missing input, refused wire or net, OpenSTA
    warning, failed ngspice run or SDF wire that the model cannot time
    raises.
    """
    kit = kitlib.open_kit()
    build = Path(build)
    workspace = Workspace(build)
    clear_reports(build, corner_set)
    started = time.monotonic()
    core_started = child_seconds()

    # inputs, side states and the Rs of every arc that drives a wire
    path_plan = plan_run(corner_set, build, kit, paths_file)
    say(
        f"{len(path_plan.cases)} paths of {paths_file},"
        f" {len(path_plan.pairs)} paths and corners"
    )
    thresholds = {
        process: Thresholds.from_header(kitlib.read_header(kit, process))
        for process in {corner.process for corner in path_plan.corners}
    }
    logic, states = find_states(kit, path_plan, jobs, workspace)
    arc_drive, drive = measure_drive(kit, path_plan, states, thresholds, jobs, workspace)

    # sizes, models and simulations
    by_corner, records, loads = size_paths(path_plan, drive)
    say(f"sized {len(records)} wires and checked {len(loads)} nets against max_capacitance")
    models = model_wires(path_plan, by_corner, drive, thresholds)
    ladders, spice = simulate(
        kit, path_plan, by_corner, states, models, thresholds, jobs, workspace
    )

    # OpenSTA at each corner, the correlation and the corner's report
    results_by_corner = {}
    calculator_runs = {}
    all_figures = {}
    memberships = []
    for corner in path_plan.corners:
        cases_here = by_corner[corner]
        written = write_corner_files(
            build, corner, cases_here, models, spice, path_plan.layers, command
        )
        time_views(corner, written, command)
        results, members, figures = correlate_corner(
            corner, cases_here, written, models, ladders, spice, logic
        )
        all_figures.update({(corner.name, *key): value for key, value in figures.items()})
        memberships += members
        others, runs = time_calculators(
            corner, cases_here, written, spice, logic, figures, command
        )
        results += others
        calculator_runs[corner.name] = runs
        results_by_corner[corner.name] = results

        sources = f"{library_path(build, corner)}, {paths_file}, {build / TABLE}"
        arcs_here = [arc for key, arc in arc_drive.items() if key[3] == corner.name]
        report = reportlib.write_corner(
            build / "reports" / corner.name / "paths.md", corner, results, command, sources,
            arcs_here, members, runs,
            [record for record in records if record.corner == corner.name],
            [load for load in loads if load.corner == corner.name],
        )
        reportlib.write_csv(build / "reports" / corner.name / "paths.csv", results)
        reportlib.write_calculators(build / "reports" / corner.name / "calculators.csv", runs)
        say(f"wrote {report}")

    # the SDF wire gate over all corners, and the summary
    verdicts = wire_verdicts(all_figures)
    summary = reportlib.write_summary(
        build / "reports" / "paths.md", results_by_corner, command, verdicts, memberships
    )
    say(f"wrote {summary}")
    elapsed = time.monotonic() - started
    core = child_seconds() - core_started
    say(
        f"correlated {len(path_plan.pairs)} paths and corners in {elapsed:.1f} s with {jobs}"
        f" jobs, {core:.0f} core-s"
    )
    return PathRun(
        tuple(result for results in results_by_corner.values() for result in results),
        verdicts, tuple(memberships), path_plan.full_corners, tuple(calculator_runs.items()),
    )
