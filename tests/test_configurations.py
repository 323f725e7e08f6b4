"""Wire study configurations"""

import collections
import math
from dataclasses import replace

import pytest

from gust.wires import configurations as configlib
from gust.wires import delay as delaylib
from gust.wires.extract import read_layers

from conftest import ROOT

LAYERS = ROOT / "wires" / "layers.csv"
COMMITTED = ROOT / "tests" / "cases" / "wires" / "ci.toml"

# made-up drivers and pins, enough to exercise the generator
DRIVERS = [
    ("sg13g2_inv_2 rise typ_1p20V_25C", 2600.0),
    ("sg13g2_buf_8 fall typ_1p20V_25C", 420.0),
    ("sg13g2_a221oi_1 rise slow_1p08V_125C", 9100.0),
]
PINS = [("sg13g2_inv_2 A", 6.7), ("sg13g2_nand3b_1 A_N", 2.8), ("sg13g2_buf_8 A", 9.7)]


@pytest.fixture(scope="module")
def layers():
    return read_layers(LAYERS)


@pytest.fixture(scope="module")
def generated(layers):
    return configlib.generate(layers, DRIVERS, PINS)


def test_counts_by_group_and_class(generated):
    counts = collections.Counter((item.group, item.pole_class) for item in generated)
    print(dict(counts))
    for kind in (delaylib.REAL, delaylib.DOUBLE, delaylib.COMPLEX):
        assert counts[("gated", kind)] == 30
    assert counts[("near-double", delaylib.REAL)] == 10
    assert sum(count for (group, _), count in counts.items() if group == "long") == 30
    assert len({item.name for item in generated}) == len(generated)


def test_same_seed_same_configurations(layers, generated):
    again = configlib.generate(layers, DRIVERS, PINS)
    assert again == generated


def test_each_configuration_meets_its_target_and_family(layers, generated):
    for item in generated:
        line = configlib.to_line(item, layers)
        found = configlib.line_moments(line)
        assert delaylib.pole_class(found.b, found.c) == item.pole_class, item.name
        member = configlib.in_family(line, found)
        if item.group == "long":
            continue
        assert member == (item.group == "gated"), item.name
        assert configlib.discriminant_ratio(found) == pytest.approx(item.target, abs=1e-12)
        assert 0 <= item.source_inductance_nh <= 1
        assert 2.8 <= item.load_capacitance_ff <= 500
        assert 50 <= item.source_resistance_ohm <= 2000 or item.driver != "drawn"


def test_real_family_starts_at_forty_percent(generated):
    gated = [item for item in generated if item.group == "gated" and item.pole_class == "real"]
    assert min(item.target for item in gated) >= 0.40
    near = [item for item in generated if item.group == "near-double"]
    assert max(item.target for item in near) < 0.40


def test_written_file_reads_back(tmp_path, generated):
    path = configlib.write_configurations(
        tmp_path / "ci.toml", generated, "python -m gust configurations", "gust", "ci"
    )
    back = configlib.read_configurations(path)
    assert len(back) == len(generated)
    for written, read in zip(generated, back):
        for name in configlib.NUMBERS:
            first, second = getattr(written, name), getattr(read, name)
            assert (math.isnan(first) and math.isnan(second)) or first == second


def test_committed_file_reads(layers):
    configurations = configlib.read_configurations(COMMITTED)
    groups = collections.Counter(item.group for item in configurations)
    print(dict(groups))
    assert groups["gated"] == 90
    for item in configurations:
        configlib.to_line(item, layers)


# failures

def test_missing_layer_names_it(layers, generated):
    item = replace(generated[0], layer="metal9")
    with pytest.raises(configlib.ConfigurationError, match="layer 'metal9' is not in"):
        configlib.to_line(item, layers)


def test_missing_file(tmp_path):
    with pytest.raises(configlib.ConfigurationError, match="missing: .*none.toml"):
        configlib.read_configurations(tmp_path / "none.toml")


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("[[configuration]]", "[[configuration]", 1), "is not TOML"),
        (lambda text: text.replace("length_um = 100.0", 'length_um = "100"', 1), "not a number"),
        (lambda text: text.replace('group = "gated"', 'group = "gates"', 1), "group 'gates'"),
        (lambda text: text.replace("length_um = 100.0\n", "", 1), "keys missing"),
        (lambda text: text.replace("length_um = 100.0", "length_um = -100.0", 1), "positive"),
        (lambda text: text.replace("[[configuration]]", "[[wire]]"), "no \\[\\[configuration"),
    ],
)
def test_garbled_file_fails_naming_it(tmp_path, generated, edit, message):
    good = configlib.write_configurations(tmp_path / "good.toml", generated[:3], "c", "g", "ci")
    bad = tmp_path / "bad.toml"
    bad.write_text(edit(good.read_text()))
    with pytest.raises(configlib.ConfigurationError, match=message) as caught:
        configlib.read_configurations(bad)
    print(caught.value)
    assert str(bad) in str(caught.value)


def test_duplicate_name_fails(tmp_path, generated):
    path = configlib.write_configurations(
        tmp_path / "twice.toml", [generated[0], generated[0]], "c", "g", "ci"
    )
    with pytest.raises(configlib.ConfigurationError, match="appears twice"):
        configlib.read_configurations(path)


def test_generator_needs_drivers_and_pins(layers):
    with pytest.raises(configlib.ConfigurationError, match="drive table"):
        configlib.generate(layers, [], PINS)
    with pytest.raises(configlib.ConfigurationError, match="corner set 'nokit'"):
        configlib.generate(layers, DRIVERS, PINS, corner_set="nokit")
