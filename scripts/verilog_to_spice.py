#!/usr/bin/env python3
"""Turn a Yosys gate netlist of kit standard cells into a SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class ConversionError(Exception):
    pass


# Kit data

def read_cell_pins(spice_path):
    """Map each .subckt name in the kit's cell netlist to its pin order."""
    cells = {}
    current = None
    for raw in Path(spice_path).read_text().splitlines():
        line = raw.strip()
        if current is not None and line.startswith("+"):
            cells[current].extend(line[1:].split())
            continue
        current = None
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise ConversionError(f"{spice_path}: no .subckt found")
    return cells


def read_output_pins(liberty_path):
    """Map each Liberty cell to the set of its output pins."""
    outputs = {}
    cell = pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([\w$]+)"?\s*\)')
    direction_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(liberty_path) as stream:
        for line in stream:
            match = cell_re.match(line)
            if match:
                cell, pin = match.group(1), None
                outputs.setdefault(cell, set())
                continue
            match = pin_re.match(line)
            if match:
                pin = match.group(1)
                continue
            match = direction_re.match(line)
            if match and cell and pin and match.group(1) == "output":
                outputs[cell].add(pin)
    return outputs


# Verilog netlist

TOKEN_RE = re.compile(
    r"""(?P<space>[ \t\r\f\v]+)
      | (?P<newline>\n)
      | (?P<escaped>\\\S+)
      | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<punct>[()\[\]{},;.=:])
    """,
    re.VERBOSE,
)


def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text, source):
    tokens = []
    line = 1
    position = 0
    text = strip_comments(text)
    while position < len(text):
        match = TOKEN_RE.match(text, position)
        if not match:
            rest = text[position:].split("\n", 1)[0]
            raise ConversionError(f"{source}:{line}: cannot read {rest!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "newline":
            line += 1
        elif kind != "space":
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def error(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 0
        raise ConversionError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None, kind=None):
        if self.index >= len(self.tokens):
            self.error("unexpected end of file")
        token_kind, value, _ = self.tokens[self.index]
        if expected is not None and value != expected:
            self.error(f"expected {expected!r}, found {value!r}")
        if kind is not None and token_kind != kind:
            self.error(f"expected a {kind}, found {value!r}")
        self.index += 1
        return value

    def accept(self, value):
        if self.peek() == value:
            self.index += 1
            return True
        return False

    def take_range(self):
        if not self.accept("["):
            return None
        msb = int(self.take(kind="number"))
        self.take(":")
        lsb = int(self.take(kind="number"))
        self.take("]")
        return msb, lsb

    def take_expression(self):
        """Return the bits of a net expression, MSB first, as (name, index) or ('constant', text)."""
        if self.accept("{"):
            bits = []
            while True:
                bits.extend(self.take_expression())
                if self.accept("}"):
                    return bits
                self.take(",")
        if self.index < len(self.tokens) and self.tokens[self.index][0] == "constant":
            return [("constant", self.take())]
        name = self.take(kind="name")
        if not self.accept("["):
            return [(name, None)]
        high = int(self.take(kind="number"))
        low = int(self.take(kind="number")) if self.accept(":") else high
        self.take("]")
        step = -1 if high >= low else 1
        return [(name, i) for i in range(high, low + step, step)]

    def parse(self):
        modules = {}
        while self.peek() is not None:
            self.take("module")
            module = self.parse_module()
            modules[module["name"]] = module
        return modules

    def parse_module(self):
        module = {"name": self.take(kind="name"), "ports": [], "ranges": {},
                  "directions": {}, "assigns": [], "cells": []}
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    module["ports"].append(self.take(kind="name"))
                    if self.accept(")"):
                        break
                    self.take(",")
        self.take(";")

        while True:
            word = self.peek()
            if word is None:
                self.error("missing endmodule")
            if word == "endmodule":
                self.take()
                return module
            if word in ("input", "output", "inout", "wire"):
                self.take()
                width = self.take_range()
                while True:
                    name = self.take(kind="name")
                    if width is not None:
                        module["ranges"][name] = width
                    if word != "wire":
                        module["directions"][name] = word
                    if self.accept(";"):
                        break
                    self.take(",")
            elif word == "assign":
                self.take()
                left = self.take_expression()
                self.take("=")
                right = self.take_expression()
                self.take(";")
                module["assigns"].append((left, right))
            else:
                module["cells"].append(self.parse_cell())

    def parse_cell(self):
        line = self.tokens[self.index][2]
        cell_type = self.take(kind="name")
        name = self.take(kind="name")
        self.take("(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.take(".")
                pin = self.take(kind="name")
                self.take("(")
                bits = [] if self.peek() == ")" else self.take_expression()
                self.take(")")
                if pin in pins:
                    self.error(f"pin {pin} of {name} is connected twice")
                pins[pin] = bits
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        return {"type": cell_type, "name": name, "pins": pins, "line": line}


# Net naming

def expand(module, name):
    if name not in module["ranges"]:
        return [(name, None)]
    msb, lsb = module["ranges"][name]
    step = -1 if msb >= lsb else 1
    return [(name, i) for i in range(msb, lsb + step, step)]


def whole(module, bits):
    """Widen bare references to vectors into all their bits."""
    result = []
    for name, index in bits:
        if index is None and name != "constant":
            result.extend(expand(module, name))
        else:
            result.append((name, index))
    return result


def spice_name(bit):
    name, index = bit
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}{index}"


def convert(module, cell_pins, output_pins, power, ground, source):
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module["assigns"]:
        left, right = whole(module, left), whole(module, right)
        if len(left) != len(right):
            raise ConversionError(f"{source}: assign of {len(right)} bits to {len(left)}")
        for a, b in zip(left, right):
            if "constant" in (a[0], b[0]):
                raise ConversionError(f"{source}: constant in an assign, map constants to tie cells")
            parent[find(a)] = find(b)

    # Ports first, so that every port keeps its own name
    port_bits = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise ConversionError(f"{source}: port {port} has no direction")
        port_bits.extend(expand(module, port))
    names = {}
    taken = {power, ground}
    for bit in port_bits:
        root = find(bit)
        name = spice_name(bit)
        if root in names:
            raise ConversionError(f"{source}: ports {names[root]} and {name} are one net")
        if name in taken:
            raise ConversionError(f"{source}: port name {name} is already used")
        names[root] = name
        taken.add(name)

    def net(bit):
        root = find(bit)
        if root not in names:
            base = spice_name(root)
            name, suffix = base, 1
            while name in taken:
                name, suffix = f"{base}_{suffix}", suffix + 1
            names[root] = name
            taken.add(name)
        return names[root]

    lines = []
    instance_names = set()
    for cell in module["cells"]:
        where = f"{source}:{cell['line']}"
        order = cell_pins.get(cell["type"])
        if order is None:
            raise ConversionError(f"{where}: cell {cell['type']} is not in the kit")
        for pin in cell["pins"]:
            if pin not in order:
                raise ConversionError(f"{where}: {cell['type']} has no pin {pin}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS or pin in GROUND_PINS:
                if pin in cell["pins"]:
                    raise ConversionError(f"{where}: supply pin {pin} of {cell['name']} is wired in the netlist")
                nodes.append(power if pin in POWER_PINS else ground)
                continue
            bits = whole(module, cell["pins"].get(pin, []))
            if not bits:
                if output_pins is not None and pin in output_pins.get(cell["type"], ()):
                    nodes.append(net((f"nc_{cell['name']}_{pin}", None)))
                    continue
                raise ConversionError(f"{where}: pin {pin} of {cell['name']} is not connected")
            if len(bits) != 1:
                raise ConversionError(f"{where}: pin {pin} of {cell['name']} gets {len(bits)} bits")
            if bits[0][0] == "constant":
                raise ConversionError(f"{where}: constant on pin {pin} of {cell['name']}, map constants to tie cells")
            nodes.append(net(bits[0]))

        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", cell["name"])
        while instance in instance_names:
            instance += "_"
        instance_names.add(instance)
        lines.append(" ".join([instance, *nodes, cell["type"]]))

    ports = [power, ground] + [names[find(bit)] for bit in port_bits]
    return ports, lines


def write_spice(path, top, ports, lines, generator_line):
    header = [generator_line, f".subckt {top} {' '.join(ports)}"]
    Path(path).write_text("\n".join(header + lines + [f".ends {top}", ""]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist written by Yosys write_verilog")
    parser.add_argument("--cells", required=True, help="kit cell SPICE netlist (pin order)")
    parser.add_argument("--liberty", help="Liberty file, lets unused cell outputs float")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--power", default="vdd18")
    parser.add_argument("--ground", default="gnd")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        source = args.netlist
        modules = Parser(tokenize(Path(source).read_text(), source), source).parse()
        if args.top:
            if args.top not in modules:
                raise ConversionError(f"{source}: no module {args.top}")
            module = modules[args.top]
        elif len(modules) == 1:
            module = next(iter(modules.values()))
        else:
            raise ConversionError(f"{source}: {len(modules)} modules, name one with --top")
        cell_pins = read_cell_pins(args.cells)
        output_pins = read_output_pins(args.liberty) if args.liberty else None
        ports, lines = convert(module, cell_pins, output_pins, args.power, args.ground, source)
    except (ConversionError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    generator_line = f"* Generated from {Path(source).name} by scripts/verilog_to_spice.py, do not edit"
    write_spice(args.output, module["name"], ports, lines, generator_line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
