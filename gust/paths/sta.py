"""OpenSTA views of a path"""

import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template


# script template and the procedure it holds, beside this module
SPEF_SCRIPT = Path(__file__).parent / "sta_spef.tcl"
KEEP_EDGE = Path(__file__).parent / "keep_edge.tcl"

# input edges, each reported on its own
REPORTS = ("rise", "fall")

# OpenSTA's default delay calculator
DEFAULT_CALCULATOR = "dmp_ceff_elmore"

# lines of OpenSTA's output that fail a view
_TROUBLE = re.compile(r"^\s*(warning|error)\b", re.I)


class StaError(RuntimeError):
    """An OpenSTA run that failed, warned or gave no path."""


@dataclass(frozen=True)
class Arrivals:
    """Arrival and slew of every pin of one reported path, in s, by pin name."""

    arrival: dict
    slew: dict


def literals(stage):
    """Literals of a stage's side state as OpenSTA prints a condition's terms."""
    return [pin if level else f"!{pin}" for pin, level in stage.sides]


def report_name(netlist, input_edge):
    """JSON report of one path and input edge."""
    return f"{netlist.name}_{input_edge}.json"


def script(corner, netlists, slews, loads, files, generator, command,
           calculator=DEFAULT_CALCULATOR):
    """Tcl text of the SPEF view of every path at one corner.

    files maps liberty, verilog and spef to paths, where spef is None for
    a corner without wires; slews and loads map a path's name to its input
    slew in ns and output load in pF.
    """
    constraints, disables, reports = [], [], []
    for netlist in netlists:
        constraints += [
            f"set_input_transition {slews[netlist.name]:g} [get_ports {netlist.input_port}]",
            f"set_load {loads[netlist.name]:g} [get_ports {netlist.output_port}]",
        ]
        constraints += [
            f"set_case_analysis {level} [get_ports {port}]"
            for port, level, _ in netlist.side_ports
        ]
        for instance in netlist.instances:
            stage = instance.stage
            for pin, _ in stage.sides:
                disables.append(f"set_disable_timing [get_pins {instance.name}/{pin}]")
            terms = " ".join(literals(stage))
            disables.append(
                f"keep_edge {instance.name}/{stage.pin} {instance.name}/{stage.output}"
                f" {{{terms}}}"
            )
        for input_edge in REPORTS:
            reports.append(
                f"report_checks -unconstrained -format json -{input_edge}_from"
                f" [get_ports {netlist.input_port}] -to [get_ports {netlist.output_port}]"
                f" > {report_name(netlist, input_edge)}"
            )
    chosen = "" if calculator == DEFAULT_CALCULATOR else f"set_delay_calculator {calculator}\n"
    return Template(SPEF_SCRIPT.read_text()).substitute(
        corner=corner.name,
        generator=generator,
        command=command,
        calculator=chosen,
        procedures=KEEP_EDGE.read_text().strip(),
        constraints="\n".join(constraints),
        disables="\n".join(disables),
        reports="\n".join(reports),
        liberty=files["liberty"],
        verilog=files["verilog"],
        parasitics=(
            f"read_spef {files['spef']}" if files.get("spef")
            else "# no wired net: OpenSTA reads no SPEF"
        ),
    )


def run_sta(script_path, folder):
    """Run OpenSTA on a script in folder and return its output.

    An exit status other than 0, or any warning or error line, fails with
    the script and the line.
    """
    try:
        done = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(Path(script_path).resolve())],
            cwd=folder, capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise StaError("sta is not on PATH; the path stage needs OpenSTA") from None
    output = done.stdout + done.stderr
    (Path(folder) / (Path(script_path).stem + ".log")).write_text(output)
    for line in output.splitlines():
        if _TROUBLE.match(line):
            raise StaError(f"OpenSTA on {script_path}: {line.strip()}")
    if done.returncode != 0:
        tail = output.strip().splitlines()[-1:] or ["no output"]
        raise StaError(f"OpenSTA exited with {done.returncode} on {script_path}: {tail[0]}")
    return output


def read_report(path, netlist):
    """Arrivals of the one path of a JSON report, from the path's input port to its output.

    A missing or garbled report, or one that does not hold exactly one path
    from the input to the output port, fails.
    """
    path = Path(path)
    if not path.is_file():
        raise StaError(f"OpenSTA report missing: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StaError(f"OpenSTA report {path} is not JSON: {error}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, list) or len(checks) != 1:
        count = len(checks) if isinstance(checks, list) else "no"
        raise StaError(f"OpenSTA report {path} holds {count} paths, not one")
    check = checks[0]
    ends = (netlist.input_port, netlist.output_port)
    if (check.get("startpoint"), check.get("endpoint")) != ends:
        raise StaError(
            f"OpenSTA report {path} runs from {check.get('startpoint')!r} to"
            f" {check.get('endpoint')!r}, not from {ends[0]!r} to {ends[1]!r}"
        )
    entries = check.get("source_path")
    if not isinstance(entries, list) or not entries:
        raise StaError(f"OpenSTA report {path} holds a path without pins")
    arrival, slew = {}, {}
    for entry in entries:
        pin = entry.get("pin")
        try:
            arrival[pin] = float(entry["arrival"])
            slew[pin] = float(entry["slew"])
        except (KeyError, TypeError, ValueError):
            raise StaError(f"OpenSTA report {path}: pin {pin!r} without arrival or slew") from None
    return Arrivals(arrival, slew)
