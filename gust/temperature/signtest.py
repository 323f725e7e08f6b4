"""Temperature sign test"""

import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from gust.paths.sta import KEEP_EDGE, StaError, read_report, run_sta
from gust.temperature.sweep import LOAD_PF, SLEW_NS

# cold and hot corner of the inversion set, by supply in V
SUPPLIES = {
    0.90: ("typ_0p90V_m40C", "typ_0p90V_125C"),
    1.65: ("typ_1p65V_m40C", "typ_1p65V_125C"),
}

# orders in which OpenSTA defines and reads the two corners
ORDERS = (("cold", "hot"), ("hot", "cold"))
TEMPERATURES = ("cold", "hot")

# arcs under test: cell, input pin, output pin and side inputs with their levels
ARCS = (
    ("sg13g2_inv_2", "A", "Y", ()),
    ("sg13g2_nand3b_1", "A_N", "Y", (("B", 1), ("C", 1))),
    ("sg13g2_nand3b_1", "B", "Y", (("A_N", 0), ("C", 1))),
    ("sg13g2_nand3b_1", "C", "Y", (("A_N", 0), ("B", 1))),
)

# Name the arcs whose output falls on a rising input. OpenSTA reports each
# arc to the output edge it is asked for, so a wrong entry gives no path
# and fails the read.
INVERTING = {("sg13g2_inv_2", "A"), ("sg13g2_nand3b_1", "B"), ("sg13g2_nand3b_1", "C")}

# output edges
EDGES = ("rise", "fall")

# design and script of one OpenSTA run, in its folder
MODULE = "sign_test"
DESIGN = "sign.v"
SCRIPT = "sign.tcl"


class SignError(RuntimeError):
    """A sign test that could not run or read its figures."""


class Ports(NamedTuple):
    """Input and output port of one arc's instance, as read_report wants them."""

    input_port: str
    output_port: str


def sign_of(value):
    return (value > 0) - (value < 0)


@dataclass(frozen=True)
class SignResult:
    """Hot and cold delay of one arc and output edge at one supply, OpenSTA and ngspice, in s.

    order names the order in which OpenSTA defined and read the corners.
    """

    cell: str
    pin: str
    edge: str
    vdd: float
    order: str
    sta_cold: float
    sta_hot: float
    spice_cold: float
    spice_hot: float

    @property
    def sta_sign(self):
        return sign_of(self.sta_hot - self.sta_cold)

    @property
    def spice_sign(self):
        return sign_of(self.spice_hot - self.spice_cold)

    @property
    def agrees(self):
        """True where both signs are the same and neither is 0."""
        return self.sta_sign == self.spice_sign != 0


def arc_name(arc):
    """Prefix of an arc's instance and port names, such as nand3b_1_A_N."""
    cell, pin, _, _ = arc
    return f"{cell.removeprefix('sg13g2_')}_{pin}"


def arc_ports(arc):
    """Input and output port of an arc's instance."""
    name = arc_name(arc)
    return Ports(f"{name}_in", f"{name}_out")


def input_edge(arc, edge):
    """Input edge that gives an arc's output edge."""
    cell, pin, _, _ = arc
    if edge not in EDGES:
        raise SignError(f"unknown output edge {edge!r}, not one of {', '.join(EDGES)}")
    if (cell, pin) not in INVERTING:
        return edge
    return "fall" if edge == "rise" else "rise"


def report_name(label, arc, edge):
    """JSON report of one arc and output edge, such as the cold or hot corner's."""
    return f"{label}_{arc_name(arc)}_{edge}.json"


def _check_names(arcs):
    names = [arc_name(arc) for arc in arcs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SignError(f"the sign test holds arc {repeated[0]} more than once")
    if not names:
        raise SignError("the sign test has no arc")


def write_design(folder, arcs=ARCS):
    """Write the Verilog of one module that holds one instance per arc, and return its path.

    Each instance has its own input, side inputs and output as ports.
    """
    _check_names(arcs)
    inputs, outputs, cells = [], [], []
    for arc in arcs:
        cell, pin, output, sides = arc
        name = arc_name(arc)
        ports = arc_ports(arc)
        inputs.append(ports.input_port)
        inputs += [f"{name}_{side}" for side, _ in sides]
        outputs.append(ports.output_port)
        connections = [f".{pin}({ports.input_port})"]
        connections += [f".{side}({name}_{side})" for side, _ in sides]
        connections.append(f".{output}({ports.output_port})")
        cells.append(f"  {cell} {name}_u1 ({', '.join(connections)});")

    lines = [
        f"// sign test: one instance per arc, {', '.join(arc_name(arc) for arc in arcs)}",
        f"module {MODULE} ({', '.join(inputs + outputs)});",
    ]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += cells
    lines.append("endmodule")
    path = Path(folder) / DESIGN
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def arc_constraints(arcs=ARCS):
    """Tcl lines that set each arc's input slew, load and side inputs and disable the rest.

    The side pins and the arcs of other side states are disabled before the
    first report, as the path stage does.
    """
    lines = ["# inputs, loads and side inputs"]
    for arc in arcs:
        ports = arc_ports(arc)
        lines.append(f"set_input_transition {SLEW_NS:g} [get_ports {ports.input_port}]")
        lines.append(f"set_load {LOAD_PF:g} [get_ports {ports.output_port}]")
        lines += [
            f"set_case_analysis {level} [get_ports {arc_name(arc)}_{side}]"
            for side, level in arc[3]
        ]

    lines += [
        "",
        "# Disable the side pins and the arcs of other side states before the first",
        "# report. OpenSTA 3.1.0 merges the slews of all of them into the output.",
    ]
    for arc in arcs:
        _, pin, output, sides = arc
        instance = f"{arc_name(arc)}_u1"
        lines += [f"set_disable_timing [get_pins {instance}/{side}]" for side, _ in sides]
        terms = " ".join(side if level else f"!{side}" for side, level in sides)
        lines.append(f"keep_edge {instance}/{pin} {instance}/{output} {{{terms}}}")
    return lines


def report_lines(label, arcs=ARCS, corner=None):
    """Tcl lines that report both output edges of every arc into JSON files named by label."""
    option = f" -corner {corner}" if corner else ""
    lines = []
    for arc in arcs:
        ports = arc_ports(arc)
        for edge in EDGES:
            lines.append(
                f"report_checks -unconstrained{option} -format json"
                f" -{input_edge(arc, edge)}_from [get_ports {ports.input_port}]"
                f" -{edge}_to [get_ports {ports.output_port}]"
                f" > {report_name(label, arc, edge)}"
            )
    return lines


def sign_script(libraries, order, arcs=ARCS, design=DESIGN):
    """Tcl text of one OpenSTA run that holds the cold and hot library in two corners.

    libraries maps cold and hot to a corner name and a Liberty file. The
    corners are defined and read in order, a pair of cold and hot. Each arc
    and output edge is reported at both corners into its own JSON file.
    """
    if sorted(order) != sorted(TEMPERATURES):
        raise SignError(f"corner order {order!r} is not cold and hot, each once")
    missing = [temperature for temperature in TEMPERATURES if temperature not in libraries]
    if missing:
        raise SignError(f"the sign test has no {missing[0]} library")
    _check_names(arcs)
    corners = [libraries[temperature][0] for temperature in order]

    lines = [
        f"# gust temperature sign test, corners in the order {', '.join(order)}",
        "",
        KEEP_EDGE.read_text().strip(),
        "",
        "# corners and their libraries",
        f"define_corners {' '.join(corners)}",
    ]
    for temperature in order:
        corner, library = libraries[temperature]
        lines.append(f"read_liberty -corner {corner} {Path(library).resolve()}")

    # design
    lines += ["", "# design", f"read_verilog {design}", f"link_design {MODULE}", ""]
    lines += arc_constraints(arcs)

    # both output edges of every arc at both corners
    lines += ["", "# both output edges of every arc at both corners"]
    for temperature in order:
        lines += report_lines(temperature, arcs, libraries[temperature][0])
    return "\n".join(lines) + "\n"


def read_delays(folder, arcs=ARCS, labels=TEMPERATURES):
    """Delays of every arc and output edge under each label from one run's reports, in s.

    The delay is the arrival at the output port less that at the input
    port. A missing or garbled report, or a delay that is not a positive
    number, fails.
    """
    delays = {}
    for arc in arcs:
        cell, pin, _, _ = arc
        ports = arc_ports(arc)
        for edge in EDGES:
            for temperature in labels:
                path = Path(folder) / report_name(temperature, arc, edge)
                try:
                    arrivals = read_report(path, ports).arrival
                except StaError as error:
                    raise SignError(str(error)) from None
                try:
                    delay = arrivals[ports.output_port] - arrivals[ports.input_port]
                except KeyError as error:
                    raise SignError(f"OpenSTA report {path} has no arrival at {error}") from None
                if not math.isfinite(delay) or delay <= 0:
                    raise SignError(f"OpenSTA report {path} gives a delay of {delay!r} s")
                delays[(cell, pin, edge, temperature)] = delay
    return delays


def library_path(build, corner):
    """Liberty file of one corner in a build."""
    return Path(build) / "liberty" / f"gust_{corner}.lib"


def check_libraries(build):
    """The cold and hot corner and library of each supply, by VDD.

    A missing library fails and names the file.
    """
    found = {}
    for vdd, (cold, hot) in SUPPLIES.items():
        found[vdd] = {
            "cold": (cold, library_path(build, cold)),
            "hot": (hot, library_path(build, hot)),
        }
    missing = [
        str(path) for pair in found.values() for _, path in pair.values() if not path.is_file()
    ]
    if missing:
        raise SignError(f"library missing for the sign test: {', '.join(missing)}")
    return found


def check_spice(spice, arcs=ARCS):
    """Check that spice holds a cold and hot ngspice delay for every arc, edge and supply."""
    for cell, pin, _, _ in arcs:
        for edge in EDGES:
            for vdd in SUPPLIES:
                key = (cell, pin, edge, vdd)
                what = f"{cell} {pin} output {edge} at {vdd:.2f} V"
                if key not in spice:
                    raise SignError(f"no ngspice delays of {what} for the sign test")
                try:
                    cold, hot = (float(value) for value in spice[key])
                except (TypeError, ValueError):
                    raise SignError(
                        f"ngspice delays of {what} are not a cold and hot delay: {spice[key]!r}"
                    ) from None
                if not all(math.isfinite(value) and value > 0 for value in (cold, hot)):
                    raise SignError(f"ngspice delays of {what} are not positive: {cold!r}, {hot!r}")


def supply_name(vdd):
    """Folder name of a supply, such as 0p90V."""
    return f"{vdd:.2f}".replace(".", "p") + "V"


def run_sign_test(build, folder, spice, arcs=ARCS):
    """Time every arc and output edge in OpenSTA at both supplies and compare signs with ngspice.

    spice maps (cell, pin, output edge, VDD) to ngspice's cold and hot
    delay in s. Each supply runs OpenSTA twice, with the corners in the
    order cold, hot and then hot, cold, each in its own folder. Returns a
    SignResult for every supply, order, arc and edge. The libraries and
    the ngspice figures are checked before OpenSTA runs. A missing library
    or figure, an OpenSTA warning or error, or a missing or garbled report
    fails.
    """
    libraries = check_libraries(build)
    check_spice(spice, arcs)
    _check_names(arcs)

    results = []
    for vdd in SUPPLIES:
        for order in ORDERS:
            run_folder = Path(folder) / f"{supply_name(vdd)}_{'_'.join(order)}"
            run_folder.mkdir(parents=True, exist_ok=True)

            # Remove the reports of an earlier run, so that none is read twice.
            for old in run_folder.glob("*.json"):
                old.unlink()

            # one OpenSTA run with both corners
            write_design(run_folder, arcs)
            script = run_folder / SCRIPT
            script.write_text(sign_script(libraries[vdd], order, arcs))
            try:
                run_sta(script, run_folder)
            except StaError as error:
                raise SignError(str(error)) from None
            delays = read_delays(run_folder, arcs)

            # hot against cold, OpenSTA and ngspice
            for cell, pin, _, _ in arcs:
                for edge in EDGES:
                    spice_cold, spice_hot = spice[(cell, pin, edge, vdd)]
                    results.append(SignResult(
                        cell=cell, pin=pin, edge=edge, vdd=vdd, order=", ".join(order),
                        sta_cold=delays[(cell, pin, edge, "cold")],
                        sta_hot=delays[(cell, pin, edge, "hot")],
                        spice_cold=float(spice_cold), spice_hot=float(spice_hot),
                    ))
    return results
