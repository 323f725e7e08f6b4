"""Path netlist names"""

from dataclasses import dataclass

from gust.paths.pathlist import CellStage, WireStage

# top module of every path at one corner
TOP = "top"


@dataclass(frozen=True)
class Instance:
    """One cell of the path with the nets on its pins."""

    name: str
    stage: CellStage
    input_net: str
    output_net: str
    side_ports: tuple

    def side_port(self, pin):
        return f"{self.name}_{pin}"


@dataclass(frozen=True)
class Wire:
    """One wired net: its driver pin, its receiver and the wire."""

    net: str
    stage: WireStage
    driver: str
    receiver: str


@dataclass(frozen=True)
class Point:
    """A pin on the path: its name in OpenSTA and its node in the ngspice deck."""

    pin: str
    node: str


@dataclass(frozen=True)
class Step:
    """A stage between two points: a cell or a wire, with its index in the path."""

    kind: str
    index: int
    start: Point
    end: Point
    stage: object


@dataclass(frozen=True)
class PathNetlist:
    """Names of one path inside the top module, each led by the path's name."""

    name: str
    input_port: str
    output_port: str
    instances: tuple
    wires: tuple
    steps: tuple

    @property
    def side_ports(self):
        return [
            (instance.side_port(pin), level, instance)
            for instance in self.instances for pin, level in instance.stage.sides
        ]


def far_node(net):
    """Deck node of a wired net's receiving end."""
    return f"{net}_far"


def build(case):
    """Instances, wired nets and the steps of a path, in path order.

    Every name begins with the path's name and an underscore, so that all
    paths of a corner share one top module. Cell k is instance P_uK, its
    output net P_nK, and the last cell's output is the port P_out. The
    input port is P_in. A wire stage gives parasitics to the net of the
    cell before it, and its far end feeds the next cell or the output port.
    """
    stages = list(case.stages)
    cells = [stage for stage in stages if isinstance(stage, CellStage)]
    prefix = f"{case.name}_"
    input_port, output_port = f"{prefix}in", f"{prefix}out"

    # nets of each cell
    names = [f"{prefix}u{number}" for number in range(1, len(cells) + 1)]
    outputs = [f"{prefix}n{number}" for number in range(1, len(cells))] + [output_port]
    wired = {}
    position = 0
    for stage in stages:
        if isinstance(stage, CellStage):
            position += 1
        else:
            wired[outputs[position - 1]] = stage

    instances = []
    for number, stage in enumerate(cells):
        input_net = input_port if number == 0 else outputs[number - 1]
        instances.append(Instance(
            names[number], stage, input_net, outputs[number],
            tuple(f"{names[number]}_{pin}" for pin, _ in stage.sides),
        ))

    # points and steps in path order
    steps = []
    wires = []
    for number, instance in enumerate(instances):
        node = instance.input_net
        if instance.input_net in wired:
            node = far_node(instance.input_net)
        start = Point(f"{instance.name}/{instance.stage.pin}", node)
        end = Point(f"{instance.name}/{instance.stage.output}", instance.output_net)
        if number > 0 and instance.input_net in wired:
            previous = instances[number - 1]
            wire = Wire(
                instance.input_net, wired[instance.input_net],
                f"{previous.name}/{previous.stage.output}", start.pin,
            )
            wires.append(wire)
            steps.append(Step("wire", len(steps), steps[-1].end, start, wire))
        steps.append(Step("cell", len(steps), start, end, instance))
    last = instances[-1]
    if output_port in wired:
        wire = Wire(output_port, wired[output_port], f"{last.name}/{last.stage.output}", output_port)
        wires.append(wire)
        steps.append(Step("wire", len(steps), steps[-1].end, Point(output_port, far_node(output_port)), wire))
    return PathNetlist(
        case.name, input_port, output_port, tuple(instances), tuple(wires), tuple(steps)
    )


def input_point(netlist):
    return Point(netlist.input_port, netlist.input_port)


def output_point(netlist):
    return netlist.steps[-1].end
