"""OpenSTA SDF view tests"""

import re
from dataclasses import dataclass

import pytest

from gust import corners as cornerlib
from gust.paths import netlist as netlistlib
from gust.paths import sta as stalib
from gust.paths.pathlist import CellStage, PathCase, WireStage
from gust.paths.spef import write_spef
from gust.paths.verilog import write_verilog
from gust.progress import GENERATOR
from gust.wires.extract import read_layers

from conftest import ROOT

SAMPLE_LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"
LAYERS = ROOT / "wires" / "layers.csv"
CORNER = "typ_1p20V_25C"

# command named in the written files
COMMAND = "pytest tests/test_path_sdf_view.py"

# A path with two wires, after inv_2 and after nand3b_1 C, which both
# invert, and one with a wire into its output port behind buf_8.
WIRED = PathCase("wired", "", 0.1, 0.01, (
    CellStage("sg13g2_inv_2", "A", "Y", ()),
    WireStage("metal1", 200.0, 0.0, 0.0),
    CellStage("sg13g2_nand3b_1", "C", "Y", (("A_N", 0), ("B", 1))),
    WireStage("metal1", 100.0, 0.0, 0.0),
    CellStage("sg13g2_inv_2", "A", "Y", ()),
))
TAIL = PathCase("tail", "", 0.1, 0.01, (
    CellStage("sg13g2_buf_8", "A", "X", ()),
    WireStage("metal2", 300.0, 0.0, 0.0),
))

# inverting cells before each wire, by driver pin
INVERSIONS = {"wired_u1/Y": 1, "wired_u2/Y": 2, "tail_u1/X": 0}


@dataclass(frozen=True)
class Interconnect:
    """One INTERCONNECT of the hand-written SDF, in ps."""

    driver: str
    receiver: str
    rise: float | None
    fall: float | None

    @property
    def pair(self):
        return (self.driver, self.receiver)


# SDF values far apart per edge and per wire, so that an exchanged edge or
# wire moves the arrival by 10 ps or more
DELAYS = (
    Interconnect("wired_u1/Y", "wired_u2/C", 40.0, 70.0),
    Interconnect("wired_u2/Y", "wired_u3/A", 55.0, 25.0),
    Interconnect("tail_u1/X", "tail_out", 30.0, 85.0),
)

# arrival difference bound against the SDF value, in ps
TOLERANCE_PS = 0.01

PS = 1e-12


# design, SDF and the view's run

def netlists():
    return [netlistlib.build(WIRED), netlistlib.build(TAIL)]


def triple(value):
    """An SDF triple with equal min, typ and max, or () for no value."""
    return "()" if value is None else f"({value:g}:{value:g}:{value:g})"


def write_sdf(interconnects):
    """SDF 3.0 text of the top module with one INTERCONNECT per entry, in ps."""
    lines = [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        '  (DESIGN "top")',
        '  (VENDOR "gust")',
        f'  (PROGRAM "{COMMAND}")',
        '  (VERSION "test")',
        "  (DIVIDER /)",
        "  (TIMESCALE 1ps)",
        "  (CELL",
        '    (CELLTYPE "top")',
        "    (INSTANCE)",
        "    (DELAY",
        "      (ABSOLUTE",
    ]
    lines += [
        f"        (INTERCONNECT {item.driver} {item.receiver}"
        f" {triple(item.rise)} {triple(item.fall)})"
        for item in interconnects
    ]
    lines += ["      )", "    )", "  )", ")"]
    return "\n".join(lines) + "\n"


def files():
    return {"liberty": SAMPLE_LIBRARY, "verilog": "top.v", "spef": "top.spef", "sdf": "top.sdf"}


def view_script(view, given=None):
    """Script text of one view of both paths, as the path stage writes it."""
    paths = netlists()
    slews = {netlist.name: 0.1 for netlist in paths}
    loads = {netlist.name: 0.01 for netlist in paths}
    return stalib.script(
        cornerlib.parse_corner(CORNER), paths, slews, loads, given or files(), GENERATOR,
        COMMAND, view=view,
    )


def run_sdf_view(folder, interconnects, after=()):
    """Write the design, the SPEF and the SDF into folder and run the SDF view.

    The lines of after run at the end of the view's script.
    """
    folder.mkdir(parents=True, exist_ok=True)
    layers = read_layers(LAYERS)
    (folder / "top.v").write_text(write_verilog(netlists(), GENERATOR, COMMAND))
    (folder / "top.spef").write_text(write_spef(netlists(), layers, GENERATOR, "test"))
    (folder / "top.sdf").write_text(write_sdf(interconnects))
    script = folder / "sta_sdf.tcl"
    script.write_text(view_script("sdf") + "".join(f"{line}\n" for line in after))
    return stalib.run_sta(script, folder)


def arrival_probe(pins):
    """Tcl lines that write each pin's rise and fall arrival in ps to arrivals.txt.

    The JSON reports give four significant digits, 0.1 ps at a few hundred
    ps, so the probe reads OpenSTA's arrivals in ps with six decimals.
    """
    names = " ".join(pins)
    return [
        "set_cmd_units -time ps",
        "set probe [open arrivals.txt w]",
        f"foreach pin {{{names}}} {{",
        "  foreach edge {rise fall} {",
        '    puts $probe "$pin $edge [get_property [get_pins $pin] arrival_max_$edge]"',
        "  }",
        "}",
        "close $probe",
    ]


def read_probe(path):
    """Arrivals of the probe by (pin, edge), in ps."""
    found = {}
    for line in path.read_text().splitlines():
        pin, edge, value = line.split()
        found[(pin, edge)] = float(value)
    return found


def wire_edge(item, input_edge):
    """Edge of a wire for one input edge of its path."""
    if INVERSIONS[item.driver] % 2 == 0:
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def test_wire_edges_of_the_path():
    # Hold INVERSIONS to the netlist's wires, so the edge table names real pins.
    pairs = [(wire.driver, wire.receiver) for netlist in netlists() for wire in netlist.wires]
    print(f"wires: {pairs}")
    assert pairs == [item.pair for item in DELAYS]
    assert set(INVERSIONS) == {item.driver for item in DELAYS}


# interconnect delays in OpenSTA's arrivals

@pytest.fixture(scope="module")
def sdf_view(tmp_path_factory):
    """Folder of one SDF view run with every wire annotated, and the probe's arrivals."""
    folder = tmp_path_factory.mktemp("sdf_view")
    pins = [pin for item in DELAYS for pin in item.pair if pin != "tail_out"]
    run_sdf_view(folder, DELAYS, arrival_probe(pins))
    return folder, read_probe(folder / "arrivals.txt")


@pytest.mark.parametrize("input_edge", stalib.REPORTS)
@pytest.mark.parametrize("item", DELAYS[:2], ids=lambda item: item.driver)
def test_interconnect_delay_is_the_sdf_value(sdf_view, item, input_edge):
    folder, arrivals = sdf_view
    edge = wire_edge(item, input_edge)
    expected = getattr(item, edge)
    found = arrivals[(item.receiver, edge)] - arrivals[(item.driver, edge)]
    print(
        f"{item.driver} -> {item.receiver}, input {input_edge}, wire {edge}:"
        f" OpenSTA {found:.4f} ps, SDF {expected:g} ps"
    )
    assert abs(found - expected) <= TOLERANCE_PS, (
        f"OpenSTA's {edge} delay of {item.driver} -> {item.receiver} for the {input_edge} input"
        f" is {found:.4f} ps, not the SDF's {expected:g} ps"
    )

    # Hold the view's own report to the same value within its four digits.
    netlist = next(netlist for netlist in netlists() if item.driver.startswith(netlist.name))
    report = stalib.read_report(folder / stalib.report_name(netlist, input_edge, "sdf"), netlist)
    near, far = report.arrival[item.driver], report.arrival[item.receiver]
    rounding = 5e-4 * (abs(near) + abs(far))
    print(f"  JSON report: {(far - near) / PS:.2f} ps, rounding {rounding / PS:.3f} ps")
    assert abs((far - near) - expected * PS) <= rounding + TOLERANCE_PS * PS


# OpenSTA gives no arrival property on a port, so the wire into the output
# port is held by the JSON report alone, within its four digits.
@pytest.mark.parametrize("input_edge", stalib.REPORTS)
def test_interconnect_into_the_port_is_the_sdf_value(sdf_view, input_edge):
    folder, _ = sdf_view
    item = DELAYS[2]
    edge = wire_edge(item, input_edge)
    expected = getattr(item, edge)
    netlist = netlists()[1]
    report = stalib.read_report(folder / stalib.report_name(netlist, input_edge, "sdf"), netlist)
    near, far = report.arrival[item.driver], report.arrival[item.receiver]
    rounding = 5e-4 * (abs(near) + abs(far))
    found = (far - near) / PS
    print(
        f"{item.driver} -> {item.receiver}, input {input_edge}, wire {edge}:"
        f" OpenSTA {found:.2f} ps, SDF {expected:g} ps, rounding {rounding / PS:.3f} ps"
    )
    assert abs(found - expected) <= rounding / PS + TOLERANCE_PS


def test_both_views_write_their_own_reports(sdf_view):
    folder, _ = sdf_view
    names = sorted(path.name for path in folder.glob("*.json"))
    print(f"reports: {names}")
    assert names == [
        "tail_fall_sdf.json", "tail_rise_sdf.json", "wired_fall_sdf.json", "wired_rise_sdf.json",
    ]


# the annotation check

def wire_pairs():
    return [item.pair for item in DELAYS]


def test_annotation_of_every_wire_passes(sdf_view):
    folder, _ = sdf_view
    path = folder / stalib.ANNOTATION
    print(path.read_text())
    stalib.read_annotation(path, wire_pairs())


@pytest.mark.parametrize("left_out", range(len(DELAYS)), ids=lambda number: DELAYS[number].driver)
def test_wire_left_out_of_the_sdf_fails(left_out, tmp_path):
    kept = [item for number, item in enumerate(DELAYS) if number != left_out]
    run_sdf_view(tmp_path, kept)
    missing = DELAYS[left_out]
    with pytest.raises(stalib.StaError) as caught:
        stalib.read_annotation(tmp_path / stalib.ANNOTATION, wire_pairs())
    print(caught.value)
    assert f"wire {missing.driver} -> {missing.receiver} as unannotated" in str(caught.value)


@pytest.mark.parametrize("edge", stalib.REPORTS)
def test_wire_with_one_edge_fails(edge, tmp_path):
    # Give the first wire one edge only, with an empty triple for the other.
    first = DELAYS[0]
    half = Interconnect(
        first.driver, first.receiver,
        first.rise if edge == "rise" else None, first.fall if edge == "fall" else None,
    )
    run_sdf_view(tmp_path, (half,) + DELAYS[1:])
    with pytest.raises(stalib.StaError) as caught:
        stalib.read_annotation(tmp_path / stalib.ANNOTATION, wire_pairs())
    print(caught.value)
    assert f"wire {first.driver} -> {first.receiver} as unannotated" in str(caught.value)


def test_annotated_arc_that_is_no_wire_fails(sdf_view):
    folder, _ = sdf_view
    with pytest.raises(stalib.StaError) as caught:
        stalib.read_annotation(folder / stalib.ANNOTATION, wire_pairs()[:2])
    print(caught.value)
    assert "annotates net arc tail_u1/X -> tail_out, which is no wire" in str(caught.value)


def test_wire_missing_from_the_list_fails(sdf_view):
    folder, _ = sdf_view
    with pytest.raises(stalib.StaError) as caught:
        stalib.read_annotation(folder / stalib.ANNOTATION, wire_pairs() + [("wired_u3/Y", "nowhere")])
    print(caught.value)
    assert "does not hold wire wired_u3/Y -> nowhere" in str(caught.value)


# a garbled annotation list

def drop_annotated_line(text):
    """The list one annotated arc short of its totals, as -max_lines cuts it."""
    lines = text.splitlines()
    heading = lines.index("Annotated Arcs")
    return "\n".join(lines[:heading + 1] + lines[heading + 2:]) + "\n"


def drop_unannotated_line(text):
    return text.rstrip("\n").rsplit("\n", 1)[0] + "\n"


def no_totals(text):
    return "\n".join(line for line in text.splitlines() if not re.match(r"^\s+\d+\s+\d+\s+\d+\s*$", line))


def garbled_arc(text):
    return text.replace("wired_u1/Y -> wired_u2/C", "wired_u1/Y => wired_u2/C")


def empty(text):
    return ""


@pytest.mark.parametrize("garble, message", [
    (drop_annotated_line, "lists 2 annotated and"),
    (drop_unannotated_line, "unannotated arcs against totals of 3 and"),
    (no_totals, "has no totals"),
    (garbled_arc, "unreadable line 'internal net       wired_u1/Y => wired_u2/C'"),
    (empty, "has no totals"),
])
def test_garbled_annotation_list_fails(sdf_view, garble, message, tmp_path):
    folder, _ = sdf_view
    path = tmp_path / stalib.ANNOTATION
    path.write_text(garble((folder / stalib.ANNOTATION).read_text()))
    with pytest.raises(stalib.StaError) as caught:
        stalib.read_annotation(path, wire_pairs())
    print(caught.value)
    assert message in str(caught.value)
    assert str(path) in str(caught.value)


def test_missing_annotation_list_fails(tmp_path):
    path = tmp_path / stalib.ANNOTATION
    with pytest.raises(stalib.StaError, match="OpenSTA annotation list missing") as caught:
        stalib.read_annotation(path, wire_pairs())
    print(caught.value)


def test_annotation_without_wires_fails(sdf_view):
    folder, _ = sdf_view
    with pytest.raises(stalib.StaError, match="no wire to check") as caught:
        stalib.read_annotation(folder / stalib.ANNOTATION, [])
    print(caught.value)


# OpenSTA's warnings on the SDF

@pytest.mark.parametrize("driver, receiver, line", [
    ("wired_u1/Y", "wired_u2/Z", "pin wired_u2/Z not found"),
    ("wired_u9/Y", "wired_u2/C", "pin wired_u9/Y not found"),
    ("wired_u1/Y", "wired_u3/A", "INTERCONNECT from wired_u1/Y to wired_u3/A not found"),
])
def test_sdf_naming_a_missing_pin_fails(driver, receiver, line, tmp_path):
    wrong = Interconnect(driver, receiver, 40.0, 70.0)
    with pytest.raises(stalib.StaError) as caught:
        run_sdf_view(tmp_path, (wrong,) + DELAYS[1:])
    print(caught.value)
    assert re.search(r": Warning \d+: top\.sdf line \d+, " + re.escape(line), str(caught.value))
    assert "sta_sdf.tcl" in str(caught.value)


# the SDF view's inputs

@pytest.mark.parametrize("missing", [("spef",), ("sdf",), ("spef", "sdf")], ids="-".join)
def test_sdf_view_without_its_files_fails(missing):
    given = {**files(), **{name: None for name in missing}}
    with pytest.raises(stalib.StaError) as caught:
        view_script("sdf", given)
    print(caught.value)
    named = " and no ".join(name.upper() for name in missing)
    assert f"the SDF view at {CORNER} has no {named} file" in str(caught.value)


def test_unknown_view_fails():
    with pytest.raises(stalib.StaError, match="unknown OpenSTA view 'nokit'"):
        view_script("nokit")
    with pytest.raises(stalib.StaError, match="unknown OpenSTA view 'nokit'"):
        stalib.report_name(netlists()[0], "rise", "nokit")


# script text of both views

def commands(text):
    """Command lines of a script, without comments and blank lines."""
    return [line for line in text.splitlines() if line.strip() and not line.startswith("#")]


def test_report_names_of_both_views():
    netlist = netlists()[0]
    names = {view: stalib.report_name(netlist, "rise", view) for view in stalib.VIEWS}
    print(names)
    assert stalib.report_name(netlist, "rise") == "wired_rise.json"
    assert names == {"spef": "wired_rise.json", "sdf": "wired_rise_sdf.json"}


def test_spef_view_text_is_unchanged():
    default = stalib.script(
        cornerlib.parse_corner(CORNER), netlists(), {"wired": 0.1, "tail": 0.1},
        {"wired": 0.01, "tail": 0.01}, files(), GENERATOR, COMMAND,
    )
    text = view_script("spef")
    assert default == text
    lines = text.splitlines()
    print("\n".join(commands(text)[-6:]))
    assert lines[0] == f"# gust SPEF view of the paths at {CORNER}"
    assert "read_spef top.spef" in lines
    assert not any(line.startswith(("read_sdf", "report_annotated_delay")) for line in lines)
    assert not any("_sdf.json" in line or stalib.ANNOTATION in line for line in lines)

    # reports of every path and edge under their old names
    reports = [line for line in lines if line.startswith("report_checks")]
    assert [line.rsplit("> ", 1)[1] for line in reports] == [
        "wired_rise.json", "wired_fall.json", "tail_rise.json", "tail_fall.json",
    ]


def test_sdf_view_holds_the_spef_view_and_the_sdf():
    spef, sdf = commands(view_script("spef")), commands(view_script("sdf"))
    added = [line for line in sdf if line.startswith(("read_sdf", "report_annotated_delay"))]
    for line in added:
        print(line)
    assert added == [
        "read_sdf top.sdf",
        "report_annotated_delay -net -from_in_ports -to_out_ports -report_annotated"
        f" -report_unannotated -max_lines {stalib.ANNOTATION_LINES} > {stalib.ANNOTATION}",
    ]

    # the rest as the SPEF view, with the reports renamed
    rest = [line.replace("_sdf.json", ".json") for line in sdf if line not in added]
    assert rest == spef

    # SDF after the SPEF, and the annotation list after the last report
    assert sdf.index("read_sdf top.sdf") == sdf.index("read_spef top.spef") + 1
    last = max(number for number, line in enumerate(sdf) if line.startswith("report_checks"))
    assert sdf.index(added[1]) > last
