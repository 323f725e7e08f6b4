"""Wire gate"""

import math
from dataclasses import replace

import pytest

from gust.wires import gate
from gust.wires.configurations import Configuration
from gust.wires.delay import COMPLEX, DOUBLE, REAL, Delay
from gust.wires.moments import Moments
from gust.wires.reference import Ends, Failed, Line

PS = 1e-12


def judged(value_ps, reference_ps, share=gate.MODEL_SHARE, name="line"):
    value = None if value_ps is None else value_ps * PS
    return gate.Judged(name, value, reference_ps * PS, share)


def outcome(name, kind, model_ps, ladder_ps, ltra_ps=None, gated=True):
    """An outcome with a made-up model delay and references, in ps."""
    configuration = Configuration(
        name=name, group="gated" if gated else "beyond", pole_class=kind, target=0.5,
        layer="metal1", length_um=100.0, inductance_ph_per_um=0.0, conductance_s_per_um=0.0,
        source_resistance_ohm=100.0, driver="drawn", source_inductance_nh=0.0,
        load_capacitance_ff=10.0, load="drawn", solved="load_capacitance",
    )
    line = Line(name, 1e-4, 68.75, 0.0, 0.0, 8.5e-15, 100.0, 0.0, 10e-15)
    moments = Moments(a0=1.0, b=20 * PS, c=50 * PS * PS, z1=1 * PS, z2=0.0, gain=1.0)
    delay = None if model_ps is None else model_ps * PS
    reason = "no convergence in 100 steps" if delay is None else None
    far = Delay(kind, delay, reason, 20 * PS, delay, reason, 0.5)
    near = Delay(kind, 5 * PS, None, 19 * PS, 5 * PS, None, 0.5)
    ltra = (ladder_ps if ltra_ps is None else ltra_ps) * PS
    return gate.Outcome(
        configuration, line, moments, far, near, Ends(ladder_ps * PS, 5 * PS),
        Ends(ltra, 5 * PS), gated,
    )


# limits

@pytest.mark.parametrize(
    "value, reference, share, passed",
    [
        (10.499, 10.0, gate.MODEL_SHARE, True),
        (10.501, 10.0, gate.MODEL_SHARE, False),
        (9.501, 10.0, gate.MODEL_SHARE, True),
        (9.499, 10.0, gate.MODEL_SHARE, False),
        (1.0999, 1.0, gate.MODEL_SHARE, True),
        (1.1001, 1.0, gate.MODEL_SHARE, False),
        (20.199, 20.0, gate.LTRA_SHARE, True),
        (20.201, 20.0, gate.LTRA_SHARE, False),
        (5.0999, 5.0, gate.LTRA_SHARE, True),
        (5.1001, 5.0, gate.LTRA_SHARE, False),
    ],
)
def test_limits_just_inside_and_just_past(value, reference, share, passed):
    item = judged(value, reference, share)
    print(f"{value} ps against {reference} ps at {share:g}: use {item.use:.5f}")
    assert item.passed is passed


def test_floor_is_the_larger_bound_below_two_ps():
    # at 1 ps, 5 % is 0.05 ps and the 0.1 ps floor rules
    assert judged(1.0, 1.0).allowance == pytest.approx(0.1 * PS)
    assert judged(40.0, 40.0).allowance == pytest.approx(2.0 * PS)


def test_no_delay_is_a_miss():
    item = judged(None, 10.0)
    assert item.use == math.inf
    assert not item.passed


# worst pick

def test_worst_in_both_orders():
    small = judged(10.1, 10.0, name="small")
    large = judged(10.3, 10.0, name="large")
    assert gate.worst_of([small, large]).name == "large"
    assert gate.worst_of([large, small]).name == "large"


def test_worst_weighs_each_error_by_its_own_bound():
    # 0.08 ps on 1 ps uses 0.8 of the floor; 0.3 ps on 10 ps uses 0.6 of 5 %
    floor = judged(1.08, 1.0, name="floor")
    share = judged(10.3, 10.0, name="share")
    assert gate.worst_of([floor, share]).name == "floor"
    assert gate.worst_of([share, floor]).name == "floor"


def test_worst_of_a_missing_delay_in_both_orders():
    found = judged(10.6, 10.0, name="found")
    missing = judged(None, 10.0, name="missing")
    assert gate.worst_of([found, missing]).name == "missing"
    assert gate.worst_of([missing, found]).name == "missing"


# verdicts

def test_judge_holds_each_class_and_ltra():
    outcomes = [
        outcome("real-01", REAL, 10.2, 10.0),
        outcome("real-02", REAL, 10.4, 10.0),
        outcome("double-01", DOUBLE, 20.0, 20.0),
        outcome("complex-01", COMPLEX, 31.6, 30.0),
        outcome("complex-beyond-01", COMPLEX, 50.0, 30.0, gated=False),
    ]
    verdicts = {verdict.gate: verdict for verdict in gate.judge(outcomes)}
    for name, verdict in verdicts.items():
        print(verdict.describe())
    real = verdicts["wire gate, real class, model against the ladder"]
    complex_class = verdicts["wire gate, complex class, model against the ladder"]
    assert real.passed and real.count == 2 and real.worst.name == "real-02"
    assert not complex_class.passed and complex_class.misses == ("complex-01",)
    assert complex_class.count == 1
    assert verdicts["wire gate, LTRA against the ladder"].count == 4


def test_judge_ltra_miss():
    outcomes = [
        outcome("real-01", REAL, 10.0, 10.0, ltra_ps=10.2),
        outcome("double-01", DOUBLE, 20.0, 20.0),
        outcome("complex-01", COMPLEX, 30.0, 30.0),
    ]
    verdicts = gate.judge(outcomes)
    ltra = verdicts[-1]
    print(ltra.describe())
    assert not ltra.passed and ltra.misses == ("real-01",)
    assert all(verdict.passed for verdict in verdicts[:-1])


def test_non_convergence_misses_its_class():
    outcomes = [
        outcome("real-01", REAL, 10.0, 10.0),
        outcome("double-01", DOUBLE, 20.0, 20.0),
        outcome("complex-01", COMPLEX, None, 30.0),
    ]
    verdicts = gate.judge(outcomes)
    print(verdicts[2].describe())
    assert not verdicts[2].passed
    assert verdicts[2].misses == ("complex-01",)
    assert "no delay" in verdicts[2].describe()


def test_an_empty_class_fails():
    outcomes = [outcome("real-01", REAL, 10.0, 10.0), outcome("double-01", DOUBLE, 20.0, 20.0)]
    verdicts = gate.judge(outcomes)
    print(verdicts[2].describe())
    assert not verdicts[2].passed
    assert "no configuration" in verdicts[2].describe()


def test_summary_worst_and_median():
    outcomes = [
        outcome("a", REAL, 10.1, 10.0),
        outcome("b", REAL, 9.7, 10.0),
        outcome("c", REAL, None, 10.0),
    ]
    worst, median, missing = gate.summary(outcomes, "model")
    assert worst == pytest.approx(-0.03)
    assert median == pytest.approx(-0.01)
    assert missing == 1
    worst, _, _ = gate.summary(list(reversed(outcomes)), "model")
    assert worst == pytest.approx(-0.03)


# failed reference runs

def failed_run(name):
    return Failed(name, "ngspice exited with 1 on deck.sp", "Error: unknown subckt", 0.5)


def test_failed_ladder_misses_its_class_and_ltra():
    good = outcome("good", REAL, 10.1, 10.0)
    lost = replace(outcome("lost", REAL, 10.1, 10.0), ladder=failed_run("ladder"))
    for order in ([good, lost], [lost, good]):
        verdicts = gate.judge(order + [outcome("d", DOUBLE, 10.0, 10.0),
                                       outcome("c", COMPLEX, 10.0, 10.0)])
        print(verdicts[0].describe())
        assert verdicts[0].misses == ("lost",) and verdicts[3].misses == ("lost",)
        assert "no ladder value at lost" in verdicts[0].describe()
    assert lost.error("model") is None and lost.near_error() is None
    assert lost.failures == (lost.ladder,)


def test_failed_ltra_misses_only_the_ltra_gate():
    lost = replace(outcome("lost", REAL, 10.1, 10.0), ltra=failed_run("LTRA"))
    verdicts = gate.judge([lost, outcome("d", DOUBLE, 10.0, 10.0), outcome("c", COMPLEX, 10.0, 10.0)])
    print(verdicts[3].describe())
    assert [verdict.passed for verdict in verdicts] == [True, True, True, False]
    assert lost.error("ltra") is None and lost.error("model") == pytest.approx(0.01)
    assert lost.ltra_form == "failed"


@pytest.mark.parametrize("inductance, window, form", [
    (0.0, 1e-9, "RC"),
    (60e-12, 1e-9, "RLC"),
    (60e-12, 2e-9, "RC, L dropped"),
])
def test_ltra_form_of_an_outcome(inductance, window, form):
    # 68.75 ohm and 60 pH: alpha t = 573 at 1 ns and 1146 at 2 ns
    item = outcome("form", REAL, 10.0, 10.0)
    item = replace(item, line=replace(item.line, inductance=inductance),
                   ltra=replace(item.ltra, window=window))
    assert item.ltra_form == form
