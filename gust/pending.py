"""Open items list"""

import re
from dataclasses import dataclass
from pathlib import Path

# signoff checks whose figures are accuracy gates: never pending
SIGNOFF_GATES = {"arcs", "reference", "goals", "rebuilt"}

# the project's own accuracy gates: never pending
OWN_GATES = {"gate", "accuracy"}

_KEY = re.compile(r"^(?P<name>[\w*.-]+):(?P<check>[\w*.-]+)(?::(?P<item>\S+))?$")


class PendingError(ValueError):
    """A garbled pending list or a row that may not stand on it."""


@dataclass
class Row:
    key: str
    name: str
    check: str
    item: str
    reason: str
    line: int


def read_rows(path):
    """Rows of a pending list; comments and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list missing: {path}")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        match = _KEY.match(parts[0])
        if match is None:
            raise PendingError(f"{path}:{number}: unreadable key {parts[0]!r}")
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]} has no reason")
        rows.append(
            Row(parts[0], match["name"], match["check"], match["item"] or "", parts[1].strip(), number)
        )
    return rows


def gate_rows(rows):
    """Rows that name an accuracy gate, which may never be pending."""
    found = []
    for row in rows:
        if row.name == "own":
            if row.check in OWN_GATES:
                found.append(row)
        elif row.check in SIGNOFF_GATES or row.check == "*":
            found.append(row)
    return found


def check(path):
    """Print the list and return the number of forbidden rows."""
    rows = read_rows(path)
    print(f"signoff/pending: {len(rows)} open items")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    forbidden = gate_rows(rows)
    for row in forbidden:
        print(f"FAIL: {path}:{row.line}: {row.key} is an accuracy gate and may not be pending")
    return len(forbidden)
