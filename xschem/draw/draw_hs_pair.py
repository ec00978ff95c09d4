#!/usr/bin/env python3
from sheet import Sheet

PORTS = [("ac1", "inout"), ("ac2", "inout"), ("vrect", "inout"), ("gnd", "inout")]
NOTES = {"a": "half of 1200 um: Rp near 9 ohm at 2.2 V, C_AC under 3 pF", "b": "second half, 1000 um model bin limit"}

s = Sheet(PORTS)

# cross-coupled PMOS, two halves a side
for i, (side, drain, gate) in enumerate([("1", "ac1", "ac2"), ("2", "ac2", "ac1")]):
    for j, half in enumerate("ab"):
        s.mos("p5", f"MP{side}{half}", 200 + 300 * j, 200 + 250 * i, drain, gate, "vrect", "vrect", 600, 0.5, 60,
              NOTES[half])

# wire loads
s.cap("CW1", 900, 200, "ac1", "150f", "est. wire, AC node 1")
s.cap("CW2", 900, 450, "ac2", "150f", "est. wire, AC node 2")

s.write("hs_pair", -100, 100)
