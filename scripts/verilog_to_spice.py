#!/usr/bin/env python3
"""Turn a gate-level Verilog netlist of kit standard cells into a SPICE subcircuit.

Pins are matched by name against the cells' .subckt lines, never by position.
"""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"vdd": "vdd", "vss": "vss"}
DIRECTIONS = ("input", "output", "inout")
RAIL = ""  # marks a supply in net keys, as no verilog name is empty
CONSTANT = re.compile(r"^(\d*)'([bhdo])([0-9a-fA-FxXzZ_]+)$")


class MappingError(Exception):
    pass


def read_cells(path):
    """Pin lists of every .subckt in a SPICE file, joining '+' continuation lines."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    logical = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and logical:
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        else:
            logical.append((number, line))
    for number, line in logical:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise MappingError(f"{path}:{number}: .subckt without a name")
        pins = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            pins.append(word)
        name = words[1]
        if name in cells and cells[name] != pins:
            raise MappingError(f"{path}:{number}: {name} is defined twice with different pins")
        cells[name] = pins
    if not cells:
        raise MappingError(f"{path}: no .subckt lines")
    return cells


def tokenize(text, path):
    """Verilog tokens with their line numbers; comments and attributes are dropped."""
    pattern = re.compile(
        r"(?P<space>[ \t\r]+)|(?P<newline>\n)|(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<attribute>\(\*.*?\*\))"
        r"|(?P<escaped>\\\S+)|(?P<constant>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+)|(?P<number>\d+)"
        r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)|(?P<symbol>[()\[\]{}.,;:=#])",
        re.S,
    )
    tokens, line, position = [], 1, 0
    while position < len(text):
        match = pattern.match(text, position)
        if not match:
            raise MappingError(f"{path}:{line}: unexpected text {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind not in ("space", "newline", "comment", "attribute"):
            tokens.append((value[1:] if kind == "escaped" else value.lower() if kind == "constant" else value, kind, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens, self.path, self.index = tokens, path, 0

    def where(self):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        return f"{self.path}:{line}"

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def kind(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise MappingError(f"{self.where()}: unexpected end of file" + (f", expected {expected!r}" if expected else ""))
        value = self.tokens[self.index][0]
        if expected is not None and value != expected:
            raise MappingError(f"{self.where()}: expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def identifier(self):
        if self.kind() not in ("name", "escaped"):
            raise MappingError(f"{self.where()}: expected a name, found {self.peek()!r}")
        return self.take()

    def integer(self):
        if self.kind() != "number":
            raise MappingError(f"{self.where()}: expected a number, found {self.peek()!r}")
        return int(self.take())

    def modules(self):
        found = {}
        while self.peek() is not None:
            if self.peek() != "module":
                raise MappingError(f"{self.where()}: expected 'module', found {self.peek()!r}")
            module = self.module()
            found[module["name"]] = module
        if not found:
            raise MappingError(f"{self.path}: no module")
        return found

    def module(self):
        self.take("module")
        module = {"name": self.identifier(), "ports": [], "widths": {}, "directions": {},
                  "instances": [], "assigns": []}
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                if self.peek() in DIRECTIONS:
                    raise MappingError(f"{self.where()}: ANSI port declarations are not supported")
                module["ports"].append(self.identifier())
                if self.peek() == ",":
                    self.take(",")
                elif self.peek() != ")":
                    raise MappingError(f"{self.where()}: expected ',' or ')' in the port list")
            self.take(")")
        self.take(";")
        while self.peek() != "endmodule":
            if self.peek() is None:
                raise MappingError(f"{self.where()}: missing endmodule")
            word = self.peek()
            if word in DIRECTIONS or word in ("wire", "reg", "supply0", "supply1"):
                self.declaration(module)
            elif word == "assign":
                self.assign(module)
            elif self.kind() in ("name", "escaped"):
                self.instance(module)
            else:
                raise MappingError(f"{self.where()}: unexpected {word!r}")
        self.take("endmodule")
        for port in module["ports"]:
            if port not in module["directions"]:
                raise MappingError(f"{self.path}: port {port} of {module['name']} has no direction")
        return module

    def declaration(self, module):
        where, word = self.where(), self.take()
        width = None
        if self.peek() == "[":
            self.take("[")
            msb = self.integer()
            self.take(":")
            lsb = self.integer()
            self.take("]")
            width = (msb, lsb)
        while True:
            name = self.identifier()
            known = module["widths"].get(name, width)
            if known != width:
                raise MappingError(f"{where}: {name} is declared with two widths")
            module["widths"][name] = width
            if word in DIRECTIONS:
                if name not in module["ports"]:
                    raise MappingError(f"{where}: {name} is declared {word} but is not in the port list")
                module["directions"][name] = word
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def bit(self):
        """One net bit: name, name[index] or a one-bit constant; None for an empty connection."""
        if self.peek() == ")":
            return None
        line = self.where()
        if self.kind() == "constant":
            match = CONSTANT.match(self.take())
            size, base, digits = match.groups()
            if size not in ("", "1") or digits not in ("0", "1"):
                raise MappingError(f"{line}: only one-bit constants 0 and 1 can be mapped")
            return ("constant", int(digits))
        if self.peek() == "{":
            raise MappingError(f"{line}: concatenations are not supported on a cell pin")
        name = self.identifier()
        if self.peek() == "[":
            self.take("[")
            index = self.integer()
            if self.peek() == ":":
                raise MappingError(f"{line}: a part select cannot drive a one-bit pin")
            self.take("]")
            return ("net", name, index, line)
        return ("net", name, None, line)

    def assign(self, module):
        self.take("assign")
        left = self.bit()
        self.take("=")
        right = self.bit()
        self.take(";")
        if left is None or right is None or left[0] == "constant":
            raise MappingError(f"{self.where()}: malformed assign")
        module["assigns"].append((left, right))

    def instance(self, module):
        line = self.where()
        cell = self.identifier()
        if self.peek() == "#":
            raise MappingError(f"{self.where()}: parameters on cell instances are not supported")
        name = self.identifier()
        self.take("(")
        pins = []
        while self.peek() != ")":
            if self.peek() != ".":
                raise MappingError(f"{self.where()}: connections must be by name (.PIN(net))")
            self.take(".")
            pin = self.identifier()
            self.take("(")
            net = self.bit()
            self.take(")")
            pins.append((pin, net))
            if self.peek() == ",":
                self.take(",")
            elif self.peek() != ")":
                raise MappingError(f"{self.where()}: expected ',' or ')' after pin {pin}")
        self.take(")")
        self.take(";")
        module["instances"].append({"cell": cell, "name": name, "pins": pins, "line": line})


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return name if name[0].isalpha() or name[0] == "_" else "n" + name


class Nets:
    """Verilog net bits to SPICE node names, with assign aliases and constants."""

    def __init__(self, module):
        self.module = module
        self.alias = {}
        self.ports = {}
        for port in module["ports"]:
            for bit in self.bits(port):
                self.ports[bit] = self.flat(bit)

    def bits(self, name):
        width = self.module["widths"].get(name)
        if width is None:
            return [(name, None)]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]

    def key(self, net):
        _, name, index, line = net
        if name not in self.module["widths"]:
            raise MappingError(f"{line}: net {name} is not declared")
        width = self.module["widths"][name]
        if width is None and index is not None:
            raise MappingError(f"{line}: {name} is not a bus")
        if width is not None:
            if index is None:
                raise MappingError(f"{line}: bus {name} connected whole to a one-bit pin")
            if not min(width) <= index <= max(width):
                raise MappingError(f"{line}: {name}[{index}] is out of range")
        return (name, index)

    @staticmethod
    def flat(bit):
        name, index = bit
        return spice_name(name if index is None else f"{name}{index}")

    def find(self, item):
        while item in self.alias:
            item = self.alias[item]
        return item

    def join(self, left, right, line):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        left_fixed = left in self.ports or left[0] == RAIL
        right_fixed = right in self.ports or right[0] == RAIL
        if left_fixed and right_fixed:
            raise MappingError(f"{line}: assign joins {self.label(left)} and {self.label(right)}, which "
                               "needs a buffer or a tie cell (run insbuf or hilomap before writing)")
        if left_fixed:
            self.alias[right] = left
        else:
            self.alias[left] = right

    def label(self, item):
        return item[1] if item[0] == RAIL else self.flat(item)

    def node(self, net):
        if net[0] == "constant":
            return "vdd" if net[1] else "vss"
        item = self.find(self.key(net))
        return item[1] if item[0] == RAIL else self.flat(item)


def convert(netlist_path, cells_path, top=None, port_order=None):
    cells = read_cells(cells_path)
    text = Path(netlist_path).read_text()
    modules = Parser(tokenize(text, netlist_path), netlist_path).modules()
    if top is None:
        if len(modules) != 1:
            raise MappingError(f"{netlist_path}: several modules, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise MappingError(f"{netlist_path}: no module {top}")
    module = modules[top]
    nets = Nets(module)

    for left, right in module["assigns"]:
        target = nets.key(left)
        if right[0] == "constant":
            if target in nets.ports:
                raise MappingError(f"{left[3]}: port {nets.flat(target)} is tied to a constant, "
                                   "which needs a tie cell (run hilomap before writing)")
            nets.join(target, (RAIL, "vdd" if right[1] else "vss"), left[3])
        else:
            nets.join(target, nets.key(right), left[3])

    if port_order is None:
        ordered = [p for p in module["ports"] if module["directions"][p] == "input"]
        ordered += [p for p in module["ports"] if module["directions"][p] != "input"]
    else:
        ordered = list(port_order)
        if sorted(ordered) != sorted(module["ports"]):
            raise MappingError(f"port order {' '.join(ordered)} does not match the ports of {top}: "
                               f"{' '.join(module['ports'])}")
    subckt_ports = [nets.flat(bit) for port in ordered for bit in nets.bits(port)]

    lines = []
    connected = set()
    names = set()
    for instance in module["instances"]:
        cell, line = instance["cell"], instance["line"]
        if cell in modules:
            raise MappingError(f"{line}: {instance['name']} is a module of this file; flatten the netlist first")
        if cell not in cells:
            raise MappingError(f"{line}: unknown cell {cell} (no .subckt in {cells_path})")
        pins = {}
        for pin, net in instance["pins"]:
            matches = [p for p in cells[cell] if p.lower() == pin.lower()]
            if not matches:
                raise MappingError(f"{line}: {cell} has no pin {pin} (instance {instance['name']})")
            if matches[0] in pins:
                raise MappingError(f"{line}: pin {pin} of {instance['name']} is connected twice")
            if net is None:
                raise MappingError(f"{line}: pin {pin} of {instance['name']} is unconnected")
            pins[matches[0]] = net
        nodes = []
        for pin in cells[cell]:
            if pin.lower() in SUPPLIES:
                rail = SUPPLIES[pin.lower()]
                if pin in pins and (pins[pin][0] != "net" or pins[pin][1].lower() != rail):
                    raise MappingError(f"{line}: supply pin {pin} of {instance['name']} is not on {rail}")
                nodes.append(rail)
                continue
            if pin not in pins:
                raise MappingError(f"{line}: pin {pin} of {instance['name']} ({cell}) is missing")
            node = nets.node(pins[pin])
            nodes.append(node)
            connected.add(node)
        instance_name = "X" + spice_name(instance["name"])
        if instance_name.lower() in names:
            raise MappingError(f"{line}: two instances map to {instance_name}")
        names.add(instance_name.lower())
        lines.append(f"{instance_name} {' '.join(nodes)} {cell}")

    seen = {}
    for bit in [bit for name in module["widths"] for bit in nets.bits(name)]:
        flat = nets.flat(bit).lower()
        if flat in SUPPLIES:
            raise MappingError(f"net {nets.flat(bit)} clashes with a supply rail")
        if flat in seen:
            raise MappingError(f"nets {nets.flat(seen[flat])} and {nets.flat(bit)} collide in SPICE")
        seen[flat] = bit
    for port in ordered:
        for bit in nets.bits(port):
            if module["directions"][port] == "output" and nets.flat(bit) not in connected:
                raise MappingError(f"output {nets.flat(bit)} is connected to no cell")

    header = [f"* generated by scripts/verilog_to_spice.py from {netlist_path}, do not edit",
              f".subckt {top} {' '.join(subckt_ports)} vdd vss"]
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(argv=None):
    default_cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                 "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate-level Verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", default=default_cells, help="SPICE file with the cells' .subckt lines")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--ports", help="port order of the .subckt, buses by name (default: inputs, then outputs)")
    arguments = parser.parse_args(argv)
    try:
        text = convert(arguments.netlist, arguments.cells, arguments.top,
                       arguments.ports.split() if arguments.ports else None)
    except (MappingError, OSError, UnicodeDecodeError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
