"""SDF family tests"""

import pytest

from gust.paths.family import (
    EDGE_DRIVER, EDGE_SHARE, GATED_HEAVY_SHARE, MAPPED_HEAVY_SHARE, Member, Membership,
    mismatches, shortfalls,
)
from gust.paths.pathlist import GATED, MAPPED

INV = "sg13g2_inv_2"
CORNER = "typ_1p20V_25C"


def member(wire_ohm, drive_ohm, cell=INV, net="p_n1", edge="fall"):
    return Member(net, cell, edge, wire_ohm, drive_ohm)


def membership(declared, members, share=0.25, path="p", corner=CORNER, input_edge="rise"):
    return Membership(path, corner, input_edge, declared, tuple(members), share)


# membership of one wire

@pytest.mark.parametrize("wire_ohm, drive_ohm, inside", [
    (999.999, 1000.0, True),
    (1000.0, 1000.0, True),
    (1000.001, 1000.0, False),
    (1000.0, 999.999, False),
    (1000.0, 1000.001, True),
])
def test_wire_either_side_of_rw_equal_rs(wire_ohm, drive_ohm, inside):
    found = member(wire_ohm, drive_ohm)
    print(f"Rw {wire_ohm} ohm, Rs {drive_ohm} ohm: inside {found.inside}")
    assert found.inside is inside
    assert membership(GATED, [found]).computed == (GATED if inside else MAPPED)


def test_one_wire_in_and_one_beyond_is_mapped():
    wires = [member(800.0, 1000.0, net="p_n1"), member(1200.0, 1000.0, net="p_n2")]
    for order in (wires, wires[::-1]):
        assert membership(MAPPED, order).computed == MAPPED
        assert membership(MAPPED, order).matches


def test_path_without_wires_is_gated():
    assert membership(GATED, []).computed == GATED


# declarations against membership

def test_declared_gated_beyond_the_family_fails():
    wires = [member(800.0, 1000.0, net="p_n1"), member(1200.0, 1000.0, net="p_n2")]
    (message,) = mismatches([membership(GATED, wires)])
    print(message)
    assert "path p at typ_1p20V_25C, input rise is declared gated" in message
    assert "p_n2 (fall, Rw 1200.0 ohm, Rs 1000.0 ohm" in message
    assert "lies beyond the SDF family" in message


def test_declared_mapped_inside_the_family_fails():
    wires = [member(800.0, 1000.0, net="p_n1"), member(900.0, 1000.0, net="p_n2")]
    (message,) = mismatches([membership(MAPPED, wires)])
    print(message)
    assert "is declared mapped, but all its wires lie in the SDF family" in message
    assert "p_n1" in message and "p_n2" in message


def test_matching_declarations_pass():
    found = mismatches([
        membership(GATED, [member(900.0, 1000.0)]),
        membership(MAPPED, [member(2200.0, 1000.0)]),
    ])
    assert found == []


# rules of each corner and input edge

def full_set(corner=CORNER, ci=True, drop=None, share=0.25, mapped_share=0.35, ratio=0.87):
    """Memberships that meet every rule at one corner, less the named one."""
    found = []
    for input_edge in ("rise", "fall"):
        found += [
            membership(GATED, [member(850.0, 1000.0)], share, "gated_a", corner, input_edge),
            membership(GATED, [member(850.0, 1000.0)], share, "gated_b", corner, input_edge),
        ]
        if ci:
            found += [
                membership(GATED, [member(ratio * 600.0, 600.0, EDGE_DRIVER)], 0.1, "edge",
                           corner, input_edge),
                membership(MAPPED, [member(1320.0, 600.0, EDGE_DRIVER)], mapped_share, "map_a",
                           corner, input_edge),
                membership(MAPPED, [member(1320.0, 600.0, EDGE_DRIVER)], mapped_share, "map_b",
                           corner, input_edge),
            ]
    return [item for item in found if item.path != drop]


def test_full_set_passes():
    assert shortfalls(full_set(), [CORNER], [CORNER]) == []
    assert shortfalls(full_set(ci=False), [CORNER], []) == []


def test_one_heavy_gated_path_fails():
    found = shortfalls(full_set(drop="gated_b"), [CORNER], [CORNER])
    print(found)
    assert len(found) == 2
    assert "typ_1p20V_25C, input rise: 1 gated paths carry 20 % or more" in found[0]
    assert "(gated_a)" in found[0]


def test_heavy_gated_share_at_and_below_the_limit():
    assert shortfalls(full_set(share=GATED_HEAVY_SHARE), [CORNER], [CORNER]) == []
    found = shortfalls(full_set(share=GATED_HEAVY_SHARE - 1e-9), [CORNER], [CORNER])
    print(found)
    assert len(found) == 2 and all("0 gated paths" in item for item in found)


def test_ci_corner_without_an_edge_path_fails():
    found = shortfalls(full_set(drop="edge"), [CORNER], [CORNER])
    print(found)
    assert len(found) == 2
    assert "no gated path behind sg13g2_buf_8 with Rw at least 0.8 of its Rs" in found[0]


def test_edge_path_at_and_below_the_share():
    assert shortfalls(full_set(ratio=EDGE_SHARE), [CORNER], [CORNER]) == []
    found = shortfalls(full_set(ratio=EDGE_SHARE - 1e-6), [CORNER], [CORNER])
    print(found)
    assert len(found) == 2 and all("no gated path behind" in item for item in found)


def test_edge_path_of_another_driver_does_not_count():
    found = [
        item if item.path != "edge" else membership(
            GATED, [member(0.9 * 1000.0, 1000.0)], 0.1, "edge", CORNER, item.input_edge
        )
        for item in full_set()
    ]
    assert len(shortfalls(found, [CORNER], [CORNER])) == 2


def test_mapped_heavy_share_at_and_below_the_limit():
    assert shortfalls(full_set(mapped_share=MAPPED_HEAVY_SHARE), [CORNER], [CORNER]) == []
    found = shortfalls(full_set(mapped_share=MAPPED_HEAVY_SHARE - 1e-9), [CORNER], [CORNER])
    print(found)
    assert len(found) == 2 and all("0 mapped paths carry 30 % or more" in item for item in found)


def test_inversion_corner_needs_only_the_gated_paths():
    # buf_8 is not built there, so neither the edge path nor the map is asked for
    assert shortfalls(full_set(corner="typ_0p90V_m40C", ci=False), ["typ_0p90V_m40C"], [CORNER]) == []


def test_corner_with_no_path_fails_every_rule():
    found = shortfalls([], [CORNER], [CORNER])
    print(found)
    assert len(found) == 6
