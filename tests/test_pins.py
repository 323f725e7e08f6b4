"""Library pin capacitance tests"""

import re

import pytest

from conftest import ROOT
from gust.paths.pins import PinError, pin_capacitances

LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"


def library(tmp_path, rise="0.006", fall="0.0061"):
    """A small library in gust's writer layout with one cell and one input pin."""
    lines = ["library (small) {", "  cell (sg13g2_inv_2) {", "    area : 7.2576;", "    pin (A) {",
             "      direction : input;"]
    if rise is not None:
        lines.append(f"      rise_capacitance : {rise};")
    if fall is not None:
        lines.append(f"      fall_capacitance : {fall};")
    lines += ["    }", "  }", "}"]
    path = tmp_path / "small.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sample_library_inv_2():
    # Read the figures of inv_2 pin A straight from the file's text.
    text = LIBRARY.read_text()
    block = text[text.index("  cell (sg13g2_inv_2) {"):]
    block = block[block.index("    pin (A) {"):]
    rise = float(re.search(r"rise_capacitance : (\S+);", block).group(1))
    fall = float(re.search(r"fall_capacitance : (\S+);", block).group(1))

    found = pin_capacitances(LIBRARY)
    print(f"inv_2 A: {found[('sg13g2_inv_2', 'A')]}; file rise {rise}, fall {fall}")
    assert found[("sg13g2_inv_2", "A")] == {"rise": rise, "fall": fall}
    assert len(found) == 1 + 3 + 5 + 3 + 2 + 1


def test_small_library_reads(tmp_path):
    assert pin_capacitances(library(tmp_path)) == {("sg13g2_inv_2", "A"): {"rise": 0.006, "fall": 0.0061}}


def test_missing_library_fails(tmp_path):
    with pytest.raises(PinError, match="library missing: .*none.lib"):
        pin_capacitances(tmp_path / "none.lib")


def test_value_not_a_number_fails(tmp_path):
    with pytest.raises(PinError, match=r"small.lib line 7: '6fF' is not a number"):
        pin_capacitances(library(tmp_path, fall="6fF"))


def test_zero_value_fails(tmp_path):
    with pytest.raises(PinError, match=r"small.lib line 6: rise_capacitance 0.0 is not positive"):
        pin_capacitances(library(tmp_path, rise="0"))


def test_only_rise_capacitance_fails(tmp_path):
    with pytest.raises(PinError, match="pin A of sg13g2_inv_2 lacks a rise or fall capacitance"):
        pin_capacitances(library(tmp_path, fall=None))


def test_infinite_value_fails(tmp_path):
    with pytest.raises(PinError):
        pin_capacitances(library(tmp_path, rise="inf"))


def test_input_pin_without_either_fails(tmp_path):
    with pytest.raises(PinError):
        pin_capacitances(library(tmp_path, rise=None, fall=None))
