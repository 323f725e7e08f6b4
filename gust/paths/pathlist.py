"""Path list"""

import math
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from gust import corners as cornerlib
from gust import kit as kitlib
from gust.wires.configurations import CONDUCTANCE_S_PER_UM, INDUCTANCE_PH_PER_UM

# the project's path list
PATHS = Path("tests") / "cases" / "paths.toml"

# keys of each entry
PATH_KEYS = {"name", "note", "slew_ns", "load_pf", "stages", "sdf"}
CELL_KEYS = {"cell", "pin", "sides"}
WIRE_KEYS = {"wire", "length_um", "rw_over_rs", "inductance_ph_per_um", "conductance_s_per_um"}

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# declarations of a path's SDF view at one corner and input edge
GATED = "gated"
MAPPED = "mapped"
DECLARATIONS = (GATED, MAPPED)
INPUT_EDGES = ("rise", "fall")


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
    """One wire between two stages, in the list's units.

    A wire is given either by its length or by rw_over_rs, its resistance as
    a ratio to its driving arc's Rs, and length_um is then None until the
    path is sized at a corner.
    """

    layer: str
    length_um: float | None
    inductance_ph_per_um: float
    conductance_s_per_um: float
    rw_over_rs: float | None = None

    def sized(self, length_um):
        """The wire with its length at one corner."""
        return replace(self, length_um=length_um)


@dataclass(frozen=True)
class PathCase:
    """One path: input slew, stages in order and the output load."""

    name: str
    note: str
    slew_ns: float
    load_pf: float
    stages: tuple
    sdf: tuple = ()

    @property
    def cells(self):
        return [stage for stage in self.stages if isinstance(stage, CellStage)]

    @property
    def wires(self):
        return [stage for stage in self.stages if isinstance(stage, WireStage)]

    @property
    def sized(self):
        """Whether every wire of the path has a length."""
        return all(wire.length_um is not None for wire in self.wires)

    def with_lengths(self, lengths):
        """The path with its wires, in path order, given these lengths in um."""
        lengths = list(lengths)
        if len(lengths) != len(self.wires):
            raise PathError(
                f"path {self.name}: {len(lengths)} lengths for {len(self.wires)} wires"
            )
        stages = []
        for stage in self.stages:
            if isinstance(stage, WireStage):
                stage = stage.sized(lengths.pop(0))
            stages.append(stage)
        return replace(self, stages=tuple(stages))

    def declaration(self, corner_name, input_edge):
        """Whether the path's SDF view is gated or mapped at a corner and input edge.

        A path without wires is gated, since its SDF view holds no wire. A
        wired path that declares nothing for the corner fails.
        """
        if input_edge not in INPUT_EDGES:
            raise PathError(f"path {self.name}: unknown input edge {input_edge!r}")
        if not self.wires:
            return GATED
        declared = dict(self.sdf)
        for key in ((corner_name, input_edge), (corner_name, "*"), ("*", "*")):
            if key in declared:
                return declared[key]
        raise PathError(
            f"path {self.name}: no sdf declaration for {corner_name}, input {input_edge}"
        )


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

    # SDF declarations of a wired path
    wired = any(isinstance(stage, WireStage) for stage in read)
    if "sdf" in entry and not wired:
        raise PathError(f"{where}: sdf is declared, but the path has no wire")
    if wired and "sdf" not in entry:
        raise PathError(f"{where}: no sdf declaration ({' or '.join(DECLARATIONS)}) for its wires")
    sdf = _read_declarations(entry["sdf"], where) if wired else ()
    return PathCase(name, note, slew, load, tuple(read), sdf)


def _corner_name(name, where):
    try:
        cornerlib.parse_corner(name)
    except ValueError as error:
        raise PathError(f"{where}: {error}") from None
    return name


def _declared(value, where):
    if value not in DECLARATIONS:
        raise PathError(f"{where}: sdf {value!r} is neither {' nor '.join(DECLARATIONS)}")
    return value


def _read_declarations(value, where):
    """(corner, input edge) and declaration pairs; '*' stands for any."""
    if isinstance(value, str):
        return ((("*", "*"), _declared(value, where)),)
    if not isinstance(value, dict) or not value:
        raise PathError(f"{where}: sdf is not a declaration or a table of corners")
    pairs = []
    for corner_name, declared in value.items():
        _corner_name(corner_name, where)
        if isinstance(declared, str):
            pairs.append(((corner_name, "*"), _declared(declared, where)))
            continue
        if not isinstance(declared, dict) or set(declared) != set(INPUT_EDGES):
            raise PathError(
                f"{where}: sdf at {corner_name} is not a declaration or a table of rise and fall"
            )
        for input_edge in INPUT_EDGES:
            pairs.append(((corner_name, input_edge), _declared(declared[input_edge], where)))
    return tuple(pairs)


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

    # a length, or a ratio to the driving arc's Rs
    given = [key for key in ("length_um", "rw_over_rs") if key in stage]
    if len(given) != 1:
        raise PathError(
            f"{where}: wire on {layer} needs one of length_um and rw_over_rs, not"
            f" {' and '.join(given) or 'neither'}"
        )
    length = ratio = None
    if "length_um" in stage:
        length = _positive(stage["length_um"], "length_um", where)
    else:
        ratio = _positive(stage["rw_over_rs"], "rw_over_rs", where)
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
    return WireStage(
        layer, length, values["inductance_ph_per_um"], values["conductance_s_per_um"], ratio
    )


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
