"""k factors and derating"""

import math
import re
from pathlib import Path

import pytest

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells.characterise import Workspace, find_logic
from gust.cells.logic import SideState
from gust.cells.nldm import Thresholds
from gust.liberty.writer import _without_factors, add_factors
from gust.paths.sta import StaError, run_sta
from gust.spice.runner import run_deck
from gust.temperature import derating, kfactors, signtest
from gust.temperature.stage import TemperatureRun, derating_spice

from conftest import patched_module

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"
K_TEMP_SIGN = ROOT / "tests" / "faults" / "k_temp_sign.patch"
DECKS = ROOT / "tests" / "cases" / "decks"
PS = 1e-12

TYP = cornerlib.parse_corner("typ_1p20V_25C")
COLD = cornerlib.parse_corner("typ_0p90V_m40C")


# the fit against a hand calculation

def test_fit_of_an_exact_line():
    pairs = [(x, 1e-3 * x) for x in (-65.0, 100.0)]
    fit = kfactors.fit_slope(pairs, "made-up line")
    assert fit.value == pytest.approx(1e-3, rel=1e-12)
    assert fit.residual == pytest.approx(0.0, abs=1e-15)
    assert fit.points == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["cold first", "hot first"])
def test_fit_of_unequal_points_in_both_orders(order):
    # slope (65 * 0.07 + 100 * 0.12) / (65^2 + 100^2) = 16.55 / 14225
    points = [(-65.0, -0.07), (100.0, 0.12)]
    fit = kfactors.fit_slope([points[index] for index in order], "made-up points")
    print(f"order {order}: slope {fit.value:.9e}, residual {fit.residual:.9e}")
    assert fit.value == pytest.approx(0.001163444639718805, rel=1e-12)
    assert fit.residual == pytest.approx(0.004742953333830014, rel=1e-9)


def test_fit_leaves_out_the_nominal_point():
    with_nominal = kfactors.fit_slope([(0.0, 0.0), (-65.0, -0.07), (100.0, 0.12)], "made-up")
    without = kfactors.fit_slope([(-65.0, -0.07), (100.0, 0.12)], "made-up")
    assert with_nominal == without


@pytest.mark.parametrize(
    "pairs", [[(-65.0, -0.07)], [(0.0, 0.0), (100.0, 0.12)], []],
    ids=["one point", "one point and the nominal", "none"],
)
def test_fit_of_a_single_point_fails(pairs):
    with pytest.raises(kfactors.KFactorError, match="at least 2 needed"):
        kfactors.fit_slope(pairs, "made-up")


@pytest.mark.parametrize(
    "bad", [(-65.0, None), ("x", 0.1), (-65.0,), (math.nan, 0.1), (100.0, math.inf)],
    ids=["missing value", "garbled step", "no value", "step not a number", "infinite"],
)
def test_fit_of_a_missing_or_garbled_point_fails(bad):
    with pytest.raises(kfactors.KFactorError, match=r"made-up: point .* is not"):
        kfactors.fit_slope([(100.0, 0.12), bad], "made-up")


# the library's points and the pooling of its arcs

def test_library_points_start_at_the_nominal_point():
    assert kfactors.library_points(TYP) == [
        (1.2, 25.0), (1.2, -40.0), (1.2, 125.0), (1.15, 25.0), (1.25, 25.0)
    ]
    slow = cornerlib.parse_corner("slow_1p08V_125C")
    assert kfactors.library_points(slow) == [
        (1.08, 125.0), (1.08, -40.0), (1.08, 25.0), (1.03, 125.0), (1.13, 125.0)
    ]


def made_up_arc(cell, pin, edge, corner, per_kelvin, per_volt, slew_scale=2.0, base=100 * PS):
    """An arc whose delay follows straight lines of the given slopes about the corner.

    Its slew follows slew_scale times the delay's slopes, so that a delay
    factor and a slew factor differ.
    """
    values = {}
    for vdd, temperature in kfactors.library_points(corner):
        step = per_kelvin * (temperature - corner.temp) + per_volt * (vdd - corner.vdd)
        values[(vdd, temperature)] = (base * (1 + step), 0.5 * base * (1 + slew_scale * step))
    state = SideState(pin, "Y", {}, "negative_unate")
    return kfactors.ArcRuns(f"gust_{corner.name}", cell, pin, state, edge, values, state)


# the default arc of a pin, as the group without when takes it

# Two side states of pin A at two points, the nominal point first. B0 has
# the larger delay and B1 the larger slew at the nominal point, and at the
# second point the order of both is the other way round.
PIN_A_STATES = (
    SideState("A", "Y", {"B": 0}, "negative_unate"),
    SideState("A", "Y", {"B": 1}, "positive_unate"),
)
PIN_A_POINTS = [(1.2, 25.0), (1.2, 125.0)]
PIN_A_RUNS = {
    "B0": {0: (120 * PS, 40 * PS), 1: (110 * PS, 90 * PS)},
    "B1": {0: (100 * PS, 70 * PS), 1: (130 * PS, 30 * PS)},
}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["B0 first", "B1 first"])
def test_default_arc_takes_the_largest_delay_and_the_largest_slew(order):
    states = [PIN_A_STATES[index] for index in order]
    found = {
        (state_index, edge, point_index): PIN_A_RUNS[state.name][point_index]
        for state_index, state in enumerate(states)
        for edge in kfactors.EDGES
        for point_index in range(len(PIN_A_POINTS))
    }
    arcs = kfactors.default_arcs("made-up", "sg13g2_xnor2_1", states, found, PIN_A_POINTS)
    assert [(arc.pin, arc.edge) for arc in arcs] == [("A", "rise"), ("A", "fall")]
    for arc in arcs:
        print(
            f"order {order}, {arc.edge}: delay from {arc.state.name},"
            f" slew from {arc.slew_state.name}, {arc.values}"
        )

        # chosen at the nominal point, and kept at the other
        assert arc.state.name == "B0" and arc.slew_state.name == "B1"
        assert arc.values[PIN_A_POINTS[0]] == (120 * PS, 70 * PS)
        assert arc.values[PIN_A_POINTS[1]] == (110 * PS, 30 * PS)


def test_default_arc_of_a_pin_without_its_edge_fails():
    found = {(0, "rise", 0): (1e-10, 1e-11), (0, "rise", 1): (1e-10, 1e-11)}
    with pytest.raises(kfactors.KFactorError, match="pin A has no side state with a fall output"):
        kfactors.default_arcs("made-up", "sg13g2_inv_2", PIN_A_STATES[:1], found, PIN_A_POINTS)


def test_factors_pool_the_arcs_of_each_edge():
    # two rising arcs of unequal slopes and one falling arc of another
    arcs = [
        made_up_arc("sg13g2_nand2_1", "A", "rise", COLD, -1e-3, -2.0),
        made_up_arc("sg13g2_nand2_1", "B", "rise", COLD, -3e-3, -4.0),
        made_up_arc("sg13g2_nand2_1", "A", "fall", COLD, 5e-4, -1.0),
    ]
    rows = {row.factor: row for row in kfactors.fit_factors(arcs, COLD, "made-up", "nand2")}
    for row in rows.values():
        print(f"{row.factor}: {row.value:+.6e}, residual {row.residual:.3e}, {row.points} points")

    # pooled over both rising arcs, which share their steps, the slope is their mean
    assert rows["k_temp_cell_rise"].value == pytest.approx(-2e-3, rel=1e-9)
    assert rows["k_volt_cell_rise"].value == pytest.approx(-3.0, rel=1e-9)
    assert rows["k_temp_cell_rise"].points == 4
    assert rows["k_temp_cell_rise"].residual > 1e-3

    # the falling arc alone, exact, and its slew at twice the delay's slope
    assert rows["k_temp_cell_fall"].value == pytest.approx(5e-4, rel=1e-9)
    assert rows["k_volt_cell_fall"].value == pytest.approx(-1.0, rel=1e-9)
    assert rows["k_temp_fall_transition"].value == pytest.approx(1e-3, rel=1e-9)
    assert rows["k_volt_rise_transition"].value == pytest.approx(-6.0, rel=1e-9)
    assert rows["k_temp_cell_fall"].residual == pytest.approx(0.0, abs=1e-12)


def test_library_rows_hold_each_cell_and_the_library():
    arcs = [
        made_up_arc(cell, "A", edge, TYP, slope, -1.0)
        for cell, slope in (("sg13g2_inv_2", 1e-3), ("sg13g2_buf_8", 3e-3))
        for edge in ("rise", "fall")
    ]
    rows = kfactors.library_factors(arcs, TYP)
    cells = [row.cell for row in rows]
    assert cells.count("sg13g2_inv_2") == cells.count("sg13g2_buf_8") == cells.count("") == 8
    library = {row.factor: row.value for row in rows if not row.cell}
    assert library["k_temp_cell_fall"] == pytest.approx(2e-3, rel=1e-9)


# writing and reading the factors

def factor_values(offset):
    """Eight unequal factors, the temperature ones per K and the voltage ones per V."""
    return {
        name: (1e-4 * (index + 1) + offset) if "temp" in name else -(0.5 + 0.1 * index + offset)
        for index, name in enumerate(kfactors.FACTORS)
    }


def library_with_factors(path):
    """The committed sample without its factors, then with unequal made-up ones."""
    lines = _without_factors(SAMPLE_LIBRARY.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")
    cells = kfactors.library_cells(path)
    own = {cell: factor_values(1e-5 * (number + 1)) for number, cell in enumerate(cells)}
    groups = {cell: kfactors.GROUP.format(cell=cell) for cell in cells}
    add_factors(path, factor_values(0.0), own, groups, ["made-up factors"])
    return factor_values(0.0), own


def test_factors_read_back_by_liberty_parser(tmp_path):
    path = tmp_path / "made_up.lib"
    library, cells = library_with_factors(path)
    read_library, read_cells = kfactors.read_factors(path)
    for name, value in library.items():
        assert read_library[name] == pytest.approx(value, rel=1e-6)
    assert set(read_cells) == set(cells)
    for cell, factors in cells.items():
        for name, value in factors.items():
            assert read_cells[cell][name] == pytest.approx(value, rel=1e-6), (cell, name)


def test_factors_are_replaced_by_a_later_fit(tmp_path):
    path = tmp_path / "made_up.lib"
    library_with_factors(path)
    first = path.read_text()
    library_with_factors(path)
    assert path.read_text() == first
    assert first.count("k factors, added by the temperature stage") == 1
    assert first.count("scaling_factors : gust_k_sg13g2_inv_2;") == 1


def test_cell_without_factors_fails(tmp_path):
    path = tmp_path / "made_up.lib"
    library_with_factors(path)
    cells = {cell: factor_values(0.0) for cell in kfactors.library_cells(path)}
    cells.pop("sg13g2_mux2_1")
    groups = {cell: kfactors.GROUP.format(cell=cell) for cell in cells}
    with pytest.raises(ValueError, match="no k factors for sg13g2_mux2_1"):
        add_factors(path, factor_values(0.0), cells, groups, ["made-up factors"])


def scale_factors(report):
    """(edge arc, P V T line, delay scale, slew scale) of each arc of a report_dcalc."""
    found = []
    for block in re.split(r"\n(?=A [v^] -> Y [v^])", report):
        arc = re.match(r"A ([v^]) -> Y ([v^])", block)
        if not arc:
            continue
        point = re.search(r"V = (\S+) T = (\S+)", block)
        scales = [float(value) for value in re.findall(r"PVT scale factor = (\S+)", block)]
        found.append((arc.group(2), float(point.group(1)), float(point.group(2)), scales))
    return found


def test_factors_read_back_by_opensta(tmp_path):
    path = tmp_path / "made_up.lib"
    _, cells = library_with_factors(path)
    expected = cells["sg13g2_inv_2"]

    # derate one inverter far in temperature, then in supply, each alone
    (tmp_path / "top.v").write_text(
        "module top (a, y);\n  input a;\n  output y;\n"
        "  sg13g2_inv_2 u1 (.A(a), .Y(y));\nendmodule\n"
    )
    script = tmp_path / "read.tcl"
    script.write_text("\n".join([
        f"read_liberty {path}",
        "read_verilog top.v",
        "link_design top",
        "set_input_transition 0.1 [get_ports a]",
        "set_load 0.02 [get_ports y]",
        "set_pvt [get_cells u1] -temperature 1025 -voltage 1.2",
        "report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 8 > temperature.txt",
        "set_pvt [get_cells u1] -temperature 25 -voltage 1.3",
        "report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 8 > voltage.txt",
    ]) + "\n")
    run_sta(script, tmp_path)

    # read each factor back from OpenSTA's scale, 1 + k (T - 25) or 1 + k (V - 1.2)
    for kind, report in (("temp", "temperature.txt"), ("volt", "voltage.txt")):
        arcs = scale_factors((tmp_path / report).read_text())
        assert sorted(edge for edge, *_ in arcs) == ["^", "v"]
        for edge, vdd, temperature, (delay_scale, slew_scale) in arcs:
            step = temperature - 25.0 if kind == "temp" else vdd - 1.2
            name = "rise" if edge == "^" else "fall"
            for table, scale in ((f"cell_{name}", delay_scale), (f"{name}_transition", slew_scale)):
                read = (scale - 1.0) / step
                print(f"k_{kind}_{table}: written {expected[f'k_{kind}_{table}']:.6e},"
                      f" OpenSTA {read:.6e}")
                assert read == pytest.approx(expected[f"k_{kind}_{table}"], rel=1e-6)


def test_cell_naming_a_missing_group_fails(tmp_path):
    path = tmp_path / "made_up.lib"
    library_with_factors(path)
    text = path.read_text().replace(
        "scaling_factors : gust_k_sg13g2_xnor2_1;", "scaling_factors : gust_k_nokit;"
    )
    path.write_text(text)
    with pytest.raises(kfactors.KFactorError, match="sg13g2_xnor2_1 names scaling_factors"
                       " gust_k_nokit, which is missing"):
        kfactors.read_factors(path)

    # OpenSTA warns, and a warning fails its run
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    with pytest.raises(StaError):
        run_sta(script, tmp_path)


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(kfactors.KFactorError, match="library missing"):
        kfactors.read_factors(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (gust_nokit) {\n  k_temp_cell_rise : ;\n")
    with pytest.raises(kfactors.KFactorError, match="is not readable"):
        kfactors.read_factors(garbled)


# derating

def derating_library(folder, fit_module=kfactors, per_kelvin=1e-3):
    """A copy of the sample whose factors are fitted, by fit_module, on made-up arcs.

    Every arc's delay rises by per_kelvin of itself per K about 25 C.
    Returns the library and ngspice's made-up delays at 25 and 125 C.
    """
    path = Path(folder) / "gust_typ_1p20V_25C.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(_without_factors(SAMPLE_LIBRARY.read_text().splitlines())) + "\n")
    arcs = [
        made_up_arc(cell, "A", edge, TYP, per_kelvin, -1.0)
        for cell in kfactors.library_cells(path) for edge in ("rise", "fall")
    ]
    rows = fit_module.library_factors(arcs, TYP)
    kfactors.write_factors(path, TYP, rows, "made-up command")
    spice = {
        (cell, pin, edge): (100 * PS, 100 * PS * (1 + per_kelvin * 100))
        for cell, pin, _, _ in signtest.ARCS for edge in signtest.EDGES
    }
    return path, spice


def test_derating_holds_every_sign(tmp_path):
    path, spice = derating_library(tmp_path / "liberty")
    results = derating.run_derating(path, 125.0, tmp_path / "derate", spice)
    for result in results:
        print(f"{result.cell} {result.pin} {result.edge}: OpenSTA"
              f" {result.sta_nominal / PS:.2f} to {result.sta_derated / PS:.2f} ps")
    assert len(results) == 2 * len(signtest.ARCS)
    assert all(result.agrees for result in results)
    assert "set_operating_conditions" not in (tmp_path / "derate" / derating.SCRIPT).read_text()


def test_derating_of_a_library_without_factors_fails(tmp_path):
    path = tmp_path / "gust_typ_1p20V_25C.lib"
    path.write_text("\n".join(_without_factors(SAMPLE_LIBRARY.read_text().splitlines())) + "\n")
    with pytest.raises(derating.DeratingError, match=r"gust_typ_1p20V_25C\.lib: .*no k factor"):
        derating.run_derating(path, 125.0, tmp_path / "derate", {})


def made_up_result(library, pin, edge, sta_change, spice_change):
    return derating.DeratingResult(
        library, "sg13g2_nand3b_1", pin, edge, -40.0,
        300 * PS, (300 + sta_change) * PS, 300 * PS, (300 + spice_change) * PS,
    )


def pending_file(tmp_path, keys):
    path = tmp_path / "pending"
    path.write_text("# made-up list\n" + "".join(f"{key}  made-up reason\n" for key in keys))
    return path


def test_listed_miss_and_stale_rows(tmp_path):
    missed = made_up_result("gust_slow_1p08V_125C", "A_N", "fall", -1.7, +1.1)
    unlisted = made_up_result("gust_slow_1p08V_125C", "B", "fall", -1.6, +1.0)
    agreeing = made_up_result("gust_slow_1p08V_125C", "C", "rise", +1.9, +0.5)
    keys = [derating.pending_key(missed), derating.pending_key(agreeing),
            f"{derating.PENDING_PREFIX}gust_nokit/sg13g2_inv_2/A/rise"]
    listed, problems = derating.check_pending(
        [missed, unlisted, agreeing], pending_file(tmp_path, keys)
    )
    print("\n".join(problems))
    assert listed == [missed]
    assert len(problems) == 2
    assert "C/rise stands, but its sign agrees" in problems[0]
    assert "gust_nokit/sg13g2_inv_2/A/rise names no arc" in problems[1]

    # the unlisted miss and both problems fail the stage, the listed miss does not
    run = TemperatureRun((), (), (), (missed, unlisted, agreeing), tuple(listed), tuple(problems))
    failures = run.failures()
    assert len(failures) == 3
    assert failures[0].startswith("derating: gust_slow_1p08V_125C sg13g2_nand3b_1 B fall")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ValueError, match="pending list missing"):
        derating.check_pending([], tmp_path / "none")


def test_derating_spice_refuses_another_side_state():
    arc = made_up_arc("sg13g2_nand3b_1", "B", "rise", TYP, 1e-3, -1.0)
    other = SideState("B", "Y", {"A_N": 1, "C": 1}, "negative_unate")
    arc = kfactors.ArcRuns(arc.library, arc.cell, arc.pin, other, arc.edge, arc.values, other)
    with pytest.raises(derating.DeratingError, match="defaults to side state A_N1_C1"):
        derating_spice([arc], TYP, 125.0)


# the planted fault

def test_k_temp_sign_patch_flips_every_derating(tmp_path):
    patched = patched_module(
        "gust/temperature/kfactors.py", K_TEMP_SIGN, tmp_path / "copy", "patched_kfactors"
    )

    # the same made-up arcs fitted by the module and by its patched copy
    clean_path, spice = derating_library(tmp_path / "clean")
    patched_path, _ = derating_library(tmp_path / "patched", patched)
    clean = derating.run_derating(clean_path, 125.0, tmp_path / "clean_run", spice)
    flipped = derating.run_derating(patched_path, 125.0, tmp_path / "patched_run", spice)
    assert all(result.agrees for result in clean)
    assert len(flipped) == len(clean)
    for before, after in zip(clean, flipped):
        assert after.sta_sign == -before.sta_sign != 0
        assert not after.agrees


# a second simulation

@pytest.mark.spice
def test_k_temp_of_inv_2_against_two_direct_runs(kit, tmp_path):
    thresholds = Thresholds.from_header(kitlib.read_header(kit, COLD.process))

    # the hand deck at -40 and at 125 C
    text = (DECKS / "inv_2_k_temp.sp").read_text()
    delays = {}
    for temperature in (-40, 125):
        deck = text.replace(".temp -40\n", f".temp {temperature}\n")
        values = run_deck(kit, deck, ["cell_fall", "level_after"], tmp_path / f"hand{temperature}")
        assert abs(values["level_after"]) < 0.01 * COLD.vdd
        delays[temperature] = values["cell_fall"]
    direct = (delays[125] / delays[-40] - 1.0) / 165.0

    # the fit of the library's own runs
    logic = find_logic(kit, [("sg13g2_inv_2", COLD)], 1, Workspace(tmp_path / "build"))
    arcs = kfactors.measure_cell(
        kit, COLD, "sg13g2_inv_2", logic[("sg13g2_inv_2", COLD.name)], thresholds,
        "* gust test k factors inv_2", tmp_path / "run",
    )
    rows = {row.factor: row.value for row in kfactors.fit_factors(arcs, COLD, "test", "inv_2")}
    print(
        f"sg13g2_inv_2 at {COLD.name}: cell_fall {delays[-40] / PS:.2f} ps at -40 C,"
        f" {delays[125] / PS:.2f} ps at 125 C, direct slope {direct:+.4e}/K; fitted"
        f" k_temp_cell_fall {rows['k_temp_cell_fall']:+.4e}/K,"
        f" k_temp_cell_rise {rows['k_temp_cell_rise']:+.4e}/K"
    )
    assert rows["k_temp_cell_fall"] == pytest.approx(direct, rel=0.10)
    assert rows["k_temp_cell_rise"] != pytest.approx(direct, rel=0.10)
