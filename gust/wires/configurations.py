"""Wire study configurations"""

import math
import random
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from scipy.optimize import brentq

from gust import corners as cornerlib
from gust.cells import drive as drivelib
from gust.wires import delay as delaylib
from gust.wires.extract import TABLE, read_layers
from gust.wires.moments import moments
from gust.wires.reference import Line

# committed configurations by corner set
CASES = Path("tests") / "cases" / "wires"
SEED = 1

# the plan's sweep of L and G per um, and the reference length
INDUCTANCE_PH_PER_UM = (0.0, 0.1, 0.3, 0.6, 1.0, 2.0)
CONDUCTANCE_S_PER_UM = (0.0, 1e-10, 1e-9, 1e-8)
LENGTH_UM = 100.0

# ranges of the drawn driver and load
SOURCE_RESISTANCE_OHM = (50.0, 2000.0)
SOURCE_INDUCTANCE_NH = (0.0, 1.0)
LARGEST_LOAD_FF = 500.0

# long lines of the map, behind the drive table's drivers
LONG_LENGTH_UM = (100.0, 3000.0)

# the gated family: time of flight at most this share of M1, and in the
# real class D at least this share of b^2
FLIGHT_SHARE = 0.1
REAL_GATED_FROM = 0.40

# Targets of D/b^2. The complex class is spread evenly over its damping
# b / (2 sqrt(c)), from a ringing pair to one near the double pole, and the
# real configurations of the map log-evenly up to the gated family.
REAL_TARGETS = (REAL_GATED_FROM, 0.98)
DOUBLE_TARGETS = (-0.5e-6, 0.5e-6)
COMPLEX_DAMPING = (0.15, 0.999)
NEAR_DOUBLE_TARGETS = (1e-5, REAL_GATED_FROM)

# counts of the ci set: gated per class, beyond-family draws kept per
# class, real ones nearer the double pole, long lines
COUNTS = {"ci": (30, 10, 10, 30)}

# draws for one configuration before the generator gives up
DRAWS = 2000

GROUPS = ("gated", "beyond", "near-double", "long")
SOLVED = ("source_inductance", "load_capacitance", "none")
DRAWN = "drawn"


class ConfigurationError(RuntimeError):
    """A configuration file or draw that the study cannot use."""


@dataclass(frozen=True)
class Configuration:
    """One line of the study as committed, in the file's units."""

    name: str
    group: str
    pole_class: str
    target: float
    layer: str
    length_um: float
    inductance_ph_per_um: float
    conductance_s_per_um: float
    source_resistance_ohm: float
    driver: str
    source_inductance_nh: float
    load_capacitance_ff: float
    load: str
    solved: str


NUMBERS = {
    "target", "length_um", "inductance_ph_per_um", "conductance_s_per_um",
    "source_resistance_ohm", "source_inductance_nh", "load_capacitance_ff",
}
NOT_NEGATIVE = {"inductance_ph_per_um", "conductance_s_per_um", "source_inductance_nh"}


def to_line(configuration, layers):
    """Line in SI units, with per-unit R and C from the layer table."""
    row = layers.get(configuration.layer)
    if row is None:
        raise ConfigurationError(
            f"configuration {configuration.name}: layer {configuration.layer!r} is not in"
            f" the layer table (layers: {', '.join(layers)})"
        )
    length = configuration.length_um
    return Line(
        name=configuration.name,
        length=length * 1e-6,
        resistance=row["r_ohm_per_um"] * length,
        inductance=configuration.inductance_ph_per_um * 1e-12 * length,
        conductance=configuration.conductance_s_per_um * length,
        capacitance=row["c_ff_per_um"] * 1e-15 * length,
        source_resistance=configuration.source_resistance_ohm,
        source_inductance=configuration.source_inductance_nh * 1e-9,
        load_capacitance=configuration.load_capacitance_ff * 1e-15,
    )


def line_moments(line):
    return moments(
        line.resistance, line.inductance, line.conductance, line.capacitance,
        line.source_resistance, line.source_inductance, line.load_capacitance,
    )


def discriminant_ratio(found):
    """D / b^2 of a Moments record."""
    return found.discriminant / (found.b * found.b)


def in_family(line, found):
    """Whether a line lies in the gated family."""
    short = line.time_of_flight <= FLIGHT_SHARE * found.b
    kind = delaylib.pole_class(found.b, found.c)
    return short and (kind != delaylib.REAL or discriminant_ratio(found) >= REAL_GATED_FROM)


# generator

class _Generator:
    """Draws of one corner set, from one seeded stream."""

    def __init__(self, layers, drivers, pins, seed=SEED):
        self.layers = layers
        self.drivers = drivers
        self.pins = pins
        self.draw = random.Random(seed)
        self.smallest_load_ff = min(capacitance for _, capacitance in pins)

    def log_uniform(self, low, high):
        return math.exp(self.draw.uniform(math.log(low), math.log(high)))

    def driver(self, table_only=False):
        """Rs from the drive table, or drawn over its range half the time."""
        if table_only or self.draw.random() < 0.5:
            label, resistance = self.draw.choice(self.drivers)
            return label, resistance
        return DRAWN, self.log_uniform(*SOURCE_RESISTANCE_OHM)

    def solve(self, target, name, group, pole_class):
        """One configuration whose D/b^2 is target, or None where no root lies in range."""
        layer = self.draw.choice(sorted(self.layers))
        inductance = self.draw.choice(INDUCTANCE_PH_PER_UM)
        conductance = self.draw.choice(CONDUCTANCE_S_PER_UM)
        driver, resistance = self.driver()
        solved = self.draw.choice(SOLVED[:2])
        fixed_inductance = self.draw.uniform(*SOURCE_INDUCTANCE_NH)
        fixed_load = self.log_uniform(self.smallest_load_ff, LARGEST_LOAD_FF)

        def configuration(source_inductance, load_capacitance):
            return Configuration(
                name=name, group=group, pole_class=pole_class, target=target,
                layer=layer, length_um=LENGTH_UM, inductance_ph_per_um=inductance,
                conductance_s_per_um=conductance, source_resistance_ohm=resistance,
                driver=driver, source_inductance_nh=source_inductance,
                load_capacitance_ff=load_capacitance, load=DRAWN, solved=solved,
            )

        # Solve Ls on its range, or CT on a log scale of its range.
        if solved == "source_inductance":
            def build(x):
                return configuration(x, fixed_load)
            low, high = SOURCE_INDUCTANCE_NH
        else:
            def build(x):
                return configuration(fixed_inductance, math.exp(x))
            low, high = math.log(self.smallest_load_ff), math.log(LARGEST_LOAD_FF)

        def miss(x):
            return discriminant_ratio(line_moments(to_line(build(x), self.layers))) - target

        if miss(low) * miss(high) > 0:
            return None
        root = brentq(miss, low, high, xtol=1e-300, rtol=1e-15, maxiter=500)
        return build(root)

    def fill(self, prefix, pole_class, targets, count, beyond_count, group="gated"):
        """count configurations of a class in or out of the family, by target."""
        kept, beyond = [], []
        for index in range(count):
            low, high = targets(index, count)
            for _ in range(DRAWS):
                target = self.draw.uniform(low, high)
                name = f"{prefix}-{len(kept) + 1:02d}"
                found = self.solve(target, name, group, pole_class)
                if found is None:
                    continue
                line = to_line(found, self.layers)
                result = line_moments(line)
                if delaylib.pole_class(result.b, result.c) != pole_class:
                    continue
                member = in_family(line, result)
                if group == "gated" and not member:
                    if len(beyond) < beyond_count:
                        beyond.append(_renamed(found, f"{prefix}-beyond-{len(beyond) + 1:02d}",
                                               "beyond"))
                    continue
                kept.append(found)
                break
            else:
                raise ConfigurationError(
                    f"no {pole_class} configuration with D/b^2 in [{low:.4g}, {high:.4g}]"
                    f" after {DRAWS} draws"
                )
        return kept + beyond

    def long_lines(self, count):
        """Long lines of the map behind drivers of the drive table."""
        found = []
        for index in range(count):
            layer = self.draw.choice(sorted(self.layers))
            length = self.log_uniform(*LONG_LENGTH_UM)
            inductance = self.draw.choice(INDUCTANCE_PH_PER_UM)
            conductance = self.draw.choice(CONDUCTANCE_S_PER_UM)
            driver, resistance = self.driver(table_only=True)
            load, capacitance = self.draw.choice(self.pins)
            configuration = Configuration(
                name=f"long-{index + 1:02d}", group="long", pole_class="", target=math.nan,
                layer=layer, length_um=length, inductance_ph_per_um=inductance,
                conductance_s_per_um=conductance, source_resistance_ohm=resistance,
                driver=driver, source_inductance_nh=0.0, load_capacitance_ff=capacitance,
                load=load, solved="none",
            )
            result = line_moments(to_line(configuration, self.layers))
            kind = delaylib.pole_class(result.b, result.c)
            found.append(_renamed(configuration, configuration.name, "long", kind))
        return found


def _renamed(configuration, name, group, pole_class=None):
    values = {field.name: getattr(configuration, field.name) for field in fields(configuration)}
    values.update(name=name, group=group)
    if pole_class is not None:
        values["pole_class"] = pole_class
    return Configuration(**values)


def _strata(low, high):
    """Equal strata of [low, high], one for each configuration."""
    def targets(index, count):
        width = (high - low) / count
        return low + index * width, low + (index + 1) * width
    return targets


def _log_strata(low, high):
    def targets(index, count):
        step = (math.log(high) - math.log(low)) / count
        return math.exp(math.log(low) + index * step), math.exp(math.log(low) + (index + 1) * step)
    return targets


def _damping_strata(low, high):
    """Strata of D/b^2 = 1 - 1/damping^2 over equal strata of damping."""
    def targets(index, count):
        width = (high - low) / count
        first, last = low + index * width, low + (index + 1) * width
        return 1 - 1 / (first * first), 1 - 1 / (last * last)
    return targets


def generate(layers, drivers, pins, corner_set="ci", seed=SEED):
    """Configurations of a corner set.

    layers is the layer table, drivers a list of (label, Rs in ohm) from the
    drive table, and pins a list of (label, capacitance in fF) of the cells'
    input pins.
    """
    if corner_set not in COUNTS:
        raise ConfigurationError(f"no configuration counts for corner set {corner_set!r}")
    if not drivers or not pins:
        raise ConfigurationError("the generator needs the drive table and the pin capacitances")
    gated, beyond, near, long = COUNTS[corner_set]
    generator = _Generator(layers, drivers, pins, seed)
    configurations = []
    configurations += generator.fill("real", delaylib.REAL, _strata(*REAL_TARGETS), gated, beyond)
    configurations += generator.fill(
        "double", delaylib.DOUBLE, _strata(*DOUBLE_TARGETS), gated, beyond
    )
    configurations += generator.fill(
        "complex", delaylib.COMPLEX, _damping_strata(*COMPLEX_DAMPING), gated, beyond
    )
    configurations += generator.fill(
        "real-near", delaylib.REAL, _log_strata(*NEAR_DOUBLE_TARGETS), near, 0, "near-double"
    )
    configurations += generator.long_lines(long)
    return configurations


# file

def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if math.isnan(value):
        return "nan"
    return repr(float(value))


def write_configurations(path, configurations, command, generator, corner_set, seed=SEED):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        f"# generated by {generator} with {command}",
        f"# wire study configurations of the corner set {corner_set}, seed {seed}",
        "",
        f'corner_set = "{corner_set}"',
        f"seed = {seed}",
    ]
    for configuration in configurations:
        lines += ["", "[[configuration]]"]
        for field in fields(configuration):
            lines.append(f"{field.name} = {_toml_value(getattr(configuration, field.name))}")
    path.write_text("\n".join(lines) + "\n")
    return path


def read_configurations(path):
    """Configurations of a committed file, failing on any flaw it finds."""
    path = Path(path)
    if not path.is_file():
        raise ConfigurationError(f"configuration file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"{path} is not TOML: {error}") from None
    entries = data.get("configuration")
    if not isinstance(entries, list) or not entries:
        raise ConfigurationError(f"{path} holds no [[configuration]] table")

    names = [field.name for field in fields(Configuration)]
    found = []
    seen = set()
    for number, entry in enumerate(entries, 1):
        where = f"{path} configuration {number}"
        if set(entry) != set(names):
            extra = sorted(set(entry) - set(names))
            missing = sorted(set(names) - set(entry))
            raise ConfigurationError(f"{where}: keys missing {missing}, unknown {extra}")
        for name in names:
            value = entry[name]
            if name in NUMBERS:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ConfigurationError(f"{where}: {name} {value!r} is not a number")
            elif not isinstance(value, str):
                raise ConfigurationError(f"{where}: {name} {value!r} is not a string")
        configuration = Configuration(**{name: entry[name] for name in names})
        _check_entry(configuration, where)
        if configuration.name in seen:
            raise ConfigurationError(f"{where}: name {configuration.name} appears twice")
        seen.add(configuration.name)
        found.append(configuration)
    return found


def _check_entry(configuration, where):
    for name in NUMBERS - {"target"}:
        value = getattr(configuration, name)
        if not math.isfinite(value):
            raise ConfigurationError(f"{where}: {name} is {value!r}")
        if value < 0 or (value == 0 and name not in NOT_NEGATIVE):
            raise ConfigurationError(f"{where}: {name} is {value!r}, must be positive")
    if configuration.group not in GROUPS:
        raise ConfigurationError(f"{where}: group {configuration.group!r} not in {GROUPS}")
    if configuration.pole_class not in (delaylib.REAL, delaylib.DOUBLE, delaylib.COMPLEX):
        raise ConfigurationError(f"{where}: pole class {configuration.pole_class!r} unknown")
    if configuration.solved not in SOLVED:
        raise ConfigurationError(f"{where}: solved {configuration.solved!r} not in {SOLVED}")
    if configuration.group != "long" and not math.isfinite(configuration.target):
        raise ConfigurationError(f"{where}: target {configuration.target!r} is not a number")


# inputs of the generator

def read_pins(path):
    """Input pin capacitances of a written library as [('CELL PIN', fF)]."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise ConfigurationError(f"library missing: {path}")
    library = parse_liberty(path.read_text())
    unit = library["capacitive_load_unit"]
    if unit is None or len(unit) != 2 or float(unit[0]) != 1 or str(unit[1]).lower() != "pf":
        raise ConfigurationError(f"{path}: capacitive_load_unit {unit}, not 1 pf")
    pins = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) != "input":
                continue
            # round to the library's six digits, in fF
            capacitance = float(f"{float(pin['capacitance']) * 1e3:.6g}")
            pins.append((f"{cell.args[0]} {pin.args[0]}", capacitance))
    if not pins:
        raise ConfigurationError(f"{path}: no input pin")
    return pins


def generate_file(corner_set, build, command, generator, seed=SEED):
    """Generate and write tests/cases/wires/SET.toml from the build's tables."""
    build = Path(build)
    corners, _ = cornerlib.corner_set(corner_set)
    layers = read_layers(build / TABLE)
    drivers = []
    for corner in corners:
        for row in drivelib.read_drive(build / "drive" / f"{corner.name}.csv"):
            drivers.append((f"{row.cell} {row.edge} {corner.name}", row.rs_ohm))
    typical = next((corner for corner in corners if corner.process == "typ"), corners[0])
    pins = read_pins(build / "liberty" / f"gust_{typical.name}.lib")
    configurations = generate(layers, drivers, pins, corner_set, seed)
    return write_configurations(
        CASES / f"{corner_set}.toml", configurations, command, generator, corner_set, seed
    )
