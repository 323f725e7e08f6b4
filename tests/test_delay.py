"""Wire delay tests"""

import math

import numpy
import pytest
import scipy.optimize
import scipy.signal

from gust.wires.delay import (
    COMPLEX, DOUBLE, DOUBLE_BAND, REAL, SMALLEST_LEVEL, STEPS,
    far_end_delay, near_end_delay, pole_class,
)
from gust.wires.moments import moments

# Elmore delay of the fixed cases, in s, and the threshold
B = 50e-12
HALF = 0.5


def c_for(share):
    """c that gives D = share b^2 at b = B."""
    return B * B * (1 - share) / 4


# second computations of the two-pole step response

def step_by_residues(b, c, times):
    """Step response of 1/(1 + b s + c s^2) from the residues at numpy's roots."""
    times = numpy.asarray(times, dtype=float)
    response = numpy.ones_like(times)
    for pole in numpy.roots([c, b, 1.0]):
        response = response + (numpy.exp(pole * times) / (pole * (b + 2 * c * pole))).real
    return response


def step_by_scipy(b, c, times):
    """Step response of 1/(1 + b s + c s^2) from scipy.signal.step.

    The times must be evenly spaced from 0. A step input is constant, so
    the zero-order hold of lsim is exact at every one of them.
    """
    system = scipy.signal.lti([1.0], [c, b, 1.0])
    return scipy.signal.step(system, T=numpy.asarray(times, dtype=float))[1]


def first_crossing(response, level, horizon, points=4001):
    """First upward crossing of level on a grid to horizon, refined by brentq.

    response takes an array of times evenly spaced from 0.
    """
    times = numpy.linspace(0.0, horizon, points)
    index = int(numpy.nonzero(response(times) >= level)[0][0])
    return scipy.optimize.brentq(
        lambda time: response(numpy.array([0.0, time]))[-1] - level,
        times[index - 1], times[index], xtol=1e-30, rtol=1e-15,
    )


def scipy_crossing(b, c, level=HALF):
    return first_crossing(lambda times: step_by_scipy(b, c, times), level, 10 * b)


def residue_crossing(b, c, level=HALF):
    return first_crossing(lambda times: step_by_residues(b, c, times), level, 10 * b)


# real class: the closed form

@pytest.mark.parametrize("share", [0.9, 0.4, 0.22])
def test_real_closed_form_against_numpy_roots(share):
    c = c_for(share)
    result = far_end_delay(B, c, 1.0, HALF)

    # dominant and fast pole from numpy, and the paper's delay from them
    poles = sorted(numpy.roots([c, B, 1.0]).real, key=abs)
    dominant, fast = poles
    expected = math.log((1 - HALF) * (fast - dominant) / fast) / dominant
    print(f"D = {share} b^2: pole {result.pole:.9g} against {dominant:.9g} 1/s, "
          f"delay {result.delay:.9g} against {expected:.9g} s")
    assert result.pole_class == REAL
    assert result.delay == pytest.approx(expected, rel=1e-9), \
        "real closed form delay off the dominant pole of numpy's roots"
    assert result.pole == pytest.approx(dominant, rel=1e-9), \
        "real closed form pole off the dominant pole of numpy's roots"


def test_real_closed_form_within_its_truncation():
    # D = 0.9 b^2: s1 = -1.02633/b, s2 = -38.9737/b, closed form t = 0.701364 b.
    # The dropped term s1/(s2 - s1) e^(s2 t) = 0.027046 e^-27.335 = 3.6e-14 over
    # the slope 0.513/b moves the crossing 7.1e-14 b earlier.
    c = c_for(0.9)
    result = far_end_delay(B, c, 1.0, HALF)
    reference = residue_crossing(B, c)
    shift = 7.1e-14 * B
    print(f"closed form {result.delay / B:.15f} b, root {reference / B:.15f} b, "
          f"difference {(result.delay - reference) / B:.3g} b, by hand {shift / B:.3g} b")
    assert result.delay / B == pytest.approx(0.701364, abs=1e-6)
    assert 0 <= result.delay - reference <= 2 * shift


@pytest.mark.parametrize("ratio", [0.0055, 0.0021, 0.00026])
def test_whole_root_where_the_fast_pole_is_lost_in_rounding(ratio):
    # c/b^2 of three wires of the study, where the dropped term is far
    # below 1e-16 and the whole response at the closed form lay an ulp short
    result = far_end_delay(B, ratio * B * B, 1.0, HALF)
    print(f"c = {ratio} b^2: closed form {result.delay!r}, root {result.whole!r},"
          f" {result.whole_reason}")
    assert result.whole_reason is None
    assert result.whole == pytest.approx(result.delay, rel=1e-12)


def test_single_pole_limit():
    # c = 0: the real delay is b ln 2
    result = far_end_delay(B, 0.0, 1.0, HALF)
    print(f"c = 0: delay {result.delay!r}, b ln 2 {B * math.log(2)!r}, root {result.whole!r}")
    assert result.pole_class == REAL
    assert result.delay == pytest.approx(B * math.log(2), rel=1e-12)
    assert result.pole == pytest.approx(-1 / B, rel=1e-12)
    assert result.whole == pytest.approx(B * math.log(2), rel=1e-9)


# double and complex classes against the two-pole step response

def test_double_class_against_step_response():
    c = c_for(0.0)
    result = far_end_delay(B, c, 1.0, HALF)
    reference = scipy_crossing(B, c)

    # coincident poles at -2/b: (1 + x) e^-x at x = 2t/b is 1 - v
    x = 2 * result.delay / B
    print(f"D = 0: delay {result.delay / B:.9f} b, scipy.signal.step {reference / B:.9f} b, "
          f"(1 + x) e^-x = {(1 + x) * math.exp(-x):.12f}")
    assert result.pole_class == DOUBLE
    assert result.delay == pytest.approx(reference, rel=1e-6), \
        "double delay off the two-pole step response"
    assert (1 + x) * math.exp(-x) == pytest.approx(1 - HALF, rel=1e-12)


@pytest.mark.parametrize("share", [-0.5, -17.0])
def test_complex_class_against_step_response(share):
    c = c_for(share)
    result = far_end_delay(B, c, 1.0, HALF)
    by_scipy = scipy_crossing(B, c)
    by_residues = residue_crossing(B, c)
    print(f"D = {share} b^2: delay {result.delay / B:.9f} b in {result.steps} steps, "
          f"scipy.signal.step {by_scipy / B:.9f} b, residues {by_residues / B:.9f} b")
    assert result.pole_class == COMPLEX
    assert result.delay == pytest.approx(by_scipy, rel=1e-6), \
        "complex delay off the two-pole step response"
    assert result.delay == pytest.approx(by_residues, rel=1e-6), \
        "complex delay off the two-pole step response"
    assert 0 < result.steps <= STEPS


# the whole-response root in every class

# closed form over the root, where the class has a closed form
EXCESS = {0.4: 0.0095, 0.22: 0.0500, 0.2189: 0.0505, 0.01: 0.5751}


@pytest.mark.parametrize("share", [0.9, 0.4, 0.22, 0.2189, 0.01, 0.0, -0.5, -17.0])
def test_whole_root_every_class(share):
    c = c_for(share)
    result = far_end_delay(B, c, 1.0, HALF)
    reference = scipy_crossing(B, c)
    excess = result.delay / result.whole - 1
    print(f"D = {share} b^2, {result.pole_class}: root {result.whole / B:.9f} b, "
          f"scipy.signal.step {reference / B:.9f} b, model {100 * excess:.3f} % above the root")
    assert result.whole == pytest.approx(reference, rel=1e-6)
    assert result.elmore == B
    if share in EXCESS:
        assert excess == pytest.approx(EXCESS[share], abs=5e-5)


# class boundaries

@pytest.mark.parametrize(
    "share, inside, outside",
    [
        (DOUBLE_BAND, DOUBLE, REAL),
        (-DOUBLE_BAND, DOUBLE, COMPLEX),
    ],
)
def test_class_boundaries(share, inside, outside):
    within = far_end_delay(B, c_for(share * 0.999), 1.0, HALF)
    beyond = far_end_delay(B, c_for(share * 1.001), 1.0, HALF)
    print(f"D = {share * 0.999:.4g} b^2: {within.pole_class}, model {within.delay / B:.9f} b, "
          f"root {within.whole / B:.9f} b")
    print(f"D = {share * 1.001:.4g} b^2: {beyond.pole_class}, model {beyond.delay / B:.9f} b, "
          f"root {beyond.whole / B:.9f} b")
    assert within.pole_class == inside
    assert beyond.pole_class == outside
    assert beyond.whole == pytest.approx(within.whole, rel=1e-5)
    assert within.delay == pytest.approx(within.whole, rel=1e-6)
    if outside == REAL:
        # The real closed form just past the band is far above the root,
        # because the dropped exponential weighs about 500 there.
        assert beyond.delay / beyond.whole > 4
    else:
        assert beyond.delay == pytest.approx(beyond.whole, rel=1e-9)


@pytest.mark.parametrize(
    "share, expected",
    [(0.5, REAL), (-0.5, COMPLEX), (0.0, DOUBLE), (2e-6, REAL), (-2e-6, COMPLEX)],
)
def test_pole_class(share, expected):
    assert pole_class(B, c_for(share)) == expected


# near end

def test_near_end_of_s1_wire():
    # 1 mm TopMetal1, L = 0.6 pH/um, R = 10 ohm, C = 80 fF, CT = 5 fF, Rs = 1 kohm
    wire = moments(10.0, 0.6e-9, 0.0, 80e-15, 1000.0, 0.0, 5e-15)
    result = near_end_delay(wire.b, wire.c, wire.z1, wire.z2, wire.gain, HALF)

    # the same two-pole, two-zero response, densely, from numpy's roots
    times = numpy.linspace(0.0, 100e-12, 1_000_001)
    response = numpy.ones_like(times)
    for pole in numpy.roots([wire.c, wire.b, 1.0]):
        weight = (1 + wire.z1 * pole + wire.z2 * pole * pole) / (pole * (wire.b + 2 * wire.c * pole))
        response = response + (weight * numpy.exp(pole * times)).real
    lowest = int(numpy.argmin(response[: len(times) // 10]))
    falling = int(numpy.nonzero(response < HALF)[0][0])
    rising = lowest + int(numpy.nonzero(response[lowest:] >= HALF)[0][0])
    share = (HALF - response[rising - 1]) / (response[rising] - response[rising - 1])
    dense = times[rising - 1] + share * (times[rising] - times[rising - 1])

    print(f"starts at {response[0]:.4f} (z2/c {wire.z2 / wire.c:.4f}), "
          f"falls through {HALF} at {times[falling] * 1e12:.3f} ps, "
          f"lowest {response[lowest]:.4f} at {times[lowest] * 1e12:.3f} ps")
    print(f"near end {result.delay * 1e12:.5f} ps, dense {dense * 1e12:.5f} ps, "
          f"{result.pole_class} class, {result.steps} steps")
    assert response[0] == pytest.approx(wire.z2 / wire.c, rel=1e-9)
    assert times[falling] < 1e-12
    assert result.delay == pytest.approx(dense, rel=1e-6)
    assert result.delay == pytest.approx(59.24e-12, abs=0.005e-12)
    assert result.whole == result.delay
    assert result.elmore == pytest.approx(wire.b - wire.z1, rel=1e-12)

    # the far end of the same wire, 0.13 ps later
    far = far_end_delay(wire.b, wire.c, wire.a0, HALF)
    print(f"far end {far.delay * 1e12:.5f} ps, far less near {(far.delay - result.delay) * 1e12:.4f} ps")
    assert far.delay - result.delay == pytest.approx(0.13e-12, abs=0.005e-12)


def test_near_end_without_zeros_is_the_far_end():
    # z1 = z2 = 0 leaves the far end's response in every class
    for share in (0.9, 0.0, -0.5):
        c = c_for(share)
        near = near_end_delay(B, c, 0.0, 0.0, 1.0, HALF)
        far = far_end_delay(B, c, 1.0, HALF)
        print(f"D = {share} b^2: near {near.delay / B:.9f} b, far root {far.whole / B:.9f} b")
        assert near.delay == pytest.approx(far.whole, rel=1e-9)


def test_near_end_of_a_ringing_pair_with_a_zero():
    # A complex pair with a zero rises from 0 at once and rings. The first
    # upward crossing is the one taken.
    c = c_for(-17.0)
    z1 = 2 * B
    near = near_end_delay(B, c, z1, 0.0, 1.0, HALF)

    def response(times):
        values = numpy.ones_like(times)
        for pole in numpy.roots([c, B, 1.0]):
            weight = (1 + z1 * pole) / (pole * (B + 2 * c * pole))
            values = values + (weight * numpy.exp(pole * times)).real
        return values

    reference = first_crossing(response, HALF, 10 * B)
    print(f"near end with z1 = 2b: {near.delay / B:.9f} b, dense {reference / B:.9f} b")
    assert near.delay == pytest.approx(reference, rel=1e-6)


# results without a delay

def test_near_end_above_its_level_is_reported():
    # z2/c = 1.6, and the first minimum stays above the level
    c = c_for(0.5)
    result = near_end_delay(B, c, 0.9 * B, 1.6 * c, 1.0, HALF)
    print(f"starts at 1.6: {result.reason}")
    assert result.delay is None and result.whole is None
    assert result.reason == "response does not fall below the level after t = 0"


def test_no_convergence_is_reported():
    # D = -17 b^2 needs 5 steps, so 4 cannot reach agreement
    c = c_for(-17.0)
    enough = far_end_delay(B, c, 1.0, HALF)
    short = far_end_delay(B, c, 1.0, HALF, steps=enough.steps - 1)
    print(f"{enough.steps} steps: {enough.delay / B:.9f} b; {enough.steps - 1} steps: {short.reason}")
    assert short.delay is None and short.whole is None
    assert "no two steps agreed" in short.reason
    assert short.elmore == B

    wire = moments(10.0, 0.6e-9, 0.0, 80e-15, 1000.0, 0.0, 5e-15)
    near = near_end_delay(wire.b, wire.c, wire.z1, wire.z2, wire.gain, HALF, steps=2)
    print(f"near end in 2 steps: {near.reason}")
    assert near.delay is None and "no two steps agreed" in near.reason


@pytest.mark.parametrize("a0, reaches", [(2.0, False), (2.0 * (1 + 1e-9), False), (1.999, True)])
def test_far_end_never_reaching_the_threshold(a0, reaches):
    result = far_end_delay(B, c_for(0.5), a0, HALF)
    print(f"a0 {a0!r}: delay {result.delay!r}, {result.reason}")
    if reaches:
        reference = residue_crossing(B, c_for(0.5), HALF * a0)
        print(f"whole root {result.whole!r}, residues {reference!r}")
        assert result.delay > 0 and result.reason is None
        assert result.whole == pytest.approx(reference, rel=1e-6)
    else:
        assert result.delay is None and result.whole is None
        assert result.reason.startswith("never reaches the threshold")
        assert result.elmore == B


@pytest.mark.parametrize("gain, reaches", [(0.5, False), (0.5001, True)])
def test_near_end_never_reaching_the_threshold(gain, reaches):
    result = near_end_delay(B, c_for(0.5), 0.1 * B, 0.0, gain, HALF)
    print(f"gain {gain!r}: delay {result.delay!r}, {result.reason}")
    if reaches:
        assert result.delay > 0
    else:
        assert result.delay is None and result.reason.startswith("never reaches the threshold")


# inputs

@pytest.mark.parametrize(
    "b, c, a0, vth",
    [
        (B, -1e-30, 1.0, HALF), (0.0, 0.0, 1.0, HALF), (-B, 0.0, 1.0, HALF),
        (math.nan, 0.0, 1.0, HALF), (B, math.inf, 1.0, HALF), (B, 0.0, 0.0, HALF),
        (B, 0.0, 1.0, 0.0), (B, 0.0, 1.0, 1.0), (B, 0.0, 1.0, -0.5),
        ("5e-11", 0.0, 1.0, HALF), (B, None, 1.0, HALF), (B, 0.0, True, HALF),
    ],
)
def test_far_end_bad_input_fails(b, c, a0, vth):
    with pytest.raises(ValueError) as error:
        far_end_delay(b, c, a0, vth)
    print(error.value)


@pytest.mark.parametrize(
    "b, c, z1, z2, gain",
    [
        (B, 0.0, 0.0, 0.0, 1.0), (B, -1e-30, 0.0, 0.0, 1.0), (B, c_for(0.5), -1e-13, 0.0, 1.0),
        (B, c_for(0.5), 0.0, -1e-25, 1.0), (B, c_for(0.5), 0.0, 0.0, 0.0),
        (B, c_for(0.5), math.nan, 0.0, 1.0), (B, c_for(0.5), "0", 0.0, 1.0),
    ],
)
def test_near_end_bad_input_fails(b, c, z1, z2, gain):
    with pytest.raises(ValueError) as error:
        near_end_delay(b, c, z1, z2, gain, HALF)
    print(error.value)


def test_missing_input_fails():
    with pytest.raises(TypeError):
        far_end_delay(B, c_for(0.5), 1.0)
    with pytest.raises(TypeError):
        near_end_delay(B, c_for(0.5), 0.0, 0.0, HALF)


@pytest.mark.parametrize("steps", [0, -3, 2.5, True])
def test_bad_step_count_fails(steps):
    with pytest.raises(ValueError):
        far_end_delay(B, c_for(-0.5), 1.0, HALF, steps=steps)


@pytest.mark.parametrize("share, refused", [(0.999, True), (1.001, False)])
def test_smallest_level(share, refused):
    vth = SMALLEST_LEVEL * share
    c = c_for(-0.5)
    if refused:
        with pytest.raises(ValueError) as error:
            far_end_delay(B, c, 1.0, vth)
        print(error.value)
    else:
        result = far_end_delay(B, c, 1.0, vth)
        reference = residue_crossing(B, c, vth)
        print(f"vth {vth!r}: delay {result.delay!r}, residues {reference!r}, "
              f"sqrt(2 c v) {math.sqrt(2 * c * vth)!r}")
        assert result.delay == pytest.approx(reference, rel=1e-6)
