"""Temperature stage"""

import time
from dataclasses import dataclass
from pathlib import Path

from gust import corners as cornerlib
from gust import kit as kitlib
from gust import pending as pendinglib
from gust.cells.characterise import Workspace, deck_title, find_logic
from gust.cells.nldm import Thresholds
from gust.jobs import run_jobs
from gust.progress import GENERATOR, child_seconds, say
from gust.temperature import derating as deratinglib
from gust.temperature import inversion as inversionlib
from gust.temperature import kfactors as kfactorlib
from gust.temperature import neighbours as neighbourlib
from gust.temperature import signtest as signlib
from gust.temperature import sweep as sweeplib

# reports of the stage, under build/reports
INVERSION = "inversion"
SIGNS = "sign_test.md"
FACTORS = "k_factors"


@dataclass(frozen=True)
class TemperatureRun:
    """The inversion rows of every arc and edge, the sign test's results, the k
    factors of every library and the derating tests' results."""

    rows: tuple
    signs: tuple
    factors: tuple = ()
    deratings: tuple = ()
    listed: tuple = ()
    problems: tuple = ()
    neighbours: tuple = ()
    neighbours_listed: tuple = ()

    def failures(self):
        """One message for each sign that OpenSTA and ngspice do not share, each neighbour
        derating that misses, and each problem of the pending list, listed misses apart."""
        found = [
            f"sign test: {result.cell} {result.pin} {result.edge} at {result.vdd:.2f} V, corners"
            f" in the order {result.order}: OpenSTA hot minus cold"
            f" {(result.sta_hot - result.sta_cold) * 1e12:+.3f} ps, ngspice"
            f" {(result.spice_hot - result.spice_cold) * 1e12:+.3f} ps"
            for result in self.signs if not result.agrees
        ]
        found += [
            f"derating: {result.library} {result.cell} {result.pin} {result.edge} to"
            f" {result.temperature:g} C: OpenSTA derated minus underated"
            f" {(result.sta_derated - result.sta_nominal) * 1e12:+.3f} ps, ngspice"
            f" {(result.spice_derated - result.spice_nominal) * 1e12:+.3f} ps"
            for result in self.deratings if not result.agrees and result not in self.listed
        ]
        found += [
            f"grid derating: {result.describe()}"
            for result in self.neighbours
            if not result.held and result not in self.neighbours_listed
        ]
        found += [f"pending list: {problem}" for problem in self.problems]
        return found


def _pin_job(job, run_folder):
    kit, cell, states, thresholds, workspace = job
    title = deck_title(kit, f"temperature sweep {cell} {states[0].pin}")
    return sweeplib.measure_pin(
        kit, cell, states, thresholds, title, run_folder, workspace.cache, workspace.failed
    )


def _kfactor_job(job, run_folder):
    kit, corner, cell, logic, thresholds, workspace = job
    title = deck_title(kit, f"k factors {cell} {corner.name}")
    return kfactorlib.measure_cell(
        kit, corner, cell, logic, thresholds, title, run_folder, workspace.cache, workspace.failed
    )


def factor_libraries(build, corner_set):
    """Corner and library path of every library of the named sets, each checked to exist.

    Each library of the derating tests must be among them.
    """
    corners, _ = cornerlib.selection(corner_set)
    libraries = {corner: signlib.library_path(build, corner.name) for corner in corners}
    missing = [str(path) for path in libraries.values() if not path.is_file()]
    if missing:
        raise kfactorlib.KFactorError(f"library missing for the k factors: {', '.join(missing)}")
    names = {corner.name for corner in corners}
    absent = [name for name, _ in deratinglib.DERATINGS if name not in names]
    if absent:
        raise deratinglib.DeratingError(
            f"the derating test of {absent[0]} needs its library among the corners of"
            f" {corner_set!r}"
        )
    return libraries


def derating_spice(arcs, corner, temperature):
    """ngspice's delay of each sign test arc at a library's own point and derated, in s.

    An arc whose default side state is not the one that OpenSTA times fails.
    """
    held = {(cell, pin): dict(sides) for cell, pin, _, sides in signlib.ARCS}
    nominal = (corner.vdd, float(corner.temp))
    derated = (corner.vdd, float(temperature))
    found = {}
    for arc in arcs:
        if (arc.cell, arc.pin) not in held:
            continue
        if dict(arc.state.levels) != held[(arc.cell, arc.pin)]:
            raise deratinglib.DeratingError(
                f"{arc.cell} {arc.pin} {arc.edge} at {corner.name} defaults to side state"
                f" {arc.state.name}, and the derating test holds {held[(arc.cell, arc.pin)]}"
            )
        found[(arc.cell, arc.pin, arc.edge)] = (arc.values[nominal][0], arc.values[derated][0])
    return found


def derate_to_neighbours(build, libraries, arcs, factor_rows):
    """NeighbourResults of every typical grid library derated to each grid neighbour.

    libraries maps each corner to its library and arcs each corner to its
    ArcRuns. The neighbour's own direct runs give ngspice's delay there.
    """
    results = []
    for corner, target in neighbourlib.grid_targets(list(libraries)):
        spice = neighbourlib.neighbour_spice(
            arcs[corner], arcs[target.corner], corner, target.corner
        )
        if target.kind == neighbourlib.TEMPERATURE:
            option = {"temperature": float(target.corner.temp)}
        else:
            option = {"voltage": target.corner.vdd}
        folder = build / "temperature" / "neighbours" / corner.name / target.token
        delays = deratinglib.sta_delays(libraries[corner], folder, spice, **option)
        library = f"gust_{corner.name}"
        for cell, pin, _, _ in signlib.ARCS:
            for edge in signlib.EDGES:
                nominal, there = spice[(cell, pin, edge)]
                results.append(neighbourlib.NeighbourResult(
                    library, target.label, target.kind, target.token, cell, pin, edge,
                    delays[(cell, pin, edge, deratinglib.LABELS[0])],
                    delays[(cell, pin, edge, deratinglib.LABELS[1])],
                    float(nominal), float(there),
                    neighbourlib.residual_of(factor_rows, library, cell, target.kind, edge),
                ))
        say(f"derated {library} to {target.label}")
    return results


def bows(factor_rows, arcs):
    """The 25 C bow of largest size beside each k_temp row, by (library, cell, factor)."""
    by_library = {f"gust_{corner.name}": found for corner, found in arcs.items()}
    tables = {table: (edge, 0 if measure == "delay" else 1)
              for table, edge, measure in kfactorlib.TABLES}
    found = {}
    for row in factor_rows:
        if not row.factor.startswith("k_temp_"):
            continue
        edge, index = tables[row.factor[len("k_temp_"):]]
        values = [
            neighbourlib.bow(arc, index) for arc in by_library[row.library]
            if arc.edge == edge and (not row.cell or arc.cell == row.cell)
        ]
        found[(row.library, row.cell, row.factor)] = max(values, key=abs)
    return found


def factors_table(rows, deratings, listed, command, row_bows=None, neighbours=(),
                  neighbours_listed=()):
    """Markdown of every library's k factors and of the derating tests."""
    lines = [
        "# k factors and derating",
        "",
        f"Generated by `{command}`.",
        "Each factor is the least-squares slope through the library's own point of the relative"
        " change of each pin's largest delay or largest 20-80 % slew over its side states, as"
        " the group without `when` takes them, pooled over a cell's arcs, or over all its cells"
        " for the library's own. The residual is the RMS of the fit's misses of the relative"
        " change. The 25 C bow of a k_temp factor is how far the value at 25 C lies from the"
        " line through -40 and 125 C at the library's voltage, relative, for the arc where it"
        " is largest.",
        "",
        "| library | cell | factor | value (1/K or 1/V) | residual (%) | points | 25 C bow (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    row_bows = row_bows or {}
    for row in rows:
        found = row_bows.get((row.library, row.cell, row.factor))
        shown = f"{found * 100:+.3f}" if found is not None else "-"
        lines.append(
            f"| {row.library} | {row.cell or 'all cells'} | {row.factor} | {row.value:+.4e}"
            f" | {row.residual * 100:.3f} | {row.points} | {shown} |"
        )
    lines += [
        "",
        "## Derating",
        "",
        "Each arc of inv_2 and nand3b_1 as a single-cell design in OpenSTA with `set_pvt` on"
        " its instance, against direct ngspice runs at the library's process and voltage. A"
        " sign of the change that differs fails, unless it stands on signoff/pending as a"
        " listed miss. The error of the derated delay is reported and not judged, because a"
        " linear factor over 165 K is a first-order model.",
        "",
        "| library | cell | pin | edge | to (C) | OpenSTA underated (ps) | OpenSTA derated (ps)"
        " | ngspice underated (ps) | ngspice derated (ps) | error (%) | sign agrees |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [
        f"| {result.library} | {result.cell} | {result.pin} | {result.edge}"
        f" | {result.temperature:g} | {result.sta_nominal * 1e12:.2f}"
        f" | {result.sta_derated * 1e12:.2f} | {result.spice_nominal * 1e12:.2f}"
        f" | {result.spice_derated * 1e12:.2f} | {result.error * 100:+.2f}"
        f" | {'yes' if result.agrees else 'NO, listed' if result in listed else 'NO'} |"
        for result in deratings
    ]
    agreeing = sum(result.agrees for result in deratings)
    lines += [
        "",
        f"Result: {agreeing} of {len(deratings)} signs agree, {len(listed)} of the others stand"
        " on signoff/pending as listed misses.",
        "",
    ]
    if neighbours:
        lines += neighbour_table(neighbours, neighbours_listed)
    return "\n".join(lines)


def neighbour_table(results, listed):
    """Markdown of the grid libraries derated to their neighbours."""
    lines = [
        "## Derating to the grid's neighbours",
        "",
        "Each typical grid library derated with `set_pvt` to the grid temperatures next to its"
        " own at its voltage, and to the grid voltages next to its own at its temperature,"
        " against the neighbour library's own direct ngspice runs. Where ngspice's change"
        " exceeds the guard, the larger of the library's own error at its point and the k"
        " fit's residual, the sign of OpenSTA's change must agree. Elsewhere the derated"
        f" delay must lie within {neighbourlib.MAGNITUDE_SHARE * 100:g} % or"
        f" {neighbourlib.MAGNITUDE_FLOOR * 1e12:g} ps of ngspice.",
        "",
        "| library | to | cell | pin | edge | OpenSTA underated (ps) | OpenSTA derated (ps)"
        " | ngspice underated (ps) | ngspice there (ps) | guard (ps) | judged by | error (%)"
        " | held |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        held = "yes" if result.held else "NO, listed" if result in listed else "NO"
        lines.append(
            f"| {result.library} | {result.target} | {result.cell} | {result.pin}"
            f" | {result.edge} | {result.sta_nominal * 1e12:.2f}"
            f" | {result.sta_derated * 1e12:.2f} | {result.spice_nominal * 1e12:.2f}"
            f" | {result.spice_derated * 1e12:.2f} | {result.guard * 1e12:.3f}"
            f" | {result.judged} | {result.error * 100:+.2f} | {held} |"
        )
    signs = [result for result in results if result.judged == neighbourlib.SIGN]
    sizes = [result for result in results if result.judged == neighbourlib.MAGNITUDE]
    lines += [
        "",
        f"Result: {sum(r.held for r in signs)} of {len(signs)} signs and"
        f" {sum(r.held for r in sizes)} of {len(sizes)} sizes held, {len(listed)} of the"
        " others stand on signoff/pending as listed misses.",
        "",
    ]
    return lines


def cells_of(corner_set):
    """Cells of the named corner sets, in set order, each once."""
    cells = []
    for name in corner_set.split(","):
        for cell in cornerlib.corner_set(name.strip())[1]:
            if cell not in cells:
                cells.append(cell)
    return cells


def spice_signs(sweeps):
    """ngspice's cold and hot delays of each arc and edge at the sign test's supplies.

    A swept side state other than the one that the sign test holds fails,
    since OpenSTA would then time another arc than ngspice.
    """
    held = {
        (cell, pin): "_".join(f"{side}{level}" for side, level in sides) or "none"
        for cell, pin, _, sides in signlib.ARCS
    }
    found = {}
    for sweep in sweeps:
        if (sweep.cell, sweep.pin) in held and held[(sweep.cell, sweep.pin)] != sweep.side_state:
            raise signlib.SignError(
                f"{sweep.cell} {sweep.pin} {sweep.edge} was swept in side state"
                f" {sweep.side_state}, and the sign test holds"
                f" {held[(sweep.cell, sweep.pin)]}"
            )
        for vdd in signlib.SUPPLIES:
            if vdd in sweep.voltages:
                index = sweep.voltages.index(vdd)
                found[(sweep.cell, sweep.pin, sweep.edge, vdd)] = (sweep.cold[index], sweep.hot[index])
    return found


def sign_table(results, command):
    """Markdown of the sign test, one row per arc, edge, supply and corner order."""
    lines = [
        "# Temperature sign test",
        "",
        f"Generated by `{command}`.",
        "Each arc of inv_2 and nand3b_1 as a single-cell design in OpenSTA with the `inversion`"
        f" set's libraries, at {sweeplib.SLEW_NS * 1000:g} ps and {sweeplib.LOAD_PF * 1000:g} fF,"
        " against the direct ngspice runs of the sweep. A sign that differs fails.",
        "",
        "| cell | pin | edge | VDD (V) | corner order | OpenSTA hot - cold (ps)"
        " | ngspice hot - cold (ps) | signs agree |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result.cell} | {result.pin} | {result.edge} | {result.vdd:.2f} | {result.order}"
            f" | {(result.sta_hot - result.sta_cold) * 1e12:+.3f}"
            f" | {(result.spice_hot - result.spice_cold) * 1e12:+.3f}"
            f" | {'yes' if result.agrees else 'NO'} |"
        )
    agreeing = sum(result.agrees for result in results)
    lines += ["", f"Result: {agreeing} of {len(results)} signs agree.", ""]
    return "\n".join(lines)


def run(corner_set, jobs, build, command, pending="signoff/pending"):
    """Sweep every pin of the set's cells, write the inversion table and run the sign test.

    Returns a TemperatureRun. A failed ngspice run, a missing library of the
    sign test or an OpenSTA warning raises.
    """
    kit = kitlib.open_kit()
    build = Path(build)
    workspace = Workspace(build)
    reports = build / "reports"

    # remove the old reports, so that a failed run leaves none to read
    for old in [reports / f"{INVERSION}.md", reports / f"{INVERSION}.csv", reports / SIGNS,
                reports / f"{FACTORS}.md", reports / f"{FACTORS}.csv",
                *reports.glob(f"{INVERSION}_*.png")]:
        old.unlink(missing_ok=True)
    started = time.monotonic()
    core_started = child_seconds()

    # the sign test's and the k factors' libraries before any run
    signlib.check_libraries(build)
    libraries = factor_libraries(build, corner_set)

    # logic at the plan's point
    cells = cells_of(corner_set)
    plan = cornerlib.parse_corner("typ_1p20V_25C")
    logic = find_logic(kit, [(cell, plan) for cell in cells], jobs, workspace)
    thresholds = Thresholds.from_header(kitlib.read_header(kit, plan.process))

    # one ngspice process per cell and pin
    work = []
    for cell in cells:
        cell_logic = logic[(cell, plan.name)]
        output = cell_logic.outputs[0]
        for pin in cell_logic.inputs:
            states = [
                state for state in cell_logic.states
                if state.pin == pin and state.output == output
            ]
            work.append((kit, cell, states, thresholds, workspace))
    say(f"sweeping {len(work)} pins of {len(cells)} cells over {len(sweeplib.VOLTAGES)} supplies"
        " at -40 and 125 C")
    found = run_jobs(_pin_job, work, jobs, workspace.runs, "sweep")
    sweeps = [sweep for pin_sweeps in found for sweep in pin_sweeps]

    # the inversion table
    rows = inversionlib.inversion_rows(sweeps)
    sources = f"{kit.corner_lib}, section mos_tt"
    inversionlib.write_csv(reports / f"{INVERSION}.csv", rows, GENERATOR, command)
    path = inversionlib.write_markdown(
        reports / f"{INVERSION}.md", rows, command, sources, sweeplib.VOLTAGES
    )
    inversionlib.write_plots(reports, sweeps)
    say(f"wrote {path}")

    # the sign test
    signs = signlib.run_sign_test(build, build / "temperature" / "sign", spice_signs(sweeps))
    (reports / SIGNS).write_text(sign_table(signs, command))
    say(f"wrote {reports / SIGNS}")

    # direct runs of every library's cells at its own process
    holds = {corner: kfactorlib.library_cells(path) for corner, path in libraries.items()}
    pairs = [(cell, corner) for corner, cells in holds.items() for cell in cells]
    library_logic = find_logic(kit, pairs, jobs, workspace)
    thresholds_of = {
        process: Thresholds.from_header(kitlib.read_header(kit, process))
        for process in {corner.process for corner in libraries}
    }
    factor_work = [
        (kit, corner, cell, library_logic[(cell, corner.name)], thresholds_of[corner.process],
         workspace)
        for cell, corner in pairs
    ]
    say(f"running {len(factor_work)} cells of {len(libraries)} libraries for the k factors")
    measured = run_jobs(_kfactor_job, factor_work, jobs, workspace.runs, "k factors")
    arcs = {corner: [] for corner in libraries}
    for job, cell_arcs in zip(factor_work, measured):
        arcs[job[1]] += cell_arcs

    # fit and write every library's factors
    factor_rows = []
    for corner, path in libraries.items():
        rows_of_library = kfactorlib.library_factors(arcs[corner], corner)
        kfactorlib.write_factors(path, corner, rows_of_library, command)
        factor_rows += rows_of_library
        say(f"wrote {len(rows_of_library)} k factors into {path}")

    # derate in OpenSTA with set_pvt
    deratings = []
    by_name = {corner.name: corner for corner in libraries}
    for name, temperature in deratinglib.DERATINGS:
        corner = by_name[name]
        deratings += deratinglib.run_derating(
            libraries[corner], temperature, build / "temperature" / "derating" / name,
            derating_spice(arcs[corner], corner, temperature),
        )
    listed, problems = deratinglib.check_pending(deratings, pending)

    # derate each typical grid library to its grid neighbours
    neighbour_results = []
    if "grid" in [name.strip() for name in corner_set.split(",")]:
        neighbour_results = derate_to_neighbours(build, libraries, arcs, factor_rows)
    neighbours_listed, neighbour_problems = neighbourlib.check_pending(
        neighbour_results, pendinglib.read_rows(pending),
        {f"gust_{corner.name}" for corner in libraries},
    )
    problems += [f"{pending}: {problem}" for problem in neighbour_problems]

    kfactorlib.write_csv(reports / f"{FACTORS}.csv", factor_rows, GENERATOR, command)
    (reports / f"{FACTORS}.md").write_text(factors_table(
        factor_rows, deratings, listed, command, bows(factor_rows, arcs),
        neighbour_results, neighbours_listed,
    ))
    say(f"wrote {reports / FACTORS}.md")

    elapsed = time.monotonic() - started
    core = child_seconds() - core_started
    say(f"swept {len(work)} pins and fitted {len(libraries)} libraries in {elapsed:.1f} s with"
        f" {jobs} jobs, {core:.0f} core-s")
    return TemperatureRun(
        tuple(rows), tuple(signs), tuple(factor_rows), tuple(deratings), tuple(listed),
        tuple(problems), tuple(neighbour_results), tuple(neighbours_listed),
    )
