#!/usr/bin/env python3
import math

from sheet import Sheet

PORTS = [("vdd18", "inout"), ("gnd", "inout"), ("rst_n", "in"), ("below1", "in"), ("above1", "in"),
         ("below2", "in"), ("above2", "in"), ("c6", "in"), ("c5", "in"), ("c4", "in"),
         ("c3", "in"), ("c2", "in"), ("c1", "in"), ("c0", "in"), ("t", "out"), ("td", "out")]

# qualify filter
RQ = 300
QUAL_W, QUAL_L = 2, 4

# capacitor unit, shared by the loads and the reference
UNIT_W, UNIT_L = 1, 0.5
FINE_UNITS = 1
COARSE_UNITS = 5.47
REF_UNITS = 17
BASE_W, BASE_L = 12, 0.5

# current mirrors, stage current is RATIO times the reference current
LB = 1
NB_W, PB_W = 1, 3
RATIO = 8
TAIL_W = 1.5
START_W = 1
CG_W, CG_L = 16, 10
RPC = 50
RF = 30
RDV = 500
CF_W, CF_L = 20, 20

# delay stages
STAGES = 8
HALF = STAGES // 2
FINE_STAGES = (1, HALF + 1)
COARSE_STAGES = (2, 3, 4, HALF + 2, HALF + 3, HALF + 4)

s = Sheet(PORTS)


def nf(w, finger=4):
    return max(1, math.ceil(w / finger))


# wire loads
for i, net in enumerate(["below1", "above1", "below2", "above2"]):
    s.cap(f"CW{i + 1}", -800, i * 100, net, "20f")
s.cap("CW5", -800, 400, "t", "30f")
s.cap("CW6", -800, 500, "td", "30f")

# qualify filters
X, Y = 0, -4000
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
# T rises through two latch stages (tqb falls, then tq rises through the NOR3's three series PMOS) and falls
# through one, each into its 55 fF capacitor. With the x1 cells T rose 2.2 ns after above1 and fell 0.7 ns after
# above2 at tt (4.6 and 1.1 ns at ss_cold), and switch 2, which is timed from the rising edge, turned off 1.5 to
# 2.5 ns later than switch 1. The x4 cells bring this to 1.1 and 0.5 ns (2.1 and 0.9 ns at ss_cold).
s.cell("nor3_4", "XTQ", X + 2300, Y + 300, {"A": "tclr", "B": "rst", "C": "tqb", "Y": "tq"},
       "x4: T's rise, through both stages, nearly as fast as its fall")
s.cell("nor2_4", "XTQB", X + 2300, Y + 600, {"A": "tset", "B": "tq", "Y": "tqb"})
s.cell("buf_2", "XTOUT", X + 2600, Y + 300, {"A": "tq", "X": "t"})

# Each latch node carries a 5 x 5 um MIM capacitor (about 55 fF). With a few femtofarads a latch settled on its
# other state within one 0.5 ns time step now and then, a flip too small in charge for the solver to reject.
for j, net in enumerate(("arm1", "armb1", "arm2", "armb2", "tq", "tqb")):
    s.mim(f"CL{j + 1}", X + 2300 + 200 * j, Y + 900, net, "gnd", 5, 5,
          "holds the latch node, about 55 fF" if j == 0 else None)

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

# non-overlapping phases from t, phase a while t is high
X, Y = 0, -2600
s.cell("inv_1", "XPI", X, Y, {"A": "t", "Y": "tb"})
s.cell("nor2_1", "XPA", X + 300, Y, {"A": "tb", "B": "pbd", "Y": "pa"})
s.cell("nor2_1", "XPB", X + 300, Y + 300, {"A": "t", "B": "pad", "Y": "pb"})
s.cell("inv_1", "XPA1", X + 600, Y, {"A": "pa", "Y": "pan"})
s.cell("inv_1", "XPA2", X + 900, Y, {"A": "pan", "Y": "pad"})
s.cell("inv_1", "XPB1", X + 600, Y + 300, {"A": "pb", "Y": "pbn"})
s.cell("inv_1", "XPB2", X + 900, Y + 300, {"A": "pbn", "Y": "pbd"})

# reference capacitors, each charged to the rail for half a period and then shared onto x
X = 1300
for j, (cap, dump, dumpn, charge_n) in enumerate((("ka", "pa", "pan", "pbn"), ("kb", "pb", "pbn", "pan"))):
    x = X + 900 * j
    first = j == 0
    s.mos("p18", f"MRC{j}", x, Y, cap, charge_n, "vdd18", "vdd18", 0.42, 0.15,
          note="precharge to the rail" if first else None)
    s.mos("n18", f"MRN{j}", x, Y + 200, "x", dump, cap, "gnd", 0.42, 0.15,
          note="dump switch, settles in about 1 ns" if first else None)
    s.mos("p18", f"MRP{j}", x + 200, Y + 200, "x", dumpn, cap, "vdd18", 0.42, 0.15)
    s.mos("n18", f"MCR{j}", x + 400, Y, "gnd", cap, "gnd", "gnd", round(UNIT_W * REF_UNITS, 2), UNIT_L, REF_UNITS,
          note="reference, made of load units" if first else None)

# reference level: four equal resistors, vref at a quarter of the rail
X, Y = 0, -1800
for j, (top, bottom) in enumerate((("vdd18", "v3"), ("v3", "v2"), ("v2", "v1"), ("v1", "gnd"))):
    s.res(f"RDV{j}", X + 200 * j, Y, top, bottom, RDV, "2 MOhm in all, 0.9 uA" if j == 0 else None)
s.mos("p18", "MCV", X, Y + 300, "vdd18", "v1", "vdd18", "vdd18", 6, 6, note="holds vref against coupling")

# A load charged from 0 V to the rail holds the charge of its NMOS gate above threshold. The sink draws the
# reference from the rail down to a quarter of it, below threshold at every corner, in a quarter period: the
# comparator sinks from vc while x is above vref and sources while below, so it settles on equal times.
# Both charges then follow the same threshold and the delay follows C_load / C_ref times the period.
X = 1000
s.mos("n18", "MXS", X, Y, "x", "vsn", "gnd", "gnd", NB_W, LB, note="reference sink, same gate as the stages")
s.mos("p18lvt", "MOA", X + 300, Y, "oa", "x", "tail", "tail", 2, 1, note="low-threshold pair for inputs near 0.45 V")
s.mos("p18lvt", "MOB", X + 500, Y, "vc", "v1", "tail", "tail", 2, 1)
s.mos("n18", "MOL1", X + 300, Y + 200, "oa", "oa", "gnd", "gnd", 1, 2, note="mirror load")
s.mos("n18", "MOL2", X + 500, Y + 200, "vc", "oa", "gnd", "gnd", 1, 2)
s.mos("p18", "MOT", X + 400, Y - 200, "tail", "vgp", "vdd18", "vdd18", TAIL_W, LB, note="tail, half the master current")
s.mos("n18", "MCG", X + 800, Y, "gnd", "vc", "gnd", "gnd", CG_W, CG_L, note="loop integrator")

# master current and start current
# The comparator output cannot rise above its tail, so it drives an NMOS, which it can turn fully off. A PMOS
# here stayed on at ff_hot and held the current above the reference.
X = 2200
s.res("RPC", X, Y + 200, "sc", "gnd", RPC, "degeneration, lowers the loop gain")
s.mos("n18", "MNC", X, Y, "vgc", "vc", "sc", "gnd", 2, 1, note="loop-controlled part of the master current")
s.mos("p18", "MPE", X - 200, Y - 200, "vgc", "vgc", "vdd18", "vdd18", PB_W, LB, note="turns it round")
s.mos("p18", "MPF", X + 150, Y - 200, "vgn", "vgc", "vdd18", "vdd18", PB_W, LB)
s.mos("p18", "MPS", X + 300, Y, "vgn", "gnd", "vdd18", "vdd18", START_W, 20,
      note="start current, below I_ref at every corner")
s.mos("n18", "MND", X + 600, Y, "vgn", "vgn", "gnd", "gnd", NB_W, LB, note="master diode")
s.mos("n18", "MNM", X + 900, Y, "vgp", "vsn", "gnd", "gnd", NB_W, LB, note="copy for the PMOS master")
s.mos("p18", "MPD", X + 900, Y - 200, "vgp", "vgp", "vdd18", "vdd18", PB_W, LB, note="PMOS master diode")

# The comparator ripple and the kicks of the stage drains are filtered out of the stage gates. The
# reference sink shares the filtered gate, so the loop regulates exactly the current the stages get.
s.res("RFN", X + 1200, Y, "vgn", "vsn", RF, "filter, about 0.1 us, inside the loop")
s.mos("p18", "MFN", X + 1400, Y, "vdd18", "vsn", "vdd18", "vdd18", CF_W, CF_L, note="PMOS, inverted at this level")
s.res("RFP", X + 1200, Y + 300, "vgp", "vsp", RF)
s.mos("n18", "MFP", X + 1400, Y + 300, "gnd", "vsp", "gnd", "gnd", CF_W, CF_L)

# delay stages, a current-starved inverter and a restoring inverter each
for i in range(1, STAGES + 1):
    y = 1600 * (i - 1)
    first = i == 1
    node_in = "t" if first else ("mid" if i == HALF + 1 else f"o{i - 1}")
    r = f"r{i}"
    s.mos("p18", f"MSP{i}", 0, y - 200, f"pu{i}", "vsp", "vdd18", "vdd18", PB_W * RATIO, LB,
          nf(PB_W * RATIO), note="starving source, RATIO times the master" if first else None)
    s.mos("p18", f"MTP{i}", 0, y, r, node_in, f"pu{i}", "vdd18", 0.84, 0.15, note="switch" if first else None)
    s.mos("n18", f"MTN{i}", 0, y + 100, r, node_in, f"pd{i}", "gnd", 0.42, 0.15)
    s.mos("n18", f"MSN{i}", 0, y + 300, f"pd{i}", "vsn", "gnd", "gnd", NB_W * RATIO, LB, nf(NB_W * RATIO))
    s.mos("p18", f"MHP{i}", 200, y, f"o{i}", r, "vdd18", "vdd18", 0.84, 1,
          note="restoring inverter, long L against crowbar on the ramp" if first else None)
    s.mos("n18", f"MHN{i}", 200, y + 100, f"o{i}", r, "gnd", "gnd", 0.42, 1)
    s.mos("n18", f"MCF{i}", 400, y, "gnd", r, "gnd", "gnd", BASE_W, BASE_L, nf(BASE_W), "base delay" if first else None)

    # Every bit is made of whole unit cells, so each load and its switch parasitics scale together. Loads
    # are parked at the level their node holds while t is high, when the code changes, so connecting one
    # shares no charge and cannot make an edge. The first half is low then, the second half high.
    # The cells of one bit are a single instance with the kit's mult, which copies the device exactly and
    # scales its mismatch, so the whole-circuit runs evaluate one device where they evaluated 2^k.
    if i in FINE_STAGES:
        cells = [(k, 1, 2 ** k) for k in range(4)]
    elif i in COARSE_STAGES:
        cells = [(k, COARSE_UNITS, 2 ** (k - 4)) for k in range(4, 7)]
    else:
        cells = []
    for j, (k, units, copies) in enumerate(cells):
        tag = f"{i}_{k}"
        x = 900 + 900 * j
        fingers = int(units)
        w_switch = round(0.44 * fingers, 2) if fingers > 1 else 0.42
        labels = j == 0 and i in (FINE_STAGES[0], COARSE_STAGES[0])
        s.mos("n18", f"MSWN{tag}", x, y, r, f"c{k}", f"s{tag}", "gnd", w_switch, 0.15, fingers,
              "switch, scaled with its load" if labels else None, copies)
        s.mos("p18", f"MSWP{tag}", x, y + 100, r, f"cb{k}", f"s{tag}", "vdd18", w_switch, 0.15, fingers, None, copies)
        s.mos("n18", f"MCN{tag}", x + 250, y, "gnd", f"s{tag}", "gnd", "gnd", round(UNIT_W * units, 2), UNIT_L, fingers,
              ("fine unit" if units == 1 else "coarse unit, 15.5 fine steps over six stages") if labels else None, copies)
        if i <= HALF:
            s.mos("n18", f"MPK{tag}", x + 650, y, f"s{tag}", f"cb{k}", "gnd", "gnd", w_switch, 0.15, fingers,
                  "parks the load" if labels else None, copies)
        else:
            s.mos("p18", f"MPK{tag}", x + 650, y, f"s{tag}", f"c{k}", "vdd18", "vdd18", w_switch, 0.15, fingers,
                  "parks the load" if labels else None, copies)

    # The second half starts inverted, so each half's threshold error cancels the other's in rise against fall.
    if i == HALF:
        s.cell("inv_1", "XMID", 400, y + 400, {"A": f"o{i}", "Y": "mid"})

# output
s.cell("inv_2", "XTDOUT", 300, 1600 * STAGES, {"A": f"o{STAGES}", "Y": "td"})

s.write("dline", -1000, title="dline: qualified T latch and current-starved 7-bit delay line")
