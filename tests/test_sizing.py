"""Path wire sizing tests"""

import pytest

from conftest import ROOT
from gust.paths import netlist as netlistlib
from gust.paths import sizing as sizinglib
from gust.paths.family import Member, Membership, mismatches
from gust.paths.pathlist import GATED, CellStage, PathCase, PathError, WireStage
from gust.paths.pins import PinError, max_capacitances

SAMPLE_LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"

# a made-up layer of 1 ohm and 0.1 fF per um
LAYERS = {"metal1": {"r_ohm_per_um": 1.0, "c_ff_per_um": 0.1}}
CORNER = "typ_1p20V_25C"

INV = CellStage("sg13g2_inv_2", "A", "Y", ())


def wired_path(ratio=None, length_um=None, inductance=0.0, load_pf=0.005):
    """inv_2, a metal1 wire given by ratio or length, inv_2 into load_pf."""
    wire = WireStage("metal1", length_um, inductance, 0.0, ratio)
    return PathCase("p", "", 0.1, load_pf, (INV, wire, INV), (("*", "*"), GATED))


def sized(case, rise, fall, layers=LAYERS):
    netlist = netlistlib.build(case)
    return sizinglib.size_path(case, netlist, CORNER, {"p_u1": {"rise": rise, "fall": fall}}, layers)


# length from the ratio

def test_ratio_length_against_a_hand_calculation():
    # 0.85 x 1613.2 ohm / 0.687505 ohm per um = 1994.48 um, rounded to 1990 um
    found = sizinglib.ratio_length(0.85, {"rise": 2015.4, "fall": 1613.2}, 0.687505)
    print(f"{found} um")
    assert found == 1990.0


@pytest.mark.parametrize("rise, fall", [(1500.0, 1200.0), (1200.0, 1500.0)])
def test_smaller_rs_sets_the_length_in_either_order(rise, fall):
    # 0.5 x 1200 ohm at 1 ohm per um
    case = sized(wired_path(ratio=0.5), rise, fall)
    print(f"rise {rise}, fall {fall}: {case.wires[0].length_um} um")
    assert case.wires[0].length_um == 600.0


@pytest.mark.parametrize("resistance, expected", [
    (1234.999, 1230.0), (1235.0, 1240.0), (1244.999, 1240.0), (1245.0, 1250.0),
])
def test_length_rounds_at_half_a_step(resistance, expected):
    found = sizinglib.ratio_length(1.0, {"rise": resistance, "fall": 2 * resistance}, 1.0)
    print(f"{resistance} um exact: {found} um")
    assert found == expected


def test_length_under_half_a_step_fails():
    assert sizinglib.ratio_length(1.0, {"rise": 5.0, "fall": 5.0}, 1.0) == 10.0
    with pytest.raises(PathError, match="gives 4.99 um, under half of 10 um"):
        sizinglib.ratio_length(1.0, {"rise": 4.99, "fall": 5.0}, 1.0)


def test_given_length_stays():
    case = sized(wired_path(length_um=777.0), 1000.0, 900.0)
    assert case.wires[0].length_um == 777.0


@pytest.mark.parametrize("drive, message", [
    ({}, "no Rs for driver instance p_u1"),
    ({"p_u1": {"rise": 1000.0}}, "no fall Rs for driver instance p_u1"),
    ({"p_u1": {"rise": 1000.0, "fall": "900"}}, "no fall Rs for driver instance p_u1"),
    ({"p_u1": {"rise": 1000.0, "fall": float("nan")}}, "fall Rs nan of p_u1 is not positive"),
    ({"p_u1": {"rise": 0.0, "fall": 900.0}}, "rise Rs 0.0 of p_u1 is not positive"),
])
def test_missing_or_bad_drive_fails(drive, message):
    case = wired_path(ratio=0.85)
    with pytest.raises(PathError, match=message) as caught:
        sizinglib.size_path(case, netlistlib.build(case), CORNER, drive, LAYERS)
    print(caught.value)
    assert f"path p at {CORNER}, wire p_n1" in str(caught.value)


# the declaration on a computed length

@pytest.mark.parametrize("smaller, inside", [(1004.0, True), (1006.0, False)])
def test_declaration_check_on_a_computed_length(smaller, inside):
    # At ratio 1 the rounding puts Rw at 1000 ohm, inside, or at 1010 ohm,
    # past the Rs of 1006 ohm.
    case = sized(wired_path(ratio=1.0), smaller + 100.0, smaller)
    wire_ohm = case.wires[0].length_um * LAYERS["metal1"]["r_ohm_per_um"]
    member = Member("p_n1", "sg13g2_inv_2", "fall", wire_ohm, smaller)
    found = mismatches([Membership("p", CORNER, "rise", GATED, (member,), 0.3)])
    print(f"Rs {smaller} ohm: Rw {wire_ohm} ohm, {found}")
    assert member.inside is inside
    assert (found == []) is inside


# the near end's start

def test_near_start_of_an_rc_line_against_a_hand_calculation():
    # On an RC line behind Rs into no load, the two moments give
    # c = (RC)^2/24 + Rs R C^2/6 and z2 = (RC)^2/24, so z2/c = R/(R + 4 Rs).
    case = sized(wired_path(ratio=2.0, load_pf=1e-9), 1000.0, 1000.0)
    netlist = netlistlib.build(case)
    pins = {("sg13g2_inv_2", "A"): {"rise": 0.0, "fall": 0.0}}
    drive = {"p_u1": {"rise": 1000.0, "fall": 1000.0}}
    (record,) = sizinglib.wire_records(case, netlist, CORNER, drive, LAYERS, pins)
    hand = 2000.0 / (2000.0 + 4 * 1000.0)
    print(f"z2/c {dict(record.near_start)} against R/(R + 4 Rs) = {hand:.9f}")
    assert record.length_um == 2000.0 and record.drive_ohm == 1000.0
    for _, start in record.near_start:
        assert start == pytest.approx(hand, rel=1e-9)


def record_of(start):
    return sizinglib.SizedWire(
        "p", CORNER, "p_n1", "metal1", 3.0, 1000.0, 3000.0, 3000.0,
        (("rise", start), ("fall", 0.1)),
    )


def test_near_start_just_under_the_limit_passes():
    assert sizinglib.refusals([record_of(sizinglib.NEAR_START_LIMIT - 1e-6)], []) == []


@pytest.mark.parametrize("start", [sizinglib.NEAR_START_LIMIT, sizinglib.NEAR_START_LIMIT + 1e-6])
def test_near_start_at_or_over_the_limit_is_refused(start):
    (found,) = sizinglib.refusals([record_of(start)], [])
    print(found)
    assert found.startswith(f"path p at {CORNER}: wire p_n1 (rise) starts its near end at z2/c 0.450")


def test_rc_line_past_the_limit_is_refused_by_its_ratio():
    # R/(R + 4 Rs) reaches 0.45 at R = 36/11 Rs, so 3.28 Rs is refused and 3.26 Rs is not.
    pins = {("sg13g2_inv_2", "A"): {"rise": 0.0, "fall": 0.0}}
    drive = {"p_u1": {"rise": 1000.0, "fall": 1000.0}}
    found = {}
    for ratio in (3.26, 3.28):
        case = sized(wired_path(ratio=ratio, load_pf=1e-9), 1000.0, 1000.0)
        records = sizinglib.wire_records(
            case, netlistlib.build(case), CORNER, drive, LAYERS, pins
        )
        found[ratio] = sizinglib.refusals(records, [])
        print(f"ratio {ratio}: {dict(records[0].near_start)}, {found[ratio]}")
    assert found[3.26] == []
    assert len(found[3.28]) == 2


# net loads against max_capacitance

def test_net_load_against_a_hand_sum():
    # 1000 um of 0.1 fF per um and the larger of 6 and 7 fF
    case = wired_path(length_um=1000.0)
    netlist = netlistlib.build(case)
    pins = {("sg13g2_inv_2", "A"): {"rise": 0.006, "fall": 0.007}}
    limits = {("sg13g2_inv_2", "Y"): 0.3}
    first, last = sizinglib.net_loads(case, netlist, CORNER, LAYERS, pins, limits)
    print(first, last)
    assert first.net == "p_n1" and first.total_pf == pytest.approx(0.107, rel=1e-12)
    assert last.net == "p_out" and last.total_pf == pytest.approx(0.005, rel=1e-12)


@pytest.mark.parametrize("limit, passed", [(0.107 * (1 + 1e-9), True), (0.107 * (1 - 1e-9), False)])
def test_net_just_under_and_over_its_max_capacitance(limit, passed):
    case = wired_path(length_um=1000.0)
    netlist = netlistlib.build(case)
    pins = {("sg13g2_inv_2", "A"): {"rise": 0.006, "fall": 0.007}}
    loads = sizinglib.net_loads(
        case, netlist, CORNER, LAYERS, pins, {("sg13g2_inv_2", "Y"): limit}
    )
    found = sizinglib.refusals([], loads)
    print(found)
    assert loads[0].passed is passed
    if passed:
        assert found == []
    else:
        assert found == [
            f"path p at {CORNER}: net p_n1 holds 107.0 fF, past the max_capacitance of"
            " sg13g2_inv_2, 107.0 fF"
        ]


def test_net_without_a_max_capacitance_fails():
    case = wired_path(length_um=1000.0)
    pins = {("sg13g2_inv_2", "A"): {"rise": 0.006, "fall": 0.007}}
    with pytest.raises(PathError, match="no max_capacitance for Y of sg13g2_inv_2"):
        sizinglib.net_loads(case, netlistlib.build(case), CORNER, LAYERS, pins, {})


# max_capacitance from a written library

def test_sample_library_max_capacitances():
    found = max_capacitances(SAMPLE_LIBRARY)
    print(found)
    assert len(found) == 6
    assert all(value > 0 for value in found.values())
    assert found[("sg13g2_inv_2", "Y")] > found[("sg13g2_nand3b_1", "Y")]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("      max_capacitance : 0.6;", "      max_capacitance : 0.6x;", 1),
     "'0.6x' is not a number"),
    (lambda text: text.replace("      max_capacitance : 0.6;", "      max_capacitance : -0.6;", 1),
     "max_capacitance -0.6 is not positive"),
    (lambda text: text.replace("      max_capacitance : 0.6;\n", "", 1),
     "output pin Y of sg13g2_inv_2 has no max_capacitance"),
])
def test_garbled_max_capacitance_fails(tmp_path, change, message):
    text = SAMPLE_LIBRARY.read_text()
    assert "      max_capacitance : 0.6;" in text
    library = tmp_path / "garbled.lib"
    library.write_text(change(text))
    with pytest.raises(PinError, match=message):
        max_capacitances(library)


def test_missing_library_fails(tmp_path):
    with pytest.raises(PinError, match="library missing"):
        max_capacitances(tmp_path / "none.lib")


# the corner report's tables

def test_report_gives_each_computed_length_and_net():
    from gust.paths.report import load_table, sizing_table

    records = [
        record_of(0.2),
        sizinglib.SizedWire("q", CORNER, "q_n1", "metal3", None, 4000.0, 300.0, 132.0,
                            (("rise", 0.01), ("fall", 0.02))),
    ]
    lines = sizing_table(records)
    print("\n".join(lines))
    assert lines[2] == "| p | p_n1 | metal1 | 3 | 1000.0 | 3000 | 3000.0 | 3.000 | 0.200 | 0.100 |"
    assert lines[3] == "| q | q_n1 | metal3 | length given | 4000.0 | 300 | 132.0 | 0.033 | 0.010 | 0.020 |"
    loads = [sizinglib.NetLoad("p", CORNER, "p_n1", "sg13g2_inv_2", 0.107, 0.6)]
    assert load_table(loads)[2] == "| p | p_n1 | sg13g2_inv_2 | 107.00 | 600.0 | 17.8 % |"
