"""Command line failures"""

import ast
import importlib.metadata
import os
import re
import shutil
import subprocess
import sys
import tomllib
import types
from pathlib import Path

import pytest

from gust import cli, stages
from gust.cells import characterise as charlib
from gust.spice.runner import SpiceError

ROOT = Path(__file__).resolve().parent.parent
LAYERS = ROOT / "wires" / "layers.csv"
CONSTRAINTS = ROOT / "constraints.txt"
PYPROJECT = ROOT / "pyproject.toml"


def gust_command(arguments, environment=None):
    """Run python -m gust in a fresh process and return (status, printed text)."""
    done = subprocess.run(
        [sys.executable, "-m", "gust", *arguments], cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, **(environment or {})}, timeout=300,
    )
    said = done.stdout + done.stderr
    print(said)
    return done.returncode, said


def assert_one_fail_line(status, said, *named):
    """Exit status 1, no trace, and a last line FAIL: that names each of named."""
    assert status == 1
    assert "Traceback" not in said
    lines = [line for line in said.splitlines() if line.strip()]
    assert lines, "the command printed nothing"
    assert lines[-1].startswith("FAIL: ")
    assert sum(line.startswith("FAIL: ") for line in lines) == 1
    for name in named:
        assert name in lines[-1]


# the table, one command each

@pytest.mark.parametrize("command", ["characterise", "refine", "run", "steps"])
def test_unknown_corner_set_ends_in_one_line(command, tmp_path):
    status, said = gust_command([command, "--corners", "nokit", "--build", str(tmp_path)])
    assert_one_fail_line(status, said, "unknown corner set 'nokit'")


def test_run_names_the_stage_that_failed(tmp_path):
    status, said = gust_command(["run", "--corners", "nokit", "--build", str(tmp_path)])
    assert_one_fail_line(status, said, "stage characterise", "nokit")


def test_corner_outside_the_grid_ends_in_one_line(tmp_path):
    status, said = gust_command(
        ["characterise", "--corners", "typ_1p70V_25C", "--build", str(tmp_path)]
    )
    assert_one_fail_line(status, said, "typ_1p70V_25C", "0.90 to 1.65 V")


def test_cell_not_in_the_kit_is_refused_before_the_template(tmp_path):
    status, said = gust_command([
        "characterise", "--corners", "ci", "--cells", "sg13g2_nosuch_1", "--build", str(tmp_path),
        "--template", str(tmp_path / "MISSING.toml"),
    ])
    assert_one_fail_line(status, said, "sg13g2_nosuch_1", "sg13g2_stdcell.spice")
    assert "template" not in said and "refine" not in said


def test_missing_template_ends_in_one_line(tmp_path):
    missing = tmp_path / "MISSING.toml"
    status, said = gust_command([
        "characterise", "--corners", "ci", "--build", str(tmp_path), "--template", str(missing),
    ])
    assert_one_fail_line(status, said, "template missing", str(missing))


def test_garbled_template_ends_in_one_line(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[cell.sg13g2_inv_2\ninput_net_transition = [0.1,\n")
    status, said = gust_command([
        "characterise", "--corners", "ci", "--build", str(tmp_path), "--template", str(garbled),
    ])
    assert_one_fail_line(status, said, str(garbled), "not readable")


def test_missing_kit_folder_ends_in_one_line(tmp_path):
    status, said = gust_command(
        ["characterise", "--corners", "ci", "--build", str(tmp_path)],
        {"PDK_ROOT": str(tmp_path / "nopdk")},
    )
    assert_one_fail_line(status, said, "kit folder missing", str(tmp_path / "nopdk"))


def test_missing_drive_table_before_wires_ends_in_one_line(tmp_path):
    (tmp_path / "wires").mkdir()
    shutil.copyfile(LAYERS, tmp_path / "wires" / "layers.csv")
    status, said = gust_command(["wires", "--build", str(tmp_path), "--jobs", "1"])
    assert_one_fail_line(status, said, "drive table missing", "typ_1p20V_25C.csv")


# libraries of a failed run

def fake_stage(monkeypatch, failing_corner=None):
    """Replace the measurements with nothing, and fail the models of one corner."""
    logic = {("sg13g2_inv_2", "typ_1p20V_25C"): types.SimpleNamespace(states=["made-up state"])}
    monkeypatch.setattr(charlib, "find_logic", lambda *arguments: logic)
    monkeypatch.setattr(charlib, "measure_points", lambda *arguments, **named: {})
    monkeypatch.setattr(charlib, "measure_capacitance", lambda *arguments: {})

    def build_models(kit, logic, corner, *rest):
        if corner.name == failing_corner:
            raise SpiceError(f"made-up failure at {corner.name} in deck.sp (log deck.log)")
        return []

    monkeypatch.setattr(charlib, "build_models", build_models)


def test_failed_characterise_keeps_the_earlier_libraries(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "liberty"
    folder.mkdir()
    earlier = {}
    for name in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        path = folder / f"gust_{name}.lib"
        path.write_text(f"library (gust_{name}) {{ }}\n")
        earlier[path] = path.read_text()
    fake_stage(monkeypatch, failing_corner="fast_1p32V_m40C")

    status = cli.main(["characterise", "--corners", "ci", "--build", str(tmp_path), "--jobs", "1"])
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert said.strip().splitlines()[-1].startswith("FAIL: made-up failure at fast_1p32V_m40C")
    assert sorted(folder.iterdir()) == sorted(earlier)
    for path, text in earlier.items():
        assert path.read_text() == text


def test_good_characterise_leaves_no_partial_file(tmp_path, monkeypatch, capsys):
    fake_stage(monkeypatch)
    status = cli.main(
        ["characterise", "--corners", "typ_1p20V_25C", "--build", str(tmp_path), "--jobs", "1"]
    )
    print(capsys.readouterr().out)
    assert status == 0
    assert [path.name for path in (tmp_path / "liberty").iterdir()] == [
        "gust_typ_1p20V_25C.lib"
    ]


def test_fault_in_gust_keeps_its_trace(tmp_path, monkeypatch):
    def broken(*arguments):
        raise ZeroDivisionError("a fault in gust")

    monkeypatch.setattr(stages, "characterise", broken)
    with pytest.raises(ZeroDivisionError):
        cli.main(["characterise", "--corners", "ci", "--build", str(tmp_path)])


# pinned set-up

def imported_modules(folder):
    """Top-level module names imported by the Python files under folder."""
    names = set()
    for path in Path(folder).rglob("*.py"):
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                names.update(alias.name.split(".")[0] for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                names.add(node.module.split(".")[0])
    return names


def third_party(names):
    """Distribution of each module that is neither the standard library's nor the project's."""
    local = {"gust", "conftest"} | {path.stem for path in (ROOT / "tests").glob("*.py")}
    distributions = importlib.metadata.packages_distributions()
    found = {}
    for name in sorted(names - set(sys.stdlib_module_names) - local):
        assert name in distributions, f"no installed distribution provides {name!r}"
        found[name] = distributions[name][0]
    return found


def read_pins(path):
    """{distribution: version} of a constraints file, failing on a line that is no pin."""
    if not Path(path).is_file():
        raise ValueError(f"constraints file missing: {path}")
    pins = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([0-9][0-9A-Za-z.+!-]*)", line)
        if not match:
            raise ValueError(f"{path}:{number}: not a pinned version: {line!r}")
        pins[match.group(1).lower().replace("_", "-")] = match.group(2)
    return pins


def test_every_imported_package_is_pinned():
    modules = imported_modules(ROOT / "gust") | imported_modules(ROOT / "tests")
    needed = third_party(modules)
    print(f"imported packages: {needed}")
    assert {"mpmath", "numpy", "liberty", "pytest"} <= set(needed)
    pins = read_pins(CONSTRAINTS)
    project = tomllib.loads(PYPROJECT.read_text())["project"]
    listed = set(project["dependencies"])
    for extra in project["optional-dependencies"].values():
        listed.update(extra)
    for module, distribution in needed.items():
        key = distribution.lower().replace("_", "-")
        assert key in pins, f"{distribution} (imported as {module}) is not pinned in {CONSTRAINTS}"
        assert distribution in listed, f"{distribution} is not a dependency in {PYPROJECT}"
        assert importlib.metadata.version(distribution) == pins[key]


def test_garbled_or_missing_constraints_fail(tmp_path):
    garbled = tmp_path / "constraints.txt"
    garbled.write_text("numpy==2.4.6\nscipy>=1\n")
    with pytest.raises(ValueError, match="constraints.txt:2: not a pinned version"):
        read_pins(garbled)
    with pytest.raises(ValueError, match="constraints file missing"):
        read_pins(tmp_path / "none.txt")


# make grid

def test_make_grid_stops_at_its_first_failed_stage(tmp_path):
    # keep an earlier run's library, and give the grid a template that is not there
    folder = tmp_path / "liberty"
    folder.mkdir()
    earlier = folder / "gust_typ_1p20V_25C.lib"
    earlier.write_text("library (gust_typ_1p20V_25C) { }\n")
    template = tmp_path / "template.toml"
    done = subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), "grid", f"BUILD={tmp_path}",
         f"TEMPLATE={template}", "JOBS=1"],
        capture_output=True, text=True, timeout=300,
    )
    print(done.stdout)
    print(done.stderr)
    assert done.returncode != 0
    lines = done.stdout.strip().splitlines()
    assert lines[-1] == f"FAIL: template missing: {template}"
    assert "signoff run" not in done.stdout
    assert sorted(folder.iterdir()) == [earlier]
    assert earlier.read_text() == "library (gust_typ_1p20V_25C) { }\n"
