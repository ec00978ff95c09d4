#!/usr/bin/env python3
"""Write a Yosys generic-gate netlist (write_json) as an XSPICE digital subcircuit with analog pins."""

import argparse
import json
import sys

# Yosys internal gate -> (XSPICE model, input pins with their inversion)
GATES = {
    "$_NOT_": ("inv", ["A"]),
    "$_AND_": ("and", ["A", "B"]),
    "$_NAND_": ("nand", ["A", "B"]),
    "$_OR_": ("or", ["A", "B"]),
    "$_NOR_": ("nor", ["A", "B"]),
    "$_XOR_": ("xor", ["A", "B"]),
    "$_XNOR_": ("xnor", ["A", "B"]),
    "$_ANDNOT_": ("and", ["A", "~B"]),
    "$_ORNOT_": ("or", ["A", "~B"]),
}
# flops with an asynchronous reset (R low) to 0 or 1, clocked on the rising edge
FLOPS = {"$_DFF_PN0_": "reset", "$_DFF_PN1_": "set"}

# One threshold and no band between in_low and in_high: a clock that passes through the band reaches the flops
# as 0 -> X -> 1, which they take as two rising edges.
MODELS = """\
.model {name}_in adc_bridge in_low={threshold} in_high={threshold} rise_delay=20p fall_delay=20p
.model {name}_out dac_bridge out_low=0 out_high={rail} t_rise=100p t_fall=100p input_load=1f
.model {name}_inv d_inverter rise_delay=30p fall_delay=30p input_load=1f
.model {name}_and d_and rise_delay=60p fall_delay=60p input_load=1f
.model {name}_nand d_nand rise_delay=40p fall_delay=40p input_load=1f
.model {name}_or d_or rise_delay=60p fall_delay=60p input_load=1f
.model {name}_nor d_nor rise_delay=40p fall_delay=40p input_load=1f
.model {name}_xor d_xor rise_delay=80p fall_delay=80p input_load=1f
.model {name}_xnor d_xnor rise_delay=80p fall_delay=80p input_load=1f
.model {name}_dff d_dff clk_delay=250p set_delay=200p reset_delay=200p ic=0 rise_delay=50p fall_delay=50p
.model {name}_zero d_pulldown load=1f
"""


class NetlistError(Exception):
    pass


def convert(netlist, top, pins, buffer_cell, threshold=0.9, rail=1.8):
    """SPICE text for module top. pins: the subcircuit's ports in order, the first two being supply and ground."""
    try:
        module = netlist["modules"][top]
        ports, cells = module["ports"], module["cells"]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"no module {top} in the netlist") from error
    supply, ground = pins[:2]

    # Yosys lists a bus from bit 0 up
    names, directions = {}, {}
    for port, entry in ports.items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}{index}"
            directions[names[bit]] = entry["direction"]
    missing = set(pins[2:]) - set(directions)
    if missing:
        raise NetlistError(f"the netlist has no port {', '.join(sorted(missing))}")
    extra = set(directions) - set(pins[2:])
    if extra:
        raise NetlistError(f"the subcircuit has no pin for {', '.join(sorted(extra))}")

    def net(bit):
        if bit in ("0", "x", "z"):
            return "logic_zero"
        if bit == "1":
            raise NetlistError("a constant 1 reaches a gate; map it to a tie cell first")
        if not isinstance(bit, int):
            raise NetlistError(f"unknown bit {bit!r}")
        return f"d_{names.get(bit, f'n{bit}')}"

    lines = [f".subckt {top} {' '.join(pins)}"]
    inputs = [name for name in pins[2:] if directions[name] == "input"]
    outputs = [name for name in pins[2:] if directions[name] == "output"]
    lines.append(f"ain [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] {top}_in")
    lines.append(f"azero logic_zero {top}_zero")

    for label, cell in sorted(cells.items()):
        kind, connections = cell.get("type"), cell.get("connections", {})
        if kind in GATES:
            model, inputs_of = GATES[kind]
            try:
                sources = [("~" if pin[0] == "~" else "") + net(connections[pin.lstrip("~")][0]) for pin in inputs_of]
                target = net(connections["Y"][0])
            except (KeyError, IndexError) as error:
                raise NetlistError(f"cell {label} ({kind}) lacks pin {error}") from error
            if model == "inv":
                lines.append(f"a{len(lines)} {sources[0]} {target} {top}_inv")
            else:
                lines.append(f"a{len(lines)} [{' '.join(sources)}] {target} {top}_{model}")
        elif kind in FLOPS:
            try:
                data, clock, reset, out = (net(connections[pin][0]) for pin in ("D", "C", "R", "Q"))
            except (KeyError, IndexError) as error:
                raise NetlistError(f"cell {label} ({kind}) lacks pin {error}") from error
            clear = f"~{reset}"
            set_pin, reset_pin = ("logic_zero", clear) if FLOPS[kind] == "reset" else (clear, "logic_zero")
            lines.append(f"a{len(lines)} {data} {clock} {set_pin} {reset_pin} {out} NULL {top}_dff")
        else:
            raise NetlistError(f"cell {label} has type {kind}, which has no XSPICE model here")

    # kit buffers give the outputs real levels and edges on the logic rail
    lines.append(f"aout [{' '.join('d_' + name for name in outputs)}] [{' '.join('a_' + name for name in outputs)}] {top}_out")
    for name in outputs:
        lines.append(f"xbuf_{name} a_{name} {ground} {ground} {supply} {supply} {name} {buffer_cell}")
    lines.append(MODELS.format(name=top, threshold=threshold, rail=rail).rstrip())
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("--top", required=True)
    parser.add_argument("--pins", required=True, help="subcircuit pins in order: supply ground then ports, bus bits as name0..nameN")
    parser.add_argument("--buffer", default="sky130_fd_sc_hd__buf_1")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        text = convert(netlist, args.top, args.pins.split(), args.buffer)
    except (OSError, ValueError, NetlistError) as error:
        print(f"gates_to_xspice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* Generated by scripts/gates_to_xspice.py from {args.json}; do not edit\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
