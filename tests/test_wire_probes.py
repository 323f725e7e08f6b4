"""Listed misses of the wire probes"""

import pytest

from gust import pending as pendinglib
from gust.wires import configurations as configlib
from gust.wires import gate, reference
from gust.wires.delay import far_end_delay
from gust.wires.extract import read_layers

from conftest import ROOT

PROBES = ROOT / "tests" / "cases" / "wires" / "probes.toml"
LAYERS = ROOT / "wires" / "layers.csv"
PENDING = ROOT / "signoff" / "pending"

# the figure that misses in each probe case, and its row on signoff/pending
MISSES = {
    "seed2-real-19": ("model", "own:wires:probe:model-flight"),
    "seed2-real-20": ("ltra", "own:wires:probe:ltra-step"),
    "seed2-real-30": ("ltra", "own:wires:probe:ltra-step"),
    "seed4-real-25": ("ltra", "own:wires:probe:ltra-step"),
    "seed4-real-30": ("ltra", "own:wires:probe:ltra-step"),
    "seed20261221-real-21": ("ltra", "own:wires:probe:ltra-step"),
    "seed20261221-real-13": ("ltra", "own:wires:probe:ltra-step"),
}

# 100 and 400 ladder sections agree to this share
CONVERGED = 1e-3


class ListedMiss(Exception):
    """A probe figure past its bound. Only this is the expected failure, so
    that a run that cannot be made or a ladder that has not converged fails."""


def probes():
    return {item.name: item for item in configlib.read_configurations(PROBES)}


def test_every_probe_case_has_its_listed_row():
    keys = {row.key for row in pendinglib.read_rows(PENDING)}
    assert set(probes()) == set(MISSES)
    for name, (_, key) in MISSES.items():
        print(f"{name}: {key}")
        assert key in keys


@pytest.mark.spice
@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(
        strict=True, raises=ListedMiss, reason=f"listed miss {key}"
    ))
    for name, (_, key) in MISSES.items()
])
def test_probe_case_against_its_ladder(name, kit, run_folder, cache):
    figure, key = MISSES[name]
    line = configlib.to_line(probes()[name], read_layers(LAYERS))
    title = f"* test probe {name}"

    # the ladder, checked against one of 400 sections
    ladder = reference.measure(kit, reference.ladder_deck, line, title, run_folder, cache)
    fine = reference.measure(
        kit, lambda *arguments: reference.ladder_deck(*arguments, sections=400), line, title,
        run_folder, cache,
    )
    print(f"{name}: ladder {ladder.far * 1e12:.4f} ps, 400 sections {fine.far * 1e12:.4f} ps")
    assert abs(ladder.far / fine.far - 1) <= CONVERGED

    # the missing figure against its bound
    if figure == "model":
        found = configlib.line_moments(line)
        value = far_end_delay(found.b, found.c, found.a0, 0.5).delay
        share = gate.MODEL_SHARE
    else:
        value = reference.measure(
            kit, reference.ltra_deck, line, title, run_folder, cache, expected=ladder.far
        ).far
        share = gate.LTRA_SHARE
    judged = gate.Judged(name, value, ladder.far, share)
    print(f"{name}: {figure} {value * 1e12:.4f} ps, {100 * (value / ladder.far - 1):+.3f} %,"
          f" bound {100 * share:g} %, {key}")
    if not judged.passed:
        raise ListedMiss(f"{name}: {figure} past {100 * share:g} % of the ladder, {key}")
