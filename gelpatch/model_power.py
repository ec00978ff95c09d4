"""Power-stage tables for the rectifier's model: switch and high-side currents, node capacitance, supply charge."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from gelpatch import spice
from gelpatch.measure import PERIOD

RANGES = {"full": 1, "light": 0}
SWEEP_TOLERANCE = 1e-6


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + step * k, 6) for k in range(count + 1)]


GATE_DRIVES = grid(2.0, 5.0, 0.5)
SWITCH_DRAINS = grid(-1.0, 1.0, 0.05)
OFF_DRAINS = grid(-1.2, 1.0, 0.05) + grid(1.25, 6.0, 0.25)
PMOS_VSG = grid(-1.0, 6.0, 0.25)
PMOS_VSD = grid(-1.0, 1.0, 0.05) + grid(1.25, 6.0, 0.25)
SUPPLIES = [2.0, 3.0, 4.0, 5.0]
HIGH_SIDE_VRECT = 5.0

# switch sweep: on by 20 ns, then the drain goes down, up and back, one step past the table at each end, so that
# every point lies inside both sweeps and not on a corner
SWEEP_START = 40e-9
SWEEP_TIME = 105e-9
SWEEP_LOW, SWEEP_HIGH = SWITCH_DRAINS[0] - 0.05, SWITCH_DRAINS[-1] + 0.05

# node swings: node 1 falls and rises, then node 2, each held at vrect while the other moves
SWING_TIME = 10e-9
SWINGS = {"fall1": 20e-9, "rise1": 50e-9, "fall2": 80e-9, "rise2": 110e-9}
SWING_MARGIN = 1e-9

# carrier pattern: side 1 starts to conduct at CONDUCTION_START, and the window closes 5 ns before the node rises
CONDUCTION_START = 10e-9
DRAIN_EDGE = 3e-9
DRAIN_LOW = -0.6
DRAIN_SOURCE_OHM = 40
T_LAG = 3e-9
TD_DELAY = PERIOD / 2 - 8e-9
LOGIC_EDGE = 0.5e-9

# Every charge settles to four digits after the first half period, so one period is measured from the middle of
# the second conduction.
MEASURE_START = CONDUCTION_START + 0.75 * PERIOD

COMPARATOR_LOADS = """
* below also feeds the line's T latch, above its set gate, strobe the logic's sampler
xlb{s} below{s} 0 0 vdd18 vdd18 lb{s} sky130_fd_sc_hd__inv_1
cwb{s} below{s} 0 20f
xla{s} above{s} vdd18 0 0 vdd18 vdd18 la{s} sky130_fd_sc_hd__and2_1
cwa{s} above{s} 0 20f
xls{s} strobe{s} 0 0 vdd18 vdd18 ls{s} sky130_fd_sc_hd__inv_1
cws{s} strobe{s} 0 10f
"""

SWITCH_LOADS = """
* off goes to the other switch's latch, done to the comparator's replica switch and strobe gate
xoff 0 off vdd18 0 0 vdd18 vdd18 offload sky130_fd_sc_hd__and3_1
cwo off 0 10f
xgo done vdd18 0 0 vdd18 vdd18 goload sky130_fd_sc_hd__and2_1
xgon gon done 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
rgon gon 0 1k
cwd done 0 10f
"""

def sensing(drive1, drive2, control, rail):
    """Both switches, both comparators and the bias, wired and loaded as in the rectifier."""
    return f"""xsw1 ac1 {drive1} {control} {rail} 0 full td t below1 off2 rst_n off1 done1 ls_switch
xsw2 ac2 {drive2} {control} {rail} 0 full t td below2 off1 rst_n off2 done2 ls_switch
xcmp1 ac1 {control} {rail} 0 ib1 full done1 below1 above1 strobe1 comparator
xcmp2 ac2 {control} {rail} 0 ib2 full done2 below2 above2 strobe2 comparator
xbias {control} 0 ib1 ib2 bias
cw_ib1 ib1 0 50f
cw_ib2 ib2 0 50f
cw_drain1 ac1 0 20f
cw_drain2 ac2 0 20f
{COMPARATOR_LOADS.format(s=1)}{COMPARATOR_LOADS.format(s=2)}
cwo1 off1 0 10f
cwo2 off2 0 10f"""


TABLE_OUTPUT = """set wr_singlescale
set wr_vecnames
option numdgt=8"""


def logic_input(name, source):
    return f"v{name} {name}_src 0 {source}\nr{name} {name}_src {name} 1k"


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in points) + ")"


def sweep(x, y, points):
    """y at each of points, read along a sweep of x that rises or falls throughout."""
    x, y, points = (np.asarray(values, dtype=float) for values in (x, y, points))
    if x.size < 2 or x.shape != y.shape or not np.all(np.isfinite(y)):
        raise spice.SpiceError("no sweep to read")
    if x[-1] < x[0]:
        x, y = x[::-1], y[::-1]
    if np.any(np.diff(x) <= 0):
        raise spice.SpiceError("the swept voltage turns back")
    if points.min() < x[0] - SWEEP_TOLERANCE or points.max() > x[-1] + SWEEP_TOLERANCE:
        raise spice.SpiceError(f"the sweep covers {x[0]:.3f} to {x[-1]:.3f} V only")
    return np.interp(points, x, y)


def between(record, start, stop):
    """The samples of a record from start to stop, both ends included."""
    time = record["time"]
    keep = (time >= start - 1e-13) & (time <= stop + 1e-13)
    return {name: values[keep] for name, values in record.items()}


def charge(time, current, start, stop):
    """Charge of current from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise spice.SpiceError(f"no record from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(moments, time, current)
    return float(np.sum(np.diff(moments) * (values[1:] + values[:-1]) / 2))


def table_2d(rows, first, second, value, first_grid, second_grid):
    """Values of a nested sweep, as a list over first_grid of lists over second_grid."""
    found = {}
    for a, b, v in zip(rows[first], rows[second], rows[value]):
        found[(round(float(a), 4), round(float(b), 4))] = float(v)
    try:
        return [[found[(round(a, 4), round(b, 4))] for b in second_grid] for a in first_grid]
    except KeyError as error:
        raise spice.SpiceError(f"the sweep has no point at {error.args[0]}") from error


# switch

def switch_deck(where):
    vdd = where["vdd"]
    # The drain is ramped because a 0.5 ns step to near -1 V with the gate on stalls ngspice's time step, and
    # the run never ends. The charge model kinks where drain and source swap, and a time point there brings the
    # sweeps' mean at 0 V from 14 to 3 uA (full range, 2 V).
    middle = SWEEP_TIME * -SWEEP_LOW / (SWEEP_HIGH - SWEEP_LOW)
    drain = [(0, 0), (SWEEP_START - 20e-9, 0), (SWEEP_START, SWEEP_LOW), (SWEEP_START + middle, 0),
             (SWEEP_START + SWEEP_TIME, SWEEP_HIGH), (2 * SWEEP_TIME + SWEEP_START - middle, 0),
             (SWEEP_START + 2 * SWEEP_TIME, SWEEP_LOW)]
    inputs = [
        logic_input("full", vdd),
        logic_input("rst_n", 0),
        logic_input("wa", pwl([(0, 0), (2e-9, 0), (2.5e-9, vdd)])),
        logic_input("wb", 0),
        logic_input("below", pwl([(0, 0), (3e-9, 0), (3.5e-9, vdd)])),
        logic_input("other_off", vdd),
    ]
    columns = "v(drain) i(vd) v(xdut.ga) v(xdut.gb)"
    runs = []
    for name, full in RANGES.items():
        for index, drive in enumerate(GATE_DRIVES):
            runs.append(f"alter vsup dc = {drive}\nalter vfull dc = {full * vdd}\n"
                        f"tran 1n {(SWEEP_START + 2 * SWEEP_TIME) * 1e9:.1f}n\n"
                        f"wrdata switch_{name}_{index}.txt {columns}")
    body = f"""vsup drv 0 {where['vrect']}
vdd vdd18 0 {vdd}
{chr(10).join(inputs)}
vd drain 0 {pwl(drain)}
xdut drain drv drv vdd18 0 full wa wb below other_off rst_n off done ls_switch
{SWITCH_LOADS}
* The ideal drain source makes trapezoidal integration ring on the gate.
.option method=gear

.control
set num_threads=1
{TABLE_OUTPUT}
save {columns}
* With rst_n low the hold node pulls both gates down whatever the latch holds, so a DC sweep serves here.
dc vd {OFF_DRAINS[0]} {OFF_DRAINS[-1]} 0.05
wrdata switch_off.txt {columns}
alter vrst_n dc = {vdd}
{chr(10).join(runs)}
rusage time
.endc"""
    return spice.deck("* switch drain sweeps, held off and turned on at each gate drive", body, where)


def switch_current(record, drive, full):
    """Drain current at SWITCH_DRAINS, the mean of the rising and falling sweeps."""
    swept = between(record, SWEEP_START, SWEEP_START + 2 * SWEEP_TIME)
    gate_b_on = np.min(swept["v(xdut.gb)"]) > 0.98 * drive
    gate_b_off = np.max(swept["v(xdut.gb)"]) < 0.1
    if np.min(swept["v(xdut.ga)"]) < 0.98 * drive or not (gate_b_on if full else gate_b_off):
        raise spice.SpiceError(f"the switch was not on as asked at {drive} V ({'full' if full else 'light'} range)")

    # The drain's capacitance draws the same current both ways with opposite signs, so the mean drops it.
    up = between(record, SWEEP_START, SWEEP_START + SWEEP_TIME)
    down = between(record, SWEEP_START + SWEEP_TIME, SWEEP_START + 2 * SWEEP_TIME)
    rising = sweep(up["v(drain)"], -up["i(vd)"], SWITCH_DRAINS)
    falling = sweep(down["v(drain)"], -down["i(vd)"], SWITCH_DRAINS)
    return list((rising + falling) / 2)


def switch_tables(folder):
    columns = ["v(drain)", "i(vd)", "v(xdut.ga)", "v(xdut.gb)"]
    off = spice.table(os.path.join(folder, "switch_off.txt"), columns)
    if max(np.max(np.abs(off["v(xdut.ga)"])), np.max(np.abs(off["v(xdut.gb)"]))) > 0.1:
        raise spice.SpiceError("a switch gate rose with rst_n low")
    values = {"nmos_vgs": GATE_DRIVES, "nmos_vds": SWITCH_DRAINS, "nmos_off_vds": OFF_DRAINS,
              "nmos_off": list(sweep(off["v(drain)"], -off["i(vd)"], OFF_DRAINS))}
    for name, full in RANGES.items():
        values[f"nmos_{name}"] = []
        for index, drive in enumerate(GATE_DRIVES):
            record = spice.table(os.path.join(folder, f"switch_{name}_{index}.txt"), ["time"] + columns)
            values[f"nmos_{name}"].append(switch_current(record, drive, full))
    return values


def switch(where, folder):
    spice.run(switch_deck(where), folder, "switch")
    return switch_tables(folder)


# high side

def high_side_deck(where):
    top = HIGH_SIDE_VRECT
    body = f"""vr vrect 0 {top}
vac1 ac1 0 0
vac2 ac2 0 0
xhs ac1 ac2 vrect 0 hs_pair

.control
set num_threads=1
{TABLE_OUTPUT}
save v(ac1) v(ac2) i(vac1)
dc vac1 {top - PMOS_VSD[0]} {top - PMOS_VSD[-1]} -0.05 vac2 {top - PMOS_VSG[0]} {top - PMOS_VSG[-1]} -0.25
wrdata high_side.txt v(ac1) v(ac2) i(vac1)
.endc"""
    return spice.deck("* high side: one side's current against both AC nodes, vrect fixed", body, where)


def high_side_table(folder):
    rows = spice.table(os.path.join(folder, "high_side.txt"), ["v(ac1)", "v(ac2)", "i(vac1)"])
    rows = {"vsg": HIGH_SIDE_VRECT - rows["v(ac2)"], "vsd": HIGH_SIDE_VRECT - rows["v(ac1)"],
            "current": -rows["i(vac1)"]}
    return {"pmos_vsg": PMOS_VSG, "pmos_vsd": PMOS_VSD,
            "pmos": table_2d(rows, "vsg", "vsd", "current", PMOS_VSG, PMOS_VSD)}


def high_side(where, folder):
    spice.run(high_side_deck(where), folder, "high_side")
    return high_side_table(folder)


# AC nodes

def nodes_deck(where):
    vdd = where["vdd"]
    shapes = []
    for side in "12":
        fall, rise = SWINGS[f"fall{side}"], SWINGS[f"rise{side}"]
        shapes.append(f"vshape{side} shape{side} 0 "
                      + pwl([(0, 0), (fall, 0), (fall + SWING_TIME, 1), (rise, 1), (rise + SWING_TIME, 0)]))
        shapes.append(f"bnode{side} node{side} 0 v = v(vr) * (1 - v(shape{side}))")
        shapes.append(f"vm{side} node{side} ac{side} 0")
    runs = [f"alter vsup dc = {supply}\ntran 1n {(SWINGS['rise2'] + SWING_TIME + 2e-9) * 1e9:.1f}n\n"
            f"wrdata nodes_{index}.txt i(vm1) i(vm2)" for index, supply in enumerate(SUPPLIES)]
    body = f"""vsup vr 0 {SUPPLIES[0]}
vdd vdd18 0 {vdd}
{chr(10).join(shapes)}
{logic_input("full", vdd)}
{logic_input("rst_n", 0)}
{logic_input("t", 0)}
{logic_input("td", 0)}

xhs ac1 ac2 vr 0 hs_pair
{sensing("vr", "vr", "vr", "vdd18")}
.option method=gear

.control
set num_threads=1
{TABLE_OUTPUT}
save i(vm1) i(vm2)
{chr(10).join(runs)}
rusage time
.endc"""
    return spice.deck("* AC node capacitance: each node swung from vrect to 0 V and back, the other held at vrect",
                      body, where)


def swing_charges(record, node):
    """Charge into node during each swing, by its name in SWINGS."""
    return {name: charge(record["time"], record[f"i(vm{node})"], start - SWING_MARGIN,
                         start + SWING_TIME + SWING_MARGIN) for name, start in SWINGS.items()}


def capacitances(record, supply):
    """Self and coupling capacitance of the two nodes, each the mean of both nodes.

    A swing down and its swing back up take the same static current (the comparator's input at 0 V), so
    their difference holds the capacitive charge alone.
    """
    one, two = swing_charges(record, 1), swing_charges(record, 2)
    own = [(one["rise1"] - one["fall1"]), (two["rise2"] - two["fall2"])]
    mutual = [(one["fall2"] - one["rise2"]), (two["fall1"] - two["rise1"])]
    return float(np.mean(own)) / (2 * supply), float(np.mean(mutual)) / (2 * supply)


def node_tables(folder):
    values = {"cap_vr": SUPPLIES, "c_self": [], "c_couple": []}
    for index, supply in enumerate(SUPPLIES):
        record = spice.table(os.path.join(folder, f"nodes_{index}.txt"), ["time", "i(vm1)", "i(vm2)"])
        own, mutual = capacitances(record, supply)
        values["c_self"].append(own)
        values["c_couple"].append(mutual)
    return values


def nodes(where, folder):
    spice.run(nodes_deck(where), folder, "nodes")
    return node_tables(folder)


# control supplies

def supply_deck(where):
    vdd = where["vdd"]
    high = PERIOD / 2 - DRAIN_EDGE
    period = f"{PERIOD * 1e9:.4f}n"
    logic_high = PERIOD / 2 - LOGIC_EDGE

    def shape(delay):
        return f"pulse(0 1 {delay * 1e9:.4f}n {DRAIN_EDGE * 1e9}n {DRAIN_EDGE * 1e9}n {high * 1e9:.4f}n {period})"

    def logic(delay):
        return (f"pulse({vdd} 0 {delay * 1e9:.4f}n {LOGIC_EDGE * 1e9}n {LOGIC_EDGE * 1e9}n "
                f"{logic_high * 1e9:.4f}n {period})")

    stop = MEASURE_START + PERIOD + 1e-9
    columns = "i(vmctl) i(vmdrv1) i(vmdrv2) i(vmdd) v(xsw1.ga) v(xsw1.gb) v(xsw2.ga) v(xsw2.gb)"
    runs = []
    for name, full in RANGES.items():
        for index, supply in enumerate(SUPPLIES):
            runs.append(f"alter vsup dc = {supply}\nalter vfull dc = {full * vdd}\ntran 1n {stop * 1e9:.3f}n\n"
                        f"wrdata supply_{name}_{index}.txt {columns}")
    body = f"""vsup sup 0 {SUPPLIES[0]}
vmctl sup ctl 0
vmdrv1 sup drv1 0
vmdrv2 sup drv2 0
vdd vdd18 0 {vdd}
vmdd vdd18 dd 0

* AC nodes: vrect, then {DRAIN_LOW} V for the conduction half through {DRAIN_SOURCE_OHM} Ohm (the full range's peak current)
vshape1 shape1 0 {shape(CONDUCTION_START)}
vshape2 shape2 0 {shape(CONDUCTION_START + PERIOD / 2)}
bac1 src1 0 v = v(sup) - (v(sup) + {-DRAIN_LOW}) * v(shape1)
bac2 src2 0 v = v(sup) - (v(sup) + {-DRAIN_LOW}) * v(shape2)
rac1 src1 ac1 {DRAIN_SOURCE_OHM}
rac2 src2 ac2 {DRAIN_SOURCE_OHM}

* T falls as side 1 starts to conduct, and td closes its window 5 ns before the node rises
{logic_input("t", logic(CONDUCTION_START + T_LAG))}
{logic_input("td", logic(CONDUCTION_START + T_LAG + TD_DELAY))}
{logic_input("full", vdd)}
{logic_input("rst_n", vdd)}

{sensing("drv1", "drv2", "ctl", "dd")}

* Against reltol 1e-4 and a 0.1 ns step the charges agree within 0.5%. At reltol 2e-3 the driver's charge
* read 6% low at 5 V in the light range.
.option method=gear

.control
set num_threads=1
{TABLE_OUTPUT}
save {columns}
{chr(10).join(runs)}
rusage time
.endc"""
    return spice.deck("* control supplies: two switches, two comparators and the bias over carrier periods", body,
                      where)


def switched(record, gate, top):
    """True if gate went above 90% of top and below 10% of it, and fell at least once."""
    above = record[gate] > 0.9 * top
    below = record[gate] < 0.1 * top
    return bool(np.any(above) and np.any(below) and np.any(above[:-1] & ~above[1:]))


def supply_charges(record, supply, full):
    """Mean vctl current, vdrv charge per switch and vdd18 charge over the measured period."""
    start, stop = MEASURE_START, MEASURE_START + PERIOD
    part = between(record, start, stop)
    for side in "12":
        if not switched(part, f"v(xsw{side}.ga)", supply) or switched(part, f"v(xsw{side}.gb)", supply) != bool(full):
            raise spice.SpiceError(f"switch {side} did not turn on and off as asked at {supply} V "
                                   f"({'full' if full else 'light'} range)")
    ctl, drv1, drv2, dd = (charge(record["time"], record[name], start, stop)
                           for name in ("i(vmctl)", "i(vmdrv1)", "i(vmdrv2)", "i(vmdd)"))
    return ctl / PERIOD, (drv1 + drv2) / 2, dd


def supply_tables(folder):
    columns = ["time", "i(vmctl)", "i(vmdrv1)", "i(vmdrv2)", "i(vmdd)",
               "v(xsw1.ga)", "v(xsw1.gb)", "v(xsw2.ga)", "v(xsw2.gb)"]
    values = {"ctl_vr": SUPPLIES}
    for name, full in RANGES.items():
        found = [supply_charges(spice.table(os.path.join(folder, f"supply_{name}_{index}.txt"), columns),
                                supply, full) for index, supply in enumerate(SUPPLIES)]
        values[f"i_vctl_{name}"] = [row[0] for row in found]
        values[f"q_drv_{name}"] = [row[1] for row in found]
        values[f"q_vdd18_{name}"] = [row[2] for row in found]
    return values


def supplies(where, folder):
    spice.run(supply_deck(where), folder, "supply")
    return supply_tables(folder)


def measure(where, folder):
    # longest deck first, two ngspice runs at a time
    benches = [supplies, switch, nodes, high_side]
    values = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(bench, where, folder) for bench in benches]
        for future in futures:
            values.update(future.result())
    for key, value in values.items():
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise spice.SpiceError(f"{key} is not finite")
    return {key: np.asarray(value, dtype=float).tolist() for key, value in values.items()}


def on_resistance(drains, currents, near=0.05):
    """Resistance between -near and +near of a current table (current positive into the terminal)."""
    low, high = np.interp([-near, near], drains, currents)
    if high <= low:
        raise spice.SpiceError("the current does not rise with the voltage")
    return 2 * near / (high - low)


def summary(values):
    drive = GATE_DRIVES.index(3.0)
    supply = SUPPLIES.index(3.0)
    vsg = PMOS_VSG.index(3.0)
    # pmos is positive when the node is above vrect, so its slope is taken against -vsd
    return {
        "rn_full_ohm": on_resistance(SWITCH_DRAINS, values["nmos_full"][drive]),
        "rn_light_ohm": on_resistance(SWITCH_DRAINS, values["nmos_light"][drive]),
        "rp_ohm": on_resistance([-v for v in PMOS_VSD[::-1]], values["pmos"][vsg][::-1]),
        "c_self_pf": values["c_self"][supply] * 1e12,
        "c_couple_pf": values["c_couple"][supply] * 1e12,
        "i_vctl_full_ua": values["i_vctl_full"][supply] * 1e6,
        "q_drv_full_pc": values["q_drv_full"][supply] * 1e12,
        "q_vdd18_full_pc": values["q_vdd18_full"][supply] * 1e12,
    }


def main():
    return spice.bench_main(measure, "model_power", summary)


if __name__ == "__main__":
    sys.exit(main())
