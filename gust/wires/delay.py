"""Wire delay by pole class"""

import math
import numbers
from dataclasses import dataclass

from scipy.special import lambertw

REAL = "real"
DOUBLE = "double"
COMPLEX = "complex"

# |D| up to this share of b^2 counts as a double pole
DOUBLE_BAND = 1e-6

# the solver stops when two steps agree to this, or gives up after STEPS
AGREEMENT = 1e-9
STEPS = 100

# Refuse normalised thresholds below this. The response near t = 0 is a
# difference of terms near 1, good to about 1e-16 absolute, so a smaller
# level would be lost in its rounding.
SMALLEST_LEVEL = 1e-6

# Use the series of cos and sin(x)/x where |omega t| is below this, so that
# the response stays exact as the poles meet.
SERIES_PHASE = 1e-3

# Move a closed form's bracket end out from its rounding by this share,
# doubled at each step, for at most ROUNDING_STEPS steps.
ROUNDING_SHARE = 1e-12
ROUNDING_STEPS = 20

# Search for a bracket by doubling a time, in units of b, from this share of
# the shorter of b and c/b, for at most this many doublings.
SEARCH_START = 1e-6
SEARCH_DOUBLINGS = 200


@dataclass(frozen=True)
class Delay:
    """Delay of one wire end at a threshold, with its two baselines.

    Times are in s. delay is the model delay of the pole class, None where
    reason says why there is none. elmore is the first moment of the
    end's response, and whole the root of its whole two-pole response,
    None where whole_reason says why. steps and whole_steps count the
    solver's steps (0 for a closed form), and pole is the pole that a
    closed form used, in 1/s. threshold is the threshold normalised to the
    end's final value.
    """

    pole_class: str
    delay: float | None
    reason: str | None
    elmore: float
    whole: float | None
    whole_reason: str | None
    threshold: float
    steps: int = 0
    whole_steps: int = 0
    pole: float | None = None


@dataclass(frozen=True)
class _Solution:
    root: float | None
    steps: int
    reason: str | None


def pole_class(b, c):
    """Pole class of 1 + b s + c s^2 from the sign of D = b^2 - 4c."""
    discriminant = b * b - 4 * c
    if discriminant > DOUBLE_BAND * b * b:
        return REAL
    if discriminant < -DOUBLE_BAND * b * b:
        return COMPLEX
    return DOUBLE


def far_end_delay(b, c, a0, vth, steps=STEPS):
    """Far-end delay of (1/a0) / (1 + b s + c s^2) at vth of the step.

    The response settles at 1/a0, so the normalised threshold is vth a0.
    Where that is 1 or more, the far end never reaches vth and the result
    says so instead of giving a delay. steps bounds each solver run.
    """
    b = _positive("b", b)
    c = _not_negative("c", c)
    a0 = _positive("a0", a0)
    vth = _fraction("vth", vth)
    steps = _count("steps", steps)
    level = _level(vth * a0)
    kind = pole_class(b, c)

    # refuse a threshold the far end never reaches
    if level >= 1:
        reason = f"never reaches the threshold: vth a0 = {level:.9g} >= 1"
        return Delay(kind, None, reason, b, None, reason, level)

    response = _Response(c / (b * b), 0.0, 0.0)

    def whole_equation(tau):
        value, slope = response.at(tau, 1)
        return value - level, slope

    if kind == REAL:
        root = math.sqrt(b * b - 4 * c)

        # Take the dominant pole in the form that stays finite at c = 0,
        # where the fast pole leaves for minus infinity.
        s1 = -2 / (b + root)

        # Drop the fast exponential and solve the slow one for the level.
        # The pole spread 1 - s1/s2 is 2 sqrt(D) / (b + sqrt(D)), which is
        # 1 at c = 0 and needs no fast pole.
        spread = 2 * root / (b + root)
        delay = math.log(spread * (1 - level)) / s1

        # The dropped term only lifts the whole response, so it has passed
        # the level at the closed form's delay.
        if not delay > 0:
            whole = _Solution(None, 0, f"closed form {delay!r} s gives no bracket")
        else:
            high = _past_rounding(lambda tau: whole_equation(tau)[0], delay / b)
            whole = _solve(whole_equation, 0.0, high, delay / b, steps)
        return Delay(
            kind, delay, None, b, _seconds(whole, b), whole.reason, level,
            whole_steps=whole.steps, pole=s1,
        )

    if kind == DOUBLE:
        # Lambert-W form of the coincident poles at -2/b. With x = 2t/b,
        # (1 + x) e^-x = 1 - level has its positive root on the lower branch.
        branch = lambertw(-(1 - level) / math.e, -1)
        x = -1 - branch.real
        delay = x * b / 2

        # The response rises monotonically up to its first peak, past 1500 b
        # inside the band, so any time where it has passed the level closes
        # the bracket. Double the model delay until the response passes it.
        high = _passing(lambda tau: whole_equation(tau)[0], max(delay / b, SEARCH_START))
        if high is None:
            whole = _Solution(None, 0, "response stays below the level")
        else:
            whole = _solve(whole_equation, 0.0, high, delay / b, steps)
        return Delay(
            kind, delay, None, b, _seconds(whole, b), whole.reason, level,
            whole_steps=whole.steps, pole=-2 / b,
        )

    # damped sine of the complex pair, as in the reference paper
    sigma = b / (2 * c)
    omega = math.sqrt(4 * c - b * b) / (2 * c)
    theta = math.atan(omega / sigma)
    amplitude = math.hypot(sigma, omega) / omega

    def damped_sine(tau):
        time = tau * b
        decay = amplitude * math.exp(-sigma * time)
        phase = omega * time + theta
        value = 1 - decay * math.sin(phase) - level
        slope = b * decay * (sigma * math.sin(phase) - omega * math.cos(phase))
        return value, slope

    # The response rises monotonically to its first peak at pi/omega.
    # Start from the Elmore delay.
    peak = math.pi / (omega * b)
    model = _solve(damped_sine, 0.0, peak, 1.0, steps)
    whole = _solve(whole_equation, 0.0, peak, 1.0, steps)
    return Delay(
        kind, _seconds(model, b), model.reason, b, _seconds(whole, b), whole.reason, level,
        steps=model.steps, whole_steps=whole.steps,
    )


def near_end_delay(b, c, z1, z2, gain, vth, steps=STEPS):
    """Near-end delay of gain (1 + z1 s + z2 s^2) / (1 + b s + c s^2).

    The response starts at z2/c of its final value and can dip before it
    rises. The delay is its upward crossing of vth / gain after its first
    minimum. The model delay and the whole-response root are the same
    figure here, and elmore is the near end's own first moment, b - z1.
    steps bounds each solver run.
    """
    b = _positive("b", b)
    c = _positive("c", c)
    z1 = _not_negative("z1", z1)
    z2 = _not_negative("z2", z2)
    gain = _positive("gain", gain)
    vth = _fraction("vth", vth)
    steps = _count("steps", steps)
    level = _level(vth / gain)
    kind = pole_class(b, c)
    elmore = b - z1

    # refuse a threshold the near end never reaches
    if level >= 1:
        reason = f"never reaches the threshold: vth / gain = {level:.9g} >= 1"
        return Delay(kind, None, reason, elmore, None, reason, level)

    q = c / (b * b)
    response = _Response(q, z1 / b, z2 / (b * b))
    first = SEARCH_START * min(1.0, q)

    def slope_equation(tau):
        return tuple(response.at(tau, 2)[1:])

    def equation(tau):
        value, slope = response.at(tau, 1)
        return value - level, slope

    # find the first minimum where the response dips from its start
    start = 0.0
    taken = 0
    if response.at(0.0, 1)[1] < 0:
        bracket = _first_sign_change(lambda tau: slope_equation(tau)[0], 0.0, first)
        if bracket is None:
            return _near_failure(kind, elmore, level, "response falls without a minimum")
        minimum = _solve(slope_equation, *bracket, bracket[1], steps)
        if minimum.root is None:
            return _near_failure(kind, elmore, level, f"first minimum: {minimum.reason}")
        start = minimum.root
        taken = minimum.steps
    if equation(start)[0] >= 0:
        return _near_failure(
            kind, elmore, level, "response does not fall below the level after t = 0"
        )

    # Step out from the start until the response passes the level. A real
    # or double pair has at most one extremum, and a complex pair rings
    # about 1 in lobes of pi/omega. Either way the response, once past the
    # level, stays above it for longer than it took to rise from the start,
    # so no doubling step jumps over the crossing and back.
    low = start
    high = None
    for doubling in range(SEARCH_DOUBLINGS):
        tau = start + first * 2**doubling
        if equation(tau)[0] >= 0:
            high = tau
            break
        low = tau
    if high is None:
        return _near_failure(kind, elmore, level, "response stays below the level")

    crossing = _solve(equation, low, high, high, steps)
    taken += crossing.steps
    root = _seconds(crossing, b)
    return Delay(
        kind, root, crossing.reason, elmore, root, crossing.reason, level,
        steps=taken, whole_steps=taken,
    )


def _near_failure(kind, elmore, level, reason):
    return Delay(kind, None, reason, elmore, None, reason, level)


def _seconds(solution, b):
    return None if solution.root is None else solution.root * b


class _Response:
    """Step response of (1 + first s + second s^2) / (1 + s + q s^2).

    Time is in units of b. With sigma = 1/2q and lam = omega^2 (negative for
    real poles), the plain response is g = 1 - e^(-sigma t) (C + sigma S),
    with C = cos(omega t) and S = sin(omega t)/omega, and each derivative of
    g is e^(-sigma t) (alpha C + beta S) / q.
    """

    def __init__(self, q, first, second):
        self.q = q
        self.first = first
        self.second = second
        if q > 0:
            self.sigma = 1 / (2 * q)
            self.spread = 1 - 4 * q
            self.lam = -self.spread / (4 * q * q)

    def at(self, tau, order):
        """The response and its derivatives up to order at tau."""
        if self.q == 0:
            decay = math.exp(-tau)
            plain = [1 - decay] + [(-1) ** (m + 1) * decay for m in range(1, order + 3)]
        else:
            cosine, sine = self._parts(tau)
            plain = [1 - cosine - self.sigma * sine]
            alpha, beta = 0.0, 1.0
            for _ in range(order + 2):
                plain.append((alpha * cosine + beta * sine) / self.q)
                alpha, beta = beta - self.sigma * alpha, -self.sigma * beta - self.lam * alpha
        return [
            plain[m] + self.first * plain[m + 1] + self.second * plain[m + 2]
            for m in range(order + 1)
        ]

    def _parts(self, tau):
        """e^(-sigma t) C and e^(-sigma t) S at tau."""
        phase2 = self.lam * tau * tau

        # near the double pole, the series in (omega t)^2
        if abs(phase2) < SERIES_PHASE**2:
            decay = math.exp(-self.sigma * tau)
            cosine = decay * (1 - phase2 / 2 + phase2 * phase2 / 24)
            sine = decay * tau * (1 - phase2 / 6 + phase2 * phase2 / 120)
            return cosine, sine

        # complex pair
        if self.lam > 0:
            omega = math.sqrt(self.lam)
            decay = math.exp(-self.sigma * tau)
            return decay * math.cos(omega * tau), decay * math.sin(omega * tau) / omega

        # Real pair. Write the two exponentials apart, with the slow pole
        # rationalised, so that neither overflows as c goes to 0.
        root = math.sqrt(self.spread)
        slow = math.exp(-2 * tau / (1 + root))
        fast = math.exp(-(1 + root) * tau / (2 * self.q))
        kappa = root / (2 * self.q)
        return (slow + fast) / 2, (slow - fast) / (2 * kappa)


def _solve(function, low, high, start, steps):
    """Root of function on [low, high] by safeguarded Newton steps.

    function gives the value and slope at a point, and its values at the
    ends must differ in sign. A Newton step that leaves the bracket or
    shrinks the value too slowly is replaced by bisection. The root is
    returned once two steps agree to AGREEMENT relative, and after steps
    steps without that the result carries the reason instead.
    """
    value_low = function(low)[0]
    value_high = function(high)[0]
    if value_low == 0:
        return _Solution(low, 0, None)
    if value_high == 0:
        return _Solution(high, 0, None)
    if not (value_low < 0 < value_high or value_high < 0 < value_low):
        return _Solution(
            None, 0, f"no sign change on [{low:.6g}, {high:.6g}] b: {value_low:.3g}, {value_high:.3g}"
        )

    # keep the negative end as below, the positive end as above
    below, above = (low, high) if value_low < 0 else (high, low)
    x = start if min(low, high) < start < max(low, high) else (low + high) / 2
    last_step = abs(high - low)
    for step in range(1, steps + 1):
        value, slope = function(x)
        if value == 0:
            return _Solution(x, step, None)
        if value < 0:
            below = x
        else:
            above = x

        # take the Newton step, or bisect where it is unsafe
        newton = x - value / slope if slope != 0 else math.nan
        inside = min(below, above) < newton < max(below, above)
        if inside and abs(2 * value) <= abs(last_step * slope):
            following = newton
        else:
            following = (below + above) / 2
        last_step = abs(following - x)
        if abs(following - x) <= AGREEMENT * abs(following):
            return _Solution(following, step, None)
        x = following
    return _Solution(None, steps, f"no two steps agreed to {AGREEMENT:g} in {steps} steps")


def _past_rounding(function, end):
    """end, or the first of end (1 + 1e-12 2^k) where function is not negative.

    Where the dropped exponential is below the rounding of the response, the
    whole response at the closed form can lie an ulp short of the level.
    Step the end out by a hair, for at most ROUNDING_STEPS steps, so that the
    bracket holds the root.
    """
    tau = end
    for step in range(ROUNDING_STEPS):
        if function(tau) >= 0:
            return tau
        tau = end * (1 + ROUNDING_SHARE * 2**step)
    return tau


def _passing(function, start):
    """First of start, 2 start, 4 start, ... where function is not negative."""
    tau = start
    for _ in range(SEARCH_DOUBLINGS):
        if function(tau) >= 0:
            return tau
        tau *= 2
    return None


def _first_sign_change(function, low, first):
    """Bracket of the first sign change of function after low.

    The points low + first 2^k are tried in turn. The two points around
    the first change lie closer together than the change lies to low, so
    of changes spaced at least that far apart only one falls between them.
    """
    sign = function(low) < 0
    previous = low
    for doubling in range(SEARCH_DOUBLINGS):
        tau = low + first * 2**doubling
        if (function(tau) < 0) != sign:
            return previous, tau
        previous = tau
    return None


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def _level(level):
    if level < SMALLEST_LEVEL:
        raise ValueError(f"normalised threshold {level!r} lies below {SMALLEST_LEVEL:g}")
    return level


def _fraction(name, value):
    value = _number(name, value)
    if not 0 < value < 1:
        raise ValueError(f"{name} must lie between 0 and 1, got {value!r}")
    return value
