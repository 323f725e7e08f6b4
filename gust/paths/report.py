"""Path correlation reports"""

import csv
from pathlib import Path

from gust.paths.correlate import DEFAULT_CALCULATOR, PATH_LIMIT_PERCENT, median, worst
from gust.paths.sizing import LENGTH_STEP_UM, NEAR_START_LIMIT

CSV_COLUMNS = [
    "view", "corner", "path", "input_edge", "row", "index", "kind", "name", "class", "edge",
    "from", "to", "sta_ps", "spice_ps", "error_pct", "sta_slew_ps", "spice_slew_ps",
    "slew_error_pct", "gated_family", "wire_share", "declared", "rw_ohm", "rs_ohm",
    "model_ps", "ladder_ps", "elmore_ps", "model_error_pct", "premise_pct", "calculator",
]

CALCULATOR_COLUMNS = ["calculator", "refused", "warnings"]

# Without CCS driver tables and a voltage_map, OpenSTA 3.1.0 runs these as
# dmp_ceff_elmore and says so only in its debug output.
FALLBACKS = ("prima", "ccs_ceff")
FALLBACK_NOTE = (
    f"without CCS driver tables OpenSTA 3.1.0 runs it as {DEFAULT_CALCULATOR}"
)


def calculator_note(name):
    """The note of a calculator's row: the fallback, or none."""
    return FALLBACK_NOTE if name in FALLBACKS else ""

VIEW_NAMES = {"spef": "SPEF view", "sdf": "SDF view"}


def _ps(value):
    return f"{value * 1e12:.2f}"


def _percent(value):
    return f"{value:+.2f}"


def _verdict(result):
    if not result.judged:
        return "map"
    return "pass" if result.passed else "MISS"


def write_csv(path, results):
    """One row per path, view and input edge, then one per stage."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for result in results:
            writer.writerow([
                result.view, result.corner, result.path, result.input_edge, "path", "", "path",
                "", "", "", "", "", _ps(result.sta), _ps(result.spice), f"{result.error:.4f}",
                "", "", "", "", f"{result.wire_share:.4f}", result.declared,
                "", "", "", "", "", "", "", result.calculator,
            ])
            for stage in result.stages:
                family = "" if stage.gated_family is None else str(stage.gated_family).lower()
                wire = stage.wire
                figures = ["", "", "", "", "", "", ""] if wire is None else [
                    f"{wire.wire_ohm:.2f}", f"{wire.drive_ohm:.2f}", _ps(wire.model),
                    _ps(wire.ladder), _ps(wire.elmore), f"{wire.model_error:.4f}",
                    f"{stage.premise_error:.4f}",
                ]
                writer.writerow([
                    result.view, result.corner, result.path, result.input_edge, "stage",
                    stage.index, stage.kind, stage.name, stage.arc_class, stage.edge, stage.start,
                    stage.end, _ps(stage.sta), _ps(stage.spice), f"{stage.error:.4f}",
                    _ps(stage.sta_slew), _ps(stage.spice_slew), f"{stage.slew_error:.4f}",
                    family, "", "", *figures, result.calculator,
                ])
    return path


def write_calculators(path, runs):
    """One row per delay calculator: OpenSTA's refusal, if any, and its warnings."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CALCULATOR_COLUMNS)
        for run in runs:
            writer.writerow([run.calculator, run.refused or "", " | ".join(run.warnings)])
    return path


def default_results(results):
    """Results of OpenSTA's default delay calculator."""
    return [result for result in results if result.calculator == DEFAULT_CALCULATOR]


def _pairs(results):
    """(SPEF result, SDF result or None) of each path and input edge, in order."""
    found = {}
    for result in default_results(results):
        key = (result.corner, result.path, result.input_edge)
        found.setdefault(key, {})[result.view] = result
    return [(views["spef"], views.get("sdf")) for views in found.values()]


def path_table(results):
    lines = [
        "| path | input | SDF view | ngspice (ps) | SPEF view (ps) | error (%) | verdict"
        " | SDF view (ps) | error (%) | verdict | wire share |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for spef, sdf in _pairs(results):
        shown = (
            ["-", "-", "-"] if sdf is None
            else [_ps(sdf.sta), _percent(sdf.error), _verdict(sdf)]
        )
        declared = "-" if sdf is None else sdf.declared
        lines.append(
            f"| {spef.path} | {spef.input_edge} | {declared} | {_ps(spef.spice)} | {_ps(spef.sta)}"
            f" | {_percent(spef.error)} | {_verdict(spef)} | {' | '.join(shown)}"
            f" | {100 * spef.wire_share:.1f} % |"
        )
    return lines


def budget_table(results):
    """The SDF view's budget of each wired path: its measured terms and their sum."""
    lines = [
        "| path | input | SDF view | w | e_cell (%) | e_premise (%) | e_model (%)"
        " | (1 - w) e_cell + w (e_premise + e_model) (%) | SDF view error (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        if result.view != "sdf":
            continue
        terms = result.budget()
        if terms is None:
            continue
        lines.append(
            f"| {result.path} | {result.input_edge} | {result.declared} | {terms['share']:.3f}"
            f" | {_percent(terms['cell'])} | {_percent(terms['premise'])}"
            f" | {_percent(terms['model'])} | {_percent(terms['total'])} | {_percent(result.error)} |"
        )
    return lines


def arc_table(arcs):
    lines = [
        "| cell | pin | side state | Rs rise (ohm) | Rs fall (ohm) |",
        "|---|---|---|---|---|",
    ]
    for arc in sorted(arcs, key=lambda arc: (arc.cell, arc.pin, arc.side_state)):
        lines.append(
            f"| {arc.cell} | {arc.pin} | {arc.side_state} | {arc.rise_ohm:.1f} | {arc.fall_ohm:.1f} |"
        )
    return lines


def wire_stages(results):
    """(SPEF stage, SDF stage, result) of every wire stage, by path and input edge."""
    found = []
    for spef, sdf in _pairs(results):
        for position, stage in enumerate(spef.stages):
            if stage.kind == "wire":
                other = None if sdf is None else sdf.stages[position]
                found.append((stage, other, spef))
    return found


def wire_table(results):
    lines = [
        "| path | input | wire | edge | Rw/Rs | pole class | study family | model (ps)"
        " | linear ladder (ps) | model error (%) | far end error (%) | Elmore (ps)"
        " | ngspice (ps) | premise (%) | Elmore error (%) | SPEF view (%) | SDF view (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for stage, other, result in wire_stages(results):
        wire = stage.wire
        family = "gated" if wire.gated_family else "map"
        sdf = "-" if other is None else _percent(other.error)
        lines.append(
            f"| {result.path} | {result.input_edge} | {stage.name} | {stage.edge}"
            f" | {wire.ratio:.3f} | {wire.pole_class} | {family} | {_ps(wire.model)}"
            f" | {_ps(wire.ladder)} | {_percent(wire.model_error)} | {_percent(wire.far_error)}"
            f" | {_ps(wire.elmore)} | {_ps(stage.spice)} | {_percent(stage.premise_error)}"
            f" | {_percent(stage.elmore_error)} | {_percent(stage.error)} | {sdf} |"
        )
    return lines


def family_table(memberships, corners=False):
    """Each wired path and input edge, declared and computed; corners adds a column."""
    first = "| corner " if corners else ""
    lines = [
        f"{first}| path | input | declared | computed | wires (Rw/Rs) | wire share |",
        "|---" * (7 if corners else 6) + "|",
    ]
    for membership in memberships:
        if not membership.members:
            continue
        wires = ", ".join(
            f"{member.net} {member.edge} {member.ratio:.3f}" for member in membership.members
        )
        corner = f"| {membership.corner} " if corners else ""
        lines.append(
            f"{corner}| {membership.path} | {membership.input_edge} | {membership.declared}"
            f" | {membership.computed} | {wires} | {100 * membership.wire_share:.1f} % |"
        )
    return lines


def class_table(results, kind):
    """Count, median and worst stage error of each class of one kind of stage."""
    by_class = {}
    for result in results:
        for stage in result.stages:
            if stage.kind == kind:
                by_class.setdefault(stage.arc_class, []).append(stage)
    heading = "arc class" if kind == "cell" else "pole class"
    lines = [
        f"| {heading} | stages | median error (%) | worst error (%) | worst stage |",
        "|---|---|---|---|---|",
    ]
    for name in sorted(by_class):
        stages = by_class[name]
        worst_stage = max(stages, key=lambda stage: abs(stage.error))
        lines.append(
            f"| {name} | {len(stages)} | {_percent(median([s.error for s in stages]))}"
            f" | {_percent(worst_stage.error)} | {worst_stage.name}, {worst_stage.start} |"
        )
    return lines


def wire_class_table(results):
    """Per pole class, the wire stages' model, premise and Elmore errors: median and worst."""
    by_class = {}
    for stage, _, _ in wire_stages(results):
        by_class.setdefault(stage.wire.pole_class, []).append(stage)
    lines = [
        "| pole class | wire stages | model against the ladder, median / worst (%)"
        " | premise, median / worst (%) | Elmore against ngspice, median / worst (%) |",
        "|---|---|---|---|---|",
    ]
    for name in sorted(by_class):
        stages = by_class[name]
        cells = []
        for figure in (
            lambda stage: stage.wire.model_error,
            lambda stage: stage.premise_error,
            lambda stage: stage.elmore_error,
        ):
            values = [figure(stage) for stage in stages]
            cells.append(f"{_percent(median(values))} / {_percent(max(values, key=abs))}")
        lines.append(f"| {name} | {len(stages)} | {' | '.join(cells)} |")
    return lines


def stage_table(result):
    lines = [
        f"#### {result.path}, input {result.input_edge}, {VIEW_NAMES[result.view]}",
        "",
        "| stage | kind | what | class | edge | OpenSTA (ps) | ngspice (ps) | error (%)"
        " | OpenSTA slew (ps) | ngspice slew (ps) | slew error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for stage in result.stages:
        kind = stage.kind
        if stage.gated_family is not None:
            kind += ", gated family" if stage.gated_family else ", map"
        lines.append(
            f"| {stage.start} to {stage.end} | {kind} | {stage.name} | {stage.arc_class}"
            f" | {stage.edge} | {_ps(stage.sta)} | {_ps(stage.spice)} | {_percent(stage.error)}"
            f" | {_ps(stage.sta_slew)} | {_ps(stage.spice_slew)} | {_percent(stage.slew_error)} |"
        )
    return lines + [""]


def same_as_default(results, calculator):
    """Whether a calculator gave the default's delay at every path and stage."""
    by_key = {
        (result.corner, result.path, result.input_edge): result
        for result in results if result.view == "spef" and result.calculator == DEFAULT_CALCULATOR
    }
    found = [result for result in results if result.calculator == calculator]
    if not found:
        return False
    for result in found:
        default = by_key[(result.corner, result.path, result.input_edge)]
        if result.sta != default.sta or [stage.sta for stage in result.stages] != [
            stage.sta for stage in default.stages
        ]:
            return False
    return True


def calculator_notes(results, runs):
    """One line per calculator: what OpenSTA said and how it compares."""
    lines = [
        "| calculator | OpenSTA | path delays | median error (%) | worst error (%) | note |",
        "|---|---|---|---|---|---|",
    ]
    default = [r for r in results if r.view == "spef" and r.calculator == DEFAULT_CALCULATOR]
    if default:
        worst_default = worst(default)
        lines.append(
            f"| {DEFAULT_CALCULATOR} | no warning | {len(default)}"
            f" | {_percent(median([r.error for r in default]))} | {_percent(worst_default.error)}"
            f" | the default, gated at {PATH_LIMIT_PERCENT:g} % |"
        )
    for run in runs:
        found = [result for result in results if result.calculator == run.calculator]
        if run.refused:
            lines.append(f"| {run.calculator} | refused: {run.refused} | 0 | - | - | no reports |")
            continue
        said = "; ".join(run.warnings) or "no warning"
        notes = []
        if same_as_default(results, run.calculator):
            notes.append(f"the same delays as {DEFAULT_CALCULATOR} at every path and stage")
        if run.calculator in FALLBACKS:
            notes.append(FALLBACK_NOTE)
        worst_found = worst(found)
        lines.append(
            f"| {run.calculator} | {said} | {len(found)} | {_percent(median([r.error for r in found]))}"
            f" | {_percent(worst_found.error)} | {'; '.join(notes) or 'reported, not gated'} |"
        )
    return lines


def calculator_table(results, runs):
    """Each path and input edge: the SPEF view's error under every calculator that ran."""
    names = [DEFAULT_CALCULATOR] + [run.calculator for run in runs if not run.refused]
    by_key = {}
    for result in results:
        if result.view == "spef":
            key = (result.path, result.input_edge)
            by_key.setdefault(key, {})[result.calculator] = result
    lines = [
        "| path | input | ngspice (ps) | " + " | ".join(f"{name} (%)" for name in names) + " |",
        "|---|---|---|" + "---|" * len(names),
    ]
    for (name, input_edge), found in by_key.items():
        first = found[DEFAULT_CALCULATOR]
        cells = [_percent(found[c].error) if c in found else "-" for c in names]
        lines.append(
            f"| {name} | {input_edge} | {_ps(first.spice)} | " + " | ".join(cells) + " |"
        )
    return lines


def calculator_wire_table(results, runs):
    """Each wire stage: its error under every calculator that ran, beside the SDF view's."""
    names = [DEFAULT_CALCULATOR] + [run.calculator for run in runs if not run.refused]
    by_key = {}
    for result in results:
        for position, stage in enumerate(result.stages):
            if stage.kind != "wire":
                continue
            key = (result.path, result.input_edge, position)
            column = "SDF view" if result.view == "sdf" else result.calculator
            by_key.setdefault(key, {"stage": stage})[column] = stage
    columns = names + ["SDF view"]
    lines = [
        "| path | input | wire | Rw/Rs | ngspice (ps) | "
        + " | ".join(f"{name} (%)" for name in columns) + " |",
        "|---|---|---|---|---|" + "---|" * len(columns),
    ]
    for (name, input_edge, _), found in by_key.items():
        stage = found["stage"]
        cells = [_percent(found[c].error) if c in found else "-" for c in columns]
        lines.append(
            f"| {name} | {input_edge} | {stage.name} | {stage.wire.ratio:.3f} | {_ps(stage.spice)} | "
            + " | ".join(cells) + " |"
        )
    return lines


def sizing_table(records):
    """Each wire's length at the corner, from its ratio or as given, and its near end's start."""
    lines = [
        "| path | wire | layer | rw_over_rs | smaller Rs (ohm) | length (um) | Rw (ohm)"
        " | Rw/Rs | near end z2/c rise | near end z2/c fall |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        ratio = f"{record.rw_over_rs:g}" if record.rw_over_rs is not None else "length given"
        starts = dict(record.near_start)
        lines.append(
            f"| {record.path} | {record.net} | {record.layer} | {ratio}"
            f" | {record.drive_ohm:.1f} | {record.length_um:g} | {record.wire_ohm:.1f}"
            f" | {record.wire_ohm / record.drive_ohm:.3f} | {starts['rise']:.3f}"
            f" | {starts['fall']:.3f} |"
        )
    return lines


def load_table(loads):
    """Each cell's output net: its total capacitance against its driver's max_capacitance."""
    lines = [
        "| path | net | driver | total (fF) | max_capacitance (fF) | share |",
        "|---|---|---|---|---|---|",
    ]
    for load in loads:
        lines.append(
            f"| {load.path} | {load.net} | {load.driver_cell} | {1e3 * load.total_pf:.2f}"
            f" | {1e3 * load.max_pf:.1f} | {100 * load.total_pf / load.max_pf:.1f} % |"
        )
    return lines


def _judged_count(results):
    judged = [result for result in results if result.judged]
    return judged, [result for result in judged if result.passed]


def write_corner(path, corner, results, command, sources, arcs=(), memberships=(), runs=(),
                 records=(), loads=()):
    """build/reports/CORNER/paths.md: every path in both views, its wires and stages.

    runs holds OpenSTA's run of each other delay calculator, whose results
    are reported in a section of their own and never gated. records and
    loads are the SizedWires and NetLoads of the corner.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    everything = results
    results = default_results(results)
    lines = [
        f"# Paths at {corner.name}",
        "",
        f"Generated by `{command}`.",
        f"Each path's delay in OpenSTA's SPEF and SDF views against ngspice. The SPEF view is"
        f" gated at {PATH_LIMIT_PERCENT:g} % on every path, the SDF view on the paths declared"
        " gated, whose wires lie in the SDF family (Rw at most the Rs of the driving arc).",
        f"Sources: {sources}.",
        "",
        *path_table(results),
        "",
    ]
    for view in ("spef", "sdf"):
        here = [result for result in results if result.view == view]
        if here:
            judged, passed = _judged_count(here)
            lines.append(
                f"Result, {VIEW_NAMES[view]}: {len(passed)} of {len(judged)} judged path delays"
                f" within {PATH_LIMIT_PERCENT:g} %, {len(here) - len(judged)} mapped."
            )
    lines += ["", "## SDF budget of each wired path", "", *budget_table(results), ""]
    if arcs:
        lines += ["## Rs of the arcs that drive wires", "", *arc_table(arcs), ""]
    if records:
        lines += [
            "## Wire lengths",
            "",
            "A wire given by rw_over_rs is sized from the smaller of its driving arc's two Rs"
            f" and its layer's R per um, rounded to {LENGTH_STEP_UM} um. The near end's z2/c is"
            " where its step response starts, behind that Rs into the receiver's pin"
            f" capacitance. The run refuses {NEAR_START_LIMIT:g} or more.",
            "",
            *sizing_table(records),
            "",
        ]
    if loads:
        lines += [
            "## Net loads",
            "",
            "Each cell's output net, its wire's C and its receiver's larger pin capacitance or the"
            " path's load, against the driver's max_capacitance in this corner's library. The run"
            " refuses a net past it.",
            "",
            *load_table(loads),
            "",
        ]
    lines += [
        "## SDF wires",
        "",
        "Model is the INTERCONNECT value, far less near. The linear ladder is a step through"
        " the same Rs into the 100-section ladder and CT. Premise is that ladder against the"
        " real cells' pin-to-pin time in ngspice. The study family places each wire as the wire"
        " study does, by its time of flight against its own R(C/2 + CT).",
        "",
        *wire_table(results),
        "",
    ]
    if memberships:
        lines += ["## SDF family", "", *family_table(memberships), ""]
    for view in ("spef", "sdf"):
        here = [result for result in results if result.view == view]
        if not here:
            continue
        lines += [
            f"## Cell stages by arc class, {VIEW_NAMES[view]}",
            "",
            *class_table(here, "cell"),
            "",
            f"## Wire stages by pole class, {VIEW_NAMES[view]}",
            "",
            *class_table(here, "wire"),
            "",
        ]
    lines += ["## Wire stages by pole class: model, premise and Elmore", "",
              *wire_class_table(results), ""]
    if runs:
        lines += [
            "## OpenSTA's delay calculators",
            "",
            "The SPEF view under each of OpenSTA's delay calculators, set by"
            " `set_delay_calculator` before the first report. Only the default is gated.",
            "",
            *calculator_notes(everything, runs),
            "",
            "### Path delays",
            "",
            *calculator_table(everything, runs),
            "",
            "### Wire stages",
            "",
            *calculator_wire_table(everything, runs),
            "",
        ]
    lines += ["## Stages", ""]
    for result in results:
        lines += stage_table(result)
    path.write_text("\n".join(lines))
    return path


def write_summary(path, results_by_corner, command, verdicts=(), memberships=()):
    """build/reports/paths.md: worst and median path error of each corner and view."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        "# Paths against ngspice",
        "",
        f"Generated by `{command}`.",
        f"OpenSTA's SPEF view on every path and its SDF view on the gated paths, against"
        f" ngspice, gated at {PATH_LIMIT_PERCENT:g} %. Mapped paths are reported and not gated."
        " Each corner's report is CORNER/paths.md.",
        "",
        "| corner | view | judged path delays | within the bound | median error (%)"
        " | worst error (%) | worst path | mapped | worst mapped (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    everything = []
    calculators = []
    for corner, results in results_by_corner.items():
        calculators += results
        results = default_results(results)
        everything += results
        for view in ("spef", "sdf"):
            here = [result for result in results if result.view == view]
            if not here:
                continue
            judged, passed = _judged_count(here)
            mapped = [result for result in here if not result.judged]
            worst_judged = worst(judged)
            worst_mapped = _percent(worst(mapped).error) if mapped else "-"
            lines.append(
                f"| {corner} | {VIEW_NAMES[view]} | {len(judged)} | {len(passed)}"
                f" | {_percent(median([r.error for r in judged]))} | {_percent(worst_judged.error)}"
                f" | {worst_judged.path} {worst_judged.input_edge} | {len(mapped)} | {worst_mapped} |"
            )
    judged, passed = _judged_count(everything)
    lines += [
        "",
        f"Result: {len(passed)} of {len(judged)} judged path delays within"
        f" {PATH_LIMIT_PERCENT:g} %.",
        "",
    ]
    lines += [
        "## OpenSTA's delay calculators, SPEF view",
        "",
        "Reported beside the default and not gated.",
        "",
        "| corner | calculator | path delays | median error (%) | worst error (%) | worst path"
        " | note |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in results_by_corner:
        by_calculator = {}
        for result in calculators:
            if result.corner == corner and result.view == "spef":
                by_calculator.setdefault(result.calculator, []).append(result)
        for name, found in by_calculator.items():
            worst_found = worst(found)
            lines.append(
                f"| {corner} | {name} | {len(found)} | {_percent(median([r.error for r in found]))}"
                f" | {_percent(worst_found.error)} | {worst_found.path} {worst_found.input_edge}"
                f" | {calculator_note(name)} |"
            )
    lines.append("")
    if verdicts:
        lines += ["## SDF wire gate", ""]
        lines += [f"- {verdict.describe()}" for verdict in verdicts]
        lines += [""]
    lines += [
        "## Wire stages by pole class: model, premise and Elmore, all corners",
        "",
        *wire_class_table(everything),
        "",
        "## SDF family, all corners",
        "",
        *family_table(memberships, corners=True),
    ]
    lines += [
        "",
        "## Cell stages by arc class, all corners, SPEF view",
        "",
        *class_table([r for r in everything if r.view == "spef"], "cell"),
        "",
        "## Wire stages by pole class, all corners",
        "",
    ]
    for view in ("spef", "sdf"):
        here = [result for result in everything if result.view == view]
        if here:
            lines += [f"### {VIEW_NAMES[view]}", "", *class_table(here, "wire"), ""]
    path.write_text("\n".join(lines))
    return path
