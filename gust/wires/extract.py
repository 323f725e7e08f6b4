"""Wire extraction in Magic"""

import csv
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gust import kit as kitlib
from gust.progress import GENERATOR, say

SCRIPT = Path(__file__).resolve().parent / "extract.tcl"
LENGTH_UM = 100.0
PORT = "wire"
MAGIC = "magic"
MAGIC_TIMEOUT = 120
TABLE = Path("wires") / "layers.csv"
COLUMNS = [
    "layer", "magic_layer", "kit_name", "width_um", "length_um",
    "r_ohm", "c_ff", "r_ohm_per_um", "c_ff_per_um",
]
NUMBERS = COLUMNS[3:]

# per-unit columns are written to 6 digits, so a reader allows this much
PER_UNIT_ROUNDING = 1e-5


class ExtractError(RuntimeError):
    """A Magic run, netlist or layer table that gust cannot use."""


@dataclass(frozen=True)
class Layer:
    name: str
    magic: str
    kit: str
    rule: str


# routing layers by project name, Magic type, kit name and width rule
LAYERS = [
    Layer("metal1", "metal1", "Metal1", "M1.a"),
    Layer("metal2", "metal2", "Metal2", "M2.a"),
    Layer("metal3", "metal3", "Metal3", "M3.a"),
    Layer("metal4", "metal4", "Metal4", "M4.a"),
    Layer("metal5", "metal5", "Metal5", "M5.a"),
    Layer("metal6", "metal6", "TopMetal1", "TM1.a"),
    Layer("metal7", "metal7", "TopMetal2", "TM2.a"),
]
LAYER_NAMES = [layer.name for layer in LAYERS]


def magic_folder(kit):
    return kit.root / "libs.tech" / "magic"


def magicrc(kit):
    return magic_folder(kit) / f"{kitlib.KIT_NAME}.magicrc"


# kit tech files
_DRC_SCALE = re.compile(r"^\s*scalefactor\s+(\d+)\s*$", re.M)
_CIF_SCALE = re.compile(r"^\s*scalefactor\s+(\d+)\s+nanometers\s*$", re.M)
_WIDTH_RULE = re.compile(r'^\s*width\s+\S+\s+(\d+)\s+"[^"]*\(([^)]+)\)"', re.M)


def minimum_widths(kit):
    """Return the minimum widths in um of each width rule, by rule name.

    The widths are the `width` rules of the Magic DRC deck
    (ihp-sg13g2-drc.tech) named by the layout rule in their message, M1.a to
    TM2.a. The deck states them in lambda over its scalefactor, and the
    gdsii output style (ihp-sg13g2-cifout.tech) gives lambda in nanometres.
    """
    folder = magic_folder(kit)
    drc_path = folder / f"{kitlib.KIT_NAME}-drc.tech"
    cif_path = folder / f"{kitlib.KIT_NAME}-cifout.tech"
    kit.require(drc_path, cif_path)
    drc = drc_path.read_text()
    drc_scale = _DRC_SCALE.search(drc)
    cif_scale = _CIF_SCALE.search(cif_path.read_text())
    if drc_scale is None:
        raise ExtractError(f"no scalefactor in {drc_path}")
    if cif_scale is None:
        raise ExtractError(f"no scalefactor in nanometers in {cif_path}")
    nanometres = int(cif_scale.group(1)) / int(drc_scale.group(1))

    # keep every value of a rule, which may recur for other types
    widths = {}
    for value, rule in _WIDTH_RULE.findall(drc):
        widths.setdefault(rule, set()).add(round(int(value) * nanometres / 1000, 6))
    return widths


def layer_width(widths, layer):
    """Return the one minimum width the layer's rule gives, in um."""
    values = sorted(widths.get(layer.rule, ()))
    if not values:
        raise ExtractError(f"no width rule {layer.rule} for {layer.name} in the kit's DRC deck")
    if len(values) > 1:
        raise ExtractError(f"width rule {layer.rule} for {layer.name} has values {values} um")
    if not values[0] > 0:
        raise ExtractError(f"width rule {layer.rule} for {layer.name} is {values[0]} um")
    return values[0]


def magic_version(magic=MAGIC):
    """Return Magic's version string, failing if Magic does not run."""
    if shutil.which(magic) is None:
        raise ExtractError(f"Magic not found: {magic!r} is not on PATH")
    try:
        result = subprocess.run(
            [magic, "--version"], capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
            stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{magic} --version ran over {MAGIC_TIMEOUT} s")
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise ExtractError(f"{magic} --version failed: {result.stderr.strip()}")
    return version


# Magic run

def run_magic(magic_layer, width, length, folder, rcfile, magic=MAGIC):
    """Draw and extract one wire in a fresh run folder and return the netlist path."""
    rcfile = Path(rcfile)
    if not rcfile.is_file():
        raise ExtractError(f"magicrc missing: {rcfile}")
    if shutil.which(magic) is None:
        raise ExtractError(f"Magic not found: {magic!r} is not on PATH")

    # empty the run folder, so that no file of an earlier run is read
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # write the run script
    cell = f"wire_{magic_layer}"
    (folder / "run.tcl").write_text(
        f"set tech {kitlib.KIT_NAME}\n"
        f"set layer {magic_layer}\n"
        f"set width {width}\n"
        f"set length {length}\n"
        f"set port {PORT}\n"
        f"set cell {cell}\n"
        f"source {{{SCRIPT}}}\n"
    )

    # run Magic with no terminal to fall back to
    log = folder / "magic.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"]
    try:
        result = subprocess.run(
            command, cwd=folder, capture_output=True, text=True,
            timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic ran over {MAGIC_TIMEOUT} s on {magic_layer}, see {folder}")
    log.write_text(result.stdout + "\n--- stderr ---\n" + result.stderr)
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        reason = lines[-1] if lines else f"exit status {result.returncode}"
        raise ExtractError(f"Magic failed on {magic_layer}: {reason} (log {log})")

    netlist = folder / f"{cell}.spice"
    if not netlist.is_file():
        raise ExtractError(f"Magic wrote no netlist for {magic_layer} (log {log})")
    return netlist


# netlist

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
           "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


def spice_value(text):
    """Return the value of a SPICE number such as 8.52565f."""
    match = _VALUE.match(text)
    if match is None:
        raise ExtractError(f"unparsed SPICE value {text!r}")
    scale = _SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_netlist(path, port=PORT):
    """Return (end-to-end R in ohm, total C to substrate in fF) of the wire.

    The resistors must form one chain along the wire's net, and every
    capacitor must join a node of that chain to one other node, the
    substrate. Any other line fails.
    """
    resistors, capacitors = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split(" $")[0].strip()
        if not text or text.startswith("*") or text.lower() == ".end":
            continue
        fields = text.split()
        kind = fields[0][0].upper()
        if kind not in "RC" or len(fields) != 4:
            raise ExtractError(f"unexpected line {number} in {path}: {line!r}")
        value = spice_value(fields[3])
        if not value > 0:
            raise ExtractError(f"{fields[0]} is {fields[3]} in {path}, must be positive")
        (resistors if kind == "R" else capacitors).append((fields[1], fields[2], value))

    if not resistors:
        raise ExtractError(f"no resistor in {path}, the wire was not extracted with resistance")
    if not capacitors:
        raise ExtractError(f"no capacitor in {path}")

    # check the resistors form a chain on the wire's net
    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    strangers = [node for node in neighbours if node != port and not node.startswith(port + ".")]
    ends = [node for node, near in neighbours.items() if len(near) == 1]
    if strangers:
        raise ExtractError(f"resistor on {strangers[0]}, not on net {port}, in {path}")
    chain = len(resistors) == len(neighbours) - 1 and len(ends) == 2
    if not chain or any(len(near) > 2 for near in neighbours.values()):
        raise ExtractError(f"resistors in {path} do not form one chain between two ends")

    # Take the resistance as the netlist gives it. ext2spice adds 0.5 mOhm to
    # each resistor it reads from the .res.ext file, a rounding term from when
    # values were whole milliohms, which is 0.09 % of TopMetal2's 0.55 ohm.
    resistance = sum(value for _, _, value in resistors)

    # sum the capacitors, each from the wire to the substrate
    substrates = set()
    for first, second, _ in capacitors:
        outside = [node for node in (first, second) if node not in neighbours]
        if len(outside) != 1:
            raise ExtractError(f"capacitor {first} {second} in {path} is not wire to substrate")
        substrates.add(outside[0])
    if len(substrates) != 1:
        raise ExtractError(f"capacitors in {path} reach {len(substrates)} substrate nodes")
    capacitance = sum(value for _, _, value in capacitors) * 1e15
    return resistance, capacitance


def check_geometry(ext_path, width, length, port=PORT):
    """Fail unless the extracted net has the drawn wire's area and perimeter."""
    ext_path = Path(ext_path)
    if not ext_path.is_file():
        raise ExtractError(f"extraction file missing: {ext_path}")
    scale = node = None
    for line in ext_path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["scale"]:
            scale = float(fields[3])
        if fields[:2] == ["node", f'"{port}"']:
            node = fields
    if scale is None or node is None:
        raise ExtractError(f"no scale or no node {port} in {ext_path}")

    # add area and perimeter over the resistance classes, in units of scale centimicrons
    unit = scale * 0.01
    counts = [int(field) for field in node[7:]]
    area = sum(counts[0::2]) * unit * unit
    perimeter = sum(counts[1::2]) * unit
    if not math.isclose(area, width * length, rel_tol=1e-6):
        raise ExtractError(f"net {port} in {ext_path} has area {area} um2, drawn {width * length}")
    if not math.isclose(perimeter, 2 * (width + length), rel_tol=1e-6):
        raise ExtractError(f"net {port} in {ext_path} has perimeter {perimeter} um")
    return area, perimeter


def extract_layer(layer, width, folder, rcfile, length=LENGTH_UM, magic=MAGIC):
    """Extract one layer's wire and return its table row."""
    netlist = run_magic(layer.magic, width, length, folder, rcfile, magic)
    check_geometry(netlist.with_suffix(".ext"), width, length)
    resistance, capacitance = read_netlist(netlist)
    return {
        "layer": layer.name,
        "magic_layer": layer.magic,
        "kit_name": layer.kit,
        "width_um": width,
        "length_um": length,
        "r_ohm": resistance,
        "c_ff": capacitance,
        "r_ohm_per_um": resistance / length,
        "c_ff_per_um": capacitance / length,
    }


# layer table

def _number(value):
    return f"{value:.6g}"


def write_table(path, rows, command, tool):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {GENERATOR} with {command}, from {tool}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(
                [_number(row[name]) if name in NUMBERS else row[name] for name in COLUMNS]
            )
    return path


def read_layers(path, layers=LAYER_NAMES):
    """Return the layer table as {layer: row}, failing on any flaw it finds."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"layer table missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise ExtractError(f"{path} does not begin with a comment naming its generator")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != COLUMNS:
        raise ExtractError(f"{path} header is not {','.join(COLUMNS)}")

    table = {}
    for number, fields in enumerate(rows[1:], 3):
        if len(fields) != len(COLUMNS):
            raise ExtractError(f"{path} line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        for name in NUMBERS:
            try:
                row[name] = float(row[name])
            except ValueError:
                raise ExtractError(f"{path} line {number}: {name} {row[name]!r} is not a number")
            if not (row[name] > 0 and math.isfinite(row[name])):
                raise ExtractError(
                    f"{path} line {number}: {name} of {row['layer']} is {row[name]},"
                    " must be positive"
                )
        for total, unit in (("r_ohm", "r_ohm_per_um"), ("c_ff", "c_ff_per_um")):
            per_unit = row[total] / row["length_um"]
            if not math.isclose(per_unit, row[unit], rel_tol=PER_UNIT_ROUNDING):
                raise ExtractError(
                    f"{path} line {number}: {unit} of {row['layer']} is {row[unit]},"
                    f" not {total} over length_um, {per_unit:.6g}"
                )
        if row["layer"] in table:
            raise ExtractError(f"{path} line {number}: layer {row['layer']} appears twice")
        table[row["layer"]] = row

    missing = [name for name in layers if name not in table]
    if missing:
        raise ExtractError(f"{path} lacks layer {', '.join(missing)}")
    return table


# stage

def extract(build, command, layers=LAYERS, magic=MAGIC):
    """Extract every layer and write build/wires/layers.csv."""
    # remove the old table, so that a failed run leaves none to read
    (Path(build) / TABLE).unlink(missing_ok=True)

    kit = kitlib.open_kit()
    rcfile = magicrc(kit)
    kit.require(rcfile)
    version = magic_version(magic)
    widths = minimum_widths(kit)
    runs = Path(build) / "wires" / "magic"
    say(f"extracting {len(layers)} wires of {LENGTH_UM:g} um in Magic {version} with {rcfile}")

    # run one Magic process per layer, side by side
    def one(layer):
        width = layer_width(widths, layer)
        return extract_layer(layer, width, runs / layer.name, rcfile, magic=magic)

    with ThreadPoolExecutor(max_workers=len(layers)) as pool:
        rows = list(pool.map(one, layers))

    for row in rows:
        say(
            f"{row['layer']:7} {row['kit_name']:10} width {row['width_um']:.2f} um"
            f"  R {row['r_ohm_per_um']:.6g} ohm/um  C {row['c_ff_per_um']:.6g} fF/um"
        )
    path = write_table(
        Path(build) / TABLE, rows, command,
        f"Magic {version} with {rcfile}, extract style ngspice()",
    )
    say(f"wrote {path}")
    return path
