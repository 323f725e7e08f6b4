"""Path stage"""

import shutil

from gust import cli
from gust.paths import stage as stagelib
from gust.paths.pathlist import read_paths
from gust.wires.extract import read_layers

from conftest import CASES, ROOT

LAYERS = ROOT / "wires" / "layers.csv"
PATH_LIST = CASES / "paths.toml"
SAMPLE_LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"


def build_with_layers(tmp_path):
    """A build folder that holds the layer table and nothing else."""
    build = tmp_path / "build"
    (build / "wires").mkdir(parents=True)
    shutil.copyfile(LAYERS, build / "wires" / "layers.csv")
    return build


def run_paths(build, *extra):
    return cli.main(["paths", "--build", str(build), "--jobs", "1", *extra])


# missing and garbled inputs

def test_missing_library_fails_the_stage(tmp_path, capsys):
    status = run_paths(build_with_layers(tmp_path), "--corners", "ci")
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert "FAIL: library missing:" in said and "gust_typ_1p20V_25C.lib" in said


def test_missing_layer_table_fails_the_stage(tmp_path, capsys):
    status = run_paths(tmp_path / "build", "--corners", "ci")
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert "FAIL: layer table missing:" in said


def test_missing_drive_table_fails_before_any_run(tmp_path, capsys):
    build = build_with_layers(tmp_path)
    (build / "liberty").mkdir()
    for name in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        shutil.copyfile(SAMPLE_LIBRARY, build / "liberty" / f"gust_{name}.lib")
    status = run_paths(build, "--corners", "ci")
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert "FAIL: drive table missing:" in said
    assert not (build / "runs").exists(), "a deck ran before the inputs were read"


def test_failed_stage_leaves_no_report(tmp_path, capsys):
    build = build_with_layers(tmp_path)
    old = [build / "reports" / "paths.md", build / "reports" / "typ_1p20V_25C" / "paths.csv"]
    for path in old:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("an earlier run's report\n")
    assert run_paths(build, "--corners", "ci") == 1
    print(capsys.readouterr().out)
    for path in old:
        assert not path.exists(), f"{path} left behind by a failed run"


def test_garbled_path_list_fails_the_stage(tmp_path, capsys):
    garbled = tmp_path / "paths.toml"
    garbled.write_text('[[path]]\nname = "bad"\nslew_ns = 0.1\nload_pf = 0.01\nstages = [\n')
    status = run_paths(build_with_layers(tmp_path), "--paths", str(garbled))
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert f"FAIL: path list {garbled} is not readable" in said


def test_unknown_corner_set_fails_the_stage(tmp_path, capsys):
    status = run_paths(build_with_layers(tmp_path), "--corners", "nokit")
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert "FAIL: unknown corner set 'nokit'" in said


# corners of each path

def test_plan_runs_each_path_where_its_cells_are_built(kit):
    cases = read_paths(PATH_LIST, kit, read_layers(LAYERS))
    corners, pairs = stagelib.plan("ci,inversion", cases)
    by_path = {}
    for case, corner in pairs:
        by_path.setdefault(case.name, []).append(corner.name)
    for name, names in sorted(by_path.items()):
        print(f"{name}: {', '.join(names)}")
    assert len(corners) == 7
    assert len(by_path["chain"]) == 7
    assert by_path["aoi_mux"] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert set(by_path) == {case.name for case in cases}
