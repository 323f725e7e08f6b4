"""Wire gate"""

import math
import statistics
from dataclasses import dataclass

from gust.wires import configurations as configlib
from gust.wires import delay as delaylib
from gust.wires import reference

# the wire gate: model against the ladder in each class, LTRA against the ladder
MODEL_SHARE = 0.05
LTRA_SHARE = 0.01
FLOOR = 0.1e-12

CLASSES = (delaylib.REAL, delaylib.DOUBLE, delaylib.COMPLEX)


@dataclass(frozen=True)
class Outcome:
    """Model, baselines and references of one configuration.

    ladder and ltra each hold the run's Ends, or its Failed record.
    """

    configuration: configlib.Configuration
    line: reference.Line
    moments: object
    far: delaylib.Delay
    near: delaylib.Delay
    ladder: reference.Ends | reference.Failed
    ltra: reference.Ends | reference.Failed
    gated: bool

    @property
    def name(self):
        return self.configuration.name

    @property
    def failures(self):
        """Failed records of the reference runs, ladder first."""
        return tuple(
            run for run in (self.ladder, self.ltra) if isinstance(run, reference.Failed)
        )

    @property
    def ladder_far(self):
        return self.ladder.far if isinstance(self.ladder, reference.Ends) else None

    @property
    def ladder_near(self):
        return self.ladder.near if isinstance(self.ladder, reference.Ends) else None

    @property
    def ltra_far(self):
        return self.ltra.far if isinstance(self.ltra, reference.Ends) else None

    @property
    def ltra_form(self):
        """LTRA's form of the line: RLC, RC, RC with L dropped, or none where it failed."""
        if not isinstance(self.ltra, reference.Ends):
            return "failed"
        if self.line.inductance == 0:
            return "RC"
        if reference.drops_inductance(self.line, self.ltra.window):
            return "RC, L dropped"
        return "RLC"

    @property
    def pole_class(self):
        return self.far.pole_class

    @property
    def flight_ratio(self):
        """Time of flight over M1."""
        return self.line.time_of_flight / self.moments.b

    @property
    def damping(self):
        """b / (2 sqrt(c)) of the far end's denominator."""
        return self.moments.b / (2 * math.sqrt(self.moments.c))

    @property
    def discriminant_ratio(self):
        return configlib.discriminant_ratio(self.moments)

    def value(self, figure):
        """Far-end time of model, whole, elmore or ltra, or None."""
        return {
            "model": self.far.delay,
            "whole": self.far.whole,
            "elmore": self.far.elmore,
            "ltra": self.ltra_far,
        }[figure]

    def error(self, figure):
        """Relative far-end error of a figure against the ladder, or None."""
        value = self.value(figure)
        if value is None or self.ladder_far is None:
            return None
        return value / self.ladder_far - 1

    def near_error(self):
        """Relative near-end error of the model against the ladder."""
        if self.near.delay is None or self.ladder_near is None or self.ladder_near <= 0:
            return None
        return self.near.delay / self.ladder_near - 1


@dataclass(frozen=True)
class Judged:
    """One value against its reference and the bound of share or floor."""

    name: str
    value: float | None
    reference: float | None
    share: float
    floor: float = FLOOR

    @property
    def allowance(self):
        return max(self.share * abs(self.reference), self.floor)

    @property
    def use(self):
        """Error over its allowance: 1 at the bound, infinite without a value or reference."""
        if self.value is None or self.reference is None:
            return math.inf
        return abs(self.value - self.reference) / self.allowance

    @property
    def passed(self):
        return self.use <= 1


@dataclass(frozen=True)
class Verdict:
    """One gate: its worst configuration and every configuration that missed."""

    gate: str
    count: int
    worst: Judged | None
    misses: tuple

    @property
    def passed(self):
        return self.count > 0 and not self.misses

    def describe(self):
        if self.count == 0:
            return f"{self.gate}: no configuration in the gated family to judge"
        worst = self.worst
        if worst.reference is None:
            shown = f"no ladder value at {worst.name}"
        elif worst.value is None:
            shown = f"no delay at {worst.name}"
        else:
            difference = worst.value - worst.reference
            shown = (
                f"{100 * difference / worst.reference:+.3f} % ({difference * 1e12:+.4f} ps)"
                f" at {worst.name}"
            )
        bound = f"{100 * worst.share:g} % or {worst.floor * 1e12:g} ps"
        state = "passed" if self.passed else f"missed on {len(self.misses)}"
        plural = "s" if self.count != 1 else ""
        return (
            f"{self.gate}: {self.count} configuration{plural}, worst {shown}, bound {bound},"
            f" {state}"
        )


def worst_of(judged):
    """The judged value with the largest use of its allowance, the first of equals."""
    worst = None
    for item in judged:
        if worst is None or item.use > worst.use:
            worst = item
    return worst


def verdict(gate, judged):
    judged = list(judged)
    misses = tuple(item.name for item in judged if not item.passed)
    return Verdict(gate, len(judged), worst_of(judged), misses)


def judge(outcomes):
    """Verdicts of the wire gate on the gated family.

    Each pole class holds its far-end model delay to the ladder, and LTRA
    holds its far end to the ladder on every configuration of the family. A
    model that returns no delay misses, and so does a configuration whose
    ladder or LTRA run failed.
    """
    gated = [outcome for outcome in outcomes if outcome.gated]
    verdicts = []
    for kind in CLASSES:
        verdicts.append(verdict(
            f"wire gate, {kind} class, model against the ladder",
            (
                Judged(outcome.name, outcome.far.delay, outcome.ladder_far, MODEL_SHARE)
                for outcome in gated if outcome.pole_class == kind
            ),
        ))
    verdicts.append(verdict(
        "wire gate, LTRA against the ladder",
        (
            Judged(outcome.name, outcome.ltra_far, outcome.ladder_far, LTRA_SHARE)
            for outcome in gated
        ),
    ))
    return verdicts


def summary(outcomes, figure):
    """Worst and median relative error of a figure, and the count without one."""
    errors = [outcome.error(figure) for outcome in outcomes]
    found = [error for error in errors if error is not None]
    if not found:
        return None, None, len(errors)
    worst = max(found, key=abs)
    return worst, statistics.median(found), len(errors) - len(found)

