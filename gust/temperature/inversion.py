"""Temperature inversion"""

import csv
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

COLD_C = -40.0
HOT_C = 125.0
SPAN_K = HOT_C - COLD_C

EDGES = ("rise", "fall")

CSV_COLUMNS = [
    "cell", "pin", "side_state", "edge", "inversion_v", "coefficient_low_per_k",
    "coefficient_high_per_k",
]


@dataclass(frozen=True)
class ArcSweep:
    """Delays of one arc and output edge over the sweep's supplies, cold and hot, in s."""

    cell: str
    pin: str
    side_state: str
    edge: str
    voltages: tuple
    cold: tuple
    hot: tuple


@dataclass(frozen=True)
class InversionRow:
    """Inversion voltages of one arc and output edge, with its coefficient at both ends.

    crossings holds every voltage where the coefficient changes sign, in V,
    rising. first and last are the coefficients at the lowest and highest
    voltage, in 1/K. coefficients and voltages hold the coefficient at every
    supply of the sweep and those supplies; a row built without coefficients
    takes its sign from first and last.
    """

    cell: str
    pin: str
    side_state: str
    edge: str
    crossings: tuple
    first: float
    last: float
    coefficients: tuple = ()
    voltages: tuple = ()

    @property
    def sign(self):
        """The coefficient's sign where it keeps one: "positive", "negative" or None.

        A coefficient that only touches zero keeps its sign. One that crosses
        zero, or is zero at every voltage, has none.
        """
        if self.crossings:
            return None
        nonzero = [value for value in (self.coefficients or (self.first, self.last)) if value]
        if not nonzero:
            return None
        return "positive" if nonzero[0] > 0 else "negative"


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def coefficient(cold, hot):
    """(hot - cold) / (SPAN_K x (hot + cold) / 2), in 1/K, from delays in s.

    The mean of the hot and cold delays is the reference, since the sweep
    runs no deck at 25 C.
    """
    for value in (cold, hot):
        if not _is_number(value) or not math.isfinite(value) or value <= 0:
            raise ValueError(
                f"cold delay {cold!r} and hot delay {hot!r}: each must be a finite number"
                " above zero"
            )
    return (hot - cold) / (SPAN_K * (hot + cold) / 2)


def _check_voltages(voltages, what):
    """Fail unless voltages are at least two finite numbers, strictly rising."""
    if len(voltages) < 2:
        raise ValueError(f"{what}: {len(voltages)} voltages, at least 2 needed")
    for value in voltages:
        if not _is_number(value) or not math.isfinite(value):
            raise ValueError(f"{what}: voltage {value!r} is not a finite number")
    for low, high in zip(voltages, voltages[1:]):
        if not low < high:
            raise ValueError(f"{what}: voltages do not rise strictly ({low!r} then {high!r})")


def coefficients(sweep):
    """The temperature coefficient at each voltage of an ArcSweep, in 1/K."""
    what = f"{sweep.cell} pin {sweep.pin} {sweep.edge}"
    if sweep.edge not in EDGES:
        raise ValueError(f"{what}: unknown output edge {sweep.edge!r}")
    try:
        lengths = [len(sweep.voltages), len(sweep.cold), len(sweep.hot)]
    except TypeError:
        raise ValueError(f"{what}: voltages, cold and hot delays must be sequences") from None
    if len(set(lengths)) != 1:
        raise ValueError(
            f"{what}: {lengths[0]} voltages, {lengths[1]} cold and {lengths[2]} hot delays"
        )
    _check_voltages(sweep.voltages, what)

    # name the voltage of a missing or garbled delay
    found = []
    for voltage, cold, hot in zip(sweep.voltages, sweep.cold, sweep.hot):
        try:
            found.append(coefficient(cold, hot))
        except ValueError as error:
            raise ValueError(f"{what} at {voltage:g} V: {error}") from None
    return tuple(found)


def crossings(voltages, values):
    """Every voltage where values change sign, rising, by linear interpolation.

    Between neighbours of opposite sign the crossing is
    V_i + (V_i+1 - V_i) x c_i / (c_i - c_i+1). Exact zeros between values of
    opposite sign are one crossing, at that point, or at the middle of the
    zeros' voltages where several follow each other. Zeros at an end or
    between values of one sign are no crossing.
    """
    what = "crossings"
    try:
        lengths = len(voltages), len(values)
    except TypeError:
        raise ValueError(f"{what}: voltages and values must be sequences") from None
    if lengths[0] != lengths[1]:
        raise ValueError(f"{what}: {len(voltages)} voltages and {len(values)} values")
    _check_voltages(voltages, what)
    for value in values:
        if not _is_number(value) or not math.isfinite(value):
            raise ValueError(f"{what}: value {value!r} is not a finite number")

    # pair each nonzero value with the next one
    nonzero = [index for index, value in enumerate(values) if value != 0]
    found = []
    for low, high in zip(nonzero, nonzero[1:]):
        if (values[low] > 0) == (values[high] > 0):
            continue
        if high == low + 1:
            share = values[low] / (values[low] - values[high])
            found.append(voltages[low] + (voltages[high] - voltages[low]) * share)
        else:
            found.append((voltages[low + 1] + voltages[high - 1]) / 2)
    return tuple(found)


def inversion_rows(sweeps):
    """One InversionRow per ArcSweep, in the given order."""
    rows = []
    for sweep in sweeps:
        found = coefficients(sweep)
        rows.append(InversionRow(
            cell=sweep.cell, pin=sweep.pin, side_state=sweep.side_state, edge=sweep.edge,
            crossings=crossings(sweep.voltages, found), first=found[0], last=found[-1],
            coefficients=found, voltages=tuple(sweep.voltages),
        ))
    return rows


def none_text(voltages):
    """The text of an arc without a crossing, naming the sweep's range."""
    return f"none in {min(voltages):.2f} to {max(voltages):.2f} V"


def _ppm(value):
    return f"{value * 1e6:+.1f}"


def write_csv(path, rows, generator, command, voltages=None):
    """One line per row, headed by a comment naming the generator.

    generator names the program that wrote the file and command the command
    line that ran. The range of voltages names an arc without a crossing;
    without voltages, each row's own supplies give it.
    """
    if voltages is not None:
        _check_voltages(voltages, "csv")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {generator} with {command}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            inversion = " ".join(f"{voltage:.4f}" for voltage in row.crossings)
            if not row.crossings:
                supplies = row.voltages if voltages is None else voltages
                if not supplies:
                    raise ValueError(
                        f"{row.cell} pin {row.pin} {row.edge}: no crossing and no voltages"
                        " to name the range"
                    )
                inversion = none_text(supplies)
            writer.writerow([
                row.cell, row.pin, row.side_state, row.edge, inversion,
                f"{row.first:.6g}", f"{row.last:.6g}",
            ])
    return path


def _steps(voltages):
    """The sweep's voltages in words: a range with its step where the step is even."""
    steps = {round(high - low, 6) for low, high in zip(voltages, voltages[1:])}
    if len(steps) == 1:
        return (
            f"from {voltages[0]:.2f} to {voltages[-1]:.2f} V in {1000 * steps.pop():g} mV"
            f" steps ({len(voltages)} voltages)"
        )
    return "at " + ", ".join(f"{voltage:.3f}" for voltage in voltages) + " V"


def _inversion(row, voltages):
    if row.crossings:
        return ", ".join(f"{voltage:.3f}" for voltage in row.crossings)
    sign = row.sign or "zero throughout"
    return f"{none_text(voltages)}, {sign}"


def write_markdown(path, rows, command, sources, voltages):
    """build/reports/inversion.md: the inversion voltage of every arc and output edge.

    command is the command line that ran, sources names what was read, and
    voltages are the sweep's supplies, rising.
    """
    # Import the sweep here, not at the top, because it imports this module.
    from gust.temperature import sweep as sweeplib

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    _check_voltages(voltages, "report")
    low, high = voltages[0], voltages[-1]
    lines = [
        "# Temperature inversion",
        "",
        f"Generated by `{command}`.",
        f"Direct ngspice decks at tt, with an input slew of {sweeplib.SLEW_NS * 1000:g} ps and"
        f" a load of {sweeplib.LOAD_PF * 1000:g} fF, at VDD {_steps(voltages)}, each at"
        f" {COLD_C:g} and {HOT_C:g} C.",
        f"Sources: {sources}.",
        "",
        f"The temperature coefficient at each VDD is (d({HOT_C:g} C) - d({COLD_C:g} C)) /"
        f" ({SPAN_K:g} K x (d({HOT_C:g} C) + d({COLD_C:g} C)) / 2), the change of the delay"
        " relative to the mean of the hot and cold delays. The inversion voltage is where it"
        " changes sign, by linear interpolation between the two voltages around it.",
        "",
        f"| cell | pin | side state | edge | inversion voltage (V)"
        f" | coefficient at {low:.2f} V (ppm/K) | coefficient at {high:.2f} V (ppm/K) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row.cell} | {row.pin} | {row.side_state} | {row.edge}"
            f" | {_inversion(row, voltages)} | {_ppm(row.first)} | {_ppm(row.last)} |"
        )

    # count the arcs by their crossings
    crossing = [row for row in rows if row.crossings]
    several = [row for row in crossing if len(row.crossings) > 1]
    lines += [
        "",
        f"Result: {len(crossing)} of {len(rows)} arcs and edges change sign in the range,"
        f" {len(rows) - len(crossing)} do not, {len(several)} change sign more than once.",
        "",
    ]
    path.write_text("\n".join(lines))
    return path


def write_plots(folder, sweeps):
    """inversion_CELL.png per cell: the coefficient against VDD, a line per pin and edge."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # group the sweeps by cell, in the given order
    by_cell = {}
    for sweep in sweeps:
        by_cell.setdefault(sweep.cell, []).append((sweep, coefficients(sweep)))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, found in by_cell.items():
        figure, axis = pyplot.subplots(figsize=(5.0, 3.5))
        for sweep, values in found:
            label = f"{sweep.pin} {sweep.edge}"
            if sweep.side_state != "none":
                label += f", {sweep.side_state}"
            axis.plot(sweep.voltages, [value * 1e6 for value in values], marker=".",
                      linewidth=0.8, label=label)
        axis.axhline(0.0, color="black", linewidth=0.6)
        axis.set_xlabel("VDD (V)", fontsize=8)
        axis.set_ylabel("temperature coefficient (ppm/K)", fontsize=8)
        axis.set_title(f"{cell}, {COLD_C:g} to {HOT_C:g} C", fontsize=9)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
        figure.tight_layout()
        path = folder / f"inversion_{cell}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        paths.append(path)
    return paths
