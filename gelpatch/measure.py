"""Figures of a whole-rectifier transient record (the post step of tran_full and tran_light)."""

import os
import sys

import numpy as np

CARRIER_HZ = 6.78e6
PERIOD = 1 / CARRIER_HZ
WINDOW_PERIODS = 32
CAP_SHARE_LIMIT_PCT = 2.0
FINE_STEP = 0.5e-9
CODE_TOP = 127

# The switch's channel stops at its threshold, not at half the drive. 0.65 V is the gate-source voltage at which
# one 600 um half of nfet_g5v0d10v5 carries 0.1 uA per square (120 uA at 0.1 V drain) at ff_hot, the lowest of
# the three corners (0.78 V at tt, 0.87 V at ss_cold), so a turn-off is never read before the channel stops.
SWITCH_THRESHOLD = 0.65

# figures that an output still settling on its capacitors would spoil
SETTLED_FIGURES = ("eff_pct", "reverse_pct", "reverse_cycle_pct", "reverse_gate_pct", "reverse_swing_pct", "ictrl_ua")

# sign of the coil current (minus i(vemf)) while each side's switch conducts
SIDE_POLARITY = {1: -1.0, 2: 1.0}

COLUMNS = {
    "v(rst_n)": "rst_n", "v(ac1)": "ac1", "v(ac2)": "ac2", "i(vemf)": "emf_current", "v(out)": "out", "v(vdd18)": "vdd18",
    "i(vpin)": "pin", "i(vctlm)": "ctl", "i(vdrvm)": "drv", "i(vloadm)": "load", "i(vsup)": "sup", "i(vaidm)": "aid",
    "v(xdut.xcore.xsw1.ga)": "gate1", "v(xdut.xcore.xsw2.ga)": "gate2", "v(xdut.xcore.t)": "t", "v(xdut.td)": "td",
    "v(xdut.strobe1)": "strobe1", "v(xdut.strobe2)": "strobe2", "v(locked)": "locked",
    **{f"v(c{bit})": f"c{bit}" for bit in range(7)},
}


class RecordError(Exception):
    """The record cannot give a trustworthy figure."""


def read_columns(path, columns):
    """Named columns (lower case) of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable line ({error})") from error
    if not header or header[0] != "time":
        raise RecordError(f"{path}: no header starting with time")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise RecordError(f"{path}: time goes backwards")

    # ngspice prints two points of a breakpoint pair with the same time, so keep the later one
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise RecordError(f"{path}: fewer than two time points")
    return {name: data[keep, header.index(name)] for name in ["time", *columns]}


def read_record(path):
    """The whole-circuit record, under the short names of COLUMNS."""
    columns = read_columns(path, list(COLUMNS))
    return {"time": columns["time"], **{short: columns[name] for name, short in COLUMNS.items()}}


def integral(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def crossings(time, values, level, rising):
    """Times where values pass level, interpolated, going up (rising) or down."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_start(record, periods=WINDOW_PERIODS):
    start = record["time"][-1] - periods * PERIOD
    if start < record["time"][0]:
        raise RecordError(f"the record is shorter than {periods} periods")
    return start


def window(record, periods=WINDOW_PERIODS):
    keep = record["time"] >= window_start(record, periods)
    return {name: values[keep] for name, values in record.items()}


def edges_in_window(record, name, level, rising):
    """Crossings found on the whole record and kept inside the window.

    An edge just after the window's start can fall between its last sample before the start and its first
    one inside, and a search of the window alone would lose it.
    """
    found = crossings(record["time"], record[name], level, rising)
    return found[found >= window_start(record)]


def reset_release(record, logic_high):
    """The last release of rst_n, from which the loop starts its search and the lock is counted."""
    releases = crossings(record["time"], record["rst_n"], logic_high / 2, rising=True)
    if not releases.size:
        raise RecordError("rst_n is never released")
    return float(releases[-1])


def codes_per_period(record, logic_high, start):
    """The delay code at the end of every whole carrier period after start."""
    ends = np.arange(start + PERIOD, record["time"][-1] + PERIOD * 1e-6, PERIOD)
    bits = [np.interp(ends, record["time"], record[f"c{bit}"]) > logic_high / 2 for bit in range(7)]
    return sum(bit.astype(int) << weight for weight, bit in enumerate(bits))


def lock_cycle(codes):
    """First period from which the code never again spans more than two adjacent values."""
    for first in range(len(codes)):
        if codes[first:].max() - codes[first:].min() <= 1:
            return first + 1
    return len(codes) + 1


def half_periods(time, current, polarity):
    """(start, end) of every whole half period in which the coil current has the given sign.

    A half period ends at the first zero after its last sample beyond 40% of the peak. The current rings by
    about a fifth of its peak while the AC nodes swing, and crosses zero up to three times there, so the
    first of those zeros is taken as the end of conduction.
    """
    signed = polarity * current
    threshold = 0.4 * float(np.max(np.abs(current)))
    if threshold <= 0:
        return []
    state = np.where(signed > threshold, 1, np.where(signed < -threshold, -1, 0))
    marked = np.nonzero(state)[0]
    if not marked.size:
        return []
    flips = marked[1:][state[marked[1:]] != state[marked[:-1]]]
    previous = marked[np.searchsorted(marked, flips) - 1]
    bounds = []
    for last, first in zip(previous, flips):
        rising = state[first] > 0
        zeros = crossings(time[last:first + 1], signed[last:first + 1], 0.0, rising)
        bounds.append((float(zeros[0]), rising))
    return [(start, end) for (start, opened), (end, closed) in zip(bounds[:-1], bounds[1:]) if opened and not closed]


def turn_off_offsets(part, side, level):
    """Turn-off minus current zero for every whole half period of the side in which its gate was on.

    The turn-off is the first fall after the last rise before the zero, so a short pulse early in the half
    period does not hide the one that ends it, and a gate still on at the record's end counts as off there.
    """
    time = part["time"]
    gate = part[f"gate{side}"]
    rises = crossings(time, gate, level, rising=True)
    falls = crossings(time, gate, level, rising=False)
    offsets = []
    for start, end in half_periods(time, -part["emf_current"], SIDE_POLARITY[side]):
        before = rises[rises <= end]
        if not before.size and gate[0] <= level:
            continue
        after = falls[falls > before[-1]] if before.size else falls
        fall = float(after[0]) if after.size else float(time[-1])
        if fall > start:
            offsets.append(fall - end)
    return np.array(offsets)


def missed_turn_ons(part, side, level):
    """Carrier periods in which the side's gate never rose, from the gaps between its turn-ons.

    The coil current of a skipped half period can stay too small to be told from the ring, so the
    turn-ons are counted against the carrier instead.
    """
    time = part["time"]
    rises = crossings(time, part[f"gate{side}"], level, rising=True)
    if not rises.size:
        return int((time[-1] - time[0]) / PERIOD)
    inner = sum(max(round(gap / PERIOD) - 1, 0) for gap in np.diff(rises))

    # at either end of the window a turn-on more than a quarter period overdue is missed
    ends = [rises[0] - time[0], time[-1] - rises[-1]]
    return int(inner + sum(max(int(gap / PERIOD - 0.25), 0) for gap in ends))


def on_time(part, gate, level):
    rises = crossings(part["time"], part[gate], level, rising=True)
    falls = crossings(part["time"], part[gate], level, rising=False)
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    return float(np.mean(widths)) if widths else 0.0


def reverse_per_cycle(part):
    """Reverse over forward charge of the output pin in each whole carrier period of the window.

    A cycle runs from one positive peak of the coil current's fundamental to the next, so that it holds both
    commutations whole. The peaks come from the fundamental because in the light range the coil current rings
    through zero several times a period.
    """
    time = part["time"]
    current = -part["emf_current"]
    phase = 2 * np.pi * time / PERIOD
    angle = np.arctan2(integral(time, current * np.cos(phase)), integral(time, current * np.sin(phase)))
    first = time[0] + ((np.pi / 2 - angle - phase[0]) / (2 * np.pi) % 1) * PERIOD
    bounds = np.arange(first, time[-1], PERIOD)
    shares = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time <= end)
        forward = integral(time[inside], np.maximum(part["pin"][inside], 0))
        backward = integral(time[inside], np.maximum(-part["pin"][inside], 0))
        shares.append(backward / forward if forward > 0 else float("inf"))
    return np.array(shares)


def lock_faults(late_codes, locked, logic_high, missed, offsets):
    """Reasons why the last periods do not show a working lock, empty if they do."""
    faults = []
    if np.min(locked) < logic_high / 2:
        faults.append("the locked flag falls in the last periods")
    if late_codes.min() <= 0 or late_codes.max() >= CODE_TOP:
        faults.append(f"the code reaches an end stop ({late_codes.min()} to {late_codes.max()})")
    if late_codes.max() - late_codes.min() > 1:
        faults.append(f"the code spans {late_codes.max() - late_codes.min()} steps ({late_codes.min()} to {late_codes.max()})")
    for side in (1, 2):
        if missed[side]:
            faults.append(f"switch {side} misses {missed[side]} of its turn-ons")
        if not offsets[side].size:
            faults.append(f"switch {side} has no turn-off to judge")
        elif offsets[side].max() > FINE_STEP:
            faults.append(f"switch {side} turns off up to {1e9 * offsets[side].max():.2f} ns after its current zero")
    return faults


def power_figures(part):
    """Efficiency, load and the output capacitors' share of its charge over a window of the record."""
    time = part["time"]
    coil_current = -part["emf_current"]
    energy_ac = integral(time, (part["ac1"] - part["ac2"]) * coil_current)
    energy_vdd18 = integral(time, part["vdd18"] * -part["sup"])
    net = part["pin"] - part["ctl"] - part["drv"]
    energy_load = integral(time, part["out"] * part["load"])
    energy_caps = integral(time, part["out"] * (net - part["load"]))
    charge_load = integral(time, part["load"])
    charge_caps = integral(time, net - part["load"])
    if charge_load <= 0 or energy_ac + energy_vdd18 <= 0:
        raise RecordError("no power reaches the load")
    return {
        "eff_pct": 100 * (energy_load + energy_caps) / (energy_ac + energy_vdd18),
        "iload_ma": 1e3 * charge_load / (time[-1] - time[0]),
        "vrect_v": float(np.mean(part["out"])),
        "cap_share_pct": 100 * abs(charge_caps) / charge_load,
    }


def figures(record, faults=None, refusals=None):
    """The bench's figures.

    Reasons why the run does not count as locked are added to faults. When the output is still settling on its
    capacitors, the figures that this spoils (SETTLED_FIGURES) are left out and the reason is added to refusals;
    the lock, the turn-offs and the edge counts are still given.
    """
    part = window(record)
    time = part["time"]
    span = time[-1] - time[0]
    rail = float(np.mean(part["vdd18"]))
    supply_current = -part["sup"]
    power = power_figures(part)

    # lock
    drive_level = float(np.mean(part["out"])) / 2
    codes = codes_per_period(record, rail, reset_release(record, rail))
    late = codes[-WINDOW_PERIODS:]
    offsets = {side: turn_off_offsets(part, side, SWITCH_THRESHOLD) for side in (1, 2)}
    missed = {side: missed_turn_ons(part, side, drive_level) for side in (1, 2)}
    reasons = lock_faults(late, part["locked"], rail, missed, offsets)
    if faults is not None:
        faults.extend(reasons)

    # reverse charge, split by whether a switch's channel is on
    gate_on = (part["gate1"] > SWITCH_THRESHOLD) | (part["gate2"] > SWITCH_THRESHOLD)
    backward = np.maximum(-part["pin"], 0)
    forward = integral(time, np.maximum(part["pin"], 0))
    reverse = integral(time, backward)
    reverse_gate = integral(time, np.where(gate_on, backward, 0.0))
    cycles = reverse_per_cycle(part)

    both = np.concatenate([offsets[1], offsets[2]])
    periods = span / PERIOD

    def worst(values, pick, scale=1e9):
        return scale * float(pick(values)) if values.size else float("nan")

    values = {
        "eff_pct": power["eff_pct"],
        "reverse_pct": 100 * reverse / forward,
        "reverse_cycle_pct": worst(cycles, np.max, 100),
        "reverse_gate_pct": 100 * reverse_gate / forward,
        "reverse_swing_pct": 100 * (reverse - reverse_gate) / forward,
        "lock_cycles": len(codes) + 1 if reasons else lock_cycle(codes),
        "lock_ok": 0 if reasons else 1,
        "dither_steps": int(late.max() - late.min()),
        "ictrl_ua": 1e6 * integral(time, part["ctl"] + supply_current) / span,
        "iload_ma": power["iload_ma"],
        "vrect_v": power["vrect_v"],
        "cap_share_pct": power["cap_share_pct"],
        "code_final": int(codes[-1]),
        "toff_late_ns": worst(both, np.max),
        "toff_early_ns": worst(both, np.min),
        "toff1_late_ns": worst(offsets[1], np.max),
        "toff1_early_ns": worst(offsets[1], np.min),
        "toff2_late_ns": worst(offsets[2], np.max),
        "toff2_early_ns": worst(offsets[2], np.min),
        "t_edges_per_period": (len(edges_in_window(record, "t", rail / 2, True))
                               + len(edges_in_window(record, "t", rail / 2, False))) / periods,
        "strobes1_per_period": len(edges_in_window(record, "strobe1", rail / 2, True)) / periods,
        "strobes2_per_period": len(edges_in_window(record, "strobe2", rail / 2, True)) / periods,
        "ton1_ns": 1e9 * on_time(part, "gate1", SWITCH_THRESHOLD),
        "ton2_ns": 1e9 * on_time(part, "gate2", SWITCH_THRESHOLD),
    }

    # A side that never turned off in the window has no offset: its lock fault says so, and its figures are left
    # out rather than printed as not finite, which would void the run's other figures.
    for side in (1, 2):
        if not offsets[side].size:
            del values[f"toff{side}_late_ns"], values[f"toff{side}_early_ns"]
    if not both.size:
        del values["toff_late_ns"], values["toff_early_ns"]

    # settling
    refused = []
    if np.max(np.abs(part["aid"])) > 1e-9:
        refused.append("the bench's start-up aid still drives the output in the measured window")
    if values["cap_share_pct"] > CAP_SHARE_LIMIT_PCT:
        refused.append(f"the output is still settling: the capacitors take {values['cap_share_pct']:.2f}% of the load charge")
    if refused:
        for name in SETTLED_FIGURES:
            del values[name]
        if refusals is not None:
            refusals.extend(refused)
    return values


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    faults = []
    refusals = []
    try:
        values = figures(read_record(os.path.join(folder, "record.txt")), faults, refusals)
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if faults:
        print("not locked: " + "; ".join(faults), file=sys.stderr)
    if refusals:
        print("refused (" + ", ".join(SETTLED_FIGURES) + " withheld): " + "; ".join(refusals), file=sys.stderr)
    return print_figures(values)


def print_figures(values):
    """Print each finite figure as "name = value" for the sign-off.

    A figure left out fails its row as one that gave no value, so a figure that is not finite is named on
    stderr and left out. Nothing printed at all is a failure of the run.
    """
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        print("error: a figure is not finite: " + ", ".join(bad), file=sys.stderr)
    good = {name: value for name, value in values.items() if name not in bad}
    if not good:
        return 1
    for name, value in good.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
