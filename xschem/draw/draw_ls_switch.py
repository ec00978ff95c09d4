#!/usr/bin/env python3
from sheet import Sheet

PORTS = [("drain", "inout"), ("vdrv", "inout"), ("vctl", "inout"), ("vdd18", "inout"), ("gnd", "inout"),
         ("full", "in"), ("wa", "in"), ("wb", "in"), ("below", "in"), ("other_off", "in"),
         ("rst_n", "in"), ("off", "out"), ("done", "out")]
QUAL_L = 180
STROBE_L = 70
STROBE_FULL_L = 40
TAPER = [(1.5, 3, 1), (5, 11, 1), (15, 35, 4), (48, 110, 8)]

s = Sheet(PORTS)

# turn-on qualification
# A ring dip of the floating drain lasts up to about 5 ns, so below must stay high for QUAL_L's time before the
# switch may turn on. It clears at once when below falls.
s.cell("inv_1", "XFI", -600, 0, {"A": "below", "Y": "belb"})
s.mos("p18", "MFP", -600, 200, "filr", "belb", "vdd18", "vdd18", 0.42, 0.15, note="minimum, the resistor sets the rate")
s.res("RF", -600, 400, "filr", "filn", QUAL_L, "qualify time: about 7.3 ns at tt with the MOS load")
s.mos("n18", "MFN", -400, 200, "filn", "belb", "gnd", "gnd", 0.42, 0.15, note="fast clear on a dip")
s.mos("p18", "MFC", -400, 400, "vdd18", "filn", "vdd18", "vdd18", 2, 4, note="qualify load")
s.cell("inv_1", "XFB", -200, 0, {"A": "filn", "Y": "qualb"})
s.cell("inv_1", "XFQ", -200, 150, {"A": "qualb", "Y": "qual"})

# window, set and gate latch
s.cell("and2b_1", "XWIN", 0, 0, {"A_N": "wb", "B": "wa", "X": "win"}, "window: wa high, wb low")
s.cell("inv_1", "XWINB", 0, 150, {"A": "win", "Y": "winb"})
s.cell("and3_1", "XSET", 0, 300, {"A": "qual", "B": "other_off", "C": "win", "X": "set"},
       "turn-on: drain held below, other gate low")
s.cell("nor2_1", "XQ", 0, 450, {"A": "winb", "B": "qb", "Y": "q"}, "gate latch, cleared while the window is shut")
s.cell("nor2_1", "XQB", 0, 600, {"A": "set", "B": "q", "Y": "qb"})
s.cell("and2_1", "XSEGB", 0, 750, {"A": "q", "B": "full", "X": "qsegb"}, "second half only in the full range")
s.cell("inv_1", "XQN", 0, 900, {"A": "q", "Y": "qn"})
s.cell("inv_1", "XQBN", 0, 1050, {"A": "qsegb", "Y": "qsegbn"})

# off while rst_n is low or vdd18 is absent
# The pull-up and the capacitor keep hold near vctl from the moment vctl rises, so both level shifters are held
# low (gate off) until rst_n and vdd18 are both up, whatever the 1.8 V latch holds.
s.mos("p5", "MHP", 3400, 700, "hold", "gnd", "vctl", "vctl", 0.42, 10, 1, "weak pull-up, a few uA")
s.mim("CHU", 3700, 700, "vctl", "hold", 6, 6, "hold follows a fast vctl ramp")
s.mos("n5", "MHN1", 3400, 900, "hold", "rst_n", "hmid", "gnd", 1, 0.5, 1, "released by rst_n")
s.mos("n5", "MHN2", 3400, 1100, "hmid", "vdd18", "gnd", "gnd", 1, 0.5, 1, "and by vdd18")

# level shifters to vctl and tapered drivers on vdrv
for col, (half, on, on_n) in enumerate([("a", "q", "qn"), ("b", "qsegb", "qsegbn")]):
    x = 400 + 1400 * col
    s.mos("n5", f"MLN{half}1", x, 0, f"ls{half}n", on, "gnd", "gnd", 6, 0.5, 1,
          "pulls against the latch pair at 1.62 V gate drive")
    s.mos("n5", f"MLN{half}2", x, 150, f"ls{half}", on_n, "gnd", "gnd", 6, 0.5, 1)
    s.mos("p5", f"MLP{half}1", x + 250, 0, f"ls{half}n", f"ls{half}", "vctl", "vctl", 1, 1, 1,
          "weak cross pair, long to lose the fight")
    s.mos("p5", f"MLP{half}2", x + 250, 150, f"ls{half}", f"ls{half}n", "vctl", "vctl", 1, 1, 1)
    s.mos("n5", f"MLR{half}", x + 500, 150, f"ls{half}", "hold", "gnd", "gnd", 2, 0.5, 1,
          "reset, beats the weak cross pair" if half == "a" else None)

    net = f"ls{half}"
    for k, (wn, wp, nf) in enumerate(TAPER):
        out = f"g{half}" if k == len(TAPER) - 1 else f"d{half}{k + 1}"
        y = 350 + 250 * k
        s.mos("p5", f"MDP{half}{k + 1}", x, y, out, net, "vdrv", "vdrv", wp, 0.5, nf,
              "taper of about 3" if k < len(TAPER) - 1 else "1.2 pF gate in about 1 ns")
        s.mos("n5", f"MDN{half}{k + 1}", x + 250, y, out, net, "gnd", "gnd", wn, 0.5, nf)
        net = out

    s.mos("n5", f"MSW{half}", x + 600, 400, "drain", f"g{half}", "gnd", "gnd", 600, 0.5, 60,
          "half of 1200 um: Rn near 2.6 ohm at 2.2 V" if half == "a" else "second half, off in the light range")
    s.cap(f"CG{half}", x + 600, 700, f"g{half}", "100f", "est. wire, switch gate")

# gate sense and strobe request
s.mos("p5", "MSP", 3400, 0, "sense", "ga", "vdd18", "vdd18", 4, 0.5, 1, "strong pull-up, trips below about 0.8 V")
s.mos("n5", "MSN", 3400, 150, "sense", "ga", "gnd", "gnd", 1, 0.5, 1, "thick gate takes the 5 V gate swing")
s.cell("buf_1", "XOFF", 3400, 300, {"A": "sense", "X": "off"})
s.cell("and2b_1", "XDONE", 3400, 450, {"A_N": "win", "B": "off", "X": "done0"}, "window shut and gate low")

# The strobe request rises a wait after the gate is low, and falls at once when the window opens. The comparator
# reads the sign a replica delay after it, so this wait sets the lock point: without it the light range locked
# with turn-offs up to 0.6 and 1.5 ns after the current zero at tt and ss_cold, 3 V peak. An RC sets the time, as
# in the qualify filter (3.5, 4.0 and 3.2 ns at tt, ss_cold and ff_hot from done0 to done into 30 fF, a run of
# the wait alone).
s.cell("inv_1", "XDI", 3700, 450, {"A": "done0", "Y": "doneb0"})
s.mos("p18", "MDP", 3700, 600, "dr", "doneb0", "vdd18", "vdd18", 0.42, 0.15, note="minimum, the resistor sets the rate")
s.res("RD1", 3700, 800, "dr", "dm", STROBE_FULL_L, "strobe wait: 3.5 ns at tt, 2.7 ns in the full range")
s.res("RD2", 3700, 1000, "dm", "dn", STROBE_L - STROBE_FULL_L)
# The full range locked 1.1 to 4.3 ns before the current zero with the light range's wait, so its wait is
# shorter (2.7, 3.4 and 2.3 ns at tt, ss_cold and ff_hot). An NMOS passes the ramp from 0 V up to the
# inverter's threshold, where a PMOS would be off.
s.mos("n18", "MDF", 3900, 1000, "dm", "full", "dn", "gnd", 0.42, 0.15, note="shorts RD2 in the full range")
s.mos("n18", "MDN", 3900, 600, "dn", "doneb0", "gnd", "gnd", 0.42, 0.15, note="fast release when the window opens")
s.mos("p18", "MDC", 3900, 800, "vdd18", "dn", "vdd18", "vdd18", 2, 4, note="wait load, as the qualify load")
s.cell("inv_1", "XDB", 4100, 450, {"A": "dn", "Y": "dnb"})
s.cell("inv_1", "XDQ", 4100, 600, {"A": "dnb", "Y": "done"})

s.write("ls_switch", -300)
