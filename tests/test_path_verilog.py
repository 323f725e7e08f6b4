"""Path Verilog tests"""

import re
import subprocess

import pytest

from conftest import CASES, ROOT
from gust.paths import netlist as netlistlib
from gust.paths.pathlist import read_paths
from gust.paths.verilog import write_verilog
from gust.wires.extract import read_layers

LIBRARY = ROOT / "liberty" / "gust_typ_1p20V_25C.lib"

_INSTANCE = re.compile(r"^  (\S+) (\S+) \((.*)\);$")
_CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")


@pytest.fixture
def cases(kit):
    return read_paths(CASES / "paths.toml", kit, read_layers(ROOT / "wires" / "layers.csv"))


@pytest.fixture
def verilog(cases):
    return write_verilog([netlistlib.build(case) for case in cases], "gust test", "pytest")


def read_verilog(text):
    """Modules, ports by direction and instances of a flat structural Verilog file."""
    modules = re.findall(r"^module (\w+) \((.*)\);$", text, re.M)
    inputs = re.findall(r"^  input (\w+);$", text, re.M)
    outputs = re.findall(r"^  output (\w+);$", text, re.M)
    instances = {}
    for line in text.splitlines():
        found = _INSTANCE.match(line)
        if found and found.group(1) not in ("input", "output", "wire"):
            instances[found.group(2)] = (found.group(1), dict(_CONNECTION.findall(found.group(3))))
    return modules, inputs, outputs, instances


def expected_instances(case):
    """Instances of one path from the list alone: P_uK driven by P_in or P_n(K-1)."""
    cells = case.cells
    found = {}
    for number, stage in enumerate(cells, start=1):
        name = f"{case.name}_u{number}"
        pins = {stage.pin: f"{case.name}_in" if number == 1 else f"{case.name}_n{number - 1}"}
        pins.update({pin: f"{name}_{pin}" for pin, _ in stage.sides})
        pins[stage.output] = f"{case.name}_out" if number == len(cells) else f"{case.name}_n{number}"
        found[name] = (stage.cell, pins)
    return found


def test_one_top_module_with_every_port(cases, verilog):
    modules, inputs, outputs, _ = read_verilog(verilog)
    assert [name for name, _ in modules] == ["top"]
    header = [port.strip() for port in modules[0][1].split(",")]
    for case in cases:
        sides = [
            f"{case.name}_u{number}_{pin}"
            for number, stage in enumerate(case.cells, start=1) for pin, _ in stage.sides
        ]
        print(f"{case.name}: input, {len(sides)} side inputs, output")
        assert f"{case.name}_in" in inputs
        assert set(sides) <= set(inputs)
        assert f"{case.name}_out" in outputs
    assert sorted(header) == sorted(inputs + outputs)
    assert len(set(header)) == len(header)
    assert len(inputs) == len(cases) + sum(len(stage.sides) for case in cases for stage in case.cells)
    assert len(outputs) == len(cases)


def test_one_instance_per_cell_stage(cases, verilog):
    _, _, _, instances = read_verilog(verilog)
    expected = {}
    for case in cases:
        expected.update(expected_instances(case))
    print(f"{len(instances)} instances for {len(expected)} cell stages")
    assert instances == expected


def test_opensta_reads_and_links(cases, verilog, tmp_path):
    (tmp_path / "top.v").write_text(verilog)
    script = tmp_path / "link.tcl"
    script.write_text(
        f"read_liberty {LIBRARY}\nread_verilog top.v\nlink_design top\n"
        "puts \"cells [llength [get_cells *]] ports [llength [get_ports *]]\"\n"
    )
    done = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)],
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
    )
    output = done.stdout + done.stderr
    print(output)
    assert done.returncode == 0
    assert not [line for line in output.splitlines() if re.match(r"\s*(warning|error)", line, re.I)]
    _, inputs, outputs, instances = read_verilog(verilog)
    assert f"cells {len(instances)} ports {len(inputs) + len(outputs)}" in output
