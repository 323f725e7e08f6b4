"""Shared test fixtures"""

import functools
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# import gust from the project root, never from an installed copy
sys.path.insert(0, str(ROOT))

from gust import corners as cornerlib  # noqa: E402
from gust import kit as kitlib  # noqa: E402
from gust.cells.nldm import Thresholds  # noqa: E402
from gust.spice.runner import Cache  # noqa: E402


class BuildCache(Cache):
    """The test's own cache, which also reads a finished build's cache.

    New values go to the test's folder only, so that the build is never
    written to.
    """

    def __init__(self, folder, build_folder):
        super().__init__(folder)
        self.build = Cache(build_folder)
        self.answered = 0

    def get(self, deck_text):
        found = super().get(deck_text)
        if found is None:
            found = self.build.get(deck_text)
            if found is not None:
                self.answered += 1
        return found

    def seconds(self, deck_text):
        found = super().seconds(deck_text)
        return self.build.seconds(deck_text) if found is None else found


# Rs of each cell's driving arc in the path list at typ_1p20V_25C, in ohm,
# as read from a make run's path report. Tests size the list's ratio wires
# with them without running the arcs, which the path stage measures itself.
TYP_PATH_RS = {
    "sg13g2_a221oi_1": {"rise": 12665.6, "fall": 6082.5},
    "sg13g2_buf_8": {"rise": 593.5, "fall": 572.9},
    "sg13g2_inv_2": {"rise": 2015.4, "fall": 1613.2},
    "sg13g2_nand3b_1": {"rise": 4001.0, "fall": 8619.2},
}


def sized_at_typ(case, layers):
    """A path of the list with every wire sized at typ_1p20V_25C from TYP_PATH_RS."""
    from gust.paths import netlist as netlistlib
    from gust.paths import sizing as sizinglib

    netlist = netlistlib.build(case)
    drive = {
        instance.name: TYP_PATH_RS[instance.stage.cell] for instance in netlist.instances
        if instance.stage.cell in TYP_PATH_RS
    }
    return sizinglib.size_path(case, netlist, "typ_1p20V_25C", drive, layers)


def apply_patch(patch_file, folder):
    """Apply a fault patch to the copy of the project's files under folder, exactly."""
    done = subprocess.run(
        ["patch", "-p1", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
         "-d", str(folder), "-i", str(patch_file)],
        capture_output=True, text=True,
    )
    print(done.stdout.strip())
    assert done.returncode == 0, done.stdout + done.stderr


def patched_module(relative, patch_file, folder, name):
    """Import a copy of one gust module with a fault patch applied, under its own name.

    relative is the module's path in the project, such as
    gust/temperature/kfactors.py, and the copy keeps that path under folder.
    """
    copy = Path(folder) / relative
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / relative, copy)
    apply_patch(patch_file, folder)
    spec = importlib.util.spec_from_file_location(name, copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert Path(module.__file__) == copy
    return module


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice on the kit")


# Parse the kit and the shipped header once per run: the header alone
# takes over a second. Tests must not change what these return.

@functools.lru_cache(maxsize=1)
def _kit():
    return kitlib.open_kit()


@functools.lru_cache(maxsize=1)
def _typ_header():
    return kitlib.read_header(_kit(), "typ")


@pytest.fixture
def kit():
    return _kit()


@pytest.fixture
def typ():
    return cornerlib.parse_corner("typ_1p20V_25C")


@pytest.fixture
def typ_header():
    return _typ_header()


@pytest.fixture
def typ_thresholds(typ_header):
    return Thresholds.from_header(typ_header)


@pytest.fixture
def run_folder(tmp_path):
    return tmp_path / "run"


@pytest.fixture
def cache(tmp_path):
    return Cache(tmp_path / "cache")


@pytest.fixture
def reference_decks():
    return CASES / "decks"


# Liberty function evaluator

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for name, constant, symbol in _TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        elif symbol.strip():
            tokens.append(("symbol", symbol))
    return tokens


def evaluate_function(text, levels):
    """Evaluate a Liberty function string for one input vector.

    Supports !, ^, & and |, binding in that order as in Liberty, and
    parentheses. Any
    other character or an unbalanced expression raises ValueError.
    """
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def primary():
        kind, value = take()
        if kind == "symbol" and value == "!":
            return 1 - primary()
        if kind == "symbol" and value == "(":
            result = either()
            if take() != ("symbol", ")"):
                raise ValueError(f"unbalanced parenthesis in {text!r}")
            return result
        if kind == "name":
            return levels[value]
        if kind == "constant":
            return value
        raise ValueError(f"unexpected {value!r} in {text!r}")

    def exclusive():
        result = primary()
        while peek() == ("symbol", "^"):
            take()
            result ^= primary()
        return result

    def both():
        result = exclusive()
        while peek() == ("symbol", "&"):
            take()
            result &= exclusive()
        return result

    def either():
        result = both()
        while peek() == ("symbol", "|"):
            take()
            result |= both()
        return result

    result = either()
    if position != len(tokens):
        raise ValueError(f"trailing text in {text!r}")
    return result


@pytest.fixture
def liberty_eval():
    return evaluate_function
