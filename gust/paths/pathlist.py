"""Path list"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.wires.configurations import CONDUCTANCE_S_PER_UM, INDUCTANCE_PH_PER_UM

# the project's path list
PATHS = Path("tests") / "cases" / "paths.toml"

# keys of each entry
PATH_KEYS = {"name", "note", "slew_ns", "load_pf", "stages"}
CELL_KEYS = {"cell", "pin", "sides"}
WIRE_KEYS = {"wire", "length_um", "inductance_ph_per_um", "conductance_s_per_um"}

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class PathError(ValueError):
    """A path list entry that gust cannot use."""


@dataclass(frozen=True)
class CellStage:
    """One cell on a path: the input pin it is entered by and its side inputs."""

    cell: str
    pin: str
    output: str
    sides: tuple

    @property
    def levels(self):
        return dict(self.sides)


@dataclass(frozen=True)
class WireStage:
    """One wire between two stages, in the list's units."""

    layer: str
    length_um: float
    inductance_ph_per_um: float
    conductance_s_per_um: float


@dataclass(frozen=True)
class PathCase:
    """One path: input slew, stages in order and the output load."""

    name: str
    note: str
    slew_ns: float
    load_pf: float
    stages: tuple

    @property
    def cells(self):
        return [stage for stage in self.stages if isinstance(stage, CellStage)]

    @property
    def wires(self):
        return [stage for stage in self.stages if isinstance(stage, WireStage)]


def read_paths(path, kit, layers):
    """Paths of a list, each checked against the kit's cells and the layer table.

    layers maps a layer name to its row of the layer table. Any flaw fails
    with the file, the path and what is wrong.
    """
    path = Path(path)
    if not path.is_file():
        raise PathError(f"path list missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"path list {path} is not readable: {error}") from None
    unknown = sorted(set(data) - {"path"})
    if unknown:
        raise PathError(f"{path}: unknown key {unknown[0]!r}")
    entries = data.get("path")
    if not isinstance(entries, list) or not entries:
        raise PathError(f"{path}: no [[path]] entry")

    paths = []
    names = set()
    for number, entry in enumerate(entries, start=1):
        where = f"{path}, path {number}"
        case = _read_path(entry, where, kit, layers)
        if case.name in names:
            raise PathError(f"{where}: name {case.name!r} appears twice")
        names.add(case.name)
        paths.append(case)
    return paths


def _read_path(entry, where, kit, layers):
    if not isinstance(entry, dict):
        raise PathError(f"{where}: not a table")
    unknown = sorted(set(entry) - PATH_KEYS)
    if unknown:
        raise PathError(f"{where}: unknown key {unknown[0]!r}")
    for key in ("name", "slew_ns", "load_pf", "stages"):
        if key not in entry:
            raise PathError(f"{where}: no {key}")
    name = entry["name"]
    if not isinstance(name, str) or not _NAME.match(name):
        raise PathError(f"{where}: name {name!r} is not a lower-case identifier")
    where = f"{where} ({name})"
    slew = _positive(entry["slew_ns"], "slew_ns", where)
    load = _positive(entry["load_pf"], "load_pf", where)
    note = entry.get("note", "")
    if not isinstance(note, str):
        raise PathError(f"{where}: note is not a string")

    stages = entry["stages"]
    if not isinstance(stages, list) or not stages:
        raise PathError(f"{where}: stages is not a list of stages")
    read = []
    for index, stage in enumerate(stages, start=1):
        at = f"{where}, stage {index}"
        if not isinstance(stage, dict):
            raise PathError(f"{at}: not a table")
        if "cell" in stage and "wire" in stage:
            raise PathError(f"{at}: both a cell and a wire")
        if "cell" in stage:
            read.append(_read_cell(stage, at, kit))
        elif "wire" in stage:
            read.append(_read_wire(stage, at, layers))
        else:
            raise PathError(f"{at}: neither a cell nor a wire")

    # check the order of stages
    if not isinstance(read[0], CellStage):
        raise PathError(f"{where}: the first stage is a wire, not a cell")
    for first, second in zip(read, read[1:]):
        if isinstance(first, WireStage) and isinstance(second, WireStage):
            raise PathError(f"{where}: two wires follow each other")
    return PathCase(name, note, slew, load, tuple(read))


def _positive(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PathError(f"{where}: {key} {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise PathError(f"{where}: {key} {value!r} is not above zero")
    return float(value)


def _read_cell(stage, where, kit):
    unknown = sorted(set(stage) - CELL_KEYS)
    if unknown:
        raise PathError(f"{where}: unknown key {unknown[0]!r}")
    cell = stage["cell"]
    if cell not in cornerlib.CELLS_CI:
        raise PathError(
            f"{where}: unknown cell {cell!r}; gust builds {', '.join(cornerlib.CELLS_CI)}"
        )
    try:
        inputs, outputs = kitlib.cell_pins(kit, cell)
    except kitlib.KitError as error:
        raise PathError(f"{where}: {error}") from None
    if "pin" not in stage:
        raise PathError(f"{where}: no pin")
    pin = stage["pin"]
    if pin not in inputs:
        raise PathError(f"{where}: {cell} has no input pin {pin!r}; its inputs are {', '.join(inputs)}")

    # every other input held at 0 or 1
    sides = stage.get("sides", {})
    if not isinstance(sides, dict):
        raise PathError(f"{where}: sides is not a table")
    others = [name for name in inputs if name != pin]
    for side in sides:
        if side not in others:
            raise PathError(f"{where}: {cell} has no side input {side!r}")
    for side in others:
        if side not in sides:
            raise PathError(f"{where}: side input {side} of {cell} is not set")
        level = sides[side]
        if isinstance(level, bool) or not isinstance(level, int) or level not in (0, 1):
            raise PathError(f"{where}: side input {side} is {sides[side]!r}, not 0 or 1")
    levels = tuple((side, int(sides[side])) for side in others)
    return CellStage(cell, pin, outputs[0], levels)


def _read_wire(stage, where, layers):
    unknown = sorted(set(stage) - WIRE_KEYS)
    if unknown:
        raise PathError(f"{where}: unknown key {unknown[0]!r}")
    layer = stage["wire"]
    if layer not in layers:
        raise PathError(f"{where}: unknown layer {layer!r}; known: {', '.join(layers)}")
    if "length_um" not in stage:
        raise PathError(f"{where}: wire on {layer} has no length_um")
    length = _positive(stage["length_um"], "length_um", where)
    values = {}
    for key, sweep in (
        ("inductance_ph_per_um", INDUCTANCE_PH_PER_UM),
        ("conductance_s_per_um", CONDUCTANCE_S_PER_UM),
    ):
        if key not in stage:
            raise PathError(f"{where}: wire on {layer} has no {key}")
        value = stage[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value not in sweep:
            raise PathError(
                f"{where}: {key} {value!r} is not in the plan's sweep"
                f" ({', '.join(f'{step:g}' for step in sweep)})"
            )
        values[key] = float(value)
    return WireStage(layer, length, values["inductance_ph_per_um"], values["conductance_s_per_um"])


def side_state(stage, cell_logic, where=""):
    """The cell's side state that the stage's side inputs select.

    A stage under whose side inputs the output does not follow the pin
    fails, naming them.
    """
    for state in cell_logic.states:
        if state.pin == stage.pin and state.output == stage.output and state.levels == stage.levels:
            return state
    shown = ", ".join(f"{pin} = {level}" for pin, level in stage.sides) or "no side inputs"
    raise PathError(
        f"{where}{stage.cell} {stage.output} does not follow {stage.pin} under {shown}"
    )


def corners_of(case, corner_set_names):
    """Corners of the named sets whose cell list holds every cell of the path."""
    cells = {stage.cell for stage in case.cells}
    found = []
    for name in corner_set_names.split(","):
        set_corners, set_cells = cornerlib.corner_set(name.strip())
        if cells <= set(set_cells):
            found += [corner for corner in set_corners if corner not in found]
    return found
