"""SPEF writer tests"""

import re
import subprocess

import pytest

from conftest import ROOT
from gust.paths import netlist as netlistlib
from gust.paths.pathlist import CellStage, PathCase, WireStage
from gust.paths.spef import SECTIONS, write_spef
from gust.paths.sta import StaError, run_sta
from gust.paths.verilog import write_verilog
from gust.wires.extract import read_layers

LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"

# a wire between two cells, and one into the output port
PROBE = PathCase("probe", "", 0.1, 0.01, (
    CellStage("sg13g2_inv_2", "A", "Y", ()),
    WireStage("metal1", 1000.0, 0.3, 0.0),
    CellStage("sg13g2_inv_2", "A", "Y", ()),
))
TAIL = PathCase("tail", "", 0.1, 0.01, (
    CellStage("sg13g2_buf_8", "A", "X", ()),
    WireStage("metal2", 1500.0, 0.0, 0.0),
))


@pytest.fixture
def layers():
    return read_layers(ROOT / "wires" / "layers.csv")


@pytest.fixture
def netlists():
    return [netlistlib.build(PROBE), netlistlib.build(TAIL)]


def expected_totals(layers, layer, length_um):
    """R in ohm and C in pF of a wire, from the layer table's per-um figures."""
    row = layers[layer]
    return row["r_ohm_per_um"] * length_um, row["c_ff_per_um"] * length_um * 1e-3


# reader

def read_spef(text):
    """Units, name map and nets of a SPEF file as gust's writer lays it out."""
    spef = {"units": {}, "names": {}, "nets": {}}
    section = net = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
            spef["units"][keyword] = " ".join(fields[1:])
        elif keyword in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            section = keyword
        elif keyword == "*D_NET":
            name = spef["names"].get(fields[1], fields[1])
            net = {"total": float(fields[2]), "conn": [], "cap": [], "res": []}
            spef["nets"][name] = net
        elif keyword == "*END":
            section = net = None
        elif section == "*NAME_MAP":
            spef["names"][keyword] = fields[1]
        elif section == "*CONN":
            net["conn"].append(tuple(fields))
        elif section == "*CAP":
            # ground capacitors only: an id, a node and a value
            assert len(fields) == 3, f"coupling or garbled capacitor: {line}"
            net["cap"].append((fields[1], float(fields[2])))
        elif section == "*RES":
            net["res"].append((fields[1], fields[2], float(fields[3])))
    return spef


def test_wire_totals_and_ladder(layers, netlists):
    spef = read_spef(write_spef(netlists, layers, "gust test", "0"))
    net = spef["nets"]["probe_n1"]
    resistance, capacitance = expected_totals(layers, "metal1", 1000.0)
    written_r = sum(value for _, _, value in net["res"])
    written_c = sum(value for _, value in net["cap"])
    print(f"probe_n1: R {written_r:.6g} of {resistance:.6g} ohm,"
          f" C {written_c:.6g} and {net['total']:.6g} of {capacitance:.6g} pF")
    assert written_r == pytest.approx(resistance, rel=1e-3)
    assert written_c == pytest.approx(capacitance, rel=1e-3)
    assert net["total"] == pytest.approx(capacitance, rel=1e-3)

    # count the sections and check the half shunts at the ends
    assert len(net["res"]) == SECTIONS == 20
    assert len(net["cap"]) == SECTIONS + 1 == 21
    shares = [value / (capacitance / SECTIONS) for _, value in net["cap"]]
    assert shares[0] == pytest.approx(0.5) and shares[-1] == pytest.approx(0.5)
    assert shares[1:-1] == pytest.approx([1.0] * (SECTIONS - 1))

    # check that the ladder runs from the driver pin to the receiver pin
    nodes = [net["res"][0][0]] + [far for _, far, _ in net["res"]]
    assert [near for near, _, _ in net["res"]] == nodes[:-1]
    assert (nodes[0], nodes[-1]) == ("probe_u1:Y", "probe_u2:A")
    assert [node for node, _ in net["cap"]] == nodes


def test_connections_and_units(layers, netlists):
    spef = read_spef(write_spef(netlists, layers, "gust test", "0"))
    print(spef["units"], spef["names"])
    assert spef["units"]["*T_UNIT"] == "1 NS"
    assert spef["units"]["*C_UNIT"] == "1 PF"
    assert spef["units"]["*R_UNIT"] == "1 OHM"
    assert spef["nets"]["probe_n1"]["conn"] == [
        ("*I", "probe_u1:Y", "O", "*D", "sg13g2_inv_2"),
        ("*I", "probe_u2:A", "I", "*D", "sg13g2_inv_2"),
    ]
    assert spef["nets"]["tail_out"]["conn"] == [
        ("*I", "tail_u1:X", "O", "*D", "sg13g2_buf_8"),
        ("*P", "tail_out", "O"),
    ]
    resistance, capacitance = expected_totals(layers, "metal2", 1500.0)
    net = spef["nets"]["tail_out"]
    assert sum(value for _, _, value in net["res"]) == pytest.approx(resistance, rel=1e-3)
    assert sum(value for _, value in net["cap"]) == pytest.approx(capacitance, rel=1e-3)


# OpenSTA

def run_opensta(folder, spef_text, netlists, nets):
    """OpenSTA's output on the sample library, the paths' Verilog and a SPEF."""
    (folder / "top.v").write_text(write_verilog(netlists, "gust test", "pytest"))
    (folder / "top.spef").write_text(spef_text)
    lines = [
        f"read_liberty {LIBRARY}", "read_verilog top.v", "link_design top", "read_spef top.spef",
    ]
    lines += [f"report_net -digits 4 {net}" for net in nets]
    script = folder / "script.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)],
        cwd=folder, capture_output=True, text=True, timeout=120,
    )
    return done.returncode, done.stdout + done.stderr, script


def wire_capacitance(output, net):
    """Least and greatest wire capacitance that report_net gives for a net, in pF.

    report_net prints one figure where both are equal, else the two joined by '-'.
    """
    block = output.split(f"Net {net}\n", 1)[1]
    found = re.search(r"^\s*Wire capacitance: ([0-9.e+]+)(?:-([0-9.e+]+))?$", block, re.M)
    return float(found.group(1)), float(found.group(2) or found.group(1))


def test_opensta_reads_the_wire_capacitance(layers, netlists, tmp_path):
    code, output, _ = run_opensta(
        tmp_path, write_spef(netlists, layers, "gust test", "0"), netlists, ["probe_n1", "tail_out"]
    )
    print(output)
    assert code == 0
    assert not [line for line in output.splitlines() if re.match(r"\s*(warning|error)", line, re.I)]
    for net, layer, length in (("probe_n1", "metal1", 1000.0), ("tail_out", "metal2", 1500.0)):
        _, capacitance = expected_totals(layers, layer, length)
        low, high = wire_capacitance(output, net)
        print(f"{net}: OpenSTA {low}-{high} pF, layer table {capacitance:.6g} pF")
        assert low == pytest.approx(capacitance, rel=1e-3)
        assert high == pytest.approx(capacitance, rel=1e-3)


def test_garbled_spef_warns_and_fails_run_sta(layers, netlists, tmp_path):
    # Point one resistor of the probe wire at a node that no net holds.
    text = write_spef(netlists, layers, "gust test", "0")
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("*D_NET *1 "))
    target = lines.index("*RES", start)
    number, near, _, value = lines[target + 3].split()
    lines[target + 3] = f"{number} {near} nosuch:Q {value}"
    print(f"SPEF line {target + 4}: {lines[target + 3]}")
    code, output, script = run_opensta(tmp_path, "\n".join(lines) + "\n", netlists, ["probe_n1"])
    print(output)
    trouble = [line for line in output.splitlines() if re.match(r"\s*(warning|error)", line, re.I)]
    assert trouble and "nosuch" in trouble[0]

    with pytest.raises(StaError, match=r"top\.spef line \d+, net nosuch not found") as caught:
        run_sta(script, tmp_path)
    print(caught.value)
