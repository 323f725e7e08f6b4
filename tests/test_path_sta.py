"""OpenSTA SPEF view tests"""

import json
import os
import pickle
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gust import __version__
from gust import corners as cornerlib
from gust import kit as kitlib
from gust.cells.characterise import Workspace, deck_title, find_logic
from gust.cells.nldm import Thresholds
from gust.cells.tables import interpolate
from gust.paths import deck as decklib
from gust.paths import netlist as netlistlib
from gust.paths import sta as stalib
from gust.paths.correlate import PATH_LIMIT_PERCENT, relative_error, within
from gust.paths.pathlist import CellStage, PathCase, read_paths
from gust.paths.spef import write_spef
from gust.paths.stage import resolve_states
from gust.paths.verilog import write_verilog
from gust.progress import GENERATOR
from gust.wires.extract import read_layers

from conftest import CASES, ROOT, BuildCache, apply_patch, sized_at_typ

BUILD = ROOT / "build"
PATH_LIST = CASES / "paths.toml"
SAMPLE_LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"
LAYERS = ROOT / "wires" / "layers.csv"
SIDE_PINS_ENABLED = ROOT / "tests" / "faults" / "sta_side_pins_enabled.patch"
OTHER_EDGES_ENABLED = ROOT / "tests" / "faults" / "sta_other_edges_enabled.patch"

# command named in the written files
COMMAND = "pytest tests/test_path_sta.py"

# the path stage whose output slew OpenSTA 3.1.0 merges with other arcs'
CORNER = "typ_1p20V_25C"
PATH = "xnor_side"
PIN = "xnor_side_u2/Y"

# The point that drives the xnor2_1 stage's pin A, with no wire between,
# and the cell pin that the stage drives. The test is blind to a lost
# disable unless the stage's own slew lies at least BLIND_SHARE below the
# group without when's at the stage's point.
STAGE_INPUT = "xnor_side_u1/Y"
RECEIVER = ("sg13g2_inv_2", "A")
BLIND_SHARE = 0.8

# cells whose listed pins have more than one side state in the library
SEVERAL_STATES = ("sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1")

# table point of the side-state check, in ns and pF
STATE_SLEW_NS = 0.1
STATE_LOAD_PF = 0.01

PS = 1e-12


# caches and workspace

class BuildCacheWorkspace(Workspace):
    """A workspace under the test's folder whose cache also reads the build's."""

    @property
    def cache(self):
        return BuildCache(self.build / "cache", BUILD / "cache")


# the SPEF view of the listed paths and ngspice's slews

@dataclass(frozen=True)
class SlewView:
    """Every listed path at CORNER, and ngspice's slew at PIN for each input edge, in s.

    stage holds ngspice's slew at STAGE_INPUT and the edge at PIN for each
    input edge.
    """

    corner: object
    cases: list
    netlists: list
    layers: dict
    spice: dict
    stage: dict

    @property
    def netlist(self):
        return next(netlist for netlist in self.netlists if netlist.name == PATH)


@pytest.fixture(scope="module")
def xnor_side(tmp_path_factory):
    """The SPEF view's inputs at CORNER and ngspice's slews at PIN.

    OpenSTA reads the committed sample library, the typ library of the last
    build, so that the test runs before make run. ngspice answers from the
    build's cache where it holds the same decks.
    """

    # read the path list
    kit = kitlib.open_kit()
    corner = cornerlib.parse_corner(CORNER)
    layers = read_layers(LAYERS)
    assert CORNER == "typ_1p20V_25C"
    cases = [sized_at_typ(case, layers) for case in read_paths(PATH_LIST, kit, layers)]
    netlists = [netlistlib.build(case) for case in cases]
    case = next(case for case in cases if case.name == PATH)
    netlist = netlists[cases.index(case)]

    # resolve side states as the path stage does
    folder = tmp_path_factory.mktemp("xnor_side")
    workspace = BuildCacheWorkspace(folder)
    pairs = sorted({(stage.cell, corner) for stage in case.cells}, key=lambda pair: pair[0])
    logic = find_logic(kit, pairs, 1, workspace)
    states = resolve_states({corner: [(case, netlist)]}, logic)[(case.name, corner.name)]

    # measure the path in ngspice
    thresholds = Thresholds.from_header(kitlib.read_header(kit, corner.process))
    title = deck_title(kit, f"path {case.name} {corner.name}")
    found = decklib.measure_path(
        kit, corner, case, netlist, states, layers, thresholds, title, folder / "run",
        workspace.cache, workspace.failed,
    )
    pins = [point.pin for point in decklib.points(netlist)]
    position = pins.index(PIN)
    spice = {edge: found.slews[edge][position] for edge in stalib.REPORTS}
    print(f"ngspice at {PIN}: " + ", ".join(
        f"input {edge} {slew / PS:.2f} ps" for edge, slew in spice.items()
    ))
    stage = {
        edge: (found.slews[edge][pins.index(STAGE_INPUT)], found.edges[edge][position])
        for edge in stalib.REPORTS
    }
    return SlewView(corner, cases, netlists, layers, spice, stage)


def script_arguments(view):
    """Arguments of stalib.script for the view, as the path stage passes them."""
    files = {"liberty": SAMPLE_LIBRARY, "verilog": "top.v", "spef": "top.spef"}
    slews = {case.name: case.slew_ns for case in view.cases}
    loads = {case.name: case.load_pf for case in view.cases}
    return (view.corner, view.netlists, slews, loads, files, GENERATOR, COMMAND)


def opensta_slews(view, script_text, folder):
    """OpenSTA's slew at PIN for each input edge, in s, from a script run in folder.

    Every listed path goes into the one top module, as in the path stage.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(write_verilog(view.netlists, GENERATOR, COMMAND))
    (folder / "top.spef").write_text(
        write_spef(view.netlists, view.layers, GENERATOR, __version__)
    )
    script = folder / "sta_spef.tcl"
    script.write_text(script_text)
    stalib.run_sta(script, folder)
    return {
        edge: stalib.read_report(
            folder / stalib.report_name(view.netlist, edge), view.netlist
        ).slew[PIN]
        for edge in stalib.REPORTS
    }


def slew_errors(view, found):
    """Error of OpenSTA's slew at PIN against ngspice's for each input edge, in percent."""
    errors = {}
    for edge in stalib.REPORTS:
        errors[edge] = relative_error(found[edge], view.spice[edge])
        print(
            f"{PIN}, input {edge}: OpenSTA {found[edge] / PS:.2f} ps,"
            f" ngspice {view.spice[edge] / PS:.2f} ps, {errors[edge]:+.2f} %"
        )
    return errors


# Write the script in a child process that imports gust from the patched
# copy and takes the script's arguments pickled on its input.
WRITER = """
import json, pickle, sys
from gust.paths import sta
arguments = pickle.load(sys.stdin.buffer)
print(json.dumps({"module": sta.__file__, "script": sta.script(*arguments)}))
"""


def patched_script(view, patch_file, folder):
    """Script text written by a copy of the gust package with one fault patch applied."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "gust", folder / "gust", ignore=shutil.ignore_patterns("__pycache__"))
    apply_patch(patch_file, folder)

    written = subprocess.run(
        [sys.executable, "-c", WRITER], input=pickle.dumps(script_arguments(view)),
        cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)), capture_output=True,
    )
    assert written.returncode == 0, written.stderr.decode()
    found = json.loads(written.stdout)
    assert Path(found["module"]).is_relative_to(folder), found["module"]
    return found["script"]


def stage_slews(view, input_edge):
    """The B group's and the group without when's slew at the xnor2_1 stage's point, in ns.

    The point is ngspice's slew at STAGE_INPUT and the receiving pin's
    capacitance of the output's edge, both read from the sample library.
    """
    slew_s, edge = view.stage[input_edge]
    receiver = sample_cell(RECEIVER[0]).get_groups("pin", RECEIVER[1])[0]
    load = float(receiver[f"{edge}_capacitance"])
    groups = output_timing(sample_cell("sg13g2_xnor2_1"), "A")
    found = {}
    for when in ("B", None):
        table = groups[when].get_group(f"{edge}_transition")
        found[when] = interpolate(
            [float(value) for value in table.get_array("index_1")[0]],
            [float(value) for value in table.get_array("index_2")[0]],
            [[float(value) for value in row] for row in table.get_array("values")],
            slew_s * 1e9, load,
        )
    print(
        f"{PIN} {edge} at {slew_s / PS:.2f} ps and {load * 1e3:.3f} fF: group B"
        f" {found['B'] * 1e3:.2f} ps, group without when {found[None] * 1e3:.2f} ps"
    )
    return found["B"], found[None]


def require_stage_below_default(view, input_edge):
    """Fail the test unless the stage's own slew lies BLIND_SHARE below the default group's.

    It fails through pytest.fail and not an assertion, so that no expected
    failure of the slew against ngspice can take it for the miss it expects.
    """
    own, default = stage_slews(view, input_edge)
    check_below_default(own, default, input_edge)


def guard_holds(own, default):
    return own <= BLIND_SHARE * default


def check_below_default(own, default, input_edge):
    if not guard_holds(own, default):
        pytest.fail(
            f"the B group's slew at {PIN} for the {input_edge} input, {own * 1e3:.2f} ps, is"
            f" not {BLIND_SHARE:g} of the group without when's {default * 1e3:.2f} ps or below,"
            f" so a lost disable would not move OpenSTA's slew"
        )


@pytest.mark.parametrize("own, default", [(0.0800, 0.1), (0.0100, 0.1)], ids=["at", "far below"])
def test_stage_slew_at_or_below_the_share_passes(own, default):
    check_below_default(own, default, "rise")


@pytest.mark.parametrize("own, default", [(0.0801, 0.1), (0.1, 0.0801), (0.12, 0.1)],
                         ids=["just over", "the other way round", "above the default"])
def test_stage_slew_over_the_share_fails(own, default):
    with pytest.raises(pytest.fail.Exception, match="would not move OpenSTA's slew"):
        check_below_default(own, default, "rise")


def assert_fault_moves_the_slew(view, patch_file, folder):
    # judge only the input edges whose own slew lies well below the default group's
    guarded = [edge for edge in stalib.REPORTS if guard_holds(*stage_slews(view, edge))]
    assert guarded, f"no input edge at {PIN} can show a lost disable"
    text = patched_script(view, patch_file, folder / "copy")
    for line in text.splitlines():
        if line.startswith(("set_disable_timing", "keep_edge")) and f"{PATH}_u2/" in line:
            print(line)
    errors = slew_errors(view, opensta_slews(view, text, folder / "view"))
    assert any(not within(errors[edge], PATH_LIMIT_PERCENT) for edge in guarded), (
        f"{patch_file.name} left OpenSTA's slew at {PIN} within {PATH_LIMIT_PERCENT:g} %"
        f" of ngspice's on the input edges {', '.join(guarded)}"
    )


# slew at the xnor2_1 output against ngspice

def assert_slew_within(view, input_edge, folder):
    found = opensta_slews(view, stalib.script(*script_arguments(view)), folder)
    error = slew_errors(view, found)[input_edge]
    assert within(error, PATH_LIMIT_PERCENT), (
        f"OpenSTA slew off ngspice at {PIN} for the {input_edge} input:"
        f" {found[input_edge] / PS:.2f} ps against {view.spice[input_edge] / PS:.2f} ps"
        f" ({error:+.2f} %, limit {PATH_LIMIT_PERCENT:g} %)"
    )


# The rising input cannot show a lost disable: the B group's own slew at
# the stage's point lies only 11 % below the group without when's.
@pytest.mark.spice
@pytest.mark.parametrize("input_edge", [
    pytest.param("rise", marks=pytest.mark.xfail(
        strict=True, raises=pytest.fail.Exception,
        reason="the B group's fall_transition at xnor_side_u2/Y, 54.47 ps at the path's"
        " 28.60 ps and 6.72 fF, lies 11.3 % below the group without when's 61.43 ps, short"
        " of the 20 % that the test needs to see a lost disable on the rising input",
    )),
    "fall",
])
def test_xnor_side_slew_against_ngspice(xnor_side, input_edge, tmp_path):
    require_stage_below_default(xnor_side, input_edge)
    assert_slew_within(xnor_side, input_edge, tmp_path)


# The rising input misses the limit with the disables in place: OpenSTA's
# slew there is the B group's own table value, so the miss is the table's.
@pytest.mark.spice
@pytest.mark.parametrize("input_edge", [
    pytest.param("rise", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="OpenSTA 54.47 ps against ngspice 48.78 ps (+11.66 %) at xnor_side_u2/Y for"
        " the rising input; 54.47 ps is the B group's own fall_transition at the path's"
        " 28.60 ps and 6.72 fF, so no other arc is merged in",
    )),
    "fall",
])
def test_xnor_side_slew_value_against_ngspice(xnor_side, input_edge, tmp_path):
    assert_slew_within(xnor_side, input_edge, tmp_path)


@pytest.mark.spice
def test_side_pins_enabled_moves_the_slew_off(xnor_side, tmp_path):
    assert_fault_moves_the_slew(xnor_side, SIDE_PINS_ENABLED, tmp_path)


@pytest.mark.spice
def test_other_edges_enabled_moves_the_slew_off(xnor_side, tmp_path):
    assert_fault_moves_the_slew(xnor_side, OTHER_EDGES_ENABLED, tmp_path)


# one xnor2_1 of the sample library, A with B = 1

def one_cell():
    """Netlist of one xnor2_1 entered by A with B held at 1."""
    stage = CellStage("sg13g2_xnor2_1", "A", "Y", (("B", 1),))
    return netlistlib.build(PathCase("one", "", 0.1, 0.01, (stage,)))


def one_cell_script(folder, lines):
    """Script that reads the sample library and the one-cell design, then the lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(write_verilog([one_cell()], GENERATOR, COMMAND))
    script = folder / "check.tcl"
    script.write_text("\n".join([
        stalib.KEEP_EDGE.read_text(),
        f"read_liberty {SAMPLE_LIBRARY}",
        "read_verilog top.v",
        "link_design top",
        *lines,
    ]) + "\n")
    return script


CONSTRAINTS = [
    "set_input_transition 0.1 [get_ports one_in]",
    "set_load 0.01 [get_ports one_out]",
    "set_case_analysis 1 [get_ports one_u1_B]",
    "set_disable_timing [get_pins one_u1/B]",
]


def test_missing_library_names_the_line(tmp_path):
    script = tmp_path / "check.tcl"
    script.write_text(f"read_liberty {tmp_path / 'absent.lib'}\n")
    with pytest.raises(stalib.StaError) as caught:
        stalib.run_sta(script, tmp_path)
    print(caught.value)
    assert "Error: cannot read file" in str(caught.value)
    assert str(tmp_path / "absent.lib") in str(caught.value)
    assert str(script) in str(caught.value)


def test_warning_fails_with_its_text(tmp_path):
    script = one_cell_script(tmp_path, ["set_load 0.01 [get_ports nothere]"])
    with pytest.raises(stalib.StaError, match="port 'nothere' not found") as caught:
        stalib.run_sta(script, tmp_path)
    print(caught.value)


def test_exit_status_fails(tmp_path):
    script = tmp_path / "check.tcl"
    script.write_text("puts {last words}\nexit 3\n")
    with pytest.raises(stalib.StaError, match="exited with 3 .*: last words") as caught:
        stalib.run_sta(script, tmp_path)
    print(caught.value)


@pytest.mark.parametrize("literals", ["C", "!A B"])
def test_keep_edge_of_no_edge_fails(literals, tmp_path):
    script = one_cell_script(tmp_path, CONSTRAINTS + [f"keep_edge one_u1/A one_u1/Y {{{literals}}}"])
    with pytest.raises(stalib.StaError) as caught:
        stalib.run_sta(script, tmp_path)
    print(caught.value)
    assert f"gust: 0 timing edges of one_u1/A to one_u1/Y hold the side state {{{literals}}}" in str(
        caught.value
    )


def library_cell(path, cell):
    """One cell group of a library that gust wrote, parsed on its own."""
    text = Path(path).read_text()
    start = text.find(f"\n  cell ({cell}) {{")
    assert start >= 0, f"{cell} missing from {path}"
    end = text.find("\n  }\n", start)
    assert end >= 0, f"{cell} of {path} has no end"
    library = parse_liberty("library (x) {" + text[start:end] + "\n  }\n}\n")
    return library.get_groups("cell")[0]


@lru_cache(maxsize=None)
def sample_cell(cell):
    return library_cell(SAMPLE_LIBRARY, cell)


def output_timing(cell_group, pin):
    """Timing groups of the output pin from one input pin, by when (None for the default)."""
    output = next(
        group for group in cell_group.get_groups("pin")
        if str(group["direction"]).strip('"') == "output"
    )
    groups = {}
    for group in output.get_groups("timing"):
        if str(group["related_pin"]).strip('"') == pin:
            when = None if group["when"] is None else group["when"].value
            groups[when] = group
    return groups


def test_keep_edge_leaves_the_side_state_group(tmp_path):
    reports = [
        f"report_checks -unconstrained -format json -{edge}_from [get_ports one_in]"
        f" -to [get_ports one_out] > one_{edge}.json"
        for edge in stalib.REPORTS
    ]
    script = one_cell_script(tmp_path, CONSTRAINTS + ["keep_edge one_u1/A one_u1/Y {B}"] + reports)
    stalib.run_sta(script, tmp_path)

    # A and Y move together under B = 1
    group = output_timing(sample_cell("sg13g2_xnor2_1"), "A")["B"]
    for edge in stalib.REPORTS:
        table = group.get_group(f"{edge}_transition")
        expected = interpolate(
            table.get_array("index_1")[0], table.get_array("index_2")[0],
            table.get_array("values"), 0.1, 0.01,
        ) * 1e-9
        found = stalib.read_report(tmp_path / f"one_{edge}.json", one_cell()).slew["one_u1/Y"]
        print(f"one_u1/Y, input {edge}: OpenSTA {found / PS:.2f} ps, B group {expected / PS:.2f} ps")
        assert found == pytest.approx(expected, rel=1e-3), (
            f"OpenSTA slew at one_u1/Y off the B group's {edge}_transition for the {edge} input:"
            f" {found / PS:.2f} ps against {expected / PS:.2f} ps"
        )


def test_view_of_a_path_without_wires_reads_no_spef(tmp_path):
    netlist = one_cell()
    corner = cornerlib.parse_corner(CORNER)
    files = {"liberty": SAMPLE_LIBRARY, "verilog": "top.v", "spef": None}
    text = stalib.script(corner, [netlist], {"one": 0.1}, {"one": 0.01}, files, GENERATOR, COMMAND)
    assert "read_spef" not in text
    (tmp_path / "top.v").write_text(write_verilog([netlist], GENERATOR, COMMAND))
    script = tmp_path / "sta_spef.tcl"
    script.write_text(text)
    stalib.run_sta(script, tmp_path)
    found = stalib.read_report(tmp_path / stalib.report_name(netlist, "rise"), netlist)
    print(f"one_u1/Y arrival without SPEF: {found.arrival['one_u1/Y'] / PS:.2f} ps")
    assert found.arrival["one_u1/Y"] > 0


# script text

def test_script_disables_side_pins_and_keeps_one_edge():
    stage = CellStage("sg13g2_a221oi_1", "A1", "Y", (("A2", 1), ("B1", 0), ("B2", 1), ("C1", 0)))
    netlist = netlistlib.build(PathCase("aoi", "", 0.1, 0.01, (stage,)))
    corner = cornerlib.parse_corner(CORNER)
    files = {"liberty": "gust.lib", "verilog": "top.v", "spef": "top.spef"}
    text = stalib.script(corner, [netlist], {"aoi": 0.1}, {"aoi": 0.01}, files, GENERATOR, COMMAND)
    lines = text.splitlines()
    for line in lines:
        if line.startswith(("set_case_analysis", "set_disable_timing", "keep_edge")):
            print(line)
    for pin in ("A2", "B1", "B2", "C1"):
        assert f"set_disable_timing [get_pins aoi_u1/{pin}]" in lines
    assert "keep_edge aoi_u1/A1 aoi_u1/Y {A2 !B1 B2 !C1}" in lines
    assert "proc keep_edge {from to literals} {" in lines

    # disables come before the first report
    last = max(number for number, line in enumerate(lines) if line.startswith("keep_edge"))
    first = min(number for number, line in enumerate(lines) if line.startswith("report_checks"))
    assert last < first


def test_literals_of_a_stage():
    stage = CellStage("sg13g2_a221oi_1", "A1", "Y", (("A2", 1), ("B1", 0), ("B2", 1), ("C1", 0)))
    assert stalib.literals(stage) == ["A2", "!B1", "B2", "!C1"]
    assert stalib.literals(CellStage("sg13g2_inv_2", "A", "Y", ())) == []


# read_report

def good_report(netlist):
    """Report data of one path through the one-cell netlist, in s."""
    pins = [netlist.input_port, "one_u1/A", "one_u1/Y", netlist.output_port]
    arrivals = [0.0, 0.0, 131.8e-12, 131.8e-12]
    slews = [100e-12, 100e-12, 55.3e-12, 55.3e-12]
    return {"checks": [{
        "type": "unconstrained",
        "startpoint": netlist.input_port,
        "endpoint": netlist.output_port,
        "source_path": [
            {"pin": pin, "arrival": arrival, "slew": slew}
            for pin, arrival, slew in zip(pins, arrivals, slews)
        ],
    }]}


def test_read_report_of_one_path(tmp_path):
    netlist = one_cell()
    path = tmp_path / "one_rise.json"
    path.write_text(json.dumps(good_report(netlist)))
    found = stalib.read_report(path, netlist)
    assert found.arrival["one_u1/Y"] == pytest.approx(131.8e-12)
    assert found.slew["one_u1/Y"] == pytest.approx(55.3e-12)
    assert set(found.arrival) == {"one_in", "one_u1/A", "one_u1/Y", "one_out"}


def no_paths(data):
    data["checks"] = []
    return json.dumps(data)


def two_paths(data):
    data["checks"] = data["checks"] * 2
    return json.dumps(data)


def wrong_start(data):
    data["checks"][0]["startpoint"] = "other_in"
    return json.dumps(data)


def no_arrival(data):
    del data["checks"][0]["source_path"][2]["arrival"]
    return json.dumps(data)


def not_json(data):
    return json.dumps(data)[:-5]


@pytest.mark.parametrize("garble, message", [
    (not_json, "is not JSON"),
    (no_paths, "holds 0 paths, not one"),
    (two_paths, "holds 2 paths, not one"),
    (wrong_start, "runs from 'other_in' to 'one_out'"),
    (no_arrival, "pin 'one_u1/Y' without arrival or slew"),
])
def test_garbled_report_fails(garble, message, tmp_path):
    netlist = one_cell()
    path = tmp_path / "one_rise.json"
    path.write_text(garble(good_report(netlist)))
    with pytest.raises(stalib.StaError) as caught:
        stalib.read_report(path, netlist)
    print(caught.value)
    assert message in str(caught.value)
    assert str(path) in str(caught.value)


def test_missing_report_fails(tmp_path):
    path = tmp_path / "one_rise.json"
    with pytest.raises(stalib.StaError, match="OpenSTA report missing") as caught:
        stalib.read_report(path, one_cell())
    assert str(path) in str(caught.value)


# side states of the listed paths in the sample library

def listed_stages():
    """(path, instance, cell, pin, sides) of every cell stage of the list with side inputs."""
    data = tomllib.loads(PATH_LIST.read_text())
    found = []
    for path in data["path"]:
        cells = [stage for stage in path["stages"] if "cell" in stage]
        for number, stage in enumerate(cells, start=1):
            if stage.get("sides"):
                found.append((
                    path["name"], f"{path['name']}_u{number}", stage["cell"], stage["pin"],
                    stage["sides"],
                ))
    return found


def stage_id(stage):
    return f"{stage[1]}-{stage[2].removeprefix('sg13g2_')}-{stage[3]}"


def liberty_when(cell_group, sides):
    """Liberty when of side levels, with the pins in the cell's order."""
    inputs = [
        str(pin.args[0]) for pin in cell_group.get_groups("pin")
        if str(pin["direction"]).strip('"') == "input"
    ]
    return "&".join(pin if sides[pin] else f"!{pin}" for pin in inputs if pin in sides)


def nearest(index, value):
    return min(range(len(index)), key=lambda position: abs(index[position] - value))


@pytest.mark.parametrize(
    "stage", [stage for stage in listed_stages() if stage[2] in SEVERAL_STATES], ids=stage_id
)
def test_path_state_is_not_the_slowest(stage):
    _, instance, cell, pin, sides = stage
    cell_group = sample_cell(cell)
    groups = output_timing(cell_group, pin)
    states = [when for when in groups if when is not None]
    when = liberty_when(cell_group, sides)
    print(f"{instance} {cell} {pin}: when {when}, {len(states)} side states")
    assert len(states) > 1, f"{cell} {pin} has {len(states)} side state in {SAMPLE_LIBRARY}"
    assert when in groups, f"{cell} {pin} has no timing group with when {when!r}"
    assert None in groups, f"{cell} {pin} has no timing group without when"

    # compare at the table point nearest STATE_SLEW_NS and STATE_LOAD_PF
    faster = []
    for name in ("cell_rise", "cell_fall"):
        own, default = groups[when].get_group(name), groups[None].get_group(name)
        for index in ("index_1", "index_2"):
            assert list(own.get_array(index)[0]) == list(default.get_array(index)[0]), (
                f"{name} of {cell} {pin}: {index} of when {when} differs from the default group's"
            )
        row = nearest(own.get_array("index_1")[0], STATE_SLEW_NS)
        column = nearest(own.get_array("index_2")[0], STATE_LOAD_PF)
        value = own.get_array("values")[row][column]
        slowest = default.get_array("values")[row][column]
        print(
            f"  {name} at {own.get_array('index_1')[0][row]:g} ns,"
            f" {own.get_array('index_2')[0][column]:g} pF: state {value * 1e3:.2f} ps,"
            f" default {slowest * 1e3:.2f} ps"
        )
        faster.append(value < slowest)
    assert any(faster), f"side state {when} of {cell} {pin} at {instance} is the slowest"


def test_other_side_stages_have_one_state():
    others = [stage for stage in listed_stages() if stage[2] not in SEVERAL_STATES]
    assert others
    for _, instance, cell, pin, _ in others:
        states = [when for when in output_timing(sample_cell(cell), pin) if when is not None]
        print(f"{instance} {cell} {pin}: {', '.join(states)}")
        assert len(states) == 1, f"{cell} {pin} has {len(states)} side states"
