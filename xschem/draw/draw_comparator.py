#!/usr/bin/env python3
from sheet import Sheet

PORTS = [("drain", "inout"), ("vctl", "inout"), ("vdd18", "inout"), ("gnd", "inout"), ("ib", "inout"),
         ("full", "in"), ("go", "in"), ("below", "out"), ("above", "out"), ("strobe", "out")]

# mirror unit, input pair, gain stage
WP, LP = 8, 2
WIN, LIN, NFIN = 14, 1, 2
W3, L3 = 4, 0.5

s = Sheet(PORTS)
V, G = "vctl", "gnd"

# bias mirror and range switch
s.mos("p5", "MP0", 0, 0, "ib", "ib", V, V, WP, LP, note="mirror diode, long L for matching")
s.mos("p5", "MP0L", 300, 0, "ib", "ib", "vlight", V, WP, LP, note="second diode halves every branch")
s.mos("p5", "MPR", 300, -200, "vlight", "fullh", V, V, 16, 0.5, note="range switch, low drop")

# input stage
s.mos("p5", "MP1", 0, 300, "nref", "ib", V, V, WP, LP, note="matched to MP2")
s.mos("p5", "MP2", 300, 300, "nout", "ib", V, V, WP, LP, note="matched to MP1")
s.mos("n5", "M1", 0, 500, "nref", "nref", G, G, WIN, LIN, NFIN, note="offset: large area, weak inversion")
s.mos("n5", "M2", 300, 500, "nout", "nref", "drain", G, WIN, LIN, NFIN, note="common gate, matched to M1")
s.mos("p5", "MCH", -300, 500, "nch", "nch", "nout", "nout", 1, 0.5,
      note="two diodes clamp nout near 2 V and leak nothing at the trip point")
s.mos("n5", "MCH2", -300, 700, "nch", "nch", G, G, 1, 0.5)

# gain stage
s.mos("p5", "MP3", 600, 300, "n2", "ib", V, V, WP, LP)
s.mos("n5", "M3", 600, 700, "n2", "nout", G, G, W3, L3, note="same current density as M1")

# down to 1.8 V
s.mos("p5", "MPI", 900, 300, "xa", "n2", "vdd18", "vdd18", 2, 0.5, note="thick gate takes vctl")
s.mos("n5", "MNI", 900, 500, "xa", "n2", G, G, 1, 0.5)
s.mos("p18", "MPB", 1200, 300, "below", "xa", "vdd18", "vdd18", 2, 0.15)
s.mos("n18", "MNB", 1200, 500, "below", "xa", G, G, 1, 0.15)
s.mos("p18", "MPA", 1500, 300, "above", "below", "vdd18", "vdd18", 2, 0.15)
s.mos("n18", "MNA", 1500, 500, "above", "below", G, G, 1, 0.15)

# strobe replica
s.mos("p5", "MP2R", 0, 900, "nr", "ib", V, V, WP, LP, note="copy of MP2")
s.mos("p5", "MPD", 300, 900, "nr", "ib", V, V, 2, LP, note="holds the replica above")
s.mos("n5", "M2R", 0, 1100, "nr", "nref", G, G, WIN, LIN, NFIN, note="copy of M2 at 0 V input")
s.mos("n5", "MDN", 300, 1100, "nsw", "nref", G, G, 12, LIN, 1, note="flips the replica below")
s.mos("p5", "MCHR", -300, 1100, "nchr", "nchr", "nr", "nr", 1, 0.5)
s.mos("n5", "MCH2R", -300, 1300, "nchr", "nchr", G, G, 1, 0.5)
s.mos("n5", "MSW", 300, 1300, "nr", "go", "nsw", G, 8, 0.5, note="drain side, so go does not kick nref")
s.mos("p5", "MP3R", 600, 900, "n2r", "ib", V, V, WP, LP)
s.mos("n5", "M3R", 600, 1100, "n2r", "nr", G, G, W3, L3)
s.mos("p5", "MPIR", 900, 900, "xr", "n2r", "vdd18", "vdd18", 2, 0.5)
s.mos("n5", "MNIR", 900, 1100, "xr", "n2r", G, G, 1, 0.5)
s.mos("p18", "MPBR", 1200, 900, "br", "xr", "vdd18", "vdd18", 2, 0.15)
s.mos("n18", "MNBR", 1200, 1100, "br", "xr", G, G, 1, 0.15)

# strobe delay
s.mos("p18", "MPD1", 1500, 900, "sd1", "br", "vdd18", "vdd18", 0.42, 1,
      note="L sets the lock point: 1 to 1.7 ns before the current zero, extracted")
s.mos("n18", "MND1", 1500, 1100, "sd1", "br", G, G, 0.42, 1)
s.mos("p18", "MPD2", 1800, 900, "sd2", "sd1", "vdd18", "vdd18", 0.42, 0.5,
      note="restores the slow edge")
s.mos("n18", "MND2", 1800, 1100, "sd2", "sd1", G, G, 0.42, 0.5)

# The replica rests at its trip point while go is low, where a kick of nref from the ringing drain can
# make it glitch. Gating the strobe with go keeps those glitches out, so it rises once per closed window.
s.cell("and2_1", "XSTB", 2100, 900, {"A": "sd2", "B": "go", "X": "strobe"}, "strobe only while go is high")

# range level shifter
s.mos("p18", "MPF", 0, 1500, "fullb", "full", "vdd18", "vdd18", 1, 0.15)
s.mos("n18", "MNF", 0, 1700, "fullb", "full", G, G, 0.5, 0.15)
s.mos("p5", "MPL1", 300, 1500, "fullhb", "fullh", V, V, 1, 1)
s.mos("p5", "MPL2", 600, 1500, "fullh", "fullhb", V, V, 1, 1)
s.mos("n5", "MNL1", 300, 1700, "fullhb", "full", G, G, 4, 0.5, note="strong pull-down beats the PMOS at low vdd18")
s.mos("n5", "MNL2", 600, 1700, "fullh", "fullb", G, G, 4, 0.5)

s.write("comparator", -400, -300)
