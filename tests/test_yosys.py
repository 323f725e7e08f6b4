"""Yosys mapping tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from gust.liberty.yosys import (
    CASES,
    DESIGNS,
    GATE_MAP,
    MappingError,
    check_cells,
    design_for,
    foreign_cells,
    library_cells,
    map_corners,
    map_library,
)

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"
CELL_REMOVED = ROOT / "tests" / "faults" / "liberty_cell_removed.patch"
MUX_SWAPPED = ROOT / "tests" / "faults" / "gates_mux_swapped.patch"

SIX = set(DESIGNS["ci"].cells)


def patched_copy(source, patch_file, folder):
    """Copy a file into folder and apply a fault patch to the copy."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / source.name
    shutil.copyfile(source, copy)
    result = subprocess.run(
        ["patch", "--batch", "--fuzz=0", "--no-backup-if-mismatch", str(copy), "-i", str(patch_file)],
        capture_output=True, text=True,
    )
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def show(counts):
    for cell, count in counts.items():
        print(f"  {cell:<20} {count:>4}")


# the committed sample

def test_sample_maps_onto_library_cells_only(tmp_path):
    counts = map_library(SAMPLE, tmp_path / "work", DESIGNS["ci"])
    print(f"{SAMPLE.name}: {sum(counts.values())} cells")
    show(counts)
    assert set(counts) == SIX
    assert set(counts) <= library_cells(SAMPLE)


def test_inversion_design_uses_its_two_cells(tmp_path):
    counts = map_library(SAMPLE, tmp_path / "work", DESIGNS["inversion"])
    print(f"{SAMPLE.name}, inversion design: {sum(counts.values())} cells")
    show(counts)
    assert set(counts) == {"sg13g2_inv_2", "sg13g2_nand3b_1"}


# faults

def test_library_without_inv_2_fails(tmp_path):
    copy = patched_copy(SAMPLE, CELL_REMOVED, tmp_path / "library")
    cells = library_cells(copy)
    print(f"patched copy holds {', '.join(sorted(cells))}")
    assert cells == SIX - {"sg13g2_inv_2"}
    with pytest.raises(MappingError, match="sg13g2_inv_2") as error:
        map_library(copy, tmp_path / "work", DESIGNS["ci"])
    print(error.value)


def test_swapped_gate_map_fails_the_proof(tmp_path):
    gate_map = patched_copy(GATE_MAP, MUX_SWAPPED, tmp_path / "map")
    with pytest.raises(MappingError, match="prove") as error:
        map_library(SAMPLE, tmp_path / "work", DESIGNS["ci"], gate_map=gate_map)
    print(error.value)


def test_missing_library_fails(tmp_path):
    missing = tmp_path / "gust_typ_1p20V_25C.lib"
    with pytest.raises(MappingError, match="library missing") as error:
        map_library(missing, tmp_path / "work", DESIGNS["ci"])
    print(error.value)


def test_truncated_library_fails(tmp_path):
    text = SAMPLE.read_text()
    truncated = tmp_path / SAMPLE.name
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(MappingError) as error:
        map_library(truncated, tmp_path / "work", DESIGNS["ci"])
    print(error.value)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_library(SAMPLE, tmp_path / "work", DESIGNS["ci"])


# the netlist's cells against the library

def test_foreign_cells_are_found():
    counts = {"sg13g2_inv_2": 3, "sg13g2_nand2_1": 1, "$_AND_": 2, "sg13g2_mux2_1": 1}
    foreign = foreign_cells(counts, SIX)
    print(f"foreign: {foreign}")
    assert foreign == ["$_AND_", "sg13g2_nand2_1"]
    assert foreign_cells({"sg13g2_inv_2": 1}, SIX) == []


@pytest.mark.parametrize(
    "extra, message",
    [
        ({"sg13g2_nand2_1": 1}, "not in the library: sg13g2_nand2_1"),
        ({"$_AND_": 1}, "internal cells left unmapped: \\$_AND_"),
    ],
)
def test_check_rejects_a_foreign_cell(extra, message):
    counts = dict.fromkeys(SIX, 1) | extra
    with pytest.raises(MappingError, match=message):
        check_cells(counts, SIX, DESIGNS["ci"], "made-up")


def test_check_rejects_an_absent_set_cell():
    counts = dict.fromkeys(SIX - {"sg13g2_buf_8"}, 1)
    with pytest.raises(MappingError, match="lacks sg13g2_buf_8"):
        check_cells(counts, SIX, DESIGNS["ci"], "made-up")
    check_cells(dict.fromkeys(SIX, 1), SIX, DESIGNS["ci"], "made-up")


def test_commented_cell_is_not_a_library_cell(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(
        "library (made_up) {\n"
        "  cell (sg13g2_inv_2) {\n    area : 1;\n  }\n"
        "/*\n  cell (sg13g2_buf_8) {\n    area : 2;\n  }\n*/\n"
        '  cell ("sg13g2_xnor2_1") {\n    area : 3;\n  }\n'
        "}\n"
    )
    assert library_cells(path) == {"sg13g2_inv_2", "sg13g2_xnor2_1"}


# corner sets

def test_corner_sets_count_their_failures(tmp_path):
    build = tmp_path / "build"
    (build / "liberty").mkdir(parents=True)
    shutil.copyfile(SAMPLE, build / "liberty" / SAMPLE.name)
    assert map_corners("typ_1p20V_25C", build) == 0

    # the slow and fast libraries of ci are missing
    assert map_corners("ci", build) == 2


# designs by cell list

def test_design_follows_the_cell_list():
    assert design_for(reversed(DESIGNS["ci"].cells)).name == "ci"
    assert design_for(["sg13g2_nand3b_1", "sg13g2_inv_2"]).name == "inversion"
    with pytest.raises(MappingError, match="no mapping design"):
        design_for(["sg13g2_inv_2"])
