"""Ladder and LTRA reference of a wire"""

import math
import re
import sys
from dataclasses import replace

import mpmath
import pytest

from gust.spice.runner import SpiceError, run_deck
from gust.wires import configurations as configlib
from gust.wires import reference
from gust.wires.extract import read_layers
from gust.wires.reference import Line

from conftest import ROOT

# metal1 of wires/layers.csv, 100 um
LENGTH = 100e-6
RESISTANCE = 68.7505
CAPACITANCE = 8.48991e-15


# an LTRA element line
LTRA_ELEMENT = re.compile(r"o\d+ ")


def metal1(name, inductance=0.0, conductance=0.0, rs=0.0, ls=0.0, ct=0.0):
    return Line(name, LENGTH, RESISTANCE, inductance, conductance, CAPACITANCE, rs, ls, ct)


def rc_line_half_time():
    """50 % time of the open RC line over RC, from 1/(s cosh(sqrt(s)))."""
    with mpmath.workdps(20):
        def response(time):
            return mpmath.invertlaplace(
                lambda s: 1 / (s * mpmath.cosh(mpmath.sqrt(s))), time, method="talbot"
            )
        return float(mpmath.findroot(lambda time: response(time) - 0.5, 0.38))


def test_numerical_inversion_gives_the_textbook_figure():
    ratio = rc_line_half_time()
    print(f"50 % of the open RC line at {ratio:.6f} RC")
    assert ratio == pytest.approx(0.379, abs=0.0005)


@pytest.mark.spice
def test_ladder_against_the_analytic_rc_line(kit, run_folder, cache):
    line = metal1("rc-line")
    ends = reference.measure(kit, reference.ladder_deck, line, "* test rc line", run_folder, cache)
    expected = rc_line_half_time() * RESISTANCE * CAPACITANCE
    error = ends.far / expected - 1
    print(f"ladder {ends.far * 1e12:.5f} ps, analytic {expected * 1e12:.5f} ps, {100 * error:+.3f} %")
    assert abs(error) <= 0.01


# decks

def test_ladder_deck_holds_pi_sections():
    deck = reference.ladder_deck(metal1("pi", inductance=60e-12, conductance=1e-6), "* test")
    lines = deck.splitlines()
    assert sum(line.startswith("r") and " m" in line for line in lines) == 100
    assert sum(line.startswith("l") for line in lines) == 100
    shunts = [line for line in lines if line.startswith("c")]
    assert len(shunts) == 101
    assert shunts[0].split()[-1] == f"{CAPACITANCE / 200:.9e}"
    assert shunts[50].split()[-1] == f"{CAPACITANCE / 100:.9e}"
    conductances = [line for line in lines if line.startswith("rg")]
    assert conductances[0].split()[-1] == f"{200 / 1e-6:.9e}"
    assert conductances[1].split()[-1] == f"{100 / 1e-6:.9e}"


def test_ltra_takes_one_section_without_conductance():
    deck = reference.ltra_deck(metal1("plain", inductance=60e-12), "* test")
    assert sum(bool(LTRA_ELEMENT.match(line)) for line in deck.splitlines()) == 1
    assert "len=1.000000000e-04" in deck


def test_ltra_lumps_conductance_at_twenty_joints():
    deck = reference.ltra_deck(metal1("lumped", conductance=1e-6), "* test")
    lines = deck.splitlines()
    assert sum(bool(LTRA_ELEMENT.match(line)) for line in lines) == reference.LTRA_SECTIONS
    assert sum(line.startswith("rg") for line in lines) == reference.LTRA_SECTIONS + 1
    assert "g=0.000000000e+00" in deck
    assert f"len={LENGTH / 20:.9e}" in deck


# R10: L = 0 and G > 0 runs as LTRA sections and agrees with the ladder

@pytest.mark.spice
def test_rc_line_with_conductance_on_ltra_sections(kit, run_folder, cache):
    line = metal1("r10", conductance=1e-8 * 100, rs=1000.0, ct=5e-15)
    ladder = reference.measure(kit, reference.ladder_deck, line, "* test r10", run_folder, cache)
    ltra = reference.measure(kit, reference.ltra_deck, line, "* test r10", run_folder, cache)
    error = ltra.far / ladder.far - 1
    print(f"ladder {ladder.far * 1e12:.4f} ps, LTRA sections {ltra.far * 1e12:.4f} ps,"
          f" {100 * error:+.3f} %")
    assert abs(error) <= 0.01


def _plain_ltra(line, title, threshold, factor):
    """LTRA deck with the conductance left on one line, which ngspice refuses."""
    deck = reference.ltra_deck(line, title, threshold, factor)
    text = []
    for entry in deck.splitlines():
        if (LTRA_ELEMENT.match(entry) or entry.startswith("rg")) and not entry.startswith("o0 "):
            continue
        if entry.startswith("o0 "):
            entry = f"o0 n0 0 n{reference.LTRA_SECTIONS} 0 line"
        text.append(entry)
    deck = "\n".join(text)
    return deck.replace("g=0.000000000e+00", f"g={line.conductance / line.length:.9e}").replace(
        f"len={line.length / reference.LTRA_SECTIONS:.9e}", f"len={line.length:.9e}"
    )


@pytest.mark.spice
def test_failed_run_names_its_deck(kit, tmp_path, cache):
    line = metal1("refused", conductance=1e-6, rs=1000.0)
    failed = tmp_path / "failed"
    with pytest.raises(SpiceError) as caught:
        reference.measure(kit, _plain_ltra, line, "* test refused", tmp_path / "run", cache, failed)
    print(caught.value)
    assert "deck.sp" in str(caught.value) and str(failed) in str(caught.value)
    assert "Nonzero G" in str(caught.value)
    assert cache.get(_plain_ltra(line, "* test refused", 0.5, 1.0)) is None


# LTRA's kernel limit: alpha t = R t / 2L

KERNEL_CASE = ROOT / "tests" / "cases" / "wires" / "ci-ltra-kernel.toml"
LAYERS = ROOT / "wires" / "layers.csv"


def kernel_line():
    """The written line of the map that stopped the study on LTRA's RLC kernels."""
    (configuration,) = configlib.read_configurations(KERNEL_CASE)
    return configlib.to_line(configuration, read_layers(LAYERS))


def test_kernel_argument_by_hand():
    # 100 um of metal1 with 60 pH: 68.7505 ohm x 1 ns / 120 pH = 572.92
    line = metal1("kernel", inductance=60e-12)
    found = reference.kernel_argument(line, 1e-9)
    print(f"alpha t = {found:.6g}")
    assert found == pytest.approx(572.92083, rel=1e-6)
    assert reference.kernel_argument(metal1("rc"), 1e-9) == 0.0


@pytest.mark.parametrize("share, dropped", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_ltra_form_either_side_of_the_kernel_limit(share, dropped):
    line = metal1("kernel", inductance=60e-12)

    # the window ends at LTRA_WINDOW times the expected far-end time
    alpha = line.resistance / (2 * line.inductance)
    expected = share * reference.KERNEL_LIMIT / (alpha * reference.LTRA_WINDOW)
    deck = reference.ltra_deck(line, "* test", expected=expected)
    stop = reference.LTRA_WINDOW * expected
    print(f"alpha t = {alpha * stop:.6f}: " + next(
        entry for entry in deck.splitlines() if entry.startswith("* R")
    ))
    assert reference.drops_inductance(line, stop) == dropped
    if dropped:
        assert " l=0.000000000e+00 " in deck and "L = 6.000000000e-11 H is dropped" in deck
    else:
        assert " l=6.000000000e-07 " in deck and "* RLC form" in deck


def test_line_without_inductance_is_in_rc_form():
    deck = reference.ltra_deck(metal1("rc"), "* test", expected=1e-9)
    assert "* RC form: the line has no L" in deck
    assert not reference.drops_inductance(metal1("rc"), 1.0)


@pytest.mark.spice
def test_written_kernel_line_on_ltra_against_its_ladder(kit, run_folder, cache):
    line = kernel_line()
    ladder = reference.measure(kit, reference.ladder_deck, line, "* test kernel", run_folder, cache)
    ltra = reference.measure(
        kit, reference.ltra_deck, line, "* test kernel", run_folder, cache, expected=ladder.far
    )
    error = ltra.far / ladder.far - 1
    argument = reference.kernel_argument(line, ltra.window)
    print(f"ladder {ladder.far * 1e12:.4f} ps in {ladder.seconds:.2f} s, LTRA"
          f" {ltra.far * 1e12:.4f} ps in {ltra.seconds:.2f} s, {100 * error:+.3f} %,"
          f" alpha t {argument:.1f} at the window's end")
    assert ltra.window == pytest.approx(reference.LTRA_WINDOW * ladder.far, rel=1e-12)
    assert argument >= reference.KERNEL_LIMIT
    assert abs(error) <= 0.01

    # a second ladder without L: what the RC form leaves out moves the far end by little
    without = replace(line, inductance=0.0)
    rc = reference.measure(kit, reference.ladder_deck, without, "* test kernel", run_folder, cache)
    shift = ladder.far / rc.far - 1
    print(f"ladder without L {rc.far * 1e12:.4f} ps, L moves the far end {100 * shift:+.5f} %")
    assert abs(shift) <= 1e-4


@pytest.mark.spice
def test_rlc_kernels_overflow_where_alpha_t_passes_the_double_range(
        kit, run_folder, cache, monkeypatch):
    # Run the written line in LTRA's RLC form past the limit. truncdontcut
    # lifts LTRA's impulse-response step limit, which takes the run from
    # about 100 s to 2 s and leaves the overflow where it is.
    line = kernel_line()
    monkeypatch.setattr(reference, "KERNEL_LIMIT", math.inf)
    deck = reference.ltra_deck(line, "* test overflow", expected=376.6426e-12)
    deck = deck.replace("+ compactrel=", "+ truncdontcut compactrel=")
    assert "* RLC form" in deck
    with pytest.raises(SpiceError) as caught:
        run_deck(kit, deck, reference.NAMES, run_folder, cache)
    said = caught.value.said
    print(said)

    # the step collapses where alpha t reaches ln(DBL_MAX)
    assert said is not None and "Timestep too small" in said
    time = float(re.search(r"time = (\S+),", said).group(1))
    overflow = math.log(sys.float_info.max) * 2 * line.inductance / line.resistance
    print(f"collapse at {time * 1e12:.3f} ps, ln(DBL_MAX) 2L/R = {overflow * 1e12:.3f} ps")
    assert time == pytest.approx(overflow, rel=0.005)
