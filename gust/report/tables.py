"""Report tables"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from gust.paths.correlate import DEFAULT_CALCULATOR, median
from gust.paths.pathlist import DECLARATIONS, GATED
from gust.paths.report import CALCULATOR_COLUMNS, CSV_COLUMNS
from gust.paths.sta import CALCULATORS

VIEWS = ("spef", "sdf")
KINDS = ("cell", "wire")
EDGES = ("rise", "fall")

# numbers of a path row and of a stage row
PATH_NUMBERS = ("sta_ps", "spice_ps", "error_pct", "wire_share")
STAGE_NUMBERS = ("sta_ps", "spice_ps", "error_pct")
WIRE_NUMBERS = ("rw_ohm", "rs_ohm", "model_ps", "ladder_ps", "elmore_ps", "model_error_pct",
                "premise_pct")


class ReportError(ValueError):
    """A path report that the report stage cannot read."""


@dataclass(frozen=True)
class Row:
    """One row of a corner's paths.csv, its numbers read."""

    view: str
    calculator: str
    corner: str
    path: str
    input_edge: str
    row: str
    kind: str
    name: str
    arc_class: str
    declared: str
    numbers: dict


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {name} {text!r} is not finite")
    return value


def read_corner(path):
    """Rows of one corner's paths.csv; a missing file or any garbled row fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"path report missing: {path}; run gust paths for its corner first")
    with path.open(newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != CSV_COLUMNS:
        raise ReportError(f"{path} line 1: header is not the path stage's columns")
    rows = []
    for number, fields in enumerate(records[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(CSV_COLUMNS):
            raise ReportError(f"{where}: {len(fields)} fields, not {len(CSV_COLUMNS)}")
        record = dict(zip(CSV_COLUMNS, fields))
        if record["view"] not in VIEWS:
            raise ReportError(f"{where}: unknown view {record['view']!r}")
        if record["calculator"] not in (DEFAULT_CALCULATOR, *CALCULATORS):
            raise ReportError(f"{where}: unknown calculator {record['calculator']!r}")
        if record["input_edge"] not in EDGES:
            raise ReportError(f"{where}: unknown input edge {record['input_edge']!r}")
        if record["row"] == "path":
            if record["declared"] not in DECLARATIONS:
                raise ReportError(f"{where}: unknown declaration {record['declared']!r}")
            names = PATH_NUMBERS
        elif record["row"] == "stage":
            if record["kind"] not in KINDS:
                raise ReportError(f"{where}: unknown stage kind {record['kind']!r}")
            names = STAGE_NUMBERS + (WIRE_NUMBERS if record["kind"] == "wire" else ())
        else:
            raise ReportError(f"{where}: unknown row {record['row']!r}")
        numbers = {name: _number(record[name], name, where) for name in names}
        rows.append(Row(
            record["view"], record["calculator"], record["corner"], record["path"],
            record["input_edge"], record["row"], record["kind"], record["name"],
            record["class"], record["declared"], numbers,
        ))
    if not any(row.row == "path" for row in rows):
        raise ReportError(f"{path}: no path row")
    return rows


def read_calculators(path):
    """(calculator, refusal, warnings) of one corner's calculators.csv; a flaw fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"calculator list missing: {path}; run gust paths for its corner first")
    with path.open(newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != CALCULATOR_COLUMNS:
        raise ReportError(f"{path} line 1: header is not {','.join(CALCULATOR_COLUMNS)}")
    found = []
    for number, fields in enumerate(records[1:], start=2):
        if len(fields) != len(CALCULATOR_COLUMNS):
            raise ReportError(f"{path} line {number}: {len(fields)} fields, not 3")
        if fields[0] not in CALCULATORS:
            raise ReportError(f"{path} line {number}: unknown calculator {fields[0]!r}")
        found.append((fields[0], fields[1], fields[2]))
    return found


def figure_name(view, calculator, declared=None):
    """Name of one view or calculator in the index."""
    if view == "sdf":
        return f"SDF view, {declared}"
    if calculator == DEFAULT_CALCULATOR:
        return f"SPEF view, {DEFAULT_CALCULATOR}"
    return f"SPEF view, {calculator}"


def corner_summary(rows):
    """(name, count, median, worst row) of each view and calculator, in report order.

    The SDF view is split into its gated and its mapped paths.
    """
    groups = {}
    for row in rows:
        if row.row != "path":
            continue
        declared = row.declared if row.view == "sdf" else None
        groups.setdefault(figure_name(row.view, row.calculator, declared), []).append(row)
    order = [figure_name("spef", DEFAULT_CALCULATOR), figure_name("sdf", None, GATED),
             figure_name("sdf", None, "mapped")] + [
        figure_name("spef", name) for name in CALCULATORS]
    found = []
    for name in order:
        if name not in groups:
            continue
        chosen = groups[name]
        errors = [row.numbers["error_pct"] for row in chosen]
        worst_row = chosen[0]
        for row in chosen[1:]:
            if abs(row.numbers["error_pct"]) > abs(worst_row.numbers["error_pct"]):
                worst_row = row
        found.append((name, len(chosen), median(errors), worst_row))
    return found
