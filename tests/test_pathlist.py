"""Path list tests"""

import itertools

import pytest

from conftest import CASES, ROOT, sized_at_typ
from gust import corners as cornerlib
from gust.cells.logic import CellLogic, side_states
from gust.paths.pathlist import (
    GATED, MAPPED, CellStage, PathError, WireStage, corners_of, read_paths, side_state,
)
from gust.wires.extract import read_layers

PATHS = CASES / "paths.toml"

# the plan's six cells
SIX = {
    "sg13g2_inv_2", "sg13g2_buf_8", "sg13g2_nand3b_1",
    "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1",
}

# a good path that each garbled list changes in one place
GOOD_STAGES = """[
    { cell = "sg13g2_inv_2", pin = "A" },
    { wire = "metal1", length_um = 1000, inductance_ph_per_um = 0.3, conductance_s_per_um = 0 },
    { cell = "sg13g2_nand3b_1", pin = "C", sides = { A_N = 0, B = 1 } },
]"""


@pytest.fixture
def layers():
    return read_layers(ROOT / "wires" / "layers.csv")


@pytest.fixture
def cases(kit, layers):
    return read_paths(PATHS, kit, layers)


def entry(name="bad", slew="0.1", stages=GOOD_STAGES, sdf='"gated"'):
    declared = "" if sdf is None else f"sdf = {sdf}\n"
    return (
        f'[[path]]\nname = "{name}"\nslew_ns = {slew}\nload_pf = 0.01\n{declared}'
        f"stages = {stages}\n"
    )


def nand_logic():
    """CellLogic of sg13g2_nand3b_1 from its hand-written truth table, Y = !(!A_N & B & C)."""
    inputs = ["A_N", "B", "C"]
    table = {
        vector: {"Y": 0 if (vector[0] == 0 and vector[1] and vector[2]) else 1}
        for vector in itertools.product((0, 1), repeat=3)
    }
    return CellLogic("sg13g2_nand3b_1", inputs, ["Y"], table, states=side_states(inputs, table, "Y"))


# committed list

def test_committed_list_reads_and_uses_every_cell(cases):
    used = {stage.cell for case in cases for stage in case.cells}
    print(f"{len(cases)} paths, cells {sorted(used)}")
    assert used == SIX


def test_committed_list_has_heavy_wires(cases, layers):
    # Count wire stages of 1 to 3 mm of metal1 or metal2 right behind buf_8 or inv_2 at typ.
    heavy = []
    for case in cases:
        if "typ_1p20V_25C" not in [corner.name for corner in corners_of(case, "ci")]:
            continue
        sized = sized_at_typ(case, layers)
        for before, stage in zip(sized.stages, sized.stages[1:]):
            if isinstance(stage, WireStage) and stage.layer in ("metal1", "metal2") \
                    and 1000 <= stage.length_um <= 3000 \
                    and before.cell in ("sg13g2_buf_8", "sg13g2_inv_2"):
                heavy.append((case.name, before.cell, stage.layer, stage.length_um))
    print(f"heavy wire stages: {heavy}")
    assert len(heavy) >= 2


def test_committed_list_has_the_chain(cases):
    chain = ["sg13g2_inv_2", "sg13g2_nand3b_1", "sg13g2_inv_2"]
    found = [
        case.name for case in cases
        if any([stage.cell for stage in case.cells][start:start + 3] == chain
               for start in range(len(case.cells)))
    ]
    print(f"paths with the chain: {found}")
    assert found


def test_inversion_corners_by_cells(cases):
    by_name = {case.name: case for case in cases}
    chain, aoi = by_name["chain"], by_name["aoi_mux"]
    assert {stage.cell for stage in chain.cells} <= set(cornerlib.CELLS_INVERSION)
    assert "sg13g2_a221oi_1" in {stage.cell for stage in aoi.cells}
    print(f"chain: {[c.name for c in corners_of(chain, 'inversion')]}")
    assert corners_of(chain, "inversion") == cornerlib.INVERSION
    assert corners_of(aoi, "inversion") == []
    assert corners_of(aoi, "ci,inversion") == cornerlib.CI


# garbled lists

def test_missing_file_fails(kit, layers, tmp_path):
    with pytest.raises(PathError, match="path list missing: .*nothere.toml"):
        read_paths(tmp_path / "nothere.toml", kit, layers)


def test_unreadable_toml_fails(kit, layers, tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text('[[path]]\nname = "bad\n')
    with pytest.raises(PathError, match="paths.toml is not readable"):
        read_paths(path, kit, layers)


GARBLED = [
    ("unknown cell", entry(stages='[{ cell = "sg13g2_frob_1", pin = "A" }]'),
     r"\(bad\), stage 1: unknown cell 'sg13g2_frob_1'"),
    ("unknown pin", entry(stages='[{ cell = "sg13g2_nand3b_1", pin = "D", sides = { A_N = 0, B = 1 } }]'),
     r"\(bad\), stage 1: sg13g2_nand3b_1 has no input pin 'D'"),
    ("unknown layer", entry(stages=GOOD_STAGES.replace('"metal1"', '"metal9"')),
     r"\(bad\), stage 2: unknown layer 'metal9'"),
    ("side unset", entry(stages=GOOD_STAGES.replace("A_N = 0, ", "")),
     r"\(bad\), stage 3: side input A_N of sg13g2_nand3b_1 is not set"),
    ("side not a pin", entry(stages=GOOD_STAGES.replace("B = 1 }", "B = 1, Q = 1 }")),
     r"\(bad\), stage 3: sg13g2_nand3b_1 has no side input 'Q'"),
    ("side level 2", entry(stages=GOOD_STAGES.replace("B = 1", "B = 2")),
     r"\(bad\), stage 3: side input B is 2, not 0 or 1"),
    ("side level 1.0", entry(stages=GOOD_STAGES.replace("B = 1", "B = 1.0")),
     r"\(bad\), stage 3: side input B is 1.0, not 0 or 1"),
    ("no length", entry(stages=GOOD_STAGES.replace("length_um = 1000, ", "")),
     r"\(bad\), stage 2: wire on metal1 needs one of length_um and rw_over_rs, not neither"),
    ("length and ratio", entry(stages=GOOD_STAGES.replace(
        "length_um = 1000", "length_um = 1000, rw_over_rs = 0.85")),
     r"\(bad\), stage 2: wire on metal1 needs one of length_um and rw_over_rs, not length_um"
     r" and rw_over_rs"),
    ("ratio of zero", entry(stages=GOOD_STAGES.replace("length_um = 1000", "rw_over_rs = 0")),
     r"\(bad\), stage 2: rw_over_rs 0 is not above zero"),
    ("ratio as text", entry(stages=GOOD_STAGES.replace("length_um = 1000", 'rw_over_rs = "1"')),
     r"\(bad\), stage 2: rw_over_rs '1' is not a number"),
    ("zero length", entry(stages=GOOD_STAGES.replace("1000", "0")),
     r"\(bad\), stage 2: length_um 0 is not above zero"),
    ("negative length", entry(stages=GOOD_STAGES.replace("1000", "-1000")),
     r"\(bad\), stage 2: length_um -1000 is not above zero"),
    ("L off the sweep", entry(stages=GOOD_STAGES.replace("= 0.3", "= 0.25")),
     r"\(bad\), stage 2: inductance_ph_per_um 0.25 is not in the plan's sweep"),
    ("wire first", entry(stages="[" + GOOD_STAGES.split("\n", 2)[2]),
     r"\(bad\): the first stage is a wire, not a cell"),
    ("two wires", entry(stages=GOOD_STAGES.replace(
        "conductance_s_per_um = 0 },",
        "conductance_s_per_um = 0 },\n"
        '    { wire = "metal2", length_um = 500, inductance_ph_per_um = 0, conductance_s_per_um = 0 },')),
     r"\(bad\): two wires follow each other"),
    ("duplicate name", entry() + entry(),
     r"path 2: name 'bad' appears twice"),
    ("name not an identifier", entry(name="Bad-path"),
     r"path 1: name 'Bad-path' is not a lower-case identifier"),
    ("slew of zero", entry(slew="0"),
     r"\(bad\): slew_ns 0 is not above zero"),
    ("wired path without sdf", entry(sdf=None),
     r"\(bad\): no sdf declaration \(gated or mapped\) for its wires"),
    ("sdf on a path without wires", entry(stages='[{ cell = "sg13g2_inv_2", pin = "A" }]'),
     r"\(bad\): sdf is declared, but the path has no wire"),
    ("sdf neither", entry(sdf='"both"'),
     r"\(bad\): sdf 'both' is neither gated nor mapped"),
    ("sdf at a wrong corner", entry(sdf='{ typ_1p20V_99Q = "gated" }'),
     r"\(bad\): not a corner name: 'typ_1p20V_99Q'"),
    ("sdf with one edge", entry(sdf='{ typ_1p20V_25C = { rise = "gated" } }'),
     r"\(bad\): sdf at typ_1p20V_25C is not a declaration or a table of rise and fall"),
    ("sdf of a number", entry(sdf="1"),
     r"\(bad\): sdf is not a declaration or a table of corners"),
    ("table of lengths", entry(stages=GOOD_STAGES.replace(
        "length_um = 1000", "length_um = { typ_1p20V_25C = 1000 }")),
     r"\(bad\), stage 2: length_um \{'typ_1p20V_25C': 1000\} is not a number"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in GARBLED],
                         ids=[case[0] for case in GARBLED])
def test_garbled_list_fails(kit, layers, tmp_path, text, message):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    with pytest.raises(PathError, match=message) as caught:
        read_paths(path, kit, layers)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_good_list_reads(kit, layers, tmp_path):
    # the list every garbled one starts from
    path = tmp_path / "paths.toml"
    path.write_text(entry())
    (case,) = read_paths(path, kit, layers)
    assert [type(stage).__name__ for stage in case.stages] == ["CellStage", "WireStage", "CellStage"]
    assert case.wires[0].length_um == 1000.0
    assert case.wires[0].rw_over_rs is None
    assert case.sized
    assert case.declaration("slow_1p08V_125C", "fall") == GATED


# lengths by ratio and declarations per corner

BY_RATIO = GOOD_STAGES.replace("length_um = 1000", "rw_over_rs = 0.85")


def test_ratio_wire_reads_unsized(kit, layers, tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text(entry(stages=BY_RATIO))
    (case,) = read_paths(path, kit, layers)
    print(case.wires[0])
    assert case.wires[0].length_um is None
    assert case.wires[0].rw_over_rs == 0.85
    assert not case.sized
    sized = case.with_lengths([1990.0])
    assert sized.sized and sized.wires[0].length_um == 1990.0
    assert sized.wires[0].rw_over_rs == 0.85
    assert [type(stage).__name__ for stage in sized.stages] == ["CellStage", "WireStage", "CellStage"]


def test_wrong_count_of_lengths_fails(kit, layers, tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text(entry(stages=BY_RATIO))
    (case,) = read_paths(path, kit, layers)
    with pytest.raises(PathError, match="path bad: 2 lengths for 1 wires"):
        case.with_lengths([1000.0, 2000.0])


def test_declarations_per_corner_and_edge(kit, layers, tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text(entry(
        sdf='{ fast_1p32V_m40C = "mapped", typ_1p20V_25C = { rise = "gated", fall = "mapped" } }'
    ))
    (case,) = read_paths(path, kit, layers)
    found = {
        (corner, edge): case.declaration(corner, edge)
        for corner in ("fast_1p32V_m40C", "typ_1p20V_25C") for edge in ("rise", "fall")
    }
    print(found)
    assert found == {
        ("fast_1p32V_m40C", "rise"): MAPPED, ("fast_1p32V_m40C", "fall"): MAPPED,
        ("typ_1p20V_25C", "rise"): GATED, ("typ_1p20V_25C", "fall"): MAPPED,
    }
    with pytest.raises(PathError, match="path bad: no sdf declaration for slow_1p08V_125C, input rise"):
        case.declaration("slow_1p08V_125C", "rise")
    with pytest.raises(PathError, match="unknown input edge 'up'"):
        case.declaration("fast_1p32V_m40C", "up")


def test_path_without_wires_is_gated(kit, layers, tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text(entry(stages='[{ cell = "sg13g2_inv_2", pin = "A" }]', sdf=None))
    (case,) = read_paths(path, kit, layers)
    assert case.declaration("typ_1p20V_25C", "rise") == GATED


def test_committed_list_declares_every_wired_path_where_it_runs(cases, layers):
    # every wired path has a declaration at each corner it runs at, and sizes at typ
    for case in cases:
        assert all(wire.length_um > 0 for wire in sized_at_typ(case, layers).wires)
        for corner in corners_of(case, "ci,inversion,grid"):
            for edge in ("rise", "fall"):
                assert case.declaration(corner.name, edge) in (GATED, MAPPED)


# side states

def test_hand_logic_has_three_side_states():
    states = nand_logic().states
    print([(state.pin, state.levels, state.sense) for state in states])
    assert [(state.pin, state.levels) for state in states] == [
        ("A_N", {"B": 1, "C": 1}), ("B", {"A_N": 0, "C": 1}), ("C", {"A_N": 0, "B": 1}),
    ]


def test_side_state_that_selects_nothing_fails():
    # With A_N = 1 the nand's other term is 0, so Y stays at 1 whatever C does.
    stage = CellStage("sg13g2_nand3b_1", "C", "Y", (("A_N", 1), ("B", 1)))
    with pytest.raises(PathError, match="path bad, u2: sg13g2_nand3b_1 Y does not follow C"
                                        " under A_N = 1, B = 1"):
        side_state(stage, nand_logic(), "path bad, u2: ")


def test_side_state_of_committed_stages(cases):
    by_name = {case.name: case for case in cases}
    chain_nand = by_name["chain"].cells[1]
    aoi_nand = by_name["nand_aoi"].cells[0]
    state = side_state(chain_nand, nand_logic())
    print(f"chain C: {state.levels} {state.sense}; nand_aoi A_N: {side_state(aoi_nand, nand_logic()).sense}")
    assert (state.pin, state.levels, state.sense) == ("C", {"A_N": 0, "B": 1}, "negative_unate")
    assert side_state(aoi_nand, nand_logic()).sense == "positive_unate"
