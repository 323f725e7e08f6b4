"""Corner table tests"""

from pathlib import Path

import pytest

from gust import corners
from gust.corners import Corner, parse_corner

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("corner", corners.GRID, ids=lambda corner: corner.name)
def test_grid_corner_round_trips(corner):
    parsed = parse_corner(corner.name)
    assert parsed == corner
    assert parsed.name == corner.name


def test_grid_holds_28_distinct_corners():
    names = [corner.name for corner in corners.GRID]
    assert len(names) == 28
    assert len(set(names)) == 28
    for corner in corners.KIT + corners.INVERSION:
        assert corner in corners.GRID


@pytest.mark.parametrize(
    "name, corner",
    [
        ("typ_1p20V_25C", Corner("typ", 1.20, 25)),
        ("slow_1p08V_125C", Corner("slow", 1.08, 125)),
        ("fast_1p32V_m40C", Corner("fast", 1.32, -40)),
        ("typ_0p90V_m40C", Corner("typ", 0.90, -40)),
    ],
)
def test_names_read_into_fields(name, corner):
    parsed = parse_corner(name)
    assert (parsed.process, parsed.vdd, parsed.temp) == (corner.process, corner.vdd, corner.temp)


def test_sections_follow_process():
    assert parse_corner("typ_1p20V_25C").section == "mos_tt"
    assert parse_corner("slow_1p08V_125C").section == "mos_ss"
    assert parse_corner("fast_1p32V_m40C").section == "mos_ff"


@pytest.mark.parametrize(
    "name",
    [
        "typ_1p2V",
        "nokit_1p20V_25C",
        "typ_1p20V_25",
        "typ_1p2V_25C",
        "typ_1.20V_25C",
        "typ_1p20V_-40C",
        "typ_1p20_25C",
        "typ_1p20V_25C_extra",
        "TYP_1p20V_25C",
        "typ_p20V_25C",
        "typ_1p20V_C",
        "",
    ],
)
def test_garbled_names_are_refused(name):
    with pytest.raises(ValueError, match="not a corner name"):
        parse_corner(name)


SIX_CELLS = [
    "sg13g2_inv_2",
    "sg13g2_buf_8",
    "sg13g2_nand3b_1",
    "sg13g2_a221oi_1",
    "sg13g2_mux2_1",
    "sg13g2_xnor2_1",
]


@pytest.mark.parametrize(
    "name", ["nokit", "nokit_1p20V_25C", "typ_1p2V_25C", "typ_1p20V_25C_extra", "", "ci,inversion"]
)
def test_unknown_corner_set(name):
    with pytest.raises(ValueError, match="unknown corner set"):
        corners.corner_set(name)


@pytest.mark.parametrize(
    "name", ["typ_0p89V_25C", "typ_1p66V_25C", "slow_1p20V_m41C", "fast_1p20V_126C"]
)
def test_lone_corner_just_past_the_span_is_refused(name):
    with pytest.raises(corners.CornerError, match=f"corner '{name}' lies outside"):
        corners.corner_set(name)


@pytest.mark.parametrize(
    "name", ["typ_0p90V_25C", "typ_1p65V_25C", "slow_1p20V_m40C", "fast_1p20V_125C"]
)
def test_lone_corner_at_the_span_is_built(name):
    found, cells = corners.corner_set(name)
    assert [corner.name for corner in found] == [name] and cells == SIX_CELLS


def test_unknown_set_in_a_selection():
    with pytest.raises(ValueError, match="unknown corner set 'nokit'"):
        corners.selection("ci,nokit")


def test_ci_builds_six_cells():
    ci, cells = corners.corner_set("ci")
    print(f"ci: {len(ci)} corners, {cells}")
    assert cells == SIX_CELLS
    assert corners.CELLS_CI == SIX_CELLS
    _, grid_cells = corners.corner_set("grid")
    assert grid_cells == SIX_CELLS


@pytest.mark.parametrize(
    "name, corner",
    [
        ("typ_1p20V_25C", Corner("typ", 1.20, 25)),
        ("slow_1p08V_125C", Corner("slow", 1.08, 125)),
        ("typ_0p90V_m40C", Corner("typ", 0.90, -40)),
    ],
)
def test_single_corner_as_a_set(name, corner):
    found, cells = corners.corner_set(name)
    print(f"{name}: {[item.name for item in found]}, {len(cells)} cells")
    assert found == [corner]
    assert cells == SIX_CELLS


def test_single_corner_selection():
    found, pairs = corners.selection("typ_1p20V_25C")
    assert found == [Corner("typ", 1.20, 25)]
    assert pairs == [(cell, Corner("typ", 1.20, 25)) for cell in SIX_CELLS]

    # a corner already in a named set is not doubled
    found, pairs = corners.selection("ci,typ_1p20V_25C")
    assert found == corners.CI
    assert len(pairs) == len(corners.CI) * len(SIX_CELLS)


def test_corner_sets():
    ci, _ = corners.corner_set("ci")
    assert [corner.name for corner in ci] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    inversion, cells = corners.corner_set("inversion")
    assert [corner.name for corner in inversion] == [
        "typ_0p90V_m40C", "typ_0p90V_125C", "typ_1p65V_m40C", "typ_1p65V_125C",
    ]
    assert cells == ["sg13g2_inv_2", "sg13g2_nand3b_1"]


# the release grid against its locked limits

GRID_LIMITS = ROOT / "signoff" / "grid.limits.toml"


def kit_ships(kit, corner):
    """Whether the kit ships a library of the corner's name."""
    return (kit.stdcell / "lib" / f"sg13g2_stdcell_{corner.name}.lib").is_file()


def test_grid_set_is_the_locked_grid():
    locked = corners.limits_corners(GRID_LIMITS)
    names = sorted(corner.name for corner in locked)
    print(f"{len(names)} locked corners: {', '.join(names)}")
    assert len(names) == 28 == len(set(names))
    assert sorted(corner.name for corner in corners.GRID) == names
    corners.check_set_against_limits("grid", GRID_LIMITS)


def test_ends_are_the_kit_corners_and_the_grid_extremes(kit):
    # take the kit's corners, those it ships a library of, and the typical extremes
    locked = corners.limits_corners(GRID_LIMITS)
    typical = [corner for corner in locked if corner.process == "typ"]
    supplies = [min(c.vdd for c in typical), max(c.vdd for c in typical)]
    temperatures = [min(c.temp for c in typical), max(c.temp for c in typical)]
    ends = {corner.name for corner in locked if kit_ships(kit, corner)}
    ends |= {
        corner.name for corner in typical
        if corner.vdd in supplies and corner.temp in temperatures
    }
    print(f"ends: {', '.join(sorted(ends))}")
    assert len(ends) == 10
    assert sorted(corner.name for corner in corners.ENDS) == sorted(ends)
    assert corners.corner_set("ends") == (corners.ENDS, corners.CELLS_CI)


def write_limits(folder, text):
    path = folder / "grid.limits.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = 1", "is not readable"),
    ('kind = "models"\n', "names no corner"),
    ('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\n', "is not readable"),
    ('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n',
     "is not readable"),
    ('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.3\ntemp = 25\n',
     "corner typ_1p20V_25C holds the figures of typ_1p30V_25C"),
], ids=["garbled", "no corner", "no temp", "unknown process", "name against figures"])
def test_garbled_limits_fail(tmp_path, text, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.limits_corners(write_limits(tmp_path, text))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="limits file missing"):
        corners.limits_corners(tmp_path / "grid.limits.toml")


def test_grid_set_against_other_limits_fails(tmp_path):
    path = write_limits(
        tmp_path, '[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
    )
    with pytest.raises(corners.CornerError, match="differs from .*lacks none, holds besides"):
        corners.check_set_against_limits("grid", path)
