"""Yosys mapping"""

import json
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from gust import corners as cornerlib

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "yosys"
GATE_MAP = CASES / "gates.v"

# ABC's own script for a cell library without scorr and dretime. Those two
# are sequential steps, and scorr warns on every combinational network.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put"

# time limit of one Yosys run in seconds
TIMEOUT = 120

# log lines that fail a library
OFFENDING = re.compile(r"Warning|ERROR|Error|is unknown")
PROVEN = "SAT proof finished - no model found: SUCCESS!"

_COMMENT = re.compile(r"/\*.*?\*/", re.S)
_CELL = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.M)


class MappingError(RuntimeError):
    """A library that Yosys could not map the design with."""


@dataclass(frozen=True)
class Design:
    """The mapping design of one corner set."""

    name: str
    top: str
    files: tuple
    gates: str
    cells: tuple

    @property
    def paths(self):
        return [CASES / name for name in self.files]


# ABC maps onto Yosys's fine-grained gates, and gates.v maps each gate onto
# one kit cell. ABC does not map onto the libraries themselves. Its read_lib
# refuses a library of fewer than three cell classes, as the inversion
# libraries are. With the six cells of ci, map stops with "Could not match
# both phases" and &nf fails an assertion, because no cell is a two-input
# AND, NAND, OR or NOR.
DESIGNS = {
    "ci": Design(
        "ci", "gust_map_ci", ("logic.v", "ci.v"), "NAND,XNOR,MUX,AOI3",
        tuple(cornerlib.CELLS_CI),
    ),
    "inversion": Design(
        "inversion", "gust_map_inversion", ("logic.v", "inversion.v"), "NAND",
        tuple(cornerlib.CELLS_INVERSION),
    ),
}


def design_for(cells):
    """The mapping design whose cells are exactly the given ones."""
    cells = sorted(cells)
    for design in DESIGNS.values():
        if sorted(design.cells) == cells:
            return design
    raise MappingError(f"no mapping design holds exactly the cells {', '.join(cells)}")


def library_cells(library):
    """Names of the cell groups of a Liberty file, outside its comments."""
    text = _COMMENT.sub("", Path(library).read_text(errors="replace"))
    return set(_CELL.findall(text))


def foreign_cells(counts, library):
    """Cell types of a netlist that the library does not hold, sorted."""
    return sorted(kind for kind in counts if kind not in library)


def check_cells(counts, library, design, name):
    """Fail on a foreign or internal cell, or on a set's cell that is absent."""
    foreign = foreign_cells(counts, library)
    internal = [kind for kind in foreign if kind.startswith("$")]
    if internal:
        raise MappingError(f"{name}: internal cells left unmapped: {', '.join(internal)}")
    if foreign:
        raise MappingError(f"{name}: cells not in the library: {', '.join(foreign)}")
    absent = [cell for cell in design.cells if cell not in counts]
    if absent:
        raise MappingError(f"{name}: the mapped netlist lacks {', '.join(absent)}")


def _map_script(library, design, gate_map, netlist):
    return "\n".join([
        f"read_liberty -lib {library}",
        f"read_verilog {' '.join(str(path) for path in design.paths)}",
        f"hierarchy -check -top {design.top}",
        "flatten -noscopeinfo",
        f"synth -noabc -top {design.top}",
        f"abc -g {design.gates} -script {ABC_SCRIPT}",
        f"techmap -map {gate_map}",
        "opt_clean",
        "check -assert",
        f"stat -liberty {library}",
        f"write_json {netlist}.json",
        f"write_verilog -noattr {netlist}.v",
        "",
    ])


def _proof_script(library, design, netlist):
    # Read the cells with their Liberty functions this time, so that the
    # proof also covers the gate map's tied and wired pins.
    return "\n".join([
        f"read_liberty {library}",
        f"read_verilog {' '.join(str(path) for path in design.paths)}",
        f"hierarchy -check -top {design.top}",
        f"rename {design.top} gold",
        f"read_verilog {netlist}.v",
        f"rename {design.top} gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts miter",
        "",
    ])


def _run(yosys, script, work, stage, name):
    """Run one Yosys script and fail on its exit code or any offending line."""
    script_path = work / f"{stage}.ys"
    log_path = work / f"{stage}.log"
    script_path.write_text(script)
    log_path.unlink(missing_ok=True)
    try:
        result = subprocess.run(
            [yosys, "-q", "-l", str(log_path), "-s", str(script_path)],
            cwd=work, capture_output=True, text=True, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise MappingError(f"{name}: yosys {stage} timed out after {TIMEOUT} s, see {log_path}") from None

    # find the first offending line of the log, then of the console
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    lines = log.splitlines() + result.stdout.splitlines() + result.stderr.splitlines()
    offending = [line.strip() for line in lines if OFFENDING.search(line)]
    if offending:
        raise MappingError(f"{name}: yosys {stage}: {offending[0]} (see {log_path})")
    if result.returncode != 0:
        last = (result.stderr.strip() or result.stdout.strip() or "no message").splitlines()[-1]
        raise MappingError(
            f"{name}: yosys {stage} exited with {result.returncode}: {last} (see {log_path})"
        )
    return log


def _netlist_counts(path, top, name):
    """Cell types and counts of the top module of a Yosys JSON netlist."""
    try:
        modules = json.loads(path.read_text())["modules"]
        cells = modules[top]["cells"]
        return dict(sorted(Counter(cell["type"] for cell in cells.values()).items()))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{name}: mapped netlist {path} is not readable: {error!r}") from None


def map_library(library, work, design, gate_map=GATE_MAP):
    """Map a corner set's design with one Liberty file and prove the result.

    Returns the cell counts of the mapped netlist, by cell name.
    """
    library = Path(library).resolve()
    work = Path(work).resolve()
    name = library.name

    # check the tool and the inputs
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError(f"{name}: yosys is not on PATH")
    if not library.is_file():
        raise MappingError(f"{name}: library missing: {library}")
    for path in [*design.paths, Path(gate_map)]:
        if not path.is_file():
            raise MappingError(f"{name}: design file missing: {path}")
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "mapped"
    for suffix in (".json", ".v"):
        netlist.with_suffix(suffix).unlink(missing_ok=True)

    # map the design
    _run(yosys, _map_script(library, design, Path(gate_map).resolve(), netlist), work, "map", name)
    counts = _netlist_counts(netlist.with_suffix(".json"), design.top, name)
    check_cells(counts, library_cells(library), design, name)

    # prove the mapped netlist equal to the design
    log = _run(yosys, _proof_script(library, design, netlist), work, "prove", name)
    if PROVEN not in log:
        raise MappingError(f"{name}: yosys prove did not report a finished proof (see {work / 'prove.log'})")
    return counts


def map_corners(names, build, say=print):
    """Map the design with the library of every corner of the sets.

    Prints the cells of each library and returns the number of failures.
    """
    corners, pairs = cornerlib.selection(names)
    build = Path(build)
    failures = 0
    for corner in corners:
        library = build / "liberty" / f"gust_{corner.name}.lib"
        cells = [cell for cell, at in pairs if at == corner]
        try:
            design = design_for(cells)
            counts = map_library(library, build / "yosys" / corner.name, design)
        except MappingError as error:
            say(f"FAIL: {error}")
            failures += 1
            continue

        # print the cells used
        say(f"{library}: {design.name} design, {sum(counts.values())} cells, proven equal")
        for cell, count in counts.items():
            say(f"  {cell:<20} {count:>4}")
    say(f"mapped {len(corners) - failures} of {len(corners)} libraries")
    return failures
