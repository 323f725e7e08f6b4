"""Wire study stage"""

import shutil
from dataclasses import replace
from types import SimpleNamespace

import pytest

from gust import cli
from gust import pending as pendinglib
from gust.wires import configurations as configlib
from gust.wires import reference, study
from gust.wires.extract import read_layers

from conftest import ROOT

LAYERS = ROOT / "wires" / "layers.csv"
COMMITTED = ROOT / "tests" / "cases" / "wires" / "ci.toml"
KERNEL_CASE = ROOT / "tests" / "cases" / "wires" / "ci-ltra-kernel.toml"


@pytest.fixture(scope="module")
def configurations():
    return configlib.read_configurations(COMMITTED)


@pytest.fixture(scope="module")
def layers():
    return read_layers(LAYERS)


def first(configurations, **wanted):
    for item in configurations:
        if all(getattr(item, name) == value for name, value in wanted.items()):
            return item
    raise LookupError(f"no configuration with {wanted}")


# drivers

def test_drivers_agree_with_the_table(configurations):
    item = next(item for item in configurations if item.driver != configlib.DRAWN)
    study.check_drivers([item], {item.driver: item.source_resistance_ohm})


def test_driver_missing_from_the_table(configurations):
    item = next(item for item in configurations if item.driver != configlib.DRAWN)
    with pytest.raises(study.StudyError, match="is not in the drive table") as caught:
        study.check_drivers([item], {})
    print(caught.value)
    assert item.name in str(caught.value)


def test_driver_that_moved(configurations):
    item = next(item for item in configurations if item.driver != configlib.DRAWN)
    moved = {item.driver: item.source_resistance_ohm * 1.001}
    with pytest.raises(study.StudyError, match="generate the configurations again"):
        study.check_drivers([item], moved)


def test_drawn_driver_needs_no_table(configurations):
    item = first(configurations, driver=configlib.DRAWN)
    study.check_drivers([item], {})


# records

def test_recorded_class_must_hold(configurations, layers):
    item = first(configurations, group="gated", pole_class="real")
    line, found, gated = study.prepare(item, layers)
    assert gated
    with pytest.raises(study.StudyError, match="is real, recorded as complex"):
        study.prepare(replace(item, pole_class="complex"), layers)


def test_recorded_family_must_hold(configurations, layers):
    item = first(configurations, group="beyond")
    with pytest.raises(study.StudyError, match="outside the gated family, recorded as gated"):
        study.prepare(replace(item, group="gated"), layers)


def test_long_lines_are_never_gated(configurations, layers):
    for item in configurations:
        if item.group == "long":
            assert not study.prepare(item, layers)[2]


# stage failures, each named

def test_missing_layer_fails_the_stage(tmp_path, capsys):
    table = tmp_path / "wires" / "layers.csv"
    table.parent.mkdir(parents=True)
    text = LAYERS.read_text().splitlines()
    table.write_text("\n".join(line for line in text if not line.startswith("metal3,")) + "\n")
    status = cli.main(["wires", "--build", str(tmp_path), "--jobs", "1"])
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert "FAIL:" in said and "lacks layer metal3" in said


def test_failed_stage_leaves_no_report(tmp_path, capsys):
    report = tmp_path / "reports" / "wires.md"
    report.parent.mkdir()
    report.write_text("# an earlier report\n")
    status = cli.main(["wires", "--build", str(tmp_path), "--jobs", "1"])
    print(capsys.readouterr().out)
    assert status == 1
    assert not report.exists()


def test_missing_drive_table_fails_the_stage(tmp_path, capsys):
    (tmp_path / "wires").mkdir()
    shutil.copyfile(LAYERS, tmp_path / "wires" / "layers.csv")
    status = cli.main(["wires", "--build", str(tmp_path), "--jobs", "1"])
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert "FAIL:" in said and "typ_1p20V_25C.csv" in said


def test_unknown_set_fails_the_stage(tmp_path, capsys):
    status = cli.main(["wires", "--corners", "nokit", "--build", str(tmp_path)])
    said = capsys.readouterr().out
    print(said)
    assert status == 1 and "nokit" in said


# failed reference runs and the pending list

def fake(name, gated=False, failures=()):
    return SimpleNamespace(name=name, gated=gated, failures=tuple(failures))


def refused(reference_name="LTRA", said="Error: unknown subckt: xbad n0 0 nokit_subckt"):
    return reference.Failed(reference_name, f"ngspice exited with 1 ('{said}')", said, 0.1)


def pending_file(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("# test list\n" + "".join(f"{key}  a test row\n" for key in keys))
    return path


def test_failed_map_run_must_stand_on_the_list(tmp_path):
    outcomes = [fake("long-01"), fake("long-02", failures=[refused()])]
    problems = study.check_pending(outcomes, pending_file(tmp_path))
    print(problems)
    assert len(problems) == 1
    assert "long-02" in problems[0] and "own:wires:map:long-02" in problems[0]
    assert "nokit_subckt" in problems[0]


def test_listed_map_failure_passes(tmp_path):
    outcomes = [fake("long-01"), fake("long-02", failures=[refused("ladder"), refused()])]
    assert study.check_pending(outcomes, pending_file(tmp_path, "own:wires:map:long-02")) == []
    assert study.failed_map(outcomes) == {"long-02": [
        "ladder: Error: unknown subckt: xbad n0 0 nokit_subckt",
        "LTRA: Error: unknown subckt: xbad n0 0 nokit_subckt",
    ]}


def test_row_of_a_configuration_that_ran_is_stale(tmp_path):
    path = pending_file(tmp_path, "own:wires:map:long-01")
    problems = study.check_pending([fake("long-01")], path)
    print(problems)
    assert len(problems) == 1 and "remove the row" in problems[0]


def test_row_of_the_gated_family_is_refused(tmp_path):
    path = pending_file(tmp_path, "own:wires:map:real-01")
    problems = study.check_pending([fake("real-01", gated=True, failures=[refused()])], path)
    print(problems)
    assert len(problems) == 1 and "gated family" in problems[0]
    assert study.failed_map([fake("real-01", gated=True, failures=[refused()])]) == {}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(pendinglib.PendingError, match="pending list missing"):
        study.check_pending([fake("long-01")], tmp_path / "nowhere")


# the study with a reference run that ngspice refuses

REFUSED_LINE = "xbad n0 0 nokit_subckt"


def refusing(build_deck, names):
    """build_deck, with an instance of an unknown subcircuit in the decks of names."""
    def build(line, title, *arguments, **options):
        deck = build_deck(line, title, *arguments, **options)
        if line.name in names:
            deck = deck.replace("\n.control\n", f"\n{REFUSED_LINE}\n.control\n")
        return deck
    return build


@pytest.fixture
def small_study(tmp_path, configurations, monkeypatch):
    """A case folder of one gated configuration and the written long line, and a build."""
    cases = tmp_path / "cases"
    cases.mkdir()
    gated = first(configurations, group="gated", pole_class="real", driver=configlib.DRAWN)
    configlib.write_configurations(cases / "ci.toml", [gated], "test", "test", "ci")
    shutil.copyfile(KERNEL_CASE, cases / KERNEL_CASE.name)
    build = tmp_path / "build"
    (build / "wires").mkdir(parents=True)
    shutil.copyfile(LAYERS, build / "wires" / "layers.csv")
    monkeypatch.setattr(study, "drivers", lambda build, corners: {})
    return SimpleNamespace(cases=cases, build=build, gated=gated.name, long="ltra-kernel-01")


def run_small(small_study, tmp_path, *keys):
    verdicts, problems = study.run(
        "ci", 2, small_study.build, "test", pending_file(tmp_path, *keys), small_study.cases
    )
    report = (small_study.build / "reports" / "wires.md").read_text()
    return {verdict.gate: verdict for verdict in verdicts}, problems, report


REAL_GATE = "wire gate, real class, model against the ladder"
LTRA_GATE = "wire gate, LTRA against the ladder"


@pytest.mark.spice
def test_failed_map_run_leaves_the_study_going(small_study, tmp_path, monkeypatch):
    monkeypatch.setattr(
        reference, "ltra_deck", refusing(reference.ltra_deck, {small_study.long})
    )
    verdicts, problems, report = run_small(small_study, tmp_path)
    print("\n".join(problems))

    # the gate holds on the gated configuration, the report names the failure
    assert verdicts[REAL_GATE].passed and verdicts[LTRA_GATE].passed
    row = next(line for line in report.splitlines() if line.startswith(f"| {small_study.long} |"))
    print(row)
    assert "| long | LTRA | Error: unknown subckt" in row

    # the failed map run is missing from the list, and listed it passes
    assert len(problems) == 1 and f"own:wires:map:{small_study.long}" in problems[0]
    _, problems, _ = run_small(small_study, tmp_path, f"own:wires:map:{small_study.long}")
    assert problems == []


@pytest.mark.spice
def test_failed_map_run_fails_the_command_until_listed(small_study, tmp_path, monkeypatch,
                                                      capsys):
    monkeypatch.setattr(
        reference, "ltra_deck", refusing(reference.ltra_deck, {small_study.long})
    )
    monkeypatch.setattr(configlib, "CASES", small_study.cases)
    arguments = ["wires", "--build", str(small_study.build), "--jobs", "2", "--pending"]
    status = cli.main(arguments + [str(pending_file(tmp_path))])
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert f"FAIL: pending list: map configuration {small_study.long} failed" in said


@pytest.mark.spice
@pytest.mark.parametrize("build_deck, gate", [("ladder_deck", REAL_GATE), ("ltra_deck", LTRA_GATE)])
def test_failed_gated_run_fails_its_gate(small_study, tmp_path, monkeypatch, build_deck, gate):
    original = getattr(reference, build_deck)
    monkeypatch.setattr(reference, build_deck, refusing(original, {small_study.gated}))
    verdicts, problems, report = run_small(small_study, tmp_path)
    print(verdicts[gate].describe())
    assert not verdicts[gate].passed
    assert verdicts[gate].misses == (small_study.gated,)
    assert f"| {small_study.gated} | gated |" in report
    assert problems == []


# configuration files of a set

def test_written_cases_run_beside_the_generated_file(tmp_path):
    for name in ("ci.toml", "ci-zeta.toml", "ci-alpha.toml", "probes.toml", "inversion-a.toml"):
        (tmp_path / name).write_text("")
    found = [path.name for path in study.configuration_files("ci", tmp_path)]
    print(found)
    assert found == ["ci.toml", "ci-alpha.toml", "ci-zeta.toml"]
    committed = [path.name for path in study.configuration_files("ci")]
    assert committed[0] == "ci.toml" and KERNEL_CASE.name in committed


def test_name_in_two_files_fails(tmp_path, configurations):
    item = first(configurations, group="gated")
    configlib.write_configurations(tmp_path / "ci.toml", [item], "test", "test", "ci")
    configlib.write_configurations(tmp_path / "ci-again.toml", [item], "test", "test", "ci")
    with pytest.raises(study.StudyError, match=f"{item.name} is in both"):
        study.read_all(study.configuration_files("ci", tmp_path))
