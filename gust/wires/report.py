"""Wire study report"""

import csv
import statistics
from pathlib import Path

from gust.wires import gate as gatelib
from gust.wires import reference
from gust.wires.configurations import FLIGHT_SHARE

FIGURES = (
    ("model", "model"),
    ("whole", "whole two-pole root"),
    ("elmore", "Elmore"),
    ("ltra", "LTRA"),
)

GROUP_TITLES = {
    "beyond": "beyond the family (time of flight over 0.1 M1)",
    "near-double": "real, D under 0.40 b^2",
    "long": "long lines behind the drive table's drivers",
}

COLUMNS = [
    "configuration", "group", "gated", "pole_class", "layer", "length_um",
    "flight_over_m1", "damping", "d_over_b2", "ladder_far_ps", "ltra_far_ps",
    "model_far_ps", "whole_far_ps", "elmore_ps", "model_error_pct", "whole_error_pct",
    "elmore_error_pct", "ltra_error_pct", "ladder_near_ps", "model_near_ps",
    "near_error_pct", "model_reason", "ltra_form", "ladder_seconds", "ltra_seconds",
    "failed",
]

# runs of each reference named in the table of the slowest
SLOWEST = 5


def _percent(value):
    return "-" if value is None else f"{100 * value:+.3f} %"


def _picoseconds(value):
    return "-" if value is None else f"{value * 1e12:.4f}"


def _over(outcomes, figure):
    """Count of configurations whose figure misses the model's bound or has none."""
    count = 0
    for outcome in outcomes:
        judged = gatelib.Judged(
            outcome.name, outcome.value(figure), outcome.ladder_far, gatelib.MODEL_SHARE
        )
        count += not judged.passed
    return count


def _seconds(run):
    return "-" if run.seconds is None else f"{run.seconds:.2f}"


def _near_summary(outcomes):
    """Worst near-end difference in ps and the median relative error.

    The near end of a line behind Ls can cross its 50 % within a fraction of
    a ps on the ladder, where a relative error says little, so the worst is
    given in ps.
    """
    pairs = [
        (outcome.near.delay - outcome.ladder_near, outcome.near_error())
        for outcome in outcomes
        if outcome.near.delay is not None and outcome.ladder_near is not None
    ]
    if not pairs:
        return None, None
    worst = max((difference for difference, _ in pairs), key=abs)
    relative = [error for _, error in pairs if error is not None]
    return worst, statistics.median(relative) if relative else None


def class_table(outcomes):
    """Markdown rows of worst and median errors of each figure."""
    lines = [
        "| figure | count | worst error | median error | no delay | over 5 % or 0.1 ps |",
        "|---|---|---|---|---|---|",
    ]
    for figure, title in FIGURES:
        worst, median, missing = gatelib.summary(outcomes, figure)
        lines.append(
            f"| {title} | {len(outcomes)} | {_percent(worst)} | {_percent(median)} | {missing}"
            f" | {_over(outcomes, figure)} |"
        )
    worst, median = _near_summary(outcomes)
    shown = "-" if worst is None else f"{worst * 1e12:+.4f} ps"
    lines.append(
        f"| near end, model (not gated) | {len(outcomes)} | {shown}"
        f" | {_percent(median)} | - | - |"
    )
    return lines


def configuration_rows(outcomes):
    lines = [
        "| configuration | class | layer | length um | flight / M1 | damping | D / b^2"
        " | ladder ps | model | whole root | Elmore | LTRA | LTRA form |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    ordered = sorted(outcomes, key=lambda outcome: (outcome.pole_class, outcome.flight_ratio))
    for outcome in ordered:
        lines.append(
            f"| {outcome.name} | {outcome.pole_class} | {outcome.configuration.layer}"
            f" | {outcome.configuration.length_um:.0f} | {outcome.flight_ratio:.4f}"
            f" | {outcome.damping:.4g} | {outcome.discriminant_ratio:.4g}"
            f" | {_picoseconds(outcome.ladder_far)} | {_percent(outcome.error('model'))}"
            f" | {_percent(outcome.error('whole'))} | {_percent(outcome.error('elmore'))}"
            f" | {_percent(outcome.error('ltra'))} | {outcome.ltra_form} |"
        )
    return lines


def failure_rows(outcomes):
    """Markdown rows of every failed reference run, with ngspice's own line."""
    failed = [(outcome, run) for outcome in outcomes for run in outcome.failures]
    if not failed:
        return ["No reference run failed."]
    lines = [
        "| configuration | group | reference | ngspice's first error line | seconds |",
        "|---|---|---|---|---|",
    ]
    for outcome, run in failed:
        said = run.said or f"no error line; {run.message}"
        lines.append(
            f"| {outcome.name} | {outcome.configuration.group} | {run.reference}"
            f" | {said.replace('|', '/')} | {_seconds(run)} |"
        )
    return lines


def slowest_rows(outcomes, count=SLOWEST):
    """Markdown rows of the slowest ladder and LTRA runs, failed ones included."""
    lines = [
        "| reference | configuration | group | seconds | result |",
        "|---|---|---|---|---|",
    ]
    for name, pick in (("ladder", lambda outcome: outcome.ladder),
                       ("LTRA", lambda outcome: outcome.ltra)):
        runs = [(outcome, pick(outcome)) for outcome in outcomes]
        timed = [(outcome, run) for outcome, run in runs if run.seconds is not None]
        timed.sort(key=lambda pair: -pair[1].seconds)
        for outcome, run in timed[:count]:
            result = "failed" if isinstance(run, reference.Failed) else "ran"
            lines.append(
                f"| {name} | {outcome.name} | {outcome.configuration.group}"
                f" | {_seconds(run)} | {result} |"
            )
    return lines


def write_markdown(path, outcomes, verdicts, heading, sources):
    """build/reports/wires.md: the gate, the family by class and the map."""
    lines = [f"# {heading}", ""]
    lines += [f"{line}  " for line in sources]
    lines += [
        "",
        "Every time is the far end's 50 % of the source step, after the step's own 50 %."
        " Errors are relative to the 100-section ladder. The gate holds the model to"
        f" {100 * gatelib.MODEL_SHARE:g} % or {gatelib.FLOOR * 1e12:g} ps in each pole"
        f" class, and LTRA to {100 * gatelib.LTRA_SHARE:g} % or"
        f" {gatelib.FLOOR * 1e12:g} ps, on the gated family (time of flight at most 0.1 M1,"
        " and in the real class D of at least 0.40 b^2). Elmore and the whole two-pole"
        " root are reported beside the model and never gated.",
        "",
        "## Gate",
        "",
        "| gate | configurations | result |",
        "|---|---|---|",
    ]
    for item in verdicts:
        lines.append(f"| {item.gate} | {item.count} | {item.describe().split(': ', 1)[1]} |")

    # LTRA forms, failed and slowest runs
    dropped = [outcome.name for outcome in outcomes if outcome.ltra_form == "RC, L dropped"]
    lines += [
        "",
        "## Reference runs",
        "",
        f"LTRA ran {len(dropped)} configuration{'s' if len(dropped) != 1 else ''} in its RC"
        f" form with L dropped, where alpha t = R t / 2L at the window's end reaches"
        f" {reference.KERNEL_LIMIT:g}: {', '.join(dropped) or 'none'}.",
        "",
        "### Failed runs",
        "",
        "A failed run gives no value. In the gated family it fails its class's gate, and in"
        " the map it stands on signoff/pending by name.",
        "",
    ]
    lines += failure_rows(outcomes)
    lines += ["", f"### Slowest runs, {SLOWEST} of each reference", ""]
    lines += slowest_rows(outcomes)

    # gated family by class, without the configurations whose ladder failed
    outcomes = [outcome for outcome in outcomes if outcome.ladder_far is not None]
    gated = [outcome for outcome in outcomes if outcome.gated]
    lines += ["", "## Gated family", ""]
    for kind in gatelib.CLASSES:
        members = [outcome for outcome in gated if outcome.pole_class == kind]
        lines += [f"### {kind} class", ""]
        lines += class_table(members) if members else ["No configuration."]
        lines.append("")

    # map by group and class
    lines += ["## Map", "", "The map is run and reported, never gated.", ""]
    mapped = [outcome for outcome in outcomes if not outcome.gated]
    for group, title in GROUP_TITLES.items():
        members = [outcome for outcome in mapped if outcome.configuration.group == group]
        lines += [f"### {title}", ""]
        if not members:
            lines += ["No configuration.", ""]
            continue
        for kind in gatelib.CLASSES:
            of_class = [outcome for outcome in members if outcome.pole_class == kind]
            if of_class:
                lines += [f"{kind} class:", ""] + class_table(of_class) + [""]
        lines += configuration_rows(members) + [""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def write_table(path, outcomes):
    """build/reports/wires.csv: every configuration's figures."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    def picoseconds(value):
        return "" if value is None else f"{value * 1e12:.6g}"

    def percent(value):
        return "" if value is None else f"{100 * value:.6g}"

    def seconds(run):
        return "" if run.seconds is None else f"{run.seconds:.3f}"

    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for outcome in outcomes:
            writer.writerow([
                outcome.name, outcome.configuration.group, int(outcome.gated),
                outcome.pole_class, outcome.configuration.layer,
                f"{outcome.configuration.length_um:.6g}", f"{outcome.flight_ratio:.6g}",
                f"{outcome.damping:.6g}", f"{outcome.discriminant_ratio:.6g}",
                picoseconds(outcome.ladder_far), picoseconds(outcome.ltra_far),
                picoseconds(outcome.far.delay), picoseconds(outcome.far.whole),
                picoseconds(outcome.far.elmore), percent(outcome.error("model")),
                percent(outcome.error("whole")), percent(outcome.error("elmore")),
                percent(outcome.error("ltra")), picoseconds(outcome.ladder_near),
                picoseconds(outcome.near.delay), percent(outcome.near_error()),
                outcome.far.reason or "", outcome.ltra_form, seconds(outcome.ladder),
                seconds(outcome.ltra), " ".join(run.reference for run in outcome.failures),
            ])
    return path


def write_plot(path, outcomes):
    """PNG of the model's error against flight over M1 and against damping."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours = {"real": "tab:blue", "double": "tab:green", "complex": "tab:red"}
    figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.5), sharey=True)
    for kind in gatelib.CLASSES:
        for gated, marker, label in ((True, "o", "gated"), (False, "x", "map")):
            chosen = [
                outcome for outcome in outcomes
                if outcome.pole_class == kind and outcome.gated == gated
                and outcome.error("model") is not None
            ]
            if not chosen:
                continue
            errors = [max(abs(100 * outcome.error("model")), 1e-4) for outcome in chosen]
            flights = [max(outcome.flight_ratio, 1e-4) for outcome in chosen]
            dampings = [outcome.damping for outcome in chosen]
            style = dict(color=colours[kind], marker=marker, linestyle="none", markersize=5)
            axes[0].plot(flights, errors, label=f"{kind}, {label}", **style)
            axes[1].plot(dampings, errors, **style)

    # mark the bound and the family's edge
    for axis in axes:
        axis.axhline(100 * gatelib.MODEL_SHARE, color="black", linewidth=0.8, linestyle="--")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].axvline(FLIGHT_SHARE, color="grey", linewidth=0.8, linestyle=":")
    axes[0].set_xlabel("time of flight / M1 (L = 0 drawn at 1e-4)")
    axes[1].set_xlabel("damping b / (2 sqrt(c))")
    axes[0].set_ylabel("|far-end model error| against the ladder, %")
    axes[0].legend(fontsize=7)
    figure.suptitle("Wire model against the 100-section ladder (dashed: 5 %)")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path

