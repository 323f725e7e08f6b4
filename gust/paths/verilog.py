"""Structural Verilog of the paths"""

from gust.paths.netlist import TOP


def write_verilog(netlists, generator, command):
    """Verilog text of one top module that holds every path of a corner.

    Each path has its input, its side inputs and its output as ports.
    """
    inputs, outputs, inner, cells = [], [], [], []
    for netlist in netlists:
        inputs.append(netlist.input_port)
        inputs += [port for port, _, _ in netlist.side_ports]
        outputs.append(netlist.output_port)
        for instance in netlist.instances:
            stage = instance.stage
            if instance.output_net != netlist.output_port:
                inner.append(instance.output_net)
            connections = [f".{stage.pin}({instance.input_net})"]
            connections += [f".{pin}({instance.side_port(pin)})" for pin, _ in stage.sides]
            connections.append(f".{stage.output}({instance.output_net})")
            cells.append(f"  {stage.cell} {instance.name} ({', '.join(connections)});")

    lines = [
        f"// paths {', '.join(netlist.name for netlist in netlists)}",
        f"// written by {generator} with {command}",
        f"module {TOP} ({', '.join(inputs + outputs)});",
    ]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  wire {net};" for net in inner]
    lines += cells
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
