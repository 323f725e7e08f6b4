"""Temperature inversion tests"""

import csv
import math
from dataclasses import replace

import pytest

from gust.progress import GENERATOR
from gust.temperature import inversion
from gust.temperature.inversion import ArcSweep, InversionRow

PS = 1e-12
PNG = b"\x89PNG\r\n\x1a\n"

# 0.90 to 1.65 V in 50 mV steps
VOLTAGES = tuple(round(0.90 + 0.05 * step, 2) for step in range(16))

# four points for the crossing cases
POINTS = (1.0, 1.1, 1.2, 1.3)


def sweep_of(coefficient_at, cell="sg13g2_inv_2", pin="A", side_state="none", edge="fall",
             voltages=VOLTAGES, cold_ps=100.0):
    """A sweep whose coefficient at V is coefficient_at(V), from a cold delay of cold_ps.

    With a = 165 K x c / 2, a hot delay of cold x (1 + a) / (1 - a) gives
    the coefficient c.
    """
    cold = []
    hot = []
    for voltage in voltages:
        share = inversion.SPAN_K * coefficient_at(voltage) / 2
        cold.append(cold_ps * PS)
        hot.append(cold_ps * PS * (1 + share) / (1 - share))
    return ArcSweep(cell, pin, side_state, edge, tuple(voltages), tuple(cold), tuple(hot))


# coefficient

def test_span_is_165_kelvin():
    assert inversion.SPAN_K == 165.0


def test_coefficient_by_hand():
    # 10 ps over 165 K, against the mean of 100 ps and 110 ps
    found = inversion.coefficient(100 * PS, 110 * PS)
    expected = 10 / (165 * 105)
    print(f"coefficient {found:.9e} per K, by hand {expected:.9e}")
    assert found == pytest.approx(expected, rel=1e-12)


def test_coefficient_in_both_orders():
    faster_hot = inversion.coefficient(110 * PS, 100 * PS)
    slower_hot = inversion.coefficient(100 * PS, 110 * PS)
    print(f"hot faster {faster_hot:.9e}, hot slower {slower_hot:.9e} per K")
    assert faster_hot < 0 < slower_hot
    assert faster_hot == pytest.approx(-slower_hot, rel=1e-12)


def test_coefficient_of_equal_delays_is_zero():
    assert inversion.coefficient(100 * PS, 100 * PS) == 0.0


def test_delay_just_above_zero_is_taken():
    found = inversion.coefficient(1e-300, 2e-300)
    print(f"coefficient of 1e-300 s and 2e-300 s: {found:.9e} per K")
    assert found == pytest.approx(1 / (165 * 1.5), rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -1 * PS, math.nan, math.inf, None, "100p", True])
@pytest.mark.parametrize("side", ["cold", "hot"])
def test_garbled_delay_fails(side, bad):
    delays = {"cold": 100 * PS, "hot": 110 * PS, side: bad}
    with pytest.raises(ValueError, match="cold delay .* and hot delay .*: each must be") as error:
        inversion.coefficient(delays["cold"], delays["hot"])
    print(error.value)
    assert repr(bad) in str(error.value)


# crossings

def test_one_rising_crossing():
    # from -1e-4 at 1.1 V to 3e-4 at 1.2 V: a quarter of the way
    found = inversion.crossings(POINTS, (-3e-4, -1e-4, 3e-4, 5e-4))
    print(f"crossings {found}")
    assert found == pytest.approx((1.125,), abs=1e-12)


def test_one_falling_crossing():
    found = inversion.crossings(POINTS, (3e-4, 1e-4, -3e-4, -5e-4))
    print(f"crossings {found}")
    assert found == pytest.approx((1.125,), abs=1e-12)


def test_value_just_past_zero_crosses_right_before_it():
    # 2e-4 to -1e-12 over 0.1 V crosses 0.1 x 1e-12 / (2e-4 + 1e-12) V before 1.2 V
    found = inversion.crossings(POINTS[:3], (3e-4, 2e-4, -1e-12))
    print(f"crossings {found}, {1.2 - found[0]:.3e} V before 1.2 V")
    assert len(found) == 1
    assert 1.2 - 1e-9 < found[0] < 1.2
    assert found[0] == pytest.approx(1.2 - 0.1 * 1e-12 / (2e-4 + 1e-12), abs=1e-13)


def test_value_just_short_of_zero_does_not_cross():
    found = inversion.crossings(POINTS[:3], (3e-4, 2e-4, 1e-12))
    print(f"crossings {found}")
    assert found == ()


@pytest.mark.parametrize("sign, name", [(1.0, "positive"), (-1.0, "negative")])
def test_no_crossing_in_the_range(sign, name):
    row = inversion.inversion_rows([sweep_of(lambda voltage: sign * 1e-4 * voltage)])[0]
    print(f"crossings {row.crossings}, sign {row.sign}")
    assert row.crossings == ()
    assert row.sign == name


def test_two_crossings_rising():
    # -1e-4 to 1e-4 crosses at 1.15 V, 3e-4 to -1e-4 at 1.075 V
    found = inversion.crossings(POINTS, (3e-4, -1e-4, 1e-4, 2e-4))
    assert found == pytest.approx((1.075, 1.15), abs=1e-12)
    found = inversion.crossings(POINTS, (-1e-4, 1e-4, -3e-4, -2e-4))
    print(f"crossings {found}")
    assert found == pytest.approx((1.05, 1.125), abs=1e-12)


def test_exact_zero_inside_is_one_crossing():
    found = inversion.crossings(POINTS[:3], (-2e-4, 0.0, 1e-4))
    print(f"crossings {found}")
    assert found == (1.1,)


def test_run_of_zeros_inside_is_one_crossing_at_its_middle():
    found = inversion.crossings(POINTS, (2e-4, 0.0, 0.0, -1e-4))
    print(f"crossings {found}")
    assert found == pytest.approx((1.15,), abs=1e-12)


def test_zero_between_values_of_one_sign_is_no_crossing():
    sweep = sweep_of(lambda voltage: 1e-4 * (voltage - 1.20) ** 2)
    row = inversion.inversion_rows([sweep])[0]
    print(f"coefficient at 1.20 V {row.coefficients[6]}, crossings {row.crossings}")
    assert row.coefficients[6] == 0.0
    assert row.crossings == ()
    assert row.sign == "positive"


@pytest.mark.parametrize("values", [(0.0, 1e-4, 2e-4), (-1e-4, -2e-4, 0.0), (0.0, 1e-4, 0.0)])
def test_zero_at_an_end_is_no_crossing(values):
    found = inversion.crossings(POINTS[:3], values)
    print(f"{values}: crossings {found}")
    assert found == ()


def test_zero_throughout_has_no_sign():
    row = inversion.inversion_rows([sweep_of(lambda voltage: 0.0)])[0]
    assert row.crossings == ()
    assert row.sign is None


def test_row_built_without_coefficients_takes_the_sign_of_its_ends():
    row = InversionRow("sg13g2_inv_2", "A", "none", "rise", (), -2e-4, -1e-4)
    assert row.sign == "negative"
    crossed = InversionRow("sg13g2_inv_2", "A", "none", "rise", (1.3,), -2e-4, 1e-4)
    assert crossed.sign is None


@pytest.mark.parametrize(
    "voltages, values, message",
    [
        (POINTS, (1e-4, 2e-4, 3e-4), "4 voltages and 3 values"),
        ((1.0,), (1e-4,), "1 voltages, at least 2 needed"),
        ((1.0, 1.2, 1.1), (1e-4, 2e-4, 3e-4), "do not rise strictly"),
        ((1.0, 1.1, 1.1), (1e-4, 2e-4, 3e-4), "do not rise strictly"),
        ((1.0, math.nan, 1.2), (1e-4, 2e-4, 3e-4), "voltage nan is not a finite number"),
        ((1.0, 1.1, 1.2), (1e-4, math.nan, 3e-4), "value nan is not a finite number"),
        ((1.0, 1.1, 1.2), (1e-4, None, 3e-4), "value None is not a finite number"),
        ((1.0, 1.1, 1.2), None, "must be sequences"),
    ],
)
def test_garbled_crossing_input_fails(voltages, values, message):
    with pytest.raises(ValueError, match=message) as error:
        inversion.crossings(voltages, values)
    print(error.value)


# sweeps

@pytest.mark.parametrize("inversion_v", [1.4137, 1.40])
def test_linear_coefficient_crosses_where_made(inversion_v):
    slope = 1e-3
    sweep = sweep_of(lambda voltage: slope * (voltage - inversion_v))
    found = inversion.coefficients(sweep)
    for voltage, value in zip(VOLTAGES, found):
        assert value == pytest.approx(slope * (voltage - inversion_v), rel=1e-9, abs=1e-15)
    row = inversion.inversion_rows([sweep])[0]
    print(f"made {inversion_v} V, found {row.crossings}")
    assert len(row.crossings) == 1
    assert abs(row.crossings[0] - inversion_v) < 1e-9
    assert row.first == found[0] and row.last == found[-1]
    assert row.first < 0 < row.last
    assert row.sign is None


def test_rows_keep_the_given_order():
    sweeps = [
        sweep_of(lambda voltage: 1e-4, cell="sg13g2_nand3b_1", pin="C", side_state="A_N0_B1"),
        sweep_of(lambda voltage: -1e-4, cell="sg13g2_inv_2", pin="A", edge="rise"),
        sweep_of(lambda voltage: 2e-4, cell="sg13g2_nand3b_1", pin="A_N", side_state="B1_C1"),
    ]
    rows = inversion.inversion_rows(sweeps)
    found = [(row.cell, row.pin, row.side_state, row.edge) for row in rows]
    print(found)
    assert found == [(s.cell, s.pin, s.side_state, s.edge) for s in sweeps]


def _broken(position, value, name):
    """The linear sweep with one delay of one side replaced."""
    sweep = sweep_of(lambda voltage: 1e-3 * (voltage - 1.40), cell="sg13g2_nand3b_1", pin="B",
                     side_state="A_N0_C1")
    delays = list(getattr(sweep, name))
    delays[position] = value
    return replace(sweep, **{name: tuple(delays)})


@pytest.mark.parametrize("name", ["cold", "hot"])
@pytest.mark.parametrize("value", [0.0, -50 * PS, math.nan, None])
def test_missing_or_garbled_point_fails(name, value):
    sweep = _broken(5, value, name)
    with pytest.raises(ValueError, match="sg13g2_nand3b_1 pin B fall at 1.15 V") as error:
        inversion.coefficients(sweep)
    print(error.value)
    with pytest.raises(ValueError):
        inversion.inversion_rows([sweep])


def _changed(**fields):
    sweep = sweep_of(lambda voltage: 1e-4, cell="sg13g2_inv_2", pin="A", edge="rise")
    return replace(sweep, **fields)


@pytest.mark.parametrize(
    "fields, message",
    [
        ({"cold": VOLTAGES[:-1]}, "16 voltages, 15 cold and 16 hot delays"),
        ({"hot": VOLTAGES + (1.70,)}, "16 voltages, 16 cold and 17 hot delays"),
        ({"voltages": VOLTAGES[:7] + (VOLTAGES[8], VOLTAGES[7]) + VOLTAGES[9:]},
         "do not rise strictly"),
        ({"voltages": VOLTAGES[:8] + (VOLTAGES[7],) + VOLTAGES[9:]}, "do not rise strictly"),
        ({"voltages": (1.2,), "cold": (100 * PS,), "hot": (110 * PS,)},
         "1 voltages, at least 2 needed"),
        ({"voltages": (), "cold": (), "hot": ()}, "0 voltages, at least 2 needed"),
        ({"hot": None}, "must be sequences"),
        ({"edge": "both"}, "unknown output edge 'both'"),
    ],
)
def test_broken_sweep_fails(fields, message):
    sweep = _changed(**fields)
    with pytest.raises(ValueError, match=f"sg13g2_inv_2 pin A .*{message}") as error:
        inversion.coefficients(sweep)
    print(error.value)


# writers

def _sweeps():
    return [
        sweep_of(lambda voltage: 1e-3 * (voltage - 1.4137), cell="sg13g2_inv_2", pin="A"),
        sweep_of(lambda voltage: 2e-4, cell="sg13g2_inv_2", pin="A", edge="rise"),
        sweep_of(lambda voltage: 1e-3 * (voltage - 1.03) * (voltage - 1.52),
                 cell="sg13g2_nand3b_1", pin="C", side_state="A_N0_B1"),
        sweep_of(lambda voltage: -3e-4, cell="sg13g2_nand3b_1", pin="A_N", edge="rise",
                 side_state="B1_C1"),
    ]


def test_csv_reads_back(tmp_path):
    rows = inversion.inversion_rows(_sweeps())
    path = inversion.write_csv(tmp_path / "inversion.csv", rows, GENERATOR, "python -m gust test",
                               VOLTAGES)
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0] == f"# generated by {GENERATOR} with python -m gust test"
    records = list(csv.DictReader(lines[1:]))
    assert list(records[0]) == inversion.CSV_COLUMNS
    assert len(records) == len(rows)
    for record, row in zip(records, rows):
        assert (record["cell"], record["pin"], record["side_state"], record["edge"]) == (
            row.cell, row.pin, row.side_state, row.edge)
        assert float(record["coefficient_low_per_k"]) == pytest.approx(row.first, rel=1e-5)
        assert float(record["coefficient_high_per_k"]) == pytest.approx(row.last, rel=1e-5)
    assert records[0]["inversion_v"] == "1.4137"
    assert records[1]["inversion_v"] == "none in 0.90 to 1.65 V"
    assert len(records[2]["inversion_v"].split(" ")) == 2
    assert records[3]["inversion_v"] == "none in 0.90 to 1.65 V"


def test_csv_range_from_the_rows_own_supplies(tmp_path):
    short = tuple(round(1.00 + 0.05 * step, 2) for step in range(11))
    rows = inversion.inversion_rows([sweep_of(lambda voltage: -1e-4, voltages=short)])
    path = inversion.write_csv(tmp_path / "inversion.csv", rows, GENERATOR, "python -m gust test")
    records = list(csv.DictReader(path.read_text().splitlines()[1:]))
    print(records)
    assert records[0]["inversion_v"] == "none in 1.00 to 1.50 V"


def test_csv_without_any_range_fails(tmp_path):
    row = InversionRow("sg13g2_inv_2", "A", "none", "rise", (), 1e-4, 2e-4)
    with pytest.raises(ValueError, match="sg13g2_inv_2 pin A rise: no crossing and no voltages"):
        inversion.write_csv(tmp_path / "inversion.csv", [row], GENERATOR, "python -m gust test")


def test_markdown_holds_every_row(tmp_path):
    rows = inversion.inversion_rows(_sweeps())
    path = inversion.write_markdown(tmp_path / "inversion.md", rows, "python -m gust test",
                                    "made-up delays", VOLTAGES)
    text = path.read_text()
    print(text)
    for row in rows:
        assert f"| {row.cell} | {row.pin} | {row.side_state} | {row.edge} |" in text
    assert "| 1.414 |" in text
    assert "none in 0.90 to 1.65 V, positive" in text
    assert "none in 0.90 to 1.65 V, negative" in text
    assert "from 0.90 to 1.65 V in 50 mV steps (16 voltages)" in text
    assert "100 ps" in text and "20 fF" in text and "-40 and 125 C" in text
    assert text.count("165 K") == 1
    assert "Result: 2 of 4 arcs and edges change sign in the range, 2 do not," \
        " 1 change sign more than once." in text


def test_plots_are_png(tmp_path):
    paths = inversion.write_plots(tmp_path / "plots", _sweeps())
    print([path.name for path in paths])
    assert [path.name for path in paths] == [
        "inversion_sg13g2_inv_2.png", "inversion_sg13g2_nand3b_1.png"]
    for path in paths:
        assert path.read_bytes()[:8] == PNG
