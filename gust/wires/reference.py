"""ngspice reference of a wire"""

import math
import time
from dataclasses import dataclass

from gust.spice.runner import SpiceError, render, run_deck_timed

# sections of the reference ladder
LADDER_SECTIONS = 100

# LTRA sections of a line with G > 0 that is not an RG line
LTRA_SECTIONS = 20

# rise of the step source, in s
RISE = 1e-15

# The window spans this many times the line's slowest time scale, and the
# largest step is the window over STEPS. A window whose measure fails is
# widened by RETRY_FACTOR, at most RETRIES times.
WINDOW_SPANS = 2
STEPS = 2000
RETRY_FACTOR = 4.0
RETRIES = 2

# LTRA's window ends at this multiple of the ladder's far-end time
LTRA_WINDOW = 1.2

# LTRA drops history terms that add less than this share to its
# convolutions. At ngspice's default, reltol, a 100 um metal1 line with
# R twice its Z0 came out 1.6 % early against the ladder, and at 1e-4 0.3 %.
LTRA_COMPACTION = 1e-4

# LTRA's RLC kernels are products of exp(-beta t) and Bessel functions of
# alpha t, alpha = R/2L, each of which overflows past alpha t = ln(DBL_MAX)
# = 709.78. ngspice then ends with "Timestep too small" at that time, for
# any step, section count or step option. A window that reaches this alpha t
# runs LTRA's RC form with L dropped, and the report names it.
KERNEL_LIMIT = 700.0

# measured values of every reference deck
NAMES = ("far", "near")


@dataclass(frozen=True)
class Line:
    """One wire configuration in SI units.

    resistance, inductance, conductance and capacitance are the totals of
    the line of the given length. The source is source_resistance and
    source_inductance in series, and load_capacitance sits at the far end.
    """

    name: str
    length: float
    resistance: float
    inductance: float
    conductance: float
    capacitance: float
    source_resistance: float
    source_inductance: float
    load_capacitance: float

    @property
    def time_of_flight(self):
        return math.sqrt(self.inductance * self.capacitance)

    @property
    def span(self):
        """Slowest time scale of the circuit: RC, LC and flight added, in s."""
        total = self.capacitance + self.load_capacitance
        return (
            (self.source_resistance + self.resistance) * total
            + math.sqrt((self.source_inductance + self.inductance) * total)
            + self.time_of_flight
        )


@dataclass(frozen=True)
class Ends:
    """50 % times of the far and near end after the step's 50 %, in s.

    seconds is the wall time of the ngspice runs that gave them, and window
    the stop time of the deck that did, where measure ran them.
    """

    far: float
    near: float
    seconds: float | None = None
    window: float | None = None


@dataclass(frozen=True)
class Failed:
    """A reference run that gave no values: ngspice's line and the wall time."""

    reference: str
    message: str
    said: str | None
    seconds: float


def _value(number):
    return f"{number:.9e}"


def _driver(line):
    lines = []
    if line.source_resistance > 0:
        lines.append(f"rs in source {_value(line.source_resistance)}")
    else:
        lines.append("vrs in source 0")
    if line.source_inductance > 0:
        lines.append(f"ls source n0 {_value(line.source_inductance)}")
    else:
        lines.append("vls source n0 0")
    return "\n".join(lines)


def _load(line, node):
    if line.load_capacitance > 0:
        return f"ct {node} 0 {_value(line.load_capacitance)}"
    return "* none"


def _window(line, factor, expected=None):
    """Stop time and largest step: from the line's span, or from an expected far-end time."""
    if expected is None:
        stop = WINDOW_SPANS * line.span * factor
    else:
        stop = LTRA_WINDOW * expected * factor
    return stop, stop / STEPS


def _joint(index):
    return f"n{index}"


def _shunts(line, sections, conductance_only=False, joint=_joint, prefix=""):
    """Shunt elements at the joints: a full share inside, half at each end."""
    lines = []
    for node in range(sections + 1):
        share = 0.5 if node in (0, sections) else 1.0
        if not conductance_only:
            lines.append(
                f"c{prefix}{node} {joint(node)} 0 {_value(share * line.capacitance / sections)}"
            )
        if line.conductance > 0:
            resistance = sections / (share * line.conductance)
            lines.append(f"rg{prefix}{node} {joint(node)} 0 {_value(resistance)}")
    return lines


def _fields(line, title, threshold, sections, elements, factor, expected=None):
    """Template fields that the ladder and the LTRA deck share."""
    stop, step = _window(line, factor, expected)
    return dict(
        title=title,
        name=line.name,
        sections=sections,
        rise=_value(RISE),
        driver=_driver(line),
        line="\n".join(elements),
        load=_load(line, f"n{sections}"),
        step=_value(step),
        stop=_value(stop),
        threshold=f"{threshold:g}",
        far=f"n{sections}",
        near="n0",
    )


def ladder_elements(line, sections=LADDER_SECTIONS, joint=_joint, prefix=""):
    """Elements of the line as a ladder of pi sections.

    joint(i) names the node at joint i, from the near end at 0 to the far
    end at sections. prefix keeps the element names of several ladders in
    one deck apart. The source, driver and load are not included.
    """
    elements = []
    for section in range(sections):
        near, far = joint(section), joint(section + 1)
        middle = f"m{prefix}{section}"
        resistance = _value(line.resistance / sections)
        if line.inductance > 0:
            elements.append(f"r{prefix}{section} {near} {middle} {resistance}")
            elements.append(
                f"l{prefix}{section} {middle} {far} {_value(line.inductance / sections)}"
            )
        else:
            elements.append(f"r{prefix}{section} {near} {far} {resistance}")
    elements += _shunts(line, sections, joint=joint, prefix=prefix)
    return elements


def ladder_deck(line, title, threshold=0.5, factor=1.0, sections=LADDER_SECTIONS):
    """Deck of the line as a ladder of pi sections."""
    elements = ladder_elements(line, sections)
    return render("ladder.sp", **_fields(line, title, threshold, sections, elements, factor))


def kernel_argument(line, stop):
    """alpha t = R t / 2L of LTRA's RLC kernels at the window's end, or 0 for L = 0."""
    if line.inductance == 0:
        return 0.0
    return line.resistance * stop / (2 * line.inductance)


def drops_inductance(line, stop):
    """Whether LTRA runs the line in its RC form for a window ending at stop."""
    return kernel_argument(line, stop) >= KERNEL_LIMIT


def ltra_sections(line):
    """LTRA sections of a line: one, or LTRA_SECTIONS where G needs lumping."""
    pure_rg = line.inductance == 0 and line.capacitance == 0
    return 1 if line.conductance == 0 or pure_rg else LTRA_SECTIONS


def ltra_deck(line, title, threshold=0.5, factor=1.0, expected=None):
    """Deck of the line as ngspice's LTRA, in sections where G > 0.

    expected, the ladder's far-end time, sizes the window where given. LTRA
    convolves each line's whole history at every step, so its cost grows
    with the square of the steps, and a window that ends soon after the
    crossing saves most of it.
    """
    sections = ltra_sections(line)
    elements = [f"o{section} n{section} 0 n{section + 1} 0 line" for section in range(sections)]
    lumped = sections > 1
    if lumped:
        elements += _shunts(line, sections, conductance_only=True)

    # drop L where the RLC kernels would overflow inside the window
    stop, _ = _window(line, factor, expected)
    dropped = drops_inductance(line, stop)
    if dropped:
        form = (
            f"* RC form: alpha t = {kernel_argument(line, stop):.6g} at the window's end"
            f" reaches {KERNEL_LIMIT:g}, so L = {_value(line.inductance)} H is dropped"
        )
    else:
        form = "* RLC form" if line.inductance > 0 else "* RC form: the line has no L"
    inductance = 0.0 if dropped else line.inductance
    return render(
        "ltra.sp",
        **_fields(line, title, threshold, sections, elements, factor, expected),
        form=form,
        r_per_m=_value(line.resistance / line.length),
        l_per_m=_value(inductance / line.length),
        g_per_m=_value(0.0 if lumped else line.conductance / line.length),
        c_per_m=_value(line.capacitance / line.length),
        section_m=_value(line.length / sections),
        compaction=f"{LTRA_COMPACTION:g}",
    )


def ltra_weight(line):
    """Rough order of an LTRA run's cost: its sections times its length."""
    return ltra_sections(line) * line.length


def _check(values, deck, log):
    # The near end crosses at 0 behind an ideal source, and never before.
    if not values["far"] > 0:
        raise SpiceError(f"far end 50 % time {values['far']!r} s in {deck} (log {log})")
    if not values["near"] >= 0:
        raise SpiceError(f"near end 50 % time {values['near']!r} s in {deck} (log {log})")


def measure(kit, build_deck, line, title, run_folder, cache=None, failed=None, threshold=0.5,
            **options):
    """Far and near 50 % times of one line from the deck that build_deck gives.

    options go to build_deck. A window in which a measure fails is widened
    and run again, a fixed number of times, and the last failure is raised.
    The seconds of the failed attempts count in the result's time.
    """
    factor = 1.0
    spent = 0.0
    for attempt in range(RETRIES + 1):
        deck = build_deck(line, title, threshold, factor, **options)
        started = time.monotonic()
        try:
            values, seconds = run_deck_timed(
                kit, deck, NAMES, run_folder, cache, failed, check=_check
            )
        except SpiceError:
            spent += time.monotonic() - started
            if attempt == RETRIES:
                raise
            factor *= RETRY_FACTOR
            continue
        stop, _ = _window(line, factor, options.get("expected"))
        return Ends(values["far"], values["near"], spent + seconds, stop)
