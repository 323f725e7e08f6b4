"""Kit access tests"""

import re

import pytest

from gust import kit as kitlib
from gust.kit import Kit, KitError, cell_area, cell_pins, open_kit, read_header, subckt_ports

UNKNOWN_CELL = "sg13g2_nokit_9"


# opening the kit

def test_open_kit(kit):
    assert kit.root.name == "ihp-sg13g2"
    for path in (kit.spice_netlist, kit.verilog, kit.lef, kit.corner_lib, kit.spiceinit):
        assert path.is_file(), path


def test_kit_named_nokit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        open_kit(name="nokit")


def test_kit_named_nokit_in_environment_is_refused(monkeypatch):
    monkeypatch.setenv("GUST_KIT", "nokit")
    with pytest.raises(KitError, match="nokit"):
        open_kit()


def test_missing_kit_folder(tmp_path):
    with pytest.raises(KitError, match="kit folder missing"):
        open_kit(pdk_root=tmp_path)


def required_files(root):
    kit = Kit(root / "ihp-sg13g2")
    return {
        "netlist": kit.spice_netlist,
        "verilog": kit.verilog,
        "lef": kit.lef,
        "corner library": kit.corner_lib,
        "spiceinit": kit.spiceinit,
    }


@pytest.mark.parametrize("missing", ["netlist", "verilog", "lef", "corner library", "spiceinit"])
def test_incomplete_kit_copy(kit, tmp_path, missing):
    # link every required file of the real kit but one into a copy
    real = required_files(kit.root.parent)
    copy = required_files(tmp_path)
    for name, path in copy.items():
        if name == missing:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.symlink_to(real[name])
    copy[missing].parent.mkdir(parents=True, exist_ok=True)

    with pytest.raises(KitError, match=re.escape(str(copy[missing]))):
        open_kit(pdk_root=tmp_path)


def test_complete_kit_copy_opens(kit, tmp_path):
    real = required_files(kit.root.parent)
    for name, path in required_files(tmp_path).items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.symlink_to(real[name])
    assert open_kit(pdk_root=tmp_path).root == tmp_path / "ihp-sg13g2"


# cells

def test_cell_pins(kit):
    assert cell_pins(kit, "sg13g2_nand3b_1") == (["A_N", "B", "C"], ["Y"])
    assert cell_pins(kit, "sg13g2_inv_2") == (["A"], ["Y"])


def test_subckt_ports(kit):
    assert subckt_ports(kit, "sg13g2_nand3b_1") == ["Y", "A_N", "B", "C", "VDD", "VSS"]


def test_cell_area_matches_lef_size(kit):
    # compute the area from the LEF text here, apart from the module's parser
    text = kit.lef.read_text()
    macro = text[text.index("MACRO sg13g2_inv_2\n"):]
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro)
    expected = float(size.group(1)) * float(size.group(2))
    assert cell_area(kit, "sg13g2_inv_2") == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("reader", [cell_pins, subckt_ports, cell_area], ids=lambda f: f.__name__)
def test_unknown_cell(kit, reader):
    with pytest.raises(KitError, match=UNKNOWN_CELL):
        reader(kit, UNKNOWN_CELL)


def test_cell_name_prefix_is_not_a_match(kit):
    # sg13g2_inv_ is the start of every inverter's name, and no cell
    for reader in (cell_pins, subckt_ports, cell_area):
        with pytest.raises(KitError):
            reader(kit, "sg13g2_inv_")


# shipped header

def shipped_value(kit, name):
    """Read one header attribute from the shipped typ library by its text."""
    text = kit.liberty("typ").read_text()
    match = re.search(rf"^\s*{name}\s*:\s*([^;]+);", text, re.M)
    return float(match.group(1))


def test_header_thresholds(typ_header):
    for edge in ("rise", "fall"):
        assert typ_header[f"input_threshold_pct_{edge}"] == 50
        assert typ_header[f"output_threshold_pct_{edge}"] == 50
        assert typ_header[f"slew_lower_threshold_pct_{edge}"] == 20
        assert typ_header[f"slew_upper_threshold_pct_{edge}"] == 80
    assert typ_header["slew_derate_from_library"] == 1


def test_header_defaults(kit, typ_header):
    assert typ_header["default_max_transition"] == pytest.approx(
        shipped_value(kit, "default_max_transition")
    )
    assert typ_header["default_max_capacitance"] == pytest.approx(
        shipped_value(kit, "default_max_capacitance")
    )
    for name in kitlib.HEADER_DEFAULTS + kitlib.HEADER_UNITS + ["nom_process"]:
        assert name in typ_header, name


def test_header_carries_no_wire_load(typ_header):
    keys = [key for key in typ_header if "wire_load" in key]
    assert keys == []
    assert "default_wire_load" not in typ_header
    assert "default_wire_load_selection" not in typ_header


def test_header_delay_template(typ_header):
    template = typ_header["templates"]["TIMING_DELAY_7x7ds1"]
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    assert len(template["index_1"]) == 7 and len(template["index_2"]) == 7
    assert template["index_1"][0] == pytest.approx(0.0186)
    assert template["index_2"][-1] == pytest.approx(0.3)


def fake_header_kit(kit, tmp_path, drop):
    """A kit copy whose shipped typ library lacks the named header line."""
    copy = Kit(tmp_path / "ihp-sg13g2")
    text = kit.liberty("typ").read_text()
    lines = [line for line in text.splitlines() if not line.strip().startswith(f"{drop} ")]
    path = copy.liberty("typ")
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")
    return copy


def test_header_missing_attribute(kit, tmp_path):
    copy = fake_header_kit(kit, tmp_path, "default_max_transition")
    with pytest.raises(KitError, match="lacks default_max_transition"):
        read_header(copy, "typ")


def test_header_missing_file(tmp_path):
    with pytest.raises(KitError, match="kit file missing"):
        read_header(Kit(tmp_path / "ihp-sg13g2"), "typ")


def test_header_without_cells(tmp_path):
    copy = Kit(tmp_path / "ihp-sg13g2")
    path = copy.liberty("typ")
    path.parent.mkdir(parents=True)
    path.write_text("library (nokit) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(KitError, match="no cell group"):
        read_header(copy, "typ")


# each cell's own index in the shipped library

CELL_LOADS = {
    "sg13g2_inv_2": 0.6,
    "sg13g2_buf_8": 2.4,
    "sg13g2_nand3b_1": 0.3,
    "sg13g2_a221oi_1": 0.3,
    "sg13g2_mux2_1": 0.3,
    "sg13g2_xnor2_1": 0.3,
}


def shipped_cell_text(kit, cell, process="typ"):
    """One cell's group of the shipped library, as text."""
    text = kit.liberty(process).read_text()
    start = text.index(f"\n  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    return text[start:end]


def numbers_of(line):
    return [float(value) for value in re.findall(r"[0-9.]+(?:e-?[0-9]+)?", line.split("(", 1)[1])]


@pytest.mark.parametrize("cell", CELL_LOADS)
@pytest.mark.parametrize("process", ["typ", "slow", "fast"])
def test_cell_index_against_the_shipped_text(kit, cell, process):
    # read the first cell_rise's index lines and max_capacitance as text
    text = shipped_cell_text(kit, cell, process)
    table = text[text.index("cell_rise ("):]
    slews = numbers_of(re.search(r"index_1 \(([^)]*)\)", table).group(0))
    loads = numbers_of(re.search(r"index_2 \(([^)]*)\)", table).group(0))
    limit = float(re.search(r"max_capacitance : ([0-9.]+);", text).group(1))

    found = kitlib.cell_index(kit, cell, process)
    print(f"{cell} {process}: loads {found['index_2']}, max_capacitance {found['max_capacitance']}")
    assert found["index_1"] == pytest.approx(slews)
    assert found["index_2"] == pytest.approx(loads)
    assert found["max_capacitance"] == pytest.approx(limit)
    assert found["index_2"][-1] == pytest.approx(CELL_LOADS[cell])
    assert found["max_capacitance"] == pytest.approx(CELL_LOADS[cell])


def test_cell_index_of_a_cell_the_kit_lacks_fails(kit):
    with pytest.raises(KitError, match="unknown cell 'sg13g2_inv_99': no cell group in"):
        kitlib.cell_index(kit, "sg13g2_inv_99", "typ")


def fake_cell_kit(kit, tmp_path, cell, old, new):
    """A kit copy whose shipped typ library has one cell's text changed once."""
    copy = Kit(tmp_path / "ihp-sg13g2")
    text = kit.liberty("typ").read_text()
    start = text.index(f"\n  cell ({cell}) {{")
    position = text.index(old, start)
    path = copy.liberty("typ")
    path.parent.mkdir(parents=True)
    path.write_text(text[:position] + new + text[position + len(old):])
    return copy


def test_cell_index_of_two_indices_fails(kit, tmp_path):
    copy = fake_cell_kit(kit, tmp_path, "sg13g2_inv_2", "0.0468, 0.078", "0.0468, 0.079")
    with pytest.raises(KitError, match="sg13g2_inv_2 in .* has 2 delay table indices, not one"):
        kitlib.cell_index(copy, "sg13g2_inv_2", "typ")


def test_cell_index_without_max_capacitance_fails(kit, tmp_path):
    copy = fake_cell_kit(kit, tmp_path, "sg13g2_buf_8", "max_capacitance : 2.4;", "")
    with pytest.raises(KitError, match="sg13g2_buf_8 in .* has 0 output max_capacitance values"):
        kitlib.cell_index(copy, "sg13g2_buf_8", "typ")


@pytest.mark.parametrize("new, message", [
    ("max_capacitance : 2.4x;", "max_capacitance of sg13g2_buf_8 in .* is not a number"),
    ("max_capacitance : 2.4; }", "cell group of sg13g2_buf_8 in .* is not readable"),
], ids=["not a number", "unbalanced group"])
def test_cell_index_of_a_garbled_group_fails(kit, tmp_path, new, message):
    copy = fake_cell_kit(kit, tmp_path, "sg13g2_buf_8", "max_capacitance : 2.4;", new)
    with pytest.raises(KitError, match=message):
        kitlib.cell_index(copy, "sg13g2_buf_8", "typ")
