"""Wire study stage"""

import shutil
from dataclasses import replace

import pytest

from gust import cli
from gust.wires import configurations as configlib
from gust.wires import study
from gust.wires.extract import read_layers

from conftest import ROOT

LAYERS = ROOT / "wires" / "layers.csv"
COMMITTED = ROOT / "tests" / "cases" / "wires" / "ci.toml"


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
