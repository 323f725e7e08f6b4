"""Kit access"""

import hashlib
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# stand-alone header defaults carried into every library
HEADER_DEFAULTS = [
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_leakage_power_density",
    "default_max_capacitance",
    "default_max_fanout",
    "default_max_transition",
    "default_output_pin_cap",
]

HEADER_THRESHOLDS = [
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
]

HEADER_UNITS = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
]

# shipped library read for each process
HEADER_SOURCE = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class KitError(RuntimeError):
    """A kit file or name that gust cannot use."""


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def stdcell(self):
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def spice_netlist(self):
        return self.stdcell / "spice" / "sg13g2_stdcell.spice"

    @property
    def verilog(self):
        return self.stdcell / "verilog" / "sg13g2_stdcell.v"

    @property
    def lef(self):
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def corner_lib(self):
        return self.models / "cornerMOSlv.lib"

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def versions(self):
        return self.root / "versions.txt"

    def liberty(self, process):
        return self.stdcell / "lib" / HEADER_SOURCE[process]

    def require(self, *paths):
        """Fail with the path of the first kit file that is missing."""
        for path in paths:
            if not Path(path).is_file():
                raise KitError(f"kit file missing: {path}")


def open_kit(name=None, pdk_root=None):
    """Return the kit, refusing any kit but ihp-sg13g2 and any missing file."""
    name = name or os.environ.get("GUST_KIT", KIT_NAME)
    if name != KIT_NAME:
        raise KitError(f"unsupported kit {name!r}; gust characterises {KIT_NAME} only")
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = Kit(pdk_root / name)
    if not kit.root.is_dir():
        raise KitError(f"kit folder missing: {kit.root}")
    kit.require(kit.spice_netlist, kit.verilog, kit.lef, kit.corner_lib, kit.spiceinit)
    return kit


# files whose contents every deck depends on
MODEL_FILES = ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"]


@lru_cache(maxsize=4)
def kit_version(kit):
    """Name the kit release and model file, for deck title lines.

    A digest of the model files and the cell netlist is added, so that a kit
    whose versions.txt stays the same but whose models change still changes
    every cache key.
    """
    kit.require(kit.versions)
    text = kit.versions.read_text()
    release = " ".join(line.strip() for line in text.splitlines() if line.strip())
    digest = hashlib.sha256()
    for path in [kit.models / name for name in MODEL_FILES] + [kit.spice_netlist]:
        kit.require(path)
        digest.update(path.read_bytes())
    return f"{KIT_NAME} [{release}] {kit.corner_lib} sha256:{digest.hexdigest()[:16]}"


# pins and directions from the Verilog model
_MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)^\s*endmodule", re.S | re.M)
_DECLARATION = re.compile(r"^\s*(input|output|inout)\s+([^;]+);", re.M)


@lru_cache(maxsize=4)
def _verilog_modules(path):
    modules = {}
    for match in _MODULE.finditer(Path(path).read_text()):
        name, body = match.group(1), match.group(3)
        body = body.split("specify")[0]
        pins = {}
        for direction, names in _DECLARATION.findall(body):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        modules[name] = pins
    return modules


def cell_pins(kit, cell):
    """Return (inputs, outputs) of a cell, in the Verilog model's order."""
    modules = _verilog_modules(str(kit.verilog))
    if cell not in modules:
        raise KitError(f"unknown cell {cell!r}: not in {kit.verilog}")
    pins = modules[cell]
    inputs = [pin for pin, direction in pins.items() if direction == "input"]
    outputs = [pin for pin, direction in pins.items() if direction == "output"]
    if not inputs or not outputs:
        raise KitError(f"cell {cell!r} has no input or no output in {kit.verilog}")
    return inputs, outputs


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def check_cells(kit, cells):
    """Refuse the first cell that the kit's SPICE netlist or Verilog model lacks."""
    for cell in cells:
        subckt_ports(kit, cell)
        cell_pins(kit, cell)


def subckt_ports(kit, cell):
    """Return the port order of the cell's subcircuit in the kit netlist."""
    for match in _SUBCKT.finditer(kit.spice_netlist.read_text()):
        if match.group(1) == cell:
            return match.group(2).split()
    raise KitError(f"unknown cell {cell!r}: the kit has no subcircuit of it in {kit.spice_netlist}")


_MACRO = re.compile(r"^MACRO\s+(\S+)(.*?)^END\s+\1", re.S | re.M)
_SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


def cell_area(kit, cell):
    """Return the cell area in um2 from the LEF abstract's size."""
    for match in _MACRO.finditer(kit.lef.read_text()):
        if match.group(1) == cell:
            size = _SIZE.search(match.group(2))
            if size is None:
                raise KitError(f"no SIZE for {cell} in {kit.lef}")
            return round(float(size.group(1)) * float(size.group(2)), 6)
    raise KitError(f"unknown cell {cell!r}: no MACRO in {kit.lef}")


def read_header(kit, process):
    """Read units, thresholds, defaults and templates from the shipped library.

    Only the header is parsed. Wire-load groups and the defaults that name
    them are left out, because the written library has no such groups.
    """
    from liberty.parser import parse_liberty

    path = kit.liberty(process)
    kit.require(path)
    text = path.read_text()
    cut = text.find("\n  cell (")
    if cut < 0:
        raise KitError(f"no cell group in {path}")
    library = parse_liberty(text[:cut] + "\n}\n")

    values = {}
    for attribute in library.attributes:
        values[attribute.name] = attribute.value
    wanted = HEADER_UNITS + HEADER_THRESHOLDS + HEADER_DEFAULTS + ["nom_process"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise KitError(f"header of {path} lacks {', '.join(missing)}")
    header = {name: values[name] for name in wanted}

    templates = {}
    for group in library.groups:
        if group.group_name != "lu_table_template":
            continue
        attributes = {attribute.name: attribute.value for attribute in group.attributes}
        templates[str(group.args[0])] = {
            "variable_1": str(attributes.get("variable_1")),
            "variable_2": str(attributes.get("variable_2")),
            "index_1": _numbers(attributes.get("index_1")),
            "index_2": _numbers(attributes.get("index_2")),
        }
    header["templates"] = templates
    return header


def _number(value, what):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{what} is not a number: {value!r}") from None


def _numbers(value):
    if value is None:
        return []
    text = " ".join(str(item) for item in value)
    return [float(number) for number in re.split(r"[,\s\"]+", text) if number]


# delay tables whose index a cell's template must share
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def cell_index(kit, cell, process):
    """Slew and load index of one cell's delay tables in the shipped library.

    Only the cell's own group is parsed, and of it only each delay table's
    index and the output's max_capacitance, never a table value. The kit
    scales each cell's load index with its drive. Every delay table of the
    cell must share one index. Returns {"index_1", "index_2", "max_capacitance"}.
    """
    from liberty.parser import parse_liberty

    path = kit.liberty(process)
    kit.require(path)
    text = path.read_text()
    start = text.find(f"\n  cell ({cell}) {{")
    if start < 0:
        raise KitError(f"unknown cell {cell!r}: no cell group in {path}")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end >= 0 else text.rfind("}")]
    try:
        group = parse_liberty("library (cell_index) {" + body + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        # liberty-parser raises the exceptions of its own parser, a package gust does not import
        raise KitError(f"cell group of {cell} in {path} is not readable: {error}") from None

    # gather the index of every delay table and the output's max_capacitance
    indices = set()
    limits = []
    for pin in group.get_groups("pin"):
        if str(pin["direction"]).strip('"') != "output":
            continue
        if pin["max_capacitance"] is not None:
            limits.append(_number(pin["max_capacitance"], f"max_capacitance of {cell} in {path}"))
        for timing in pin.get_groups("timing"):
            for name in DELAY_TABLES:
                for table in timing.get_groups(name):
                    indices.add((
                        tuple(_numbers(table["index_1"])), tuple(_numbers(table["index_2"]))
                    ))
    if len(indices) != 1:
        raise KitError(f"{cell} in {path} has {len(indices)} delay table indices, not one")
    slews, loads = next(iter(indices))
    if not slews or not loads:
        raise KitError(f"{cell} in {path} has an empty delay table index")
    if len(limits) != 1:
        raise KitError(f"{cell} in {path} has {len(limits)} output max_capacitance values, not one")
    return {"index_1": list(slews), "index_2": list(loads), "max_capacitance": limits[0]}
