"""Wire moment tests"""

import math

import pytest

from gust.wires import moments as momentlib
from gust.wires.moments import (
    CHECK_TOLERANCE, SERIES_LIMIT, MomentsError, check_sets, exact_moments, moments, self_check,
)

# the S1 wire: 1 mm of TopMetal1 behind 1 kohm into 5 fF
S1_WIRE = dict(
    resistance=10.0, inductance=0.6e-9, conductance=0.0, capacitance=80e-15,
    source_resistance=1000.0, source_inductance=0.0, load_capacitance=5e-15,
)


def line(resistance=0.0, inductance=0.0, conductance=0.0, capacitance=0.0,
         source_resistance=0.0, source_inductance=0.0, load_capacitance=0.0):
    return moments(
        resistance, inductance, conductance, capacitance,
        source_resistance, source_inductance, load_capacitance,
    )


# closed forms against the exact H(s)

def test_self_check_within_tolerance():
    worst = self_check()
    for name, difference in worst.items():
        print(f"{name}: worst relative difference {difference:.3g} over {len(check_sets())} sets")
    assert set(worst) == {"a0", "b", "c", "gain", "z1", "z2"}
    assert all(difference <= CHECK_TOLERANCE for difference in worst.values())


def test_check_sets_are_fixed_and_in_range():
    first, second = check_sets(), check_sets()
    assert first == second
    assert len(first) == 20
    for R, L, G, C, Rs, Ls, CT in first:
        print(f"R {R:.4g} ohm, L {L:.3g} H, G {G:.3g} S, C {C:.3g} F, "
              f"Rs {Rs:.4g} ohm, Ls {Ls:.3g} H, CT {CT:.3g} F")
        assert 0 < R <= 3000.0 and 0 <= L <= 2e-12 * 3000 and 0 <= G <= 1e-8 * 3000
        assert 0 < C <= 0.2e-15 * 3000 and 50 <= Rs <= 2000
        assert 0 <= Ls <= 1e-9 and 0 <= CT <= 0.5e-12


@pytest.mark.parametrize("factor, refused", [(1 + 0.5e-9, False), (1 + 2e-9, True)])
def test_check_refuses_a_wrong_form(monkeypatch, factor, refused):
    # Scale the form of a2, and so c, just inside and just past the tolerance.
    forms = momentlib._forms()
    right = forms["a2"]
    monkeypatch.setitem(forms, "a2", lambda *values: right(*values) * factor)
    monkeypatch.setattr(momentlib, "_CHECKED", False)
    if refused:
        with pytest.raises(MomentsError) as error:
            line(resistance=100.0, capacitance=50e-15, source_resistance=500.0)
        print(error.value)
        assert " c " in str(error.value)

        # a refused check stays refused
        assert momentlib._CHECKED is False
        with pytest.raises(MomentsError):
            self_check()
    else:
        worst = self_check()
        print(f"c scaled by {factor!r}: worst {worst['c']:.3g}")
        assert worst["c"] <= CHECK_TOLERANCE


def test_exact_expansion_of_a_bare_line():
    # The check's own expansion against the hand result b = RC/2, c = (RC)^2/24.
    exact = exact_moments((200.0, 0.0, 0.0, 40e-15, 0.0, 0.0, 0.0))
    rc = 200.0 * 40e-15
    print(f"exact expansion b {exact['b']:.6g}, c {exact['c']:.6g}; RC/2 {rc / 2:.6g}, "
          f"(RC)^2/24 {rc * rc / 24:.6g}")
    assert exact["b"] == pytest.approx(rc / 2, rel=1e-12)
    assert exact["c"] == pytest.approx(rc * rc / 24, rel=1e-12)


# closed forms against hand results

def test_lumped_rc():
    # a line of zero length: b = Rs CT, c = 0
    result = line(source_resistance=1500.0, load_capacitance=30e-15)
    print(f"lumped RC: b {result.b:.6g} against {1500.0 * 30e-15:.6g}, c {result.c!r}")
    assert result.b == pytest.approx(1500.0 * 30e-15, rel=1e-12)
    assert result.c == 0
    assert result.a0 == 1 and result.gain == 1
    assert result.m1 == result.b
    assert result.m2 == pytest.approx(result.b**2, rel=1e-12)


def test_bare_rc_line():
    # Rs = 0, CT = 0: b = RC/2, c = (RC)^2/24
    result = line(resistance=300.0, capacitance=60e-15)
    rc = 300.0 * 60e-15
    print(f"bare RC line: b {result.b:.6g} against {rc / 2:.6g}, "
          f"c {result.c:.6g} against {rc * rc / 24:.6g}")
    assert result.b == pytest.approx(rc / 2, rel=1e-12)
    assert result.c == pytest.approx(rc * rc / 24, rel=1e-12)
    assert result.m2 == pytest.approx(rc * rc / 4 - rc * rc / 24, rel=1e-12)


def test_bare_rlc_line():
    # with L the second coefficient adds LC/2
    result = line(resistance=300.0, inductance=1e-9, capacitance=60e-15)
    rc = 300.0 * 60e-15
    expected = rc * rc / 24 + 1e-9 * 60e-15 / 2
    print(f"bare RLC line: c {result.c:.6g} against {expected:.6g}")
    assert result.b == pytest.approx(rc / 2, rel=1e-12)
    assert result.c == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("source_resistance", [0.0, 800.0])
def test_line_with_conductance(source_resistance):
    # a0 = cosh(sqrt(RG)) + Rs sqrt(G/R) sinh(sqrt(RG)), the near end settles at cosh/a0
    R, G = 2000.0, 3e-5
    result = line(
        resistance=R, inductance=0.5e-9, conductance=G, capacitance=200e-15,
        source_resistance=source_resistance, load_capacitance=20e-15,
    )
    root = math.sqrt(R * G)
    expected = math.cosh(root) + source_resistance * math.sqrt(G / R) * math.sinh(root)
    print(f"Rs {source_resistance}: a0 {result.a0!r} against {expected!r}, gain {result.gain!r}")
    assert result.a0 == pytest.approx(expected, rel=1e-13)
    assert result.gain == pytest.approx(math.cosh(root) / expected, rel=1e-13)


def test_s1_wire_by_hand():
    # With G = 0 and Ls = 0 the coefficients to s^2 are short sums.
    R, L, C, Rs, CT = 10.0, 0.6e-9, 80e-15, 1000.0, 5e-15
    b = Rs * (C + CT) + R * (C / 2 + CT)
    c = (L * C / 2 + (R * C) ** 2 / 24 + Rs * CT * R * C / 2 + Rs * R * C * C / 6
         + CT * L + CT * R * R * C / 6)
    z1 = R * (C / 2 + CT)
    z2 = L * C / 2 + (R * C) ** 2 / 24 + CT * (L + R * R * C / 6)
    result = moments(**S1_WIRE)
    print(f"S1 wire: b {result.b:.6g} ({b:.6g}), c {result.c:.6g} ({c:.6g}), "
          f"z1 {result.z1:.6g} ({z1:.6g}), z2 {result.z2:.6g} ({z2:.6g}), z2/c {result.z2 / result.c:.4f}")
    assert result.b == pytest.approx(b, rel=1e-12)
    assert result.c == pytest.approx(c, rel=1e-12)
    assert result.z1 == pytest.approx(z1, rel=1e-12)
    assert result.z2 == pytest.approx(z2, rel=1e-12)
    assert result.a0 == 1 and result.gain == 1
    assert result.discriminant == pytest.approx(b * b - 4 * c, rel=1e-12)


# inputs

@pytest.mark.parametrize(
    "name, value",
    [
        ("resistance", -1.0), ("capacitance", -1e-15), ("source_inductance", -1e-12),
        ("load_capacitance", math.nan), ("resistance", math.inf), ("conductance", None),
        ("source_resistance", "1000"), ("inductance", True),
    ],
)
def test_bad_input_fails(name, value):
    values = dict(S1_WIRE, **{name: value})
    with pytest.raises(ValueError) as error:
        moments(**values)
    print(error.value)
    assert name in str(error.value)


def test_missing_input_fails():
    values = dict(S1_WIRE)
    del values["capacitance"]
    with pytest.raises(TypeError):
        moments(**values)


@pytest.mark.parametrize("share, refused", [(0.999, False), (1.001, True)])
def test_series_range(share, refused):
    # R G just inside and just past the series' range
    R = 1000.0
    G = SERIES_LIMIT * share / R
    values = dict(S1_WIRE, resistance=R, conductance=G)
    if refused:
        with pytest.raises(ValueError) as error:
            moments(**values)
        print(error.value)
    else:
        result = moments(**values)
        exact = exact_moments(tuple(values.values()))
        print(f"R G = {R * G}: a0 {result.a0!r}, exact {exact['a0']!r}, c {result.c!r}, exact {exact['c']!r}")
        for name in ("a0", "b", "c", "gain", "z1", "z2"):
            assert getattr(result, name) == pytest.approx(exact[name], rel=CHECK_TOLERANCE), name
