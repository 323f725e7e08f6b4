"""Group without when in the sample library"""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gust.cells.logic import SideState
from gust.cells.nldm import measure_state
from gust.cells.tables import TABLES, allowed_error, interpolate

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"

# cells of the sample whose pins have more than one side state
SEVERAL_STATES = ("sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1")

# signoff's bound of a table against ngspice
LIMIT_PERCENT = 5.0
FLOOR_NS = 0.002

# xnor2_1 A's side states, by the when of their timing group
XNOR_STATES = {
    "!B": SideState("A", "Y", {"B": 0}, "negative_unate"),
    "B": SideState("A", "Y", {"B": 1}, "positive_unate"),
}


# reading the sample

def read_sample():
    return parse_liberty(SAMPLE_LIBRARY.read_text())


def text(value):
    return None if value is None else str(value).strip('"')


def rows(group):
    """Index and values of one table group, as lists."""
    slews = [float(value) for value in group.get_array("index_1")[0]]
    loads = [float(value) for value in group.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in group.get_array("values")]
    return slews, loads, values


def pin_groups(library):
    """{(cell, pin): {when or None: timing group}} of every cell of SEVERAL_STATES."""
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        if name not in SEVERAL_STATES:
            continue
        for output in cell.get_groups("pin"):
            if text(output["direction"]) != "output":
                continue
            for timing in output.get_groups("timing"):
                pin = text(timing["related_pin"])
                found.setdefault((name, pin), {})[text(timing["when"])] = timing
    return found


@pytest.fixture(scope="module")
def sample_groups():
    return pin_groups(read_sample())


# the rule at every point of the sample

def test_sample_holds_every_cell_with_side_states(sample_groups):
    cells = sorted({cell for cell, _ in sample_groups})
    print(f"{len(sample_groups)} pins of {', '.join(cells)}")
    assert cells == sorted(SEVERAL_STATES)


@pytest.mark.parametrize("cell", SEVERAL_STATES)
def test_default_group_is_the_largest_of_the_states(sample_groups, cell):
    pins = {pin: groups for (name, pin), groups in sample_groups.items() if name == cell}
    assert pins, f"{cell} has no timing group in {SAMPLE_LIBRARY}"
    for pin, groups in pins.items():
        states = [when for when in groups if when is not None]
        assert None in groups, f"{cell} {pin} has no group without when"
        assert len(states) > 1, f"{cell} {pin} has {len(states)} side state"
        for name in TABLES:
            slews, loads, default = rows(groups[None].get_group(name))
            tables = {}
            for when in states:
                state_slews, state_loads, tables[when] = rows(groups[when].get_group(name))
                assert (state_slews, state_loads) == (slews, loads), (cell, pin, when, name)

            # compare every point, written digits against written digits
            for i in range(len(slews)):
                for j in range(len(loads)):
                    largest = max(tables[when][i][j] for when in states)
                    assert default[i][j] == largest, (
                        f"{cell} {pin} {name} at {slews[i]:g} ns, {loads[j]:g} pF:"
                        f" {default[i][j]:g} against the states' largest {largest:g}"
                    )
        print(f"{cell} {pin}: {len(states)} states, {len(slews)} x {len(loads)} points")


# xnor2_1 A rising at the last slew, where the slowest state changes

def xnor_rise(sample_groups):
    """Index, the states' cell_rise and rise_transition tables, and the group
    without when's rise_transition table."""
    groups = sample_groups[("sg13g2_xnor2_1", "A")]
    slews, loads, default = rows(groups[None].get_group("rise_transition"))
    delays = {when: rows(groups[when].get_group("cell_rise"))[2] for when in XNOR_STATES}
    slew_tables = {when: rows(groups[when].get_group("rise_transition"))[2] for when in XNOR_STATES}
    return slews, loads, delays, slew_tables, default


def old_rule(slews, loads, delays, slew_tables):
    """The slew of the state with the largest delay at each point, as the first libraries had it."""
    table = []
    for i in range(len(slews)):
        row = []
        for j in range(len(loads)):
            slowest = max(XNOR_STATES, key=lambda when: delays[when][i][j])
            row.append(slew_tables[slowest][i][j])
        table.append(row)
    return table


def slowest_changes(loads, delays):
    """First pair of adjacent loads at the last slew whose slowest state differs, or None."""
    slowest = [max(XNOR_STATES, key=lambda when: delays[when][-1][j]) for j in range(len(loads))]
    for j in range(len(loads) - 1):
        if slowest[j] != slowest[j + 1]:
            return j, slowest[j], slowest[j + 1]
    return None


def test_xnor_sample_has_a_change_of_the_slowest_state(sample_groups):
    slews, loads, delays, slew_tables, default = xnor_rise(sample_groups)
    change = slowest_changes(loads, delays)
    assert change is not None, f"xnor2_1 A's slowest rising state never changes at {slews[-1]:g} ns"
    j, before, after = change
    old = old_rule(slews, loads, delays, slew_tables)[-1]
    print(
        f"xnor2_1 A rise at {slews[-1]:g} ns: slowest {before} at {loads[j]:g} pF and {after}"
        f" at {loads[j + 1]:g} pF; slews {old[j] * 1e3:.1f} and {old[j + 1] * 1e3:.1f} ps by"
        f" the slowest state, {default[-1][j] * 1e3:.1f} and {default[-1][j + 1] * 1e3:.1f} ps"
        f" in the group without when"
    )

    # check that the old rule's slew jumps where the largest slew does not
    assert old[j + 1] / old[j] > 2
    assert default[-1][j + 1] / default[-1][j] < 1.5


@pytest.mark.spice
def test_xnor_midpoint_slew_against_ngspice(sample_groups, kit, typ, typ_thresholds, tmp_path, cache):
    slews, loads, delays, slew_tables, default = xnor_rise(sample_groups)
    j, _, _ = slowest_changes(loads, delays)
    slew = slews[-1]
    load = (loads[j] + loads[j + 1]) / 2

    # simulate both states at the midpoint, a second simulation of the rule
    direct = {}
    for when, state in XNOR_STATES.items():
        measured = measure_state(
            kit, typ, "sg13g2_xnor2_1", state, [(slew, load)], typ_thresholds,
            f"* gust test default group xnor2_1 A {state.name}", tmp_path / "run", cache,
        )[0]
        direct[when] = measured["rise_transition"]
        print(f"ngspice {when}: rise_transition {direct[when] * 1e3:.2f} ps at {slew:g} ns, {load:g} pF")
    widest = max(XNOR_STATES, key=lambda when: direct[when])

    # interpolate the group without when and the old rule's table there
    written = interpolate(slews, loads, default, slew, load)
    old = interpolate(slews, loads, old_rule(slews, loads, delays, slew_tables), slew, load)
    bound = allowed_error(direct[widest], LIMIT_PERCENT, FLOOR_NS)
    print(
        f"at {load:g} pF: group without when {written * 1e3:.2f} ps, old rule {old * 1e3:.2f} ps,"
        f" ngspice's state {widest} {direct[widest] * 1e3:.2f} ps, bound {bound * 1e3:.2f} ps"
    )
    assert abs(written - direct[widest]) <= bound
    assert abs(old - direct[widest]) > bound
