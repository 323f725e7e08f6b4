"""Package layer tests"""

import ast

import pytest

from conftest import ROOT

# Layers of the package, lowest first. A module imports from its own layer
# and the ones below it, never from a layer above.
LAYERS = (
    ("gust.corners", "gust.jobs", "gust.kit", "gust.pending", "gust.progress", "gust.spice"),
    ("gust.cells",),
    ("gust.liberty", "gust.wires"),
    ("gust.paths",),
    ("gust.temperature",),
    ("gust.report",),
    ("gust.stages",),
    ("gust.cli", "gust.__main__"),
)


def layer_of(module):
    """Layer index of a gust module, by the longest prefix that names it."""
    for index, prefixes in enumerate(LAYERS):
        for prefix in prefixes:
            if module == prefix or module.startswith(prefix + "."):
                return index
    raise LookupError(f"module {module} is in no layer")


def imported(source, package="gust"):
    """gust modules that a source imports, with the names taken from a package."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.append(node.module)
            if node.module == package:
                found += [f"{package}.{alias.name}" for alias in node.names]
    return [name for name in found if name.split(".")[0] == package]


def upward(module, source):
    """Imports of a module that run up the layers."""
    own = layer_of(module)
    return [name for name in imported(source) if name != "gust" and layer_of(name) > own]


def modules():
    for path in sorted((ROOT / "gust").rglob("*.py")):
        parts = path.relative_to(ROOT).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        if len(parts) > 1:
            yield ".".join(parts), path


@pytest.mark.parametrize("module, path", list(modules()), ids=lambda item: str(item))
def test_no_import_runs_up_the_layers(module, path):
    found = upward(module, path.read_text())
    print(f"{module}: layer {layer_of(module)}, upward imports {found}")
    assert found == []


@pytest.mark.parametrize("source", [
    "from gust import stages\n",
    "from gust.stages import say\n",
    "import gust.cli\n",
    "from gust.wires import delay\n",
])
def test_an_upward_import_is_found(source):
    print(f"gust.cells.drive importing: {source.strip()}")
    assert upward("gust.cells.drive", source) != []


def test_a_module_in_no_layer_fails():
    with pytest.raises(LookupError, match="gust.nokit"):
        upward("gust.cells.drive", "from gust import nokit\n")
