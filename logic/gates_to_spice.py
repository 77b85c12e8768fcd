#!/usr/bin/env python3
"""Routed gate netlist of the flow to a SPICE subcircuit of the kit's sg13g2 standard cells."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"

# Latch nets of the flip-flops, each with the level it holds relative to Q: the master (net6,
# net4) and the slave (net5, net2). Both latches are set, so the state holds at either clock level.
FLIP_FLOP_NETS = {"net4": True, "net5": True, "net6": False, "net2": False}
FLIP_FLOPS = ("sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2")

# Yosys names a register's flip-flop after it, for example count[2]$_DFFE_NN0P_, where the
# digit after the clock and reset polarities is the reset value
REGISTER_NAME = re.compile(r"^(?P<register>[A-Za-z_][A-Za-z0-9_]*)(\[(?P<bit>\d+)\])?\$_DFFE?_[NP][NP](?P<reset>[01])[NP]?_$")


class NetlistError(Exception):
    pass


@dataclass
class Cell:
    pins: list
    has_devices: bool
    nets: set


@dataclass
class Instance:
    cell: str
    name: str
    connections: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list
    directions: dict
    instances: list


# Kit libraries

def read_cells(path):
    cells = {}
    current = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = Cell(fields[2:], False, set(fields[2:]))
        elif keyword == ".ends":
            current = None
        elif current is not None and fields[0][0] in "XxMm":
            cells[current].has_devices = True
            cells[current].nets.update(fields[1:5])
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_pin_directions(path):
    """Pin directions of each cell from the kit's Verilog models."""
    directions = {}
    text = strip_comments(Path(path).read_text())
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S):
        name, body = match.group(1), match.group(3)
        pins = {}
        for declaration in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
            for pin in declaration.group(2).replace("\n", " ").split(","):
                pins[pin.strip()] = declaration.group(1)
        directions[name] = pins
    return directions


# Gate netlist

def strip_comments(text):
    # One pass, so that a banner line such as //***** does not open a block comment
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


TOKEN = re.compile(r"\\(?P<escaped>\S+)\s|(?P<word>[A-Za-z_][A-Za-z0-9_$]*)|(?P<number>\d+)|(?P<mark>[()\[\];,.:#=])|(?P<other>\S)")


def tokens(text):
    text = re.sub(r"\(\*.*?\*\)", " ", strip_comments(text), flags=re.S) + " "
    for match in TOKEN.finditer(text):
        if match.group("other"):
            raise NetlistError(f"unexpected character '{match.group('other')}'")
        yield next(value for value in match.groupdict().values() if value is not None)


class Parser:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None:
            raise NetlistError("netlist ends early" + (f", expected '{expected}'" if expected else ""))
        if expected is not None and item != expected:
            raise NetlistError(f"expected '{expected}', found '{item}'")
        self.position += 1
        return item

    def name(self):
        item = self.take()
        if not re.match(r"^[^()\[\];,.:#=]", item) or item.isdigit():
            raise NetlistError(f"expected a name, found '{item}'")
        return item

    def net(self):
        # a bit of a bus stays one name, for example x[3]
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            if not bit.isdigit():
                raise NetlistError(f"bit select of {name} is not a number: {bit}")
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def module(self):
        self.take("module")
        name = self.name()
        self.take("(")
        ports = []
        while self.peek() != ")":
            ports.append(self.name())
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")

        directions, instances = {}, []
        while self.peek() != "endmodule":
            keyword = self.peek()
            if keyword is None:
                raise NetlistError(f"module {name} has no endmodule")
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(directions)
            elif keyword == "assign":
                raise NetlistError("assign statements are not supported, the netlist must be cells only")
            else:
                instances.append(self.instance())
        self.take("endmodule")
        if self.peek() is not None:
            raise NetlistError(f"text after endmodule: '{self.peek()}'")

        for port in ports:
            if port not in directions:
                raise NetlistError(f"port {port} has no direction")
        return Module(name, ports, directions, instances)

    def declaration(self, directions):
        keyword = self.take()
        if self.peek() == "[":
            raise NetlistError(f"bus declarations are not supported ({keyword} [...])")
        while True:
            net = self.name()
            if keyword != "wire":
                directions[net] = keyword
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self):
        cell = self.name()
        if self.peek() == "#":
            raise NetlistError(f"parameters on an instance of {cell} are not supported")
        name = self.name()
        self.take("(")
        connections = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            net = None if self.peek() == ")" else self.net()
            self.take(")")
            if pin in connections:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            connections[pin] = net
            if self.peek() == ",":
                self.take(",")
            elif self.peek() != ")":
                raise NetlistError(f"{name}: expected ',' or ')' after pin {pin}, found '{self.peek()}'")
        self.take(")")
        self.take(";")
        return Instance(cell, name, connections)


def read_netlist(text):
    parser = Parser(text)
    if parser.peek() != "module":
        raise NetlistError("no module found")
    return parser.module()


# SPICE

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def unique(names, kind):
    seen = {}
    for original, converted in names:
        folded = converted.lower()
        if folded in seen and seen[folded] != original:
            raise NetlistError(f"{kind} {original} and {seen[folded]} both become {converted} in SPICE")
        seen[folded] = original


def instance_lines(module, cells, directions):
    lines, dropped = [], []
    net_names = []
    for instance in module.instances:
        if instance.cell not in cells:
            raise NetlistError(f"{instance.name}: cell {instance.cell} is not in the kit's SPICE library")
        cell = cells[instance.cell]
        if not cell.has_devices:
            dropped.append(instance.name)
            continue

        pins = cell.pins
        known = set(pins) - set(SUPPLIES)
        for pin in instance.connections:
            if pin not in known:
                raise NetlistError(f"{instance.name}: {instance.cell} has no pin {pin}")

        nodes = []
        for pin in pins:
            if pin == "VDD":
                nodes.append("vdd")
                continue
            if pin == "VSS":
                nodes.append("vss")
                continue
            net = instance.connections.get(pin)
            if net is None:
                if instance.cell not in directions:
                    raise NetlistError(f"{instance.name}: no Verilog model of {instance.cell} gives the direction of pin {pin}")
                if directions[instance.cell].get(pin) != "output":
                    raise NetlistError(f"{instance.name}: input {pin} of {instance.cell} is not connected")
                nodes.append(f"nc_{spice_name(instance.name)}_{pin}")
            else:
                nodes.append(spice_name(net))
                net_names.append((net, spice_name(net)))
        lines.append(" ".join([f"X{spice_name(instance.name)}", *nodes, instance.cell]))

    unique([(instance.name, spice_name(instance.name)) for instance in module.instances], "instances")
    unique(net_names + [(name, name) for name in ("vdd", "vss")], "nets")
    return lines, dropped


def subcircuit(module, cells, directions, ports, source):
    if sorted(ports) != sorted(module.ports):
        raise NetlistError(f"ports {' '.join(ports)} do not match the module's {' '.join(module.ports)}")
    lines, dropped = instance_lines(module, cells, directions)
    if not lines:
        raise NetlistError("no instance with devices in the netlist")
    header = [
        f"* {module.name}: generated by logic/gates_to_spice.py from {source}, do not edit",
        f"* cells of the kit's sg13g2_stdcell.spice: {len(lines)}, fillers without devices dropped: {len(dropped)}",
        f".subckt {module.name} {' '.join(spice_name(port) for port in ports)} vdd vss",
    ]
    return "\n".join(header + lines + [f".ends {module.name}", ""])


def state_include(module, cells, path, prefix):
    """.ic lines that set every flip-flop from an integer parameter named after its register."""
    lines = [
        f"* {module.name}: flip-flops set from the parameters {prefix}<register>, "
        "generated by logic/gates_to_spice.py, do not edit",
    ]
    registers = set()
    for instance in module.instances:
        if instance.cell not in FLIP_FLOPS:
            if "Q" in cells.get(instance.cell, Cell([], False, set())).pins:
                raise NetlistError(f"{instance.name}: no latch nets known for {instance.cell}")
            continue
        missing = set(FLIP_FLOP_NETS) - cells[instance.cell].nets
        if missing:
            raise NetlistError(f"{instance.cell} has no net {' '.join(sorted(missing))} in the kit's SPICE")
        match = REGISTER_NAME.match(instance.name)
        if not match:
            raise NetlistError(f"{instance.name}: flip-flop name does not give its register")
        if match.group("reset") != "0":
            raise NetlistError(f"{instance.name}: a register that resets to 1 is stored inverted")

        register, bit = match.group("register"), int(match.group("bit") or 0)
        registers.add(register)
        value = f"{prefix}{register}"
        level = f"(floor({value}/{2 ** bit}) - 2*floor({value}/{2 ** (bit + 1)}))"
        for net, same in FLIP_FLOP_NETS.items():
            node = f"{path}.x{spice_name(instance.name)}.{net}".lower()
            lines.append(f".ic v({node})={{vdd*{level if same else '(1 - ' + level + ')'}}}")
    if not registers:
        raise NetlistError("no flip-flop in the netlist")
    lines.insert(1, f"* registers: {' '.join(sorted(registers))}")
    return "\n".join(lines + [""])


# Command line

def main(argv=None):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ports", required=True, help="port order of the subcircuit, without the supplies")
    parser.add_argument("--cells", type=Path, default=kit / "spice/sg13g2_stdcell.spice")
    parser.add_argument("--verilog", type=Path, default=kit / "verilog/sg13g2_stdcell.v")
    parser.add_argument("--state", type=Path, help="also write .ic lines for the flip-flops")
    parser.add_argument("--path", default="xstage.xctrl", help="instance path of the subcircuit in the benches")
    parser.add_argument("--prefix", default="ctrl_", help="parameter prefix of the register values")
    args = parser.parse_args(argv)

    try:
        for path in (args.netlist, args.cells, args.verilog):
            if not path.is_file():
                raise NetlistError(f"{path} not found")
        module = read_netlist(args.netlist.read_text())
        cells = read_cells(args.cells)
        directions = read_pin_directions(args.verilog)
        text = subcircuit(module, cells, directions, args.ports.split(), args.netlist.name)
        state = state_include(module, cells, args.path, args.prefix) if args.state else None
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"gates_to_spice.py: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    if state is not None:
        args.state.parent.mkdir(parents=True, exist_ok=True)
        args.state.write_text(state)
    return 0


if __name__ == "__main__":
    sys.exit(main())
