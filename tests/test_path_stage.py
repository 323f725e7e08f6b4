"""Path stage"""

import shutil
from dataclasses import replace

import pytest

from gust import cli
from gust.paths import sdf as sdflib
from gust.paths import stage as stagelib
from gust.paths.correlate import PathResult, WireFigures
from gust.paths.family import Member, Membership
from gust.paths.pathlist import GATED, MAPPED, read_paths
from gust.wires.extract import read_layers
from gust.wires.reference import Line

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


def test_wire_without_a_length_fails_before_any_run(tmp_path, capsys):
    build = build_with_layers(tmp_path)
    (build / "liberty").mkdir()
    for name in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        shutil.copyfile(SAMPLE_LIBRARY, build / "liberty" / f"gust_{name}.lib")
    short = tmp_path / "paths.toml"
    short.write_text(
        '[[path]]\nname = "sized"\nslew_ns = 0.1\nload_pf = 0.01\nsdf = "gated"\nstages = [\n'
        '    { cell = "sg13g2_inv_2", pin = "A" },\n'
        '    { wire = "metal1", inductance_ph_per_um = 0.3, conductance_s_per_um = 0 },\n'
        '    { cell = "sg13g2_inv_2", pin = "A" },\n]\n'
    )
    status = run_paths(build, "--corners", "ci", "--paths", str(short))
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert "wire on metal1 needs one of length_um and rw_over_rs, not neither" in said
    assert not (build / "runs").exists(), "a deck ran before the inputs were read"


@pytest.mark.spice
def test_sizing_refuses_before_any_path_deck(tmp_path, capsys):
    # buf_8 behind metal1 at 4 times its Rs starts its near end near
    # 4/(4 + 4), and 9 mm of metal2 holds about 660 fF past inv_2's 600 fF
    build = build_with_layers(tmp_path)
    (build / "liberty").mkdir()
    shutil.copyfile(SAMPLE_LIBRARY, build / "liberty" / "gust_typ_1p20V_25C.lib")
    refused = tmp_path / "paths.toml"
    refused.write_text(
        '[[path]]\nname = "near"\nslew_ns = 0.1\nload_pf = 0.005\nsdf = "mapped"\nstages = [\n'
        '    { cell = "sg13g2_buf_8", pin = "A" },\n'
        '    { wire = "metal1", rw_over_rs = 4.0, inductance_ph_per_um = 0.3,'
        ' conductance_s_per_um = 0 },\n'
        '    { cell = "sg13g2_inv_2", pin = "A" },\n]\n\n'
        '[[path]]\nname = "heavy"\nslew_ns = 0.1\nload_pf = 0.005\nsdf = "mapped"\nstages = [\n'
        '    { cell = "sg13g2_inv_2", pin = "A" },\n'
        '    { wire = "metal2", length_um = 9000, inductance_ph_per_um = 0,'
        ' conductance_s_per_um = 0 },\n'
        '    { cell = "sg13g2_inv_2", pin = "A" },\n]\n'
    )
    status = run_paths(build, "--corners", "typ_1p20V_25C", "--paths", str(refused))
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert "FAIL: the path list is refused:" in said
    assert "path near at typ_1p20V_25C: wire near_n1 (rise) starts its near end at z2/c" in said
    assert "path heavy at typ_1p20V_25C: net heavy_n1 holds" in said
    assert "past the max_capacitance of sg13g2_inv_2, 600.0 fF" in said
    assert not (build / "paths").exists(), "a path deck was written before the sizing"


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


# SDF read back

def two_models():
    """Rise and fall models of one 1 mm metal1 wire behind 2 kohm into 6 fF."""
    line = Line("p_n1", 1e-3, 687.5, 0.3e-9, 0.0, 84.9e-15, 2000.0, 0.0, 6e-15)
    return [
        sdflib.model_wire("p_n1", "p_u1/Y", "p_u2/A", edge, line, 0.5, 0.5)
        for edge in ("rise", "fall")
    ]


def test_sdf_reads_back_to_its_models():
    models = two_models()
    text = sdflib.write_sdf(models, "gust test", "0")
    print(text)
    stagelib.check_sdf(text, models)


@pytest.mark.parametrize("share, passed", [(0.5e-6, True), (2e-6, False)])
def test_sdf_read_back_just_either_side_of_its_share(share, passed):
    models = two_models()
    text = sdflib.write_sdf(models, "gust test", "0")
    moved = [replace(model, far=replace(model.far, delay=model.far.delay + share * model.interconnect))
             if model.edge == "fall" else model for model in models]
    if passed:
        stagelib.check_sdf(text, moved)
    else:
        with pytest.raises(sdflib.SdfError, match="p_n1.*fall.*the SDF holds"):
            stagelib.check_sdf(text, moved)


def test_sdf_without_a_wire_fails_its_read_back():
    models = two_models()
    other = [replace(model, receiver="p_u3/A") for model in models]
    text = sdflib.write_sdf(other, "gust test", "0")
    with pytest.raises(sdflib.SdfError, match="the SDF holds None"):
        stagelib.check_sdf(text, models)


# one level for the linear ladder

def test_ladder_threshold_of_equal_levels(typ_thresholds):
    for model in two_models():
        level = stagelib.ladder_threshold(model, typ_thresholds)
        print(f"{model.edge}: level {level}")
        assert level == 0.5


def test_ladder_threshold_of_unequal_levels_fails(typ_thresholds):
    # driver output at 49 %, receiver input at 50 %
    unequal = replace(typ_thresholds, output_fall=0.49)
    rise, fall = two_models()
    assert stagelib.ladder_threshold(rise, unequal) == 0.5
    differ = "p_n1 .*fall: the far end's level 0.5 and the near end's 0.51 differ"
    with pytest.raises(sdflib.SdfError, match=differ):
        stagelib.ladder_threshold(fall, unequal)


# the SDF wire gate and the stage's failures

def figures(net, model_ps, ladder_ps, gated=True, pole_class="real", corner="typ_1p20V_25C"):
    return WireFigures(
        net, corner, "sg13g2_inv_2", model_ps * 1e-12, 0.0, 0.0, ladder_ps * 1e-12, 0.0, 0.0,
        0.0, 1000.0, 2000.0, pole_class, gated,
    )


@pytest.mark.parametrize("model_ps, passed", [
    (104.99, True), (105.01, False), (95.01, True), (94.99, False),
])
def test_sdf_wire_gate_just_either_side_of_five_percent(model_ps, passed):
    found = {("typ_1p20V_25C", "p_n1", "rise"): figures("p_n1", model_ps, 100.0)}
    (verdict,) = stagelib.wire_verdicts(found)
    print(verdict.describe())
    assert verdict.passed is passed


def test_sdf_wire_gate_floor_of_a_tenth_of_a_ps():
    # 0.09 ps off a 1 ps wire is 9 %, inside the 0.1 ps floor
    found = {("typ_1p20V_25C", "p_n1", "rise"): figures("p_n1", 1.09, 1.0)}
    assert stagelib.wire_verdicts(found)[0].passed
    found = {("typ_1p20V_25C", "p_n1", "rise"): figures("p_n1", 1.11, 1.0)}
    assert not stagelib.wire_verdicts(found)[0].passed


def test_sdf_wire_gate_judges_only_the_study_family_and_names_the_worst():
    far_off = figures("p_n2", 130.0, 100.0, gated=False)
    small, large = figures("p_n1", 101.0, 100.0), figures("p_n3", 104.0, 100.0)
    for order in ((small, large), (large, small)):
        found = {("typ_1p20V_25C", item.net, "rise"): item for item in (*order, far_off)}
        (verdict,) = stagelib.wire_verdicts(found)
        print(verdict.describe())
        assert verdict.passed and verdict.count == 2
        assert verdict.worst.name == "p_n3 rise at typ_1p20V_25C"


def test_sdf_wire_gate_per_pole_class():
    found = {
        ("typ_1p20V_25C", "p_n1", "rise"): figures("p_n1", 101.0, 100.0),
        ("typ_1p20V_25C", "p_n2", "rise"): figures("p_n2", 110.0, 100.0, pole_class="complex"),
    }
    verdicts = stagelib.wire_verdicts(found)
    print([verdict.describe() for verdict in verdicts])
    assert [verdict.passed for verdict in verdicts] == [True, False]
    assert "complex class" in verdicts[1].gate


def test_sdf_wire_gate_without_a_judged_wire_fails():
    found = {("typ_1p20V_25C", "p_n1", "rise"): figures("p_n1", 100.0, 100.0, gated=False)}
    (verdict,) = stagelib.wire_verdicts(found)
    print(verdict.describe())
    assert not verdict.passed


def path_result(view, error_percent, declared=GATED, name="p"):
    return PathResult(
        view, name, "typ_1p20V_25C", "rise", (100.0 + error_percent) * 1e-12, 100e-12, (),
        declared,
    )


def test_failures_name_judged_misses_only():
    results = (
        path_result("spef", 10.5), path_result("sdf", 10.5, MAPPED),
        path_result("sdf", 10.5, GATED, "q"), path_result("spef", 9.5, name="q"),
    )
    found = stagelib.PathRun(results, (), (), ()).failures()
    print(found)
    assert len(found) == 2
    assert found[0].startswith("path p at typ_1p20V_25C, input rise, spef view:")
    assert found[1].startswith("path q at typ_1p20V_25C, input rise, sdf view:")


def test_failures_name_the_gate_and_the_family():
    verdicts = stagelib.wire_verdicts(
        {("typ_1p20V_25C", "p_n1", "rise"): figures("p_n1", 110.0, 100.0)}
    )
    beyond = Member("p_n1", "sg13g2_inv_2", "fall", 1200.0, 1000.0)
    memberships = (Membership("p", "typ_1p20V_25C", "rise", GATED, (beyond,), 0.5),)
    found = stagelib.PathRun((), verdicts, memberships, ()).failures()
    print(found)
    assert any(
        line.startswith("SDF wire gate, real class") and "missed on 1" in line for line in found
    )
    assert any("is declared gated, but its wire p_n1" in line for line in found)
    assert any("0 gated paths carry 20 % or more" in line for line in found)
