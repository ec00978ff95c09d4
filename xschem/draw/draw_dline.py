#!/usr/bin/env python3
import math

from sheet import Sheet

PORTS = [("vdd18", "inout"), ("gnd", "inout"), ("rst_n", "in"), ("below1", "in"), ("above1", "in"),
         ("below2", "in"), ("above2", "in"), ("c6", "in"), ("c5", "in"), ("c4", "in"),
         ("c3", "in"), ("c2", "in"), ("c1", "in"), ("c0", "in"), ("t", "out"), ("td", "out")]

# qualify filter
RQ = 300
QUAL_W, QUAL_L = 2, 4

# delay stage
STAGES = 12
RL = 70
WN, WP, LI = 0.42, 0.84, 0.5
FIX_W, FIX_L = 0.42, 0.5
FINE_W, FINE_L = 0.76, 0.5
COARSE = 2.93

s = Sheet(PORTS)


def mos_cap(tag, x, y, node, w, l, note=None):
    # Load the node with an NMOS to ground and a PMOS to the rail, so the capacitance stays nearly flat over the swing.
    s.mos("n18", f"MCN{tag}", x, y, "gnd", node, "gnd", "gnd", w, l, 1, note)
    s.mos("p18", f"MCP{tag}", x + 200, y, "vdd18", node, "vdd18", "vdd18", w, l, 1)


# wire loads
for i, net in enumerate(["below1", "above1", "below2", "above2"]):
    s.cap(f"CW{i + 1}", -800, i * 100, net, "20f")
s.cap("CW5", -800, 400, "t", "30f")
s.cap("CW6", -800, 500, "td", "30f")

# qualify filters
X, Y = 0, -2000
s.cell("inv_1", "XRST", X, Y, {"A": "rst_n", "Y": "rst"})
for k in (1, 2):
    y = Y + 300 * k
    first = k == 1
    s.cell("inv_1", f"XQI{k}", X, y, {"A": f"below{k}", "Y": f"belb{k}"})
    s.mos("p18", f"MQP{k}", X + 200, y, f"qr{k}", f"belb{k}", "vdd18", "vdd18", 0.42, 0.15,
          note="minimum, the resistor sets the rate" if first else None)
    s.res(f"RQ{k}", X + 400, y, f"qr{k}", f"qn{k}", RQ, "qualify time: about 12 ns with the MOS load" if first else None)
    s.mos("n18", f"MQN{k}", X + 600, y, f"qn{k}", f"belb{k}", "gnd", "gnd", 0.42, 0.15,
          note="fast clear on a dip" if first else None)
    s.mos("p18", f"MQC{k}", X + 800, y, "vdd18", f"qn{k}", "vdd18", "vdd18", QUAL_W, QUAL_L,
          note="qualify load" if first else None)
    s.cell("inv_1", f"XQB{k}", X + 1000, y, {"A": f"qn{k}", "Y": f"qualb{k}"})
    s.cell("inv_1", f"XQQ{k}", X + 1200, y, {"A": f"qualb{k}", "Y": f"qual{k}"})

# arm latches and T latch
s.cell("nor3_1", "XARM1", X + 1500, Y + 300, {"A": "tlate", "B": "rst", "C": "armb1", "Y": "arm1"})
s.cell("nor2_1", "XARMB1", X + 1700, Y + 300, {"A": "qual1", "B": "arm1", "Y": "armb1"})
s.cell("nor3_1", "XARM2", X + 1500, Y + 600, {"A": "tnlate", "B": "rst", "C": "armb2", "Y": "arm2"})
s.cell("nor2_1", "XARMB2", X + 1700, Y + 600, {"A": "qual2", "B": "arm2", "Y": "armb2"})
s.cell("and2_1", "XSET", X + 2000, Y + 300, {"A": "above1", "B": "arm1", "X": "tset"})
s.cell("and2_1", "XCLR", X + 2000, Y + 600, {"A": "above2", "B": "arm2", "X": "tclr"})
s.cell("nor3_1", "XTQ", X + 2300, Y + 300, {"A": "tclr", "B": "rst", "C": "tqb", "Y": "tq"})
s.cell("nor2_1", "XTQB", X + 2300, Y + 600, {"A": "tset", "B": "tq", "Y": "tqb"})
s.cell("buf_2", "XTOUT", X + 2600, Y + 300, {"A": "tq", "X": "t"})

# The set or clear pulse lasts until its arm is cleared. Cleared straight from t it ended a few gate delays after
# T began to move, and now and then T fell back before its latch had regenerated (a T edge lost in tran_full,
# tt, 4 V peak). The arms now clear from t delayed by three buffers.
s.cell("buf_1", "XTL1", X + 2900, Y + 300, {"A": "t", "X": "tl1"}, "about 0.3 ns at tt")
s.cell("buf_1", "XTL2", X + 3200, Y + 300, {"A": "tl1", "X": "tl2"})
s.cell("buf_1", "XTL3", X + 3500, Y + 300, {"A": "tl2", "X": "tlate"})
s.cell("inv_1", "XTLN", X + 3500, Y + 600, {"A": "tlate", "Y": "tnlate"})

# code complements
for k in range(7):
    s.cell("inv_1", f"XCI{k}", X + 300 * k, Y + 1000, {"A": f"c{k}", "Y": f"cb{k}"})

# delay stages, fine bits 0-3 on stages 1 and 2, coarse bits 4-6 on the rest
for i in range(1, STAGES + 1):
    y = 1600 * (i - 1)
    first = i == 1
    node_in, node = ("t" if first else f"n{i - 1}"), f"n{i}"
    s.mos("p18", f"MIP{i}", 0, y, f"o{i}", node_in, "vdd18", "vdd18", WP, LI,
          note="long L limits crowbar on the slow ramp" if first else None)
    s.mos("n18", f"MIN{i}", 0, y + 100, f"o{i}", node_in, "gnd", "gnd", WN, LI,
          note="trip near mid-rail, pairs cancel the rest" if first else None)
    s.res(f"RL{i}", 200, y, f"o{i}", node, RL, "stage R, sets t ~ RC" if first else None)
    mos_cap(f"F{i}", 400, y, node, FIX_W, FIX_L, note="base delay" if first else None)

    bits = range(4) if i <= 2 else range(4, 7)
    for j, k in enumerate(bits):
        weight = 2 ** k if i <= 2 else COARSE * 2 ** (k - 4)
        w = round(FINE_W * weight, 2)
        w_switch = round(0.42 * weight, 2)
        x = 900 + 700 * j
        note = {(1, 0): "fine unit", (3, 0): "coarse unit, 15.5 fine steps over ten stages"}.get((i, j))
        s.mos("n18", f"MSN{i}_{k}", x, y, node, f"c{k}", f"s{i}_{k}", "gnd", w_switch, 0.15,
              max(1, math.ceil(w_switch / 4)), note="switch scales with its bit" if first and j == 0 else None)
        s.mos("p18", f"MSP{i}_{k}", x, y + 100, node, f"cb{k}", f"s{i}_{k}", "vdd18", w_switch, 0.15,
              max(1, math.ceil(w_switch / 4)))
        s.mos("n18", f"MCN{i}_{k}", x + 250, y, "gnd", f"s{i}_{k}", "gnd", "gnd", w, FINE_L,
              max(1, math.ceil(w / 4)), note)

        # A load that is switched off is parked at the level its node has while t is high, which is when the
        # code changes, so reconnecting it shares no charge and cannot make an edge.
        park = "parks the load at the node's level with t high" if j == 0 and i <= 2 else None
        if i % 2:
            s.mos("n18", f"MPK{i}_{k}", x + 500, y, f"s{i}_{k}", f"cb{k}", "gnd", "gnd", 0.42, 0.15, 1, park)
        else:
            s.mos("p18", f"MPK{i}_{k}", x + 500, y, f"s{i}_{k}", f"c{k}", "vdd18", "vdd18", 0.42, 0.15, 1, park)

# output receiver
y = 1600 * STAGES
s.mos("p18", "MOP", 0, y, "tdb", f"n{STAGES}", "vdd18", "vdd18", WP, LI, note="same as a stage inverter")
s.mos("n18", "MON", 0, y + 100, "tdb", f"n{STAGES}", "gnd", "gnd", WN, LI)
s.cell("inv_2", "XTDOUT", 300, y, {"A": "tdb", "Y": "td"})

s.write("dline", -1000, title="dline: qualified T latch and 7-bit delay line")
