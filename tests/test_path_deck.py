"""Path deck tests"""

import functools
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from gust.cells import logic as logiclib
from gust.cells.characterise import Workspace, deck_title
from gust.cells.logic import SideState
from gust.cells.nldm import SETTLE_SHARE, SMALLEST_STEP, Window, ramp
from gust.paths import deck as decklib
from gust.paths import netlist as netlistlib
from gust.paths.netlist import far_node
from gust.paths.pathlist import CellStage, PathCase, WireStage, read_paths
from gust.paths.stage import resolve_states
from gust.spice.runner import Cache, SpiceError, render
from gust.wires import reference
from gust.wires.extract import read_layers

from conftest import CASES, ROOT, BuildCache, sized_at_typ

BUILD = ROOT / "build"
PATH_LIST = CASES / "paths.toml"

# driver and load of the wire in the ladder comparison, in ohm and F: near
# buf_8's rising Rs at typ_1p20V_25C, and about an inv_2 pin
DRIVER_RESISTANCE = 600.0
FAR_LOAD = 5e-15

# bounds of this file: the two ladders' far ends, and a halved step
LADDER_SHARE = 0.001
STEP_SHARE_BOUND = 0.002

# an instance of a subcircuit that the kit does not hold
REFUSED_LINE = "xbad vdd vss nokit_subckt"


@functools.lru_cache(maxsize=1)
def _layers():
    return read_layers(ROOT / "wires" / "layers.csv")


@pytest.fixture
def layers():
    return _layers()


@pytest.fixture
def cases(kit, layers, typ):
    # every path sized for typ, where the tests run it
    assert typ.name == "typ_1p20V_25C"
    return {
        case.name: sized_at_typ(case, layers) for case in read_paths(PATH_LIST, kit, layers)
    }


@pytest.fixture
def build_cache(cache):
    return BuildCache(cache.folder, Workspace(BUILD).cache.folder)


def side_states(kit, corner, case, netlist, run_folder, cache):
    """Side state of every instance, from ngspice's logic runs as the path stage finds them."""
    logic = {}
    for cell in sorted({stage.cell for stage in case.cells}):
        title = deck_title(kit, f"logic {cell} {corner.name}")
        logic[(cell, corner.name)] = logiclib.cell_logic(
            kit, cell, corner, title, run_folder / "logic", cache
        )
    return resolve_states({corner: [(case, netlist)]}, logic)[(case.name, corner.name)]


def measured_path(kit, corner, case, thresholds, layers, run_folder, cache, step_share=1.0):
    """Netlist and PathTimes of one path, under the title that the path stage gives its decks."""
    netlist = netlistlib.build(case)
    states = side_states(kit, corner, case, netlist, run_folder, cache)
    title = deck_title(kit, f"path {case.name} {corner.name}")
    found = decklib.measure_path(
        kit, corner, case, netlist, states, layers, thresholds, title, run_folder / "path",
        cache, run_folder / "failed", step_share=step_share,
    )
    return netlist, found


# the path deck's ladder against the wire study's

def wire_block(deck, net):
    """Element lines of one wire in a path deck, from its comment to the next blank or comment."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"* {net}: "))
    block = []
    for line in lines[start + 1:]:
        if not line.strip() or line.startswith("*"):
            break
        block.append(line)
    return block


def study_names(line, net):
    """An element line of a path's wire with the wire study's names: n0 to n100 and no prefix."""
    names = {net: "n0", far_node(net): f"n{decklib.SECTIONS}"}
    tokens = line.split()
    renamed = [re.sub(rf"^(rg|r|l|c){re.escape(net)}_(\d+)$", r"\1\2", tokens[0])]
    for token in tokens[1:-1]:
        token = names.get(token, token)
        token = re.sub(rf"^{re.escape(net)}_(\d+)$", r"n\1", token)
        token = re.sub(rf"^m{re.escape(net)}_(\d+)$", r"m\1", token)
        renamed.append(token)
    return renamed + tokens[-1:]


def ladder_lines(deck):
    """Element lines of the line in a wire study deck, between its line and load comments."""
    lines = deck.splitlines()
    start, stop = lines.index("* line"), lines.index("* load")
    return [line for line in lines[start + 1:stop] if line.strip()]


def same_to_nine_digits(first, second):
    """Whether two element lines hold the same names and values to 9 significant digits."""
    first, second = first.split(), second.split()
    return first[:-1] == second[:-1] and f"{float(first[-1]):.8e}" == f"{float(second[-1]):.8e}"


def path_wire(kit, typ, typ_thresholds, layers, cases, name):
    """A committed path with one wire at typ: the wire, its driving cell and the path deck's text."""
    case = cases[name]
    assert len(case.wires) == 1
    netlist = netlistlib.build(case)
    states = {
        instance.name: SideState(instance.stage.pin, instance.stage.output, {}, "positive_unate")
        for instance in netlist.instances
    }
    windows = {edge: Window(1e-9, 1e-12) for edge in decklib.INPUT_EDGES}
    deck = decklib.path_deck(
        kit, typ, case, netlist, states, layers, typ_thresholds, windows, "* path deck test"
    )
    wire = netlist.wires[0]
    cells = {instance.name: instance.stage.cell for instance in netlist.instances}
    return wire, cells[wire.driver.split("/")[0]], deck


def driven_line(layers, wire):
    """The wire as a line of the wire study behind DRIVER_RESISTANCE, into FAR_LOAD."""
    line = decklib.wire_line(wire, layers)
    return replace(line, source_resistance=DRIVER_RESISTANCE, load_capacitance=FAR_LOAD)


@pytest.mark.parametrize("name", ["heavy_buf_metal1", "heavy_inv_metal1"])
def test_path_ladder_lines_match_the_wire_study(kit, typ, typ_thresholds, layers, cases, name):
    wire, driver, deck = path_wire(kit, typ, typ_thresholds, layers, cases, name)
    net = logiclib.net(wire.net)
    line = driven_line(layers, wire)
    print(f"{wire.net} behind {driver}: R {line.resistance:.6g} ohm, L {line.inductance:.6g} H, "
          f"C {line.capacitance:.6g} F, Rs {line.source_resistance:.6g} ohm")

    # cut the wire's block and check that it holds every element of the net
    block = wire_block(deck, net)
    carrying = [text for text in deck.splitlines() if net in text.split(" ")[0]]
    assert block == carrying
    assert all(net in text.split()[0] for text in block)

    # rename and compare line for line
    renamed = [" ".join(study_names(text, net)) for text in block]
    expected = ladder_lines(reference.ladder_deck(line, "* ladder test"))
    print(f"{len(renamed)} path deck lines, {len(expected)} wire study lines")
    assert len(renamed) == len(expected) == 3 * decklib.SECTIONS + 1
    for ours, theirs in zip(renamed, expected):
        assert same_to_nine_digits(ours, theirs), f"{ours!r} against {theirs!r}"


def test_renamed_lines_must_match(kit, typ, typ_thresholds, layers, cases):
    # change one capacitor in its tenth digit and one node name
    wire, driver, deck = path_wire(kit, typ, typ_thresholds, layers, cases, "heavy_buf_metal1")
    net = logiclib.net(wire.net)
    line = driven_line(layers, wire)
    expected = ladder_lines(reference.ladder_deck(line, "* ladder test"))
    capacitor = next(text for text in expected if text.startswith("c5 "))
    value = float(capacitor.split()[-1])
    assert same_to_nine_digits(capacitor, f"c5 n5 0 {value * (1 + 2e-10):.9e}")
    assert not same_to_nine_digits(capacitor, f"c5 n5 0 {value * (1 + 2e-8):.9e}")
    assert not same_to_nine_digits(capacitor, f"c5 n6 0 {value:.9e}")
    assert study_names(f"rg{net}_7 {net}_7 0 1e9", net) == ["rg7", "n7", "0", "1e9"]


def own_ladder_builder(elements, net):
    """A ladder.sp deck builder that puts the path deck's own elements behind the line's source."""
    far = far_node(net)

    def build(line, title, threshold=0.5, factor=1.0):
        fields = reference._fields(line, title, threshold, decklib.SECTIONS, elements, factor)
        fields["driver"] = fields["driver"].replace(" n0", f" {net}")
        fields["load"] = f"ct {far} 0 {line.load_capacitance:.9e}"
        fields["far"], fields["near"] = far, net
        return render("ladder.sp", **fields)
    return build


@pytest.mark.spice
def test_path_ladder_delay_matches_the_wire_study(kit, typ, typ_thresholds, layers, cases,
                                                   run_folder, cache):
    wire, driver, deck = path_wire(kit, typ, typ_thresholds, layers, cases, "heavy_buf_metal1")
    net = logiclib.net(wire.net)
    line = driven_line(layers, wire)
    assert driver == "sg13g2_buf_8"

    # run the wire study's ladder and the path's own elements
    study = reference.measure(kit, reference.ladder_deck, line, "* ladder test", run_folder, cache)
    builder = own_ladder_builder(wire_block(deck, net), net)
    assert net in builder(line, "* own ladder test")
    own = reference.measure(kit, builder, line, "* own ladder test", run_folder, cache)
    change = (own.far - study.far) / study.far
    print(f"far end 50 %: wire study {study.far * 1e12:.6f} ps, path ladder "
          f"{own.far * 1e12:.6f} ps, change {change * 100:+.6f} %; "
          f"{study.seconds + own.seconds:.2f} s of ngspice")
    assert abs(change) <= LADDER_SHARE


# one path's delay against its stages

@pytest.mark.spice
def test_path_delay_is_the_sum_of_its_stages(kit, typ, typ_thresholds, layers, cases,
                                            run_folder, build_cache):
    case = cases["heavy_inv_metal1"]
    netlist, found = measured_path(kit, typ, case, typ_thresholds, layers, run_folder, build_cache)
    print(f"{build_cache.answered} runs answered by the build's cache; sized run "
          f"{build_cache.seconds(found.deck):.2f} s of ngspice")
    kinds = [step.kind for step in netlist.steps]
    assert kinds == ["cell", "wire", "cell", "cell"]
    for edge in decklib.INPUT_EDGES:
        times = found.times[edge]
        stages = [later - earlier for earlier, later in zip(times, times[1:])]
        shown = ", ".join(f"{kind} {delay * 1e12:.3f}" for kind, delay in zip(kinds, stages))
        print(f"input {edge}: path {times[-1] * 1e12:.3f} ps; stages {shown} ps")
        assert times[0] == 0.0
        assert len(stages) == len(netlist.steps)
        assert math.fsum(stages) == pytest.approx(times[-1], rel=1e-12)
        assert all(delay > 0 for delay in stages)
        assert times == sorted(times)


# the halved step

@pytest.mark.spice
def test_halved_step_keeps_every_time(kit, typ, typ_thresholds, layers, cases, run_folder,
                                      build_cache):
    case = cases["heavy_buf_metal1"]
    _, default = measured_path(kit, typ, case, typ_thresholds, layers, run_folder, build_cache)
    _, halved = measured_path(
        kit, typ, case, typ_thresholds, layers, run_folder, build_cache, step_share=0.5
    )
    print(f"{build_cache.answered} runs answered by the build's cache; sized runs "
          f"{build_cache.seconds(default.deck):.2f} s and {build_cache.seconds(halved.deck):.2f} s "
          "of ngspice")

    largest = (0.0, None)
    for edge in decklib.INPUT_EDGES:
        assert halved.windows[edge].step == pytest.approx(default.windows[edge].step / 2)
        print(f"input {edge}: step {default.windows[edge].step * 1e12:.4f} ps and "
              f"{halved.windows[edge].step * 1e12:.4f} ps")
        for index, (first, second) in enumerate(zip(default.times[edge], halved.times[edge])):
            if index == 0:
                continue
            change = (second - first) / first
            print(f"  point {index}: {first * 1e12:.4f} ps, halved {second * 1e12:.4f} ps, "
                  f"{change * 100:+.4f} %")
            if abs(change) > abs(largest[0]):
                largest = (change, f"point {index} of the {edge} input")
    print(f"largest change {largest[0] * 100:+.4f} % at {largest[1]}")
    for edge in decklib.INPUT_EDGES:
        for first, second in zip(default.times[edge][1:], halved.times[edge][1:]):
            assert abs(second - first) <= STEP_SHARE_BOUND * abs(first)
        path_change = halved.times[edge][-1] - default.times[edge][-1]
        assert abs(path_change) <= STEP_SHARE_BOUND * default.times[edge][-1]


# a failed run

def refusing(build_deck):
    """A deliberate test fault: build_deck, with an instance of an unknown subcircuit.

    The test patches it in for the one test and pytest restores the product's builder.
    """
    def build(*arguments, **options):
        deck = build_deck(*arguments, **options)
        return deck.replace("\n.control\n", f"\n{REFUSED_LINE}\n.control\n")
    return build


@pytest.mark.spice
def test_failed_run_names_deck_and_log(kit, typ, typ_thresholds, layers, cases, tmp_path,
                                       monkeypatch, build_cache):
    case = cases["short"]
    netlist = netlistlib.build(case)
    states = side_states(kit, typ, case, netlist, tmp_path / "run", build_cache)
    monkeypatch.setattr(decklib, "path_deck", refusing(decklib.path_deck))
    failed = tmp_path / "failed"
    with pytest.raises(SpiceError) as caught:
        decklib.measure_path(
            kit, typ, case, netlist, states, layers, typ_thresholds, "* refused path",
            tmp_path / "run", Cache(tmp_path / "fresh"), failed,
        )
    message = str(caught.value)
    print(message)
    assert "deck" in message and str(failed) in message
    kept = re.search(r"on (\S+deck\.sp) \(log (\S+deck\.log)\)", message)
    assert kept is not None
    assert Path(kept.group(1)).is_file() and Path(kept.group(2)).is_file()
    assert REFUSED_LINE in Path(kept.group(1)).read_text()


# read_times, point_edges and sized_windows

VDD = 1.2
PS = 1e-12
NS = 1e-9

# input slew of the made-up path, and the time from the ramp's start to its 50 %
SLEW_NS = 0.1
HALF_RAMP = ramp(SLEW_NS) / 2


def inverter_path():
    """A path of one inv_2: its input and its output are the two points."""
    case = PathCase("pair", "", SLEW_NS, 0.01, (CellStage("sg13g2_inv_2", "A", "Y", ()),))
    states = {"pair_u1": SideState("A", "Y", {}, "negative_unate")}
    return netlistlib.build(case), states


def point_values(tag, index, crossing, slew):
    """Made-up measures of one point whose slew holds its crossing at its middle."""
    return {
        f"{tag}_c{index}": crossing, f"{tag}_f{index}": crossing, f"{tag}_l{index}": crossing,
        f"{tag}_a{index}": crossing - slew / 2, f"{tag}_b{index}": crossing + slew / 2,
    }


def settled_values():
    """Made-up measures of the inverter path: both edges settle and cross after the input."""
    start = 1 * NS
    values = {
        "r_e0": VDD, "r_t1": 30 * PS, "r_e1": 0.0,
        "f_e0": 0.0, "f_t1": 25 * PS, "f_e1": VDD,
    }
    values.update(point_values("r", 0, start, 100 * PS))
    values.update(point_values("r", 1, start + 30 * PS, 40 * PS))
    values.update(point_values("f", 0, start, 100 * PS))
    values.update(point_values("f", 1, start + 25 * PS, 50 * PS))
    return values


def test_read_times_in_order():
    netlist, states = inverter_path()
    times, slews, edges = decklib.read_times(settled_values(), netlist, states, VDD, SLEW_NS, "deck.sp")
    print(times, slews, edges)
    assert times == {"rise": [0.0, 30 * PS], "fall": [0.0, 25 * PS]}
    assert slews["rise"] == pytest.approx([100 * PS, 40 * PS], rel=1e-9)
    assert slews["fall"] == pytest.approx([100 * PS, 50 * PS], rel=1e-9)
    assert edges == {"rise": ["rise", "fall"], "fall": ["fall", "rise"]}


CROSSING_1 = 1 * NS + 30 * PS


@pytest.mark.parametrize("name, value, said", [
    ("r_e1", SETTLE_SHARE * VDD * 1.01, "not settled"),
    ("f_e1", VDD * (1 - SETTLE_SHARE * 1.01), "not settled"),
    ("r_e0", VDD * (1 - SETTLE_SHARE * 1.01), "not settled"),
    ("r_b1", CROSSING_1 - 20 * PS, "slew 0 s"),
    ("f_b0", 1 * NS - 51 * PS, "slew -1e-12 s"),
    ("r_a1", math.nan, "slew nan s"),
    ("r_t1", -HALF_RAMP, "before the ramp starts"),
    ("f_t1", -HALF_RAMP - 1 * PS, "before the ramp starts"),
    ("r_t1", math.nan, "before the ramp starts"),
    ("r_a1", CROSSING_1 + 1e-15, "does not hold the crossing"),
    ("r_b1", CROSSING_1 - 1e-15, "does not hold the crossing"),
    ("r_f1", CROSSING_1 - 2e-15, "first crosses its delay level"),
    ("r_l1", CROSSING_1 + 2e-15, "last crosses its delay level"),
    ("r_l1", math.nan, "last crosses its delay level"),
])
def test_read_times_refuses(name, value, said):
    netlist, states = inverter_path()
    values = settled_values()
    values[name] = value
    with pytest.raises(SpiceError, match=said) as caught:
        decklib.read_times(values, netlist, states, VDD, SLEW_NS, "deck.sp")
    message = str(caught.value)
    print(message)

    # name the point, its edge and the input edge
    index = int(name[-1])
    point = decklib.points(netlist)[index].pin
    input_edge = "rise" if name.startswith("r") else "fall"
    edge = decklib.point_edges(netlist, states, input_edge)[index]
    assert f"{point} ({edge}) of the {input_edge} input in deck.sp" in message


def test_read_times_just_inside_each_limit():
    netlist, states = inverter_path()
    values = settled_values()
    values.update(r_e1=SETTLE_SHARE * VDD * 0.99, f_e1=VDD * (1 - SETTLE_SHARE * 0.99),
                  r_t1=-HALF_RAMP * 0.99)

    # a slew that starts at its crossing, and first and last crossings 1 fs off it
    values.update(r_a1=CROSSING_1, r_f1=CROSSING_1 - 1e-15, r_l1=CROSSING_1 + 1e-15)
    times, slews, _ = decklib.read_times(values, netlist, states, VDD, SLEW_NS, "deck.sp")
    assert times["rise"][1] == -HALF_RAMP * 0.99
    assert slews["rise"][1] == pytest.approx(20 * PS, rel=1e-9)

    # a slew that ends at its crossing
    values = settled_values()
    values.update(f_b1=1 * NS + 25 * PS)
    times, slews, _ = decklib.read_times(values, netlist, states, VDD, SLEW_NS, "deck.sp")
    assert slews["fall"][1] == pytest.approx(25 * PS, rel=1e-9)


def test_read_times_missing_value():
    netlist, states = inverter_path()
    values = settled_values()
    del values["f_t1"]
    with pytest.raises(KeyError, match="f_t1"):
        decklib.read_times(values, netlist, states, VDD, SLEW_NS, "deck.sp")


def test_read_times_refuses_an_unknown_level():
    netlist, states = inverter_path()
    values = settled_values()
    values["r_e1"] = math.nan
    with pytest.raises(SpiceError, match="not settled"):
        decklib.read_times(values, netlist, states, VDD, SLEW_NS, "deck.sp")


def test_point_edges_through_cells_and_wires():
    # an inverting cell, a wire and a positive cell
    case = PathCase("edges", "", 0.1, 0.01, (
        CellStage("sg13g2_inv_2", "A", "Y", ()),
        WireStage("metal1", 100.0, 0.0, 0.0),
        CellStage("sg13g2_buf_8", "A", "X", ()),
        CellStage("sg13g2_inv_2", "A", "Y", ()),
    ))
    netlist = netlistlib.build(case)
    states = {
        "edges_u1": SideState("A", "Y", {}, "negative_unate"),
        "edges_u2": SideState("A", "X", {}, "positive_unate"),
        "edges_u3": SideState("A", "Y", {}, "negative_unate"),
    }
    assert [step.kind for step in netlist.steps] == ["cell", "wire", "cell", "cell"]
    rise = decklib.point_edges(netlist, states, "rise")
    fall = decklib.point_edges(netlist, states, "fall")
    print(rise, fall)
    assert rise == ["rise", "fall", "fall", "fall", "rise"]
    assert fall == ["fall", "rise", "rise", "rise", "fall"]


def windows_of(slew_ns, times, slews, step_share=1.0):
    case = PathCase("sized", "", slew_ns, 0.01, ())
    return decklib.sized_windows(
        case, {"rise": times, "fall": times}, {"rise": slews, "fall": slews}, step_share
    )


@pytest.mark.parametrize("slew_ns, slews, step", [
    # the input ramp, 0.06 ns / 0.6 = 100 ps, is the fastest edge
    (0.06, [150 * PS, 200 * PS], 5 * PS),
    (0.06, [200 * PS, 150 * PS], 5 * PS),
    # the quickest slew is the fastest edge
    (0.1, [30 * PS, 80 * PS], 1.5 * PS),
    (0.1, [80 * PS, 30 * PS], 1.5 * PS),
    # the floor rules below 2 ps
    (0.1, [1 * PS, 80 * PS], SMALLEST_STEP),
    (0.1, [80 * PS, 1 * PS], SMALLEST_STEP),
])
def test_sized_windows_step(slew_ns, slews, step):
    windows = windows_of(slew_ns, [0.0, 50 * PS], slews)
    print(f"slew {slew_ns} ns, slews {slews}: step {windows['rise'].step:.4g} s")
    for edge in decklib.INPUT_EDGES:
        assert windows[edge].step == pytest.approx(step, rel=1e-12)
        assert windows[edge].step >= SMALLEST_STEP


def test_sized_windows_halved_step_and_floor():
    assert windows_of(0.1, [0.0], [30 * PS], 0.5)["rise"].step == pytest.approx(0.75 * PS)
    assert windows_of(0.1, [0.0], [3 * PS], 0.5)["rise"].step == SMALLEST_STEP


@pytest.mark.parametrize("times, slews", [
    ([0.0, 300 * PS, 200 * PS], [40 * PS, 90 * PS, 60 * PS]),
    ([0.0, 200 * PS, 300 * PS], [60 * PS, 40 * PS, 90 * PS]),
])
def test_sized_windows_length_takes_the_latest_and_slowest(times, slews):
    windows = windows_of(0.1, times, slews)
    length = (ramp(0.1) + decklib.WINDOW_DELAYS * 300 * PS + decklib.WINDOW_SLEWS * 90 * PS
              + decklib.WINDOW_MARGIN)
    assert windows["rise"].length == pytest.approx(length, rel=1e-12)
