"""Temperature sign test tests"""

import json
import math
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gust import corners as cornerlib
from gust.cells.tables import interpolate
from gust.paths.sta import run_sta
from gust.temperature import signtest
from gust.temperature.sweep import LOAD_PF, SLEW_NS

from conftest import ROOT, patched_module

SAMPLE_LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"
SAMPLE_CORNER = "typ_1p20V_25C"
HOT_COLD_SWAPPED = ROOT / "tests" / "faults" / "hot_cold_swapped.patch"
PS = 1e-12

INVERTER = signtest.ARCS[0]

# Scale the made-up hot libraries' delay tables as the inversion libraries
# run, faster hot at 0.90 V and slower hot at 1.65 V.
HOT_SCALE = {0.90: 0.9, 1.65: 1.1}


def all_keys(arcs=signtest.ARCS):
    """Every (cell, pin, output edge, VDD) key that the sign test reads from ngspice."""
    return [
        (cell, pin, edge, vdd)
        for cell, pin, _, _ in arcs for edge in signtest.EDGES for vdd in signtest.SUPPLIES
    ]


def spice_by_sign(signs):
    """Made-up ngspice delays, 100 ps cold and 1 ps more or less hot, by the sign of each key."""
    return {key: (100 * PS, (100 + sign) * PS) for key, sign in signs.items()}


def made_up_library(path, corner, scale):
    """Write the committed sample library as another corner, with its delay tables scaled.

    The library, its operating conditions, voltage and temperature take the
    corner's name and figures. Only cell_rise and cell_fall values change.
    """
    point = cornerlib.parse_corner(corner)
    text = SAMPLE_LIBRARY.read_text().replace(SAMPLE_CORNER, corner)
    text = re.sub(r"(\b(?:nom_)?voltage : )1\.2;", rf"\g<1>{point.vdd:g};", text)
    text = re.sub(r"(\b(?:nom_)?temperature : )25;", rf"\g<1>{point.temp:g};", text)

    # scale the values rows of the delay groups
    lines, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"cell_(rise|fall) \(", stripped):
            inside = True
        elif inside and stripped == "}":
            inside = False
        elif inside and stripped.startswith('"'):
            line = re.sub(
                r"\d+\.?\d*(?:e-?\d+)?", lambda found: f"{float(found[0]) * scale:.6g}", line
            )
        lines.append(line)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def made_up_build(folder):
    """A build folder whose liberty holds the four inversion libraries, made up from the sample."""
    for vdd, (cold, hot) in signtest.SUPPLIES.items():
        made_up_library(signtest.library_path(folder, cold), cold, 1.0)
        made_up_library(signtest.library_path(folder, hot), hot, HOT_SCALE[vdd])
    return folder


def made_up_signs():
    """ngspice's made-up signs that match the made-up libraries."""
    return {key: (1 if HOT_SCALE[key[3]] > 1 else -1) for key in all_keys()}


def show(results):
    for result in results:
        print(
            f"{result.cell} {result.pin} {result.edge} at {result.vdd:.2f} V, {result.order}:"
            f" OpenSTA {result.sta_cold / PS:.2f} -> {result.sta_hot / PS:.2f} ps,"
            f" ngspice {result.spice_cold / PS:.2f} -> {result.spice_hot / PS:.2f} ps,"
            f" signs {result.sta_sign:+d} {result.spice_sign:+d}"
        )


def refuse_sta(*arguments):
    raise AssertionError("OpenSTA ran before the sign test's inputs were checked")


# reading OpenSTA's report

def inverter_table(edge):
    """The sample library's inv_2 delay table of one output edge: slews, loads and values in ns."""
    text = SAMPLE_LIBRARY.read_text()
    start = text.find("\n  cell (sg13g2_inv_2) {")
    end = text.find("\n  }\n", start)
    assert start >= 0 and end >= 0, f"sg13g2_inv_2 missing from {SAMPLE_LIBRARY}"
    cell = parse_liberty("library (x) {" + text[start:end] + "\n  }\n}\n").get_groups("cell")[0]
    output = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "Y")
    timing = next(
        group for group in output.get_groups("timing")
        if str(group["related_pin"]).strip('"') == "A"
    )
    table = timing.get_group(f"cell_{edge}")
    return table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")


def four_digit_step(value):
    """Half a unit in the fourth significant digit, as OpenSTA's JSON report rounds."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 3)


def test_report_reads_the_library_table_in_both_corners_and_orders(tmp_path):
    # OpenSTA warns when it reads a library name twice, so the hot side is
    # a copy of the sample with only the library group renamed.
    hot_copy = tmp_path / "gust_typ_1p20V_25C_copy.lib"
    hot_copy.write_text(
        SAMPLE_LIBRARY.read_text().replace(
            "library (gust_typ_1p20V_25C)", "library (gust_typ_1p20V_25C_copy)"
        )
    )
    libraries = {"cold": ("sample_cold", SAMPLE_LIBRARY), "hot": ("sample_hot", hot_copy)}

    # one OpenSTA run per order
    found = {}
    for order in signtest.ORDERS:
        folder = tmp_path / "_".join(order)
        signtest.write_design(folder, [INVERTER])
        script = folder / signtest.SCRIPT
        script.write_text(signtest.sign_script(libraries, order, [INVERTER]))
        run_sta(script, folder)
        found[order] = signtest.read_delays(folder, [INVERTER])

    # both corners and orders against the table at the sweep's slew and load
    for edge in signtest.EDGES:
        expected = interpolate(*inverter_table(edge), SLEW_NS, LOAD_PF) * 1e-9
        for order in signtest.ORDERS:
            for temperature in signtest.TEMPERATURES:
                delay = found[order][("sg13g2_inv_2", "A", edge, temperature)]
                print(
                    f"inv_2 A output {edge}, order {', '.join(order)}, {temperature}:"
                    f" OpenSTA {delay / PS:.3f} ps, table {expected / PS:.3f} ps"
                )
                assert abs(delay - expected) <= 1.01 * four_digit_step(expected), (
                    f"OpenSTA's inv_2 {edge} delay at {temperature} in the order {order}"
                    f" is {delay / PS:.3f} ps, off the table's {expected / PS:.3f} ps"
                )
        delays = {
            found[order][("sg13g2_inv_2", "A", edge, temperature)]
            for order in signtest.ORDERS for temperature in signtest.TEMPERATURES
        }
        assert len(delays) == 1, f"inv_2 {edge}: corners or orders differ, {sorted(delays)}"


def test_same_library_name_in_both_corners_fails_on_the_warning(tmp_path):
    build = made_up_build(tmp_path / "build")
    cold, hot = signtest.SUPPLIES[0.90]
    shutil.copy(signtest.library_path(build, cold), signtest.library_path(build, hot))
    spice = spice_by_sign(made_up_signs())
    with pytest.raises(signtest.SignError) as caught:
        signtest.run_sign_test(build, tmp_path / "sign", spice)
    print(caught.value)
    assert "Warning" in str(caught.value) and "already exists" in str(caught.value)


def test_truncated_library_fails_on_the_error(tmp_path):
    build = made_up_build(tmp_path / "build")
    cold = signtest.library_path(build, signtest.SUPPLIES[0.90][0])
    cold.write_text(cold.read_text()[:20000])
    with pytest.raises(signtest.SignError) as caught:
        signtest.run_sign_test(build, tmp_path / "sign", spice_by_sign(made_up_signs()))
    print(caught.value)
    assert "Error" in str(caught.value)


# garbled and missing reports

def write_report(folder, arc, edge, temperature, data):
    path = Path(folder) / signtest.report_name(temperature, arc, edge)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))


def inverter_report(arrival_s, ports=None):
    """Report data of the inv_2 arc with one arrival at its output, in s."""
    ports = ports or signtest.arc_ports(INVERTER)
    entries = [
        {"pin": ports.input_port, "arrival": 0.0, "slew": 1e-10},
        {"pin": "inv_2_A_u1/A", "arrival": 0.0, "slew": 1e-10},
        {"pin": "inv_2_A_u1/Y", "arrival": arrival_s, "slew": 5e-11},
        {"pin": ports.output_port, "arrival": arrival_s, "slew": 5e-11},
    ]
    return {"checks": [{
        "startpoint": ports.input_port, "endpoint": ports.output_port, "source_path": entries,
    }]}


def good_reports(folder):
    for edge in signtest.EDGES:
        for temperature in signtest.TEMPERATURES:
            write_report(folder, INVERTER, edge, temperature, inverter_report(72.4 * PS))


def test_good_reports_read(tmp_path):
    good_reports(tmp_path)
    delays = signtest.read_delays(tmp_path, [INVERTER])
    print(delays)
    assert delays[("sg13g2_inv_2", "A", "rise", "hot")] == pytest.approx(72.4 * PS)


@pytest.mark.parametrize(
    "damage, words",
    [
        (None, "missing"),
        ('{"checks": [', "not JSON"),
        ({"checks": []}, "holds 0 paths"),
        (inverter_report(72.4 * PS, signtest.Ports("inv_2_A_out", "inv_2_A_in")), "runs from"),
        (inverter_report(0.0), "delay of 0.0"),
        (inverter_report(float("nan")), "delay of nan"),
    ],
    ids=["missing", "not_json", "no_path", "wrong_ends", "zero_delay", "nan_delay"],
)
def test_missing_or_garbled_report_fails(tmp_path, damage, words):
    good_reports(tmp_path)
    path = tmp_path / signtest.report_name("hot", INVERTER, "fall")
    if damage is None:
        path.unlink()
    else:
        write_report(tmp_path, INVERTER, "fall", "hot", damage)
    with pytest.raises(signtest.SignError) as caught:
        signtest.read_delays(tmp_path, [INVERTER])
    print(caught.value)
    assert words in str(caught.value)


# the sign logic

def result(sta_cold, sta_hot, spice_cold, spice_hot, order="cold, hot"):
    return signtest.SignResult(
        "sg13g2_inv_2", "A", "rise", 0.90, order,
        sta_cold * PS, sta_hot * PS, spice_cold * PS, spice_hot * PS,
    )


@pytest.mark.parametrize(
    "figures, agrees",
    [
        ((100.0, 110.0, 50.0, 52.0), True),
        ((110.0, 100.0, 52.0, 50.0), True),
        ((100.0, 110.0, 52.0, 50.0), False),
        ((110.0, 100.0, 50.0, 52.0), False),
        ((100.0, 100.0, 50.0, 52.0), False),
        ((100.0, 110.0, 50.0, 50.0), False),
        ((100.0, 100.0, 50.0, 50.0), False),
        ((100.0, 100.0001, 50.0, 50.0001), True),
        ((100.0, 99.9999, 50.0, 50.0001), False),
    ],
    ids=[
        "both_slower_hot", "both_faster_hot", "opensta_slower_ngspice_faster",
        "opensta_faster_ngspice_slower", "opensta_zero", "ngspice_zero", "both_zero",
        "just_past_zero_agrees", "just_past_zero_disagrees",
    ],
)
@pytest.mark.parametrize("order", ["cold, hot", "hot, cold"])
def test_sign_logic(figures, agrees, order):
    item = result(*figures, order=order)
    print(
        f"{order}: OpenSTA {figures[0]} -> {figures[1]} ps,"
        f" ngspice {figures[2]} -> {figures[3]} ps,"
        f" signs {item.sta_sign:+d} {item.spice_sign:+d}, agrees {item.agrees}"
    )
    assert item.agrees is agrees


def test_zero_sign_is_zero():
    item = result(100.0, 100.0, 50.0, 49.0)
    assert (item.sta_sign, item.spice_sign) == (0, -1)


def test_sign_test_on_made_up_libraries(tmp_path):
    build = made_up_build(tmp_path / "build")
    signs = made_up_signs()
    results = signtest.run_sign_test(build, tmp_path / "sign", spice_by_sign(signs))
    show(results)
    expected = len(all_keys()) * len(signtest.ORDERS)
    assert len(results) == expected, f"{len(results)} results, not {expected}"
    assert {result.order for result in results} == {"cold, hot", "hot, cold"}
    wrong = [result for result in results if not result.agrees]
    assert not wrong, (
        f"sign test: OpenSTA sign off ngspice in {len(wrong)} of {len(results)} results, first"
        f" {wrong[0].cell} {wrong[0].pin} {wrong[0].edge} at {wrong[0].vdd:.2f} V, order"
        f" {wrong[0].order}: OpenSTA {wrong[0].sta_sign:+d}, ngspice {wrong[0].spice_sign:+d}"
    )


def test_disagreeing_ngspice_is_found_in_both_orders(tmp_path):
    build = made_up_build(tmp_path / "build")
    signs = made_up_signs()
    flipped = ("sg13g2_nand3b_1", "B", "fall", 1.65)
    signs[flipped] = -signs[flipped]
    results = signtest.run_sign_test(build, tmp_path / "sign", spice_by_sign(signs))
    wrong = [result for result in results if not result.agrees]
    show(wrong)
    assert [(item.cell, item.pin, item.edge, item.vdd, item.order) for item in wrong] == [
        (*flipped, "cold, hot"), (*flipped, "hot, cold"),
    ]


# checked inputs

@pytest.mark.parametrize("corner", [name for pair in signtest.SUPPLIES.values() for name in pair])
def test_missing_library_fails_before_opensta(tmp_path, monkeypatch, corner):
    build = made_up_build(tmp_path / "build")
    missing = signtest.library_path(build, corner)
    missing.unlink()
    monkeypatch.setattr(signtest, "run_sta", refuse_sta)
    with pytest.raises(signtest.SignError) as caught:
        signtest.run_sign_test(build, tmp_path / "sign", spice_by_sign(made_up_signs()))
    print(caught.value)
    assert str(missing) in str(caught.value)
    assert not list((tmp_path / "sign").rglob("*.tcl"))


def test_missing_library_fails_in_the_check_alone(tmp_path):
    with pytest.raises(signtest.SignError) as caught:
        signtest.check_libraries(tmp_path)
    print(caught.value)
    for vdd, (cold, hot) in signtest.SUPPLIES.items():
        assert f"gust_{cold}.lib" in str(caught.value) and f"gust_{hot}.lib" in str(caught.value)


@pytest.mark.parametrize(
    "figure, words",
    [
        (None, "no ngspice delays"),
        ((100 * PS,), "not a cold and hot delay"),
        ((100 * PS, "slow"), "not a cold and hot delay"),
        ((100 * PS, float("nan")), "not positive"),
        ((100 * PS, 0.0), "not positive"),
        ((-100 * PS, 90 * PS), "not positive"),
    ],
    ids=["missing", "one_figure", "text", "nan", "zero", "negative"],
)
def test_missing_or_garbled_spice_figure_fails_before_opensta(tmp_path, monkeypatch, figure, words):
    build = made_up_build(tmp_path / "build")
    spice = spice_by_sign(made_up_signs())
    key = ("sg13g2_nand3b_1", "C", "rise", 1.65)
    if figure is None:
        del spice[key]
    else:
        spice[key] = figure
    monkeypatch.setattr(signtest, "run_sta", refuse_sta)
    with pytest.raises(signtest.SignError) as caught:
        signtest.run_sign_test(build, tmp_path / "sign", spice)
    print(caught.value)
    assert words in str(caught.value) and "sg13g2_nand3b_1 C output rise at 1.65 V" in str(
        caught.value
    )


def test_design_names_are_unique(tmp_path):
    with pytest.raises(signtest.SignError, match="more than once") as caught:
        signtest.write_design(tmp_path, [INVERTER, INVERTER])
    print(caught.value)
    assert not (tmp_path / signtest.DESIGN).exists()


@pytest.mark.parametrize("order", [("cold", "cold"), ("hot",), ("cold", "warm")])
def test_order_must_hold_cold_and_hot(order):
    libraries = {"cold": ("c", SAMPLE_LIBRARY), "hot": ("h", SAMPLE_LIBRARY)}
    with pytest.raises(signtest.SignError, match="corner order") as caught:
        signtest.sign_script(libraries, order, [INVERTER])
    print(caught.value)


# the planted fault

def test_hot_cold_swapped_patch_flips_every_sign(tmp_path):
    patched = patched_module(
        "gust/temperature/signtest.py", HOT_COLD_SWAPPED, tmp_path / "copy", "patched_signtest"
    )

    # the module and its patched copy on the same made-up libraries
    build = made_up_build(tmp_path / "build")
    spice = spice_by_sign(made_up_signs())
    clean = signtest.run_sign_test(build, tmp_path / "clean", spice)
    swapped = patched.run_sign_test(build, tmp_path / "swapped", spice)
    show(swapped)
    assert all(item.agrees for item in clean)
    assert len(swapped) == len(clean)
    for before, after in zip(clean, swapped):
        assert (after.cell, after.pin, after.edge, after.vdd, after.order) == (
            before.cell, before.pin, before.edge, before.vdd, before.order
        )
        assert after.sta_sign == -before.sta_sign != 0
        assert not after.agrees
