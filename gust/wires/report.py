"""Wire study report"""

import csv
import statistics
from pathlib import Path

from gust.wires import gate as gatelib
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
    "near_error_pct", "model_reason",
]


def _percent(value):
    return "-" if value is None else f"{100 * value:+.3f} %"


def _picoseconds(value):
    return "-" if value is None else f"{value * 1e12:.4f}"


def _over(outcomes, figure):
    """Count of configurations whose figure misses the model's bound or has none."""
    count = 0
    for outcome in outcomes:
        value = {
            "model": outcome.far.delay,
            "whole": outcome.far.whole,
            "elmore": outcome.far.elmore,
            "ltra": outcome.ltra.far,
        }[figure]
        judged = gatelib.Judged(outcome.name, value, outcome.ladder.far, gatelib.MODEL_SHARE)
        count += not judged.passed
    return count


def _near_summary(outcomes):
    """Worst near-end difference in ps and the median relative error.

    The near end of a line behind Ls can cross its 50 % within a fraction of
    a ps on the ladder, where a relative error says little, so the worst is
    given in ps.
    """
    pairs = [
        (outcome.near.delay - outcome.ladder.near, outcome.near_error())
        for outcome in outcomes if outcome.near.delay is not None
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
        " | ladder ps | model | whole root | Elmore | LTRA |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    ordered = sorted(outcomes, key=lambda outcome: (outcome.pole_class, outcome.flight_ratio))
    for outcome in ordered:
        lines.append(
            f"| {outcome.name} | {outcome.pole_class} | {outcome.configuration.layer}"
            f" | {outcome.configuration.length_um:.0f} | {outcome.flight_ratio:.4f}"
            f" | {outcome.damping:.4g} | {outcome.discriminant_ratio:.4g}"
            f" | {_picoseconds(outcome.ladder.far)} | {_percent(outcome.error('model'))}"
            f" | {_percent(outcome.error('whole'))} | {_percent(outcome.error('elmore'))}"
            f" | {_percent(outcome.error('ltra'))} |"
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

    # gated family by class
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

    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for outcome in outcomes:
            writer.writerow([
                outcome.name, outcome.configuration.group, int(outcome.gated),
                outcome.pole_class, outcome.configuration.layer,
                f"{outcome.configuration.length_um:.6g}", f"{outcome.flight_ratio:.6g}",
                f"{outcome.damping:.6g}", f"{outcome.discriminant_ratio:.6g}",
                picoseconds(outcome.ladder.far), picoseconds(outcome.ltra.far),
                picoseconds(outcome.far.delay), picoseconds(outcome.far.whole),
                picoseconds(outcome.far.elmore), percent(outcome.error("model")),
                percent(outcome.error("whole")), percent(outcome.error("elmore")),
                percent(outcome.error("ltra")), picoseconds(outcome.ladder.near),
                picoseconds(outcome.near.delay), percent(outcome.near_error()),
                outcome.far.reason or "",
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

