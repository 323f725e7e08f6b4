"""SPEF of a path"""

from gust.paths.netlist import TOP

# pi sections of each wire
SECTIONS = 20

# units of the file: ns, pF, ohm
TIME_UNIT = "1 NS"
CAPACITANCE_UNIT = "1 PF"
RESISTANCE_UNIT = "1 OHM"
INDUCTANCE_UNIT = "1 HENRY"


def wire_totals(stage, layers):
    """Total R in ohm and C in pF of a wire stage, from the layer table."""
    layer = layers[stage.layer]
    return (
        layer["r_ohm_per_um"] * stage.length_um,
        layer["c_ff_per_um"] * stage.length_um * 1e-3,
    )


def _spef_pin(pin):
    """SPEF name of an instance pin, with the pin delimiter ':'."""
    return pin.replace("/", ":")


def _number(value):
    return f"{value:.9g}"


def write_spef(netlists, layers, generator, version):
    """SPEF text of every path of a corner: each wire as SECTIONS pi sections of R and C.

    Pin capacitances are not included, because OpenSTA takes them from the
    Liberty. L and G of a wire are not written, so the SPEF view sees the
    RC line of the same wire.
    """
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{TOP}"',
        '*DATE "not recorded"',
        '*VENDOR "gust"',
        f'*PROGRAM "{generator}"',
        f'*VERSION "{version}"',
        '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        f"*T_UNIT {TIME_UNIT}",
        f"*C_UNIT {CAPACITANCE_UNIT}",
        f"*R_UNIT {RESISTANCE_UNIT}",
        f"*L_UNIT {INDUCTANCE_UNIT}",
        "",
    ]

    # name map of the wired nets
    wires = [(netlist, wire) for netlist in netlists for wire in netlist.wires]
    mapped = {wire.net: f"*{number}" for number, (_, wire) in enumerate(wires, start=1)}
    lines.append("*NAME_MAP")
    lines += [f"{index} {net}" for net, index in mapped.items()]
    lines.append("")

    # ports
    lines.append("*PORTS")
    for netlist in netlists:
        lines.append(f"{netlist.input_port} I")
        lines += [f"{port} I" for port, _, _ in netlist.side_ports]
        lines.append(f"{netlist.output_port} O")

    for netlist, wire in wires:
        cells = {instance.name: instance.stage.cell for instance in netlist.instances}
        resistance, capacitance = wire_totals(wire.stage, layers)
        index = mapped[wire.net]

        # nodes from the driver pin to the receiver
        nodes = [_spef_pin(wire.driver)]
        nodes += [f"{index}:{joint}" for joint in range(1, SECTIONS)]
        nodes.append(_spef_pin(wire.receiver))

        lines += ["", f"*D_NET {index} {_number(capacitance)}", "*CONN"]
        driver_instance = wire.driver.split("/")[0]
        lines.append(f"*I {nodes[0]} O *D {cells[driver_instance]}")
        if wire.receiver == netlist.output_port:
            lines.append(f"*P {wire.receiver} O")
        else:
            receiver_instance = wire.receiver.split("/")[0]
            lines.append(f"*I {nodes[-1]} I *D {cells[receiver_instance]}")

        # half shunts at the ends, as in the ladder
        lines.append("*CAP")
        for joint, node in enumerate(nodes):
            share = 0.5 if joint in (0, SECTIONS) else 1.0
            lines.append(f"{joint + 1} {node} {_number(share * capacitance / SECTIONS)}")
        lines.append("*RES")
        for joint in range(SECTIONS):
            lines.append(
                f"{joint + 1} {nodes[joint]} {nodes[joint + 1]} {_number(resistance / SECTIONS)}"
            )
        lines.append("*END")
    return "\n".join(lines) + "\n"
