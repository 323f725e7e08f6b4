"""OpenSTA views of a path"""

import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

from gust.paths.correlate import DEFAULT_CALCULATOR


# script templates and the procedure they hold, beside this module
SPEF_SCRIPT = Path(__file__).parent / "sta_spef.tcl"
SDF_SCRIPT = Path(__file__).parent / "sta_sdf.tcl"
KEEP_EDGE = Path(__file__).parent / "keep_edge.tcl"

# views of a path, each with its template
SCRIPTS = {"spef": SPEF_SCRIPT, "sdf": SDF_SCRIPT}
VIEWS = tuple(SCRIPTS)

# annotation list of the SDF view, in the script's folder
ANNOTATION = "annotated.txt"
ANNOTATION_LINES = 1000

# input edges, each reported on its own
REPORTS = ("rise", "fall")

# OpenSTA's other delay calculators, each run on the SPEF view and reported
# beside the default, never gated
CALCULATORS = ("dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff", "lumped_cap")

# lines of OpenSTA's output that fail a view
_TROUBLE = re.compile(r"^\s*(warning|error)\b", re.I)

# lines of report_annotated_delay: the totals row, a list's heading and an arc
_TOTALS = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
_LISTS = {"Annotated Arcs": "annotated", "Unannotated Arcs": "unannotated"}
_ARC = re.compile(r"^\s*(?P<kind>\S.*?)\s+(?P<driver>\S+) -> (?P<receiver>\S+)")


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


def _check_view(view):
    if view not in SCRIPTS:
        raise StaError(f"unknown OpenSTA view {view!r}, not one of {', '.join(VIEWS)}")


def report_name(netlist, input_edge, view="spef", calculator=DEFAULT_CALCULATOR):
    """JSON report of one path, input edge, view and delay calculator."""
    _check_view(view)
    if calculator != DEFAULT_CALCULATOR:
        return f"{netlist.name}_{input_edge}_{view}_{calculator}.json"
    if view == "spef":
        return f"{netlist.name}_{input_edge}.json"
    return f"{netlist.name}_{input_edge}_{view}.json"


def script(corner, netlists, slews, loads, files, generator, command,
           calculator=DEFAULT_CALCULATOR, view="spef"):
    """Tcl text of one view of every path at one corner.

    files maps liberty, verilog, spef and sdf to paths. In the SPEF view,
    spef is None for a corner without wires and sdf is not read. The SDF
    view needs both, the SPEF for the cells' loads and the SDF for the
    wires. slews and loads map a path's name to its input slew in ns and
    output load in pF.
    """
    _check_view(view)
    if view == "sdf":
        missing = [name for name in ("spef", "sdf") if not files.get(name)]
        if missing:
            raise StaError(
                f"the SDF view at {corner.name} has no"
                f" {' and no '.join(name.upper() for name in missing)} file, and needs"
                f" the SPEF for the cells' loads and the SDF for the wires"
            )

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
                f" > {report_name(netlist, input_edge, view, calculator)}"
            )
    chosen = "" if calculator == DEFAULT_CALCULATOR else f"set_delay_calculator {calculator}\n"
    return Template(SCRIPTS[view].read_text()).substitute(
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
        spef=files.get("spef"),
        sdf=files.get("sdf"),
        lines=ANNOTATION_LINES,
        annotation=ANNOTATION,
    )


def _run(script_path, folder):
    """Exit status and output of OpenSTA on a script in folder, kept as SCRIPT.log."""
    try:
        done = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(Path(script_path).resolve())],
            cwd=folder, capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise StaError("sta is not on PATH; the path stage needs OpenSTA") from None
    output = done.stdout + done.stderr
    (Path(folder) / (Path(script_path).stem + ".log")).write_text(output)
    return done.returncode, output


def run_sta(script_path, folder):
    """Run OpenSTA on a script in folder and return its output.

    An exit status other than 0, or any warning or error line, fails with
    the script and the line.
    """
    status, output = _run(script_path, folder)
    for line in output.splitlines():
        if _TROUBLE.match(line):
            raise StaError(f"OpenSTA on {script_path}: {line.strip()}")
    if status != 0:
        tail = output.strip().splitlines()[-1:] or ["no output"]
        raise StaError(f"OpenSTA exited with {status} on {script_path}: {tail[0]}")
    return output


@dataclass(frozen=True)
class CalculatorRun:
    """One delay calculator's OpenSTA run: what OpenSTA said, and whether it refused.

    refused holds OpenSTA's error line or exit status where it gave no
    reports, and warnings every warning line of a run that finished.
    """

    calculator: str
    refused: str | None
    warnings: tuple


def run_calculator(script_path, folder, calculator):
    """Run one calculator's script in folder and record what OpenSTA said.

    Unlike run_sta, an error, a warning or an exit status other than 0 is
    recorded, not raised, because a calculator is reported and never gated.
    A missing sta fails.
    """
    status, output = _run(script_path, folder)
    lines = [line.strip() for line in output.splitlines()]
    errors = [line for line in lines if re.match(r"^error\b", line, re.I)]
    warnings = tuple(line for line in lines if re.match(r"^warning\b", line, re.I))
    refused = None
    if errors:
        refused = errors[0]
    elif status != 0:
        tail = (lines or ["no output"])[-1]
        refused = f"OpenSTA exited with {status}: {tail}"
    return CalculatorRun(calculator, refused, warnings)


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


def read_annotation(path, wires):
    """Check OpenSTA's annotation list of the SDF view against the wires.

    wires holds (driver, receiver) pin names, with a port's own name for a
    wire into an output port. Every wire must be listed as annotated, and
    every annotated net arc must be a wire. A missing list, one without
    its totals, or one whose lists do not add up to its totals (cut short
    by -max_lines) fails, as does an empty wire list.
    """
    path = Path(path)
    if not path.is_file():
        raise StaError(f"OpenSTA annotation list missing: {path}")
    wanted = list(dict.fromkeys((str(driver), str(receiver)) for driver, receiver in wires))
    if not wanted:
        raise StaError(f"no wire to check against the OpenSTA annotation list {path}")

    # Read the totals row, the last row of three counts before the lists.
    totals = None
    found = {"annotated": [], "unannotated": []}
    current = None
    for line in path.read_text().splitlines():
        if line.strip() in _LISTS:
            current = _LISTS[line.strip()]
            continue
        if current is None:
            match = _TOTALS.match(line)
            if match:
                totals = tuple(int(group) for group in match.groups())
            continue
        if not line.strip():
            continue
        match = _ARC.match(line)
        if not match:
            raise StaError(f"OpenSTA annotation list {path}: unreadable line {line.strip()!r}")
        found[current].append((match["driver"], match["receiver"]))

    # check the lists against the totals
    if totals is None:
        raise StaError(f"OpenSTA annotation list {path} has no totals")
    total, annotated, unannotated = totals
    if (len(found["annotated"]), len(found["unannotated"])) != (annotated, unannotated) or (
        annotated + unannotated != total
    ):
        raise StaError(
            f"OpenSTA annotation list {path} lists {len(found['annotated'])} annotated and"
            f" {len(found['unannotated'])} unannotated arcs against totals of {annotated}"
            f" and {unannotated} of {total}"
        )

    # every wire annotated, and nothing else
    annotated_arcs = set(found["annotated"])
    unannotated_arcs = set(found["unannotated"])
    for driver, receiver in wanted:
        if (driver, receiver) in unannotated_arcs:
            raise StaError(
                f"OpenSTA lists wire {driver} -> {receiver} as unannotated in {path}:"
                f" the SDF lacks it or one of its edges"
            )
        if (driver, receiver) not in annotated_arcs:
            raise StaError(
                f"OpenSTA annotation list {path} does not hold wire {driver} -> {receiver}"
            )
    extra = [arc for arc in found["annotated"] if arc not in set(wanted)]
    if extra:
        raise StaError(
            f"the SDF annotates net arc {extra[0][0]} -> {extra[0][1]}, which is no wire"
            f" of the paths, as listed in {path}"
        )
