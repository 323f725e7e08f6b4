"""Wire moments"""

import math
import numbers
import random
from dataclasses import dataclass

import mpmath
import sympy

# terms kept of the series of cosh(theta) and sinh(theta)/theta in theta^2
SERIES_TERMS = 14

# Refuse lines with R G above this. At R G = 4 the first term dropped, in
# each series and in its first two derivatives, is below 1e-19 of the sum.
# There a0 >= cosh(2) = 3.76, so the far end settles below 27 % of the step
# and misses any usual threshold anyway.
SERIES_LIMIT = 4.0

# closed forms against the Maclaurin expansion of the exact H(s)
CHECK_TOLERANCE = 1e-9
CHECK_SETS = 20
CHECK_SEED = 1
CHECK_DIGITS = 40

# coefficients of the far-end denominator and of the near-end numerator
FORM_NAMES = ("a0", "a1", "a2", "n0", "n1", "n2")

# moments compared in the check
CHECKED = ("a0", "b", "c", "gain", "z1", "z2")

# lambdified closed forms by name, built at first use
_FORMS = {}

# set once the closed forms have passed the check
_CHECKED = False


class MomentsError(RuntimeError):
    """The closed forms disagree with the exact transfer function."""


@dataclass(frozen=True)
class Moments:
    """Two-moment model of one wire, far end and near end.

    The far end is (1/a0) / (1 + b s + c s^2) and settles at 1/a0 of the
    step. The near end, the node after Rs + s Ls, is
    gain (1 + z1 s + z2 s^2) / (1 + b s + c s^2) and settles at gain.
    """

    a0: float
    b: float
    c: float
    z1: float
    z2: float
    gain: float

    @property
    def m1(self):
        return self.b

    @property
    def m2(self):
        return self.b * self.b - self.c

    @property
    def discriminant(self):
        return self.b * self.b - 4 * self.c


def moments(
    resistance, inductance, conductance, capacitance,
    source_resistance, source_inductance, load_capacitance,
):
    """Moments of a line with totals R, L, G, C, behind Rs + s Ls, into CT.

    Units are ohm, H, S and F. The closed forms are compared with the exact
    transfer function before their first use and refused if they differ.
    """
    values = (
        _value("resistance", resistance),
        _value("inductance", inductance),
        _value("conductance", conductance),
        _value("capacitance", capacitance),
        _value("source_resistance", source_resistance),
        _value("source_inductance", source_inductance),
        _value("load_capacitance", load_capacitance),
    )
    if values[0] * values[2] > SERIES_LIMIT:
        raise ValueError(
            f"R G = {values[0] * values[2]:.4g} lies beyond the series' range of {SERIES_LIMIT}"
        )
    if not _CHECKED:
        self_check()
    return _closed_forms(values)


def _value(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, got {value!r}")
    return value


def _closed_forms(values):
    forms = _forms()
    a0, a1, a2, n0, n1, n2 = (forms[name](*values) for name in FORM_NAMES)
    return Moments(a0=a0, b=a1 / a0, c=a2 / a0, z1=n1 / n0, z2=n2 / n0, gain=n0 / a0)


def _forms():
    if not _FORMS:
        _FORMS.update(_build())
    return _FORMS


def _build():
    """Lambdified coefficients of s^0 to s^2 of the ABCD product."""
    R, L, G, C, Rs, Ls, CT, s, x = sympy.symbols("R L G C Rs Ls CT s x")

    # series of cosh(theta) and sinh(theta)/theta in x = theta^2
    cosh_series = sympy.Add(*[x**n / sympy.factorial(2 * n) for n in range(SERIES_TERMS)])
    sinhc_series = sympy.Add(*[x**n / sympy.factorial(2 * n + 1) for n in range(SERIES_TERMS)])

    # Keep both series as functions of theta^2 while differentiating in s.
    # Z0 sinh(theta) = (R + sL) sinh(theta)/theta and
    # sinh(theta)/Z0 = (G + sC) sinh(theta)/theta, so no root appears.
    cosh_of = sympy.Function("cosh_of")
    sinhc_of = sympy.Function("sinhc_of")
    theta2 = (R + s * L) * (G + s * C)
    a = cosh_of(theta2)
    b = (R + s * L) * sinhc_of(theta2)
    c = (G + s * C) * sinhc_of(theta2)
    d = cosh_of(theta2)

    # source Rs + sLs in series, load CT in shunt
    source = Rs + s * Ls
    load = s * CT
    denominator = (a + source * c) + (b + source * d) * load
    numerator = a + b * load

    # Maclaurin coefficients to s^2
    forms = {}
    arguments = (R, L, G, C, Rs, Ls, CT)
    for prefix, function in (("a", denominator), ("n", numerator)):
        for order in range(3):
            coefficient = (sympy.diff(function, s, order) / sympy.factorial(order)).subs(s, 0)
            coefficient = coefficient.replace(cosh_of, sympy.Lambda(x, cosh_series))
            coefficient = coefficient.replace(sinhc_of, sympy.Lambda(x, sinhc_series)).doit()
            forms[f"{prefix}{order}"] = sympy.lambdify(arguments, coefficient, "math")
    return forms


def check_sets():
    """Fixed parameter sets (R, L, G, C, Rs, Ls, CT) for the check, seed 1."""
    draw = random.Random(CHECK_SEED)
    sets = []
    for _ in range(CHECK_SETS):
        length = math.exp(draw.uniform(math.log(20.0), math.log(3000.0)))
        sets.append((
            draw.uniform(0.01, 1.0) * length,
            draw.uniform(0.0, 2e-12) * length,
            draw.uniform(0.0, 1e-8) * length,
            draw.uniform(0.02e-15, 0.2e-15) * length,
            draw.uniform(50.0, 2000.0),
            draw.uniform(0.0, 1e-9),
            draw.uniform(0.0, 0.5e-12),
        ))
    return sets


def exact_moments(values):
    """Moments from an mpmath Maclaurin expansion of the exact H(s)."""
    with mpmath.workdps(CHECK_DIGITS):
        R, L, G, C, Rs, Ls, CT = (mpmath.mpf(value) for value in values)

        # Expand in u = s T with T near the Elmore delay, so that the
        # difference steps of mpmath see coefficients of order one.
        scale = Rs * (C + CT) + R * (C / 2 + CT) + mpmath.sqrt((L + Ls) * (C + CT))

        def abcd(s):
            theta = mpmath.sqrt((R + s * L) * (G + s * C))
            sinhc = mpmath.sinh(theta) / theta if theta != 0 else mpmath.mpf(1)
            cosh = mpmath.cosh(theta)
            return cosh, (R + s * L) * sinhc, (G + s * C) * sinhc, cosh

        def far(u):
            s = u / scale
            a, b, c, d = abcd(s)
            source, load = Rs + s * Ls, s * CT
            return 1 / ((1 + source * load) * a + source * c + b * load)

        # near end as the divider of Zs and the loaded line's input impedance
        def near(u):
            s = u / scale
            a, b, c, d = abcd(s)
            source, load = Rs + s * Ls, s * CT
            return 1 / (1 + source * (c + d * load) / (a + b * load))

        far_series = [mpmath.re(h) * scale**k for k, h in enumerate(mpmath.taylor(far, 0, 2))]
        near_series = [mpmath.re(h) * scale**k for k, h in enumerate(mpmath.taylor(near, 0, 2))]

        # invert 1/(a0 (1 + b s + c s^2)) term by term
        h0, h1, h2 = far_series
        a0 = 1 / h0
        b = -h1 / h0
        c = b * b - h2 / h0

        # gain (1 + z1 s + z2 s^2)/(1 + b s + c s^2) to s^2
        g0, g1, g2 = near_series
        gain = g0
        z1 = g1 / gain + b
        z2 = g2 / gain + b * z1 - b * b + c
        return {
            "a0": float(a0), "b": float(b), "c": float(c),
            "gain": float(gain), "z1": float(z1), "z2": float(z2),
        }


def self_check():
    """Compare the closed forms with the exact H(s) at the fixed sets.

    Returns the largest relative difference of each moment. Raises
    MomentsError, and leaves the forms refused, if any exceeds 1e-9.
    """
    global _CHECKED
    worst = {name: 0.0 for name in CHECKED}
    for values in check_sets():
        closed = _closed_forms(values)
        exact = exact_moments(values)
        for name in CHECKED:
            difference = _relative(getattr(closed, name), exact[name])
            worst[name] = max(worst[name], difference)
            if not difference <= CHECK_TOLERANCE:
                _CHECKED = False
                raise MomentsError(
                    f"closed form of {name} is {getattr(closed, name)!r} against "
                    f"{exact[name]!r} from the exact H(s) at {values}, "
                    f"{difference:.3g} relative, beyond {CHECK_TOLERANCE}"
                )
    _CHECKED = True
    return worst


def _relative(value, reference):
    if reference == 0:
        return 0.0 if value == 0 else math.inf
    return abs(value - reference) / abs(reference)
