"""Liberty writer tests"""

import itertools

import numpy
import pytest
from liberty.parser import parse_liberty

from gust.cells.characterise import build_models
from gust.cells.logic import CellLogic, SideState, liberty_function, side_states
from gust.liberty.writer import template_name, write_library

CELL = "sg13g2_xnor2_1"
SLEWS = [0.1, 0.5]
LOADS = [0.01, 0.1]

XNOR2 = {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}

# Made-up tables of pin A's two side states. The order of the states changes
# from point to point, and B1's slews are the larger everywhere, so that the
# group without when must take B1's slew also where B0's delay wins.
PIN_A = {
    "B0": {
        "cell_rise": [[0.30, 0.10], [0.20, 0.40]],
        "rise_transition": [[0.031, 0.011], [0.021, 0.041]],
        "cell_fall": [[0.15, 0.25], [0.35, 0.45]],
        "fall_transition": [[0.016, 0.026], [0.036, 0.046]],
    },
    "B1": {
        "cell_rise": [[0.20, 0.20], [0.30, 0.30]],
        "rise_transition": [[0.092, 0.092], [0.093, 0.093]],
        "cell_fall": [[0.10, 0.30], [0.30, 0.50]],
        "fall_transition": [[0.097, 0.057], [0.098, 0.058]],
    },
}

# the largest of the two in each table, point by point, written out
PIN_A_LARGEST = {
    "cell_rise": [[0.30, 0.20], [0.30, 0.40]],
    "rise_transition": [[0.092, 0.092], [0.093, 0.093]],
    "cell_fall": [[0.15, 0.30], [0.35, 0.50]],
    "fall_transition": [[0.097, 0.057], [0.098, 0.058]],
}

# pin B's states carry pin A's tables, doubled
PIN_B = {
    "A0": {name: [[2 * value for value in row] for row in rows] for name, rows in PIN_A["B0"].items()},
    "A1": {name: [[2 * value for value in row] for row in rows] for name, rows in PIN_A["B1"].items()},
}

CAPACITANCE = {
    "A": {"rise_capacitance": 0.0041, "fall_capacitance": 0.0043},
    "B": {"rise_capacitance": 0.0052, "fall_capacitance": 0.0050},
}


def measured_values(tables, slews=SLEWS, loads=LOADS):
    """Tables as measure_points returns them: a list over the grid, rows by slew."""
    return [
        {name: tables[name][i][j] for name in tables}
        for i in range(len(slews))
        for j in range(len(loads))
    ]


def xnor2_logic():
    """Logic of an xnor2, each pin with one side state at 0 and one at 1."""
    inputs = ["A", "B"]
    table = {vector: {"Y": level} for vector, level in XNOR2.items()}
    logic = CellLogic(CELL, inputs, ["Y"], table)
    logic.functions["Y"] = liberty_function(inputs, table, "Y")
    logic.states = [
        SideState("A", "Y", {"B": 0}, "negative_unate"),
        SideState("A", "Y", {"B": 1}, "positive_unate"),
        SideState("B", "Y", {"A": 0}, "negative_unate"),
        SideState("B", "Y", {"A": 1}, "positive_unate"),
    ]

    # the truth table gives the same states
    assert side_states(inputs, table, "Y") == logic.states
    return logic


def xnor2_measured(corner):
    measured = {}
    for pin, states in (("A", PIN_A), ("B", PIN_B)):
        for name, tables in states.items():
            measured[(CELL, corner.name, pin, name)] = measured_values(tables)
    capacitance = {(CELL, corner.name, pin): values for pin, values in CAPACITANCE.items()}
    return measured, capacitance


@pytest.fixture
def written(kit, typ, typ_header, tmp_path):
    """Write a one-cell library from the made-up tables and parse it back."""
    measured, capacitance = xnor2_measured(typ)
    models = build_models(
        kit, {(CELL, typ.name): xnor2_logic()}, typ, {CELL: (SLEWS, LOADS)}, measured,
        capacitance,
    )
    path = tmp_path / "gust_test.lib"
    write_library(path, typ, typ_header, models, "python -m gust test", "gust tests")
    text = path.read_text()
    print(text[:1500])
    return text, parse_liberty(text)


def output_pin(library, cell_name, output="Y"):
    cell = next(
        cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == cell_name
    )
    return cell.get_groups("pin", output)[0]


def timing_groups(library, related_pin, cell_name=CELL):
    output = output_pin(library, cell_name)
    return [group for group in output.get_groups("timing") if group["related_pin"] == related_pin]


def table_of(group, name):
    return group.get_group(name).get_array("values")


def same_rows(actual, expected):
    return numpy.allclose(actual, numpy.array(expected), rtol=1e-6, atol=0)


def test_library_parses_with_one_cell(written):
    _, library = written
    cells = library.get_groups("cell")
    assert [str(cell.args[0]).strip('"') for cell in cells] == [CELL]
    pins = {str(pin.args[0]).strip('"') for pin in cells[0].get_groups("pin")}
    assert pins == {"A", "B", "Y"}


def test_when_group_per_side_state(written):
    _, library = written
    for pin, states, other in (("A", PIN_A, "B"), ("B", PIN_B, "A")):
        groups = timing_groups(library, pin)
        conditional = {group["when"].value: group for group in groups if group["when"] is not None}
        assert len(groups) == 3
        assert set(conditional) == {f"!{other}", other}

        # each when group holds its own state's tables, sense and sdf_cond
        for level in (0, 1):
            group = conditional[other if level else f"!{other}"]
            state = f"{other}{level}"
            assert group["sdf_cond"].value == f"{other} == 1'b{level}"
            assert group["timing_sense"] == ("positive_unate" if level else "negative_unate")
            for name, rows in states[state].items():
                assert same_rows(table_of(group, name), rows), (pin, state, name)


def test_default_group_holds_the_largest_values(written):
    _, library = written
    plain = [group for group in timing_groups(library, "A") if group["when"] is None]
    assert len(plain) == 1
    assert plain[0]["sdf_cond"] is None
    assert plain[0]["timing_sense"] == "non_unate"
    for name, rows in PIN_A_LARGEST.items():
        assert same_rows(table_of(plain[0], name), rows), name


def test_function_and_capacitance(written, liberty_eval):
    _, library = written
    cell = library.get_groups("cell")[0]
    output = cell.get_groups("pin", "Y")[0]
    function = output["function"].value
    for vector in itertools.product((0, 1), repeat=2):
        assert liberty_eval(function, dict(zip(["A", "B"], vector))) == XNOR2[vector]
    assert output["max_capacitance"] == pytest.approx(LOADS[-1])

    for pin, values in CAPACITANCE.items():
        group = cell.get_groups("pin", pin)[0]
        assert group["rise_capacitance"] == pytest.approx(values["rise_capacitance"])
        assert group["fall_capacitance"] == pytest.approx(values["fall_capacitance"])
        mean = (values["rise_capacitance"] + values["fall_capacitance"]) / 2
        assert group["capacitance"] == pytest.approx(mean)


def test_units_without_doubled_quotes(written):
    text, library = written
    assert '""' not in text
    for name, value in (
        ("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1uA"),
        ("pulling_resistance_unit", "1kohm"), ("leakage_power_unit", "1pW"),
    ):
        assert f'  {name} : "{value}";' in text
        assert library[name].value == value


def test_comment_names_generator_and_command(written):
    text, _ = written
    head = text[: text.index("library (")]
    assert "gust tests" in head
    assert "command: python -m gust test" in head


def test_no_wire_load(written):
    text, library = written
    assert "wire_load" not in text
    assert library.get_groups("wire_load") == []


def test_header_and_conditions(written, typ_header):
    _, library = written
    assert library["slew_lower_threshold_pct_rise"] == 20
    assert library["slew_upper_threshold_pct_fall"] == 80
    assert library["input_threshold_pct_rise"] == 50
    assert library["default_max_transition"] == pytest.approx(typ_header["default_max_transition"])
    conditions = library.get_groups("operating_conditions")
    assert len(conditions) == 1
    assert conditions[0]["voltage"] == pytest.approx(1.2)
    assert conditions[0]["temperature"] == pytest.approx(25)
    assert library["default_operating_conditions"] == "typ_1p20V_25C"
    assert library["nom_voltage"] == pytest.approx(1.2)


def test_template_name_per_cell():
    assert template_name("sg13g2_xnor2_1") == "delay_sg13g2_xnor2_1"
    assert template_name("sg13g2_inv_2") == "delay_sg13g2_inv_2"


def test_index_is_the_template(written):
    _, library = written
    templates = library.get_groups("lu_table_template")
    assert [str(template.args[0]) for template in templates] == ["delay_sg13g2_xnor2_1"]
    assert same_rows(templates[0].get_array("index_1"), [SLEWS])
    assert same_rows(templates[0].get_array("index_2"), [LOADS])

    # every table names the cell's template and repeats its index
    for pin in ("A", "B"):
        for group in timing_groups(library, pin):
            for name in PIN_A_LARGEST:
                table = group.get_group(name)
                assert [str(arg) for arg in table.args] == ["delay_sg13g2_xnor2_1"]
                assert same_rows(table.get_array("index_1"), [SLEWS])
                assert same_rows(table.get_array("index_2"), [LOADS])


def kit_cell_library(kit, corner, cell):
    """One cell group of the kit's shipped library at a corner, parsed on its own."""
    path = kit.stdcell / "lib" / f"sg13g2_stdcell_{corner.name}.lib"
    text = path.read_text()
    start = text.find(f"\n  cell ({cell}) {{")
    assert start >= 0, f"{cell} missing from {path}"
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    return parse_liberty("library (kit) {" + text[start:end] + "\n}\n")


def group_summary(group):
    """related_pin, when, sdf_cond and timing_sense of a timing group, as text."""
    def text(name):
        value = group[name]
        return None if value is None else str(value).strip('"')

    sdf_cond = text("sdf_cond")

    # the kit wraps each sdf_cond in parentheses, gust does not
    if sdf_cond is not None and sdf_cond.startswith("(") and sdf_cond.endswith(")"):
        sdf_cond = sdf_cond[1:-1]
    return text("related_pin"), text("when"), sdf_cond, text("timing_sense")


def test_non_unate_pin_as_the_kit_writes_it(written, kit, typ):
    _, library = written
    ours = sorted(
        (group_summary(group) for group in output_pin(library, CELL).get_groups("timing")),
        key=str,
    )
    shipped = kit_cell_library(kit, typ, CELL)
    theirs = sorted(
        (group_summary(group) for group in output_pin(shipped, CELL).get_groups("timing")),
        key=str,
    )
    for line in ours:
        print(f"gust {line}")
    for line in theirs:
        print(f"kit  {line}")
    assert ours == theirs

    # Pin B's states carry pin A's tables doubled, so its largest are A's doubled.
    largest_of = {
        "A": PIN_A_LARGEST,
        "B": {name: [[2 * value for value in row] for row in rows]
              for name, rows in PIN_A_LARGEST.items()},
    }

    # one group without when per pin, non_unate, holding the largest values
    for pin, states in (("A", PIN_A), ("B", PIN_B)):
        groups = timing_groups(library, pin)
        plain = [group for group in groups if group["when"] is None]
        assert len(plain) == 1
        assert plain[0]["timing_sense"] == "non_unate"
        assert plain[0]["sdf_cond"] is None
        for name, rows in largest_of[pin].items():
            assert same_rows(table_of(plain[0], name), rows), (pin, name)

        # one group per side state, each with its own sense
        conditional = [group for group in groups if group["when"] is not None]
        assert len(conditional) == len(states)
        senses = sorted(str(group["timing_sense"]) for group in conditional)
        assert senses == ["negative_unate", "positive_unate"]


# a second cell on its own index
INV_SLEWS = [0.0186, 0.1, 0.6, 2.5074]
INV_LOADS = [0.001, 0.0048, 0.0234, 0.108, 0.3]


def inverter_tables():
    """Made-up inverter tables from a formula, no two corners of a grid cell equal.

    Values keep four digits, inside the six that the writer prints.
    """
    def rows(formula):
        return [
            [float(f"{formula(slew, load):.4g}") for load in INV_LOADS] for slew in INV_SLEWS
        ]
    return {
        "cell_rise": rows(lambda s, c: 0.011 + 0.31 * s + 4.2 * c + 0.27 * s * c),
        "rise_transition": rows(lambda s, c: 0.014 + 0.52 * s + 7.9 * c + 0.33 * s * c),
        "cell_fall": rows(lambda s, c: 0.009 + 0.22 * s + 3.1 * c + 0.41 * s * c),
        "fall_transition": rows(lambda s, c: 0.012 + 0.47 * s + 5.3 * c + 0.19 * s * c),
    }


def test_two_cells_each_on_its_own_template(kit, typ, typ_header, tmp_path):
    measured, capacitance = xnor2_measured(typ)
    table = {(0,): {"Y": 1}, (1,): {"Y": 0}}
    inverter = CellLogic("sg13g2_inv_2", ["A"], ["Y"], table)
    inverter.functions["Y"] = liberty_function(["A"], table, "Y")
    inverter.states = side_states(["A"], table, "Y")
    inverter_rows = inverter_tables()
    measured[("sg13g2_inv_2", typ.name, "A", "none")] = measured_values(
        inverter_rows, INV_SLEWS, INV_LOADS
    )
    capacitance[("sg13g2_inv_2", typ.name, "A")] = CAPACITANCE["B"]

    logic = {(CELL, typ.name): xnor2_logic(), ("sg13g2_inv_2", typ.name): inverter}
    templates = {CELL: (SLEWS, LOADS), "sg13g2_inv_2": (INV_SLEWS, INV_LOADS)}
    models = build_models(kit, logic, typ, templates, measured, capacitance)
    path = tmp_path / "gust_two.lib"
    write_library(path, typ, typ_header, models, "python -m gust test", "gust tests")
    library = parse_liberty(path.read_text())

    # one template per cell, each with its own index
    found = {
        str(template.args[0]): template for template in library.get_groups("lu_table_template")
    }
    print(f"templates {sorted(found)}")
    assert sorted(found) == ["delay_sg13g2_inv_2", "delay_sg13g2_xnor2_1"]
    for cell, (slews, loads) in templates.items():
        template = found[template_name(cell)]
        assert same_rows(template.get_array("index_1"), [slews]), cell
        assert same_rows(template.get_array("index_2"), [loads]), cell

    # each cell's tables name its own template and carry its own index
    for cell, (slews, loads) in templates.items():
        output = output_pin(library, cell)
        print(f"{cell}: max_capacitance {output['max_capacitance']}")
        assert output["max_capacitance"] == pytest.approx(loads[-1])
        groups = output.get_groups("timing")
        assert groups
        for group in groups:
            for name in PIN_A_LARGEST:
                table = group.get_group(name)
                assert [str(arg) for arg in table.args] == [template_name(cell)], (cell, name)
                assert same_rows(table.get_array("index_1"), [slews]), (cell, name)
                assert same_rows(table.get_array("index_2"), [loads]), (cell, name)

    # the inverter's values come through on its 4 x 5 grid
    groups = timing_groups(library, "A", "sg13g2_inv_2")
    assert len(groups) == 1
    for name, rows in inverter_rows.items():
        assert same_rows(table_of(groups[0], name), rows), name


def test_state_without_levels_writes_one_group(kit, typ, typ_header, tmp_path):
    # an inverter's only side state has no levels: one timing group, no when
    table = {(0,): {"Y": 1}, (1,): {"Y": 0}}
    logic = CellLogic("sg13g2_inv_2", ["A"], ["Y"], table)
    logic.functions["Y"] = liberty_function(["A"], table, "Y")
    logic.states = side_states(["A"], table, "Y")
    assert [state.name for state in logic.states] == ["none"]

    measured = {("sg13g2_inv_2", typ.name, "A", "none"): measured_values(PIN_A["B0"])}
    capacitance = {("sg13g2_inv_2", typ.name, "A"): CAPACITANCE["A"]}
    models = build_models(
        kit, {("sg13g2_inv_2", typ.name): logic}, typ, {"sg13g2_inv_2": (SLEWS, LOADS)},
        measured, capacitance,
    )
    path = tmp_path / "gust_inv.lib"
    write_library(path, typ, typ_header, models, "python -m gust test", "gust tests")
    library = parse_liberty(path.read_text())

    groups = timing_groups(library, "A", "sg13g2_inv_2")
    assert len(groups) == 1
    assert groups[0]["when"] is None
    assert groups[0]["timing_sense"] == "negative_unate"
    for name, rows in PIN_A["B0"].items():
        assert same_rows(table_of(groups[0], name), rows), name
