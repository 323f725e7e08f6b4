"""Pin capacitance of a written library"""

import math
import re
from pathlib import Path

_CELL = re.compile(r"^  cell \((\S+)\) \{$")
_PIN = re.compile(r"^    pin \((\S+)\) \{$")
_VALUE = re.compile(r"^      (rise_capacitance|fall_capacitance) : (\S+);$")
_DIRECTION = re.compile(r"^      direction : (\w+);$")
_MAX = re.compile(r"^      max_capacitance : (\S+);$")


class PinError(ValueError):
    """A library whose pin capacitances gust cannot read."""


def _pin_lines(path):
    """(line number, line, cell, pin) of every line inside a pin group; a missing library fails."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"library missing: {path}")
    cell = pin = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = _CELL.match(line)
        if match:
            cell, pin = match.group(1), None
            continue
        match = _PIN.match(line)
        if match:
            pin = match.group(1)
            continue
        if cell and pin:
            yield number, line, cell, pin


def _positive(path, number, name, text):
    """A positive number read from one attribute, or PinError naming the line."""
    try:
        value = float(text)
    except ValueError:
        raise PinError(f"{path} line {number}: {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise PinError(f"{path} line {number}: {name} {value} is not positive")
    return value


def pin_capacitances(path):
    """Rise and fall capacitance of every input pin, in pF, as gust's writer lays them out.

    Returns {(cell, pin): {"rise": value, "fall": value}}. A missing file, a
    value that is not a positive number or an input pin without both fails.
    """
    found = {}
    inputs = set()
    for number, line, cell, pin in _pin_lines(path):
        match = _DIRECTION.match(line)
        if match and match.group(1) == "input":
            inputs.add((cell, pin))
            continue
        match = _VALUE.match(line)
        if match:
            value = _positive(path, number, match.group(1), match.group(2))
            edge = match.group(1).split("_")[0]
            found.setdefault((cell, pin), {})[edge] = value
    for key in sorted(inputs | set(found)):
        if set(found.get(key, {})) != {"rise", "fall"}:
            raise PinError(f"{path}: pin {key[1]} of {key[0]} lacks a rise or fall capacitance")
    return found


def max_capacitances(path):
    """max_capacitance of every output pin, in pF, as gust's writer lays them out.

    Returns {(cell, pin): value}. A missing file, a value that is not a
    positive number or an output pin without one fails.
    """
    found = {}
    outputs = set()
    for number, line, cell, pin in _pin_lines(path):
        match = _DIRECTION.match(line)
        if match and match.group(1) == "output":
            outputs.add((cell, pin))
            continue
        match = _MAX.match(line)
        if match:
            found[(cell, pin)] = _positive(path, number, "max_capacitance", match.group(1))
    for key in sorted(outputs):
        if key not in found:
            raise PinError(f"{path}: output pin {key[1]} of {key[0]} has no max_capacitance")
    return found
