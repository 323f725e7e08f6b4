"""Error histograms"""

import math
from pathlib import Path

# width of each bin, in percent
BIN_PERCENT = 2.0


def edges_of(values, width=BIN_PERCENT):
    """Bin edges on multiples of width that hold every value.

    A value on a multiple of width is an edge itself, so the last edge lies
    one width above the largest value where that one sits on an edge.
    """
    values = [value for value in values]
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"error {value!r} is not a finite number")
    if not values:
        return [-width, 0.0, width]
    low = math.floor(min(values) / width)
    high = math.floor(max(values) / width) + 1
    return [index * width for index in range(low, high + 1)]


def counts_of(values, edges):
    """Count of values in each bin [edge, next edge); a value past the last edge fails."""
    counts = [0] * (len(edges) - 1)
    for value in values:
        if not edges[0] <= value < edges[-1]:
            raise ValueError(f"error {value!r} lies outside the edges {edges[0]} to {edges[-1]}")
        index = 0
        while not value < edges[index + 1]:
            index += 1
        counts[index] += 1
    return counts


def histogram(values_by_class, classes, width=BIN_PERCENT):
    """Shared edges and each named class's counts; a class without values counts zeros.

    A class of values_by_class that classes does not name fails, so that no
    stage is dropped unseen.
    """
    unknown = sorted(set(values_by_class) - set(classes))
    if unknown:
        raise ValueError(f"class {unknown[0]!r} is not one of {', '.join(classes)}")
    every = [value for values in values_by_class.values() for value in values]
    edges = edges_of(every, width)
    return edges, {name: counts_of(values_by_class.get(name, []), edges) for name in classes}


def markdown(title, edges, counts, bound=None):
    """A table of bins by class, with each class's count in its heading."""
    classes = list(counts)
    lines = [f"#### {title}", ""]
    if bound is not None:
        lines += [f"Bound: {bound:g} % either way.", ""]
    lines += [
        "| bin (%) | " + " | ".join(
            f"{name} ({sum(counts[name])})" for name in classes
        ) + " |",
        "|---|" + "---|" * len(classes),
    ]
    for index in range(len(edges) - 1):
        row = [str(counts[name][index]) for name in classes]
        lines.append(f"| {edges[index]:+g} to {edges[index + 1]:+g} | " + " | ".join(row) + " |")
    return lines + [""]


def plot(path, title, edges, counts, bound=None):
    """PNG of one histogram: a panel per class, empty panels drawn as such."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    classes = list(counts)
    figure, axes = pyplot.subplots(
        1, len(classes), figsize=(3.2 * len(classes), 3.2), sharey=True, squeeze=False
    )
    widths = [high - low for low, high in zip(edges, edges[1:])]
    for axis, name in zip(axes[0], classes):
        axis.bar(edges[:-1], counts[name], width=widths, align="edge", edgecolor="black",
                 linewidth=0.5)
        low, high = edges[0], edges[-1]
        if bound is not None:
            low, high = min(low, -1.1 * bound), max(high, 1.1 * bound)
        axis.set_xlim(low, high)
        total = sum(counts[name])
        axis.set_title(f"{name}, {total} stages" if total else f"{name}, no stage", fontsize=8)
        axis.set_xlabel("error (%)", fontsize=8)
        axis.tick_params(labelsize=7)

        # draw the bound where one applies
        if bound is not None:
            for side in (-bound, bound):
                axis.axvline(side, color="red", linewidth=0.8, linestyle="--")
    axes[0][0].set_ylabel("stages", fontsize=8)
    figure.suptitle(title if bound is None else f"{title} (dashed: {bound:g} %)", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
