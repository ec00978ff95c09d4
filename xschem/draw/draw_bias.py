#!/usr/bin/env python3
from sheet import Sheet

PORTS = [("vctl", "inout"), ("gnd", "inout"), ("ib1", "inout"), ("ib2", "inout")]
WN, LN, K = 20, 4, 4
WP, LP = 8, 4
WO, LO = 40, 4

s = Sheet(PORTS)
V, G = "vctl", "gnd"

# beta multiplier core
s.mos("p5", "MP1", 0, 0, "nb", "pb", V, V, WP, LP, note="long L against vctl")
s.mos("p5", "MP2", 300, 0, "pb", "pb", V, V, WP, LP)
s.mos("n5", "MN1", 0, 200, "nb", "nb", G, G, WN, LN)
s.mos("n5", "MN2", 300, 200, "pb", "nb", "ns", G, WN * K, LN, K, note="K = 4")
s.res("R1", 320, 400, "ns", G, 12, note="sets I_B, high_po")

# outputs
s.mos("n5", "MN3", 600, 200, "ib1", "nb", G, G, WO, LO, note="twice MN1, 10 uA")
s.mos("n5", "MN4", 900, 200, "ib2", "nb", G, G, WO, LO, note="twice MN1, 10 uA")

# start-up
s.mos("p5", "MS1", 0, 600, "su", G, V, V, 0.5, 20, note="weak pull-up, long L")
s.mos("n5", "MS2", 0, 800, "su", "nb", G, G, WN, LN, note="releases start-up once nb is up")
s.mos("n5", "MS3", 300, 800, "pb", "su", G, G, 1, 1, note="pulls pb down from the zero-current state")

s.write("bias", -400, -300)
