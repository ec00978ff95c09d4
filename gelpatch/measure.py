"""Figures of a whole-rectifier transient record (the post step of tran_full and tran_light)."""

import os
import sys

import numpy as np

CARRIER_HZ = 6.78e6
PERIOD = 1 / CARRIER_HZ
WINDOW_PERIODS = 32
CAP_SHARE_LIMIT_PCT = 2.0

COLUMNS = {
    "v(rst_n)": "rst_n", "v(ac1)": "ac1", "v(ac2)": "ac2", "i(vemf)": "emf_current", "v(out)": "out", "v(vdd18)": "vdd18",
    "i(vpin)": "pin", "i(vctlm)": "ctl", "i(vdrvm)": "drv", "i(vloadm)": "load", "i(vsup)": "sup",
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


def window(record, periods=WINDOW_PERIODS):
    end = record["time"][-1]
    start = end - periods * PERIOD
    if start < record["time"][0]:
        raise RecordError(f"the record is shorter than {periods} periods")
    keep = record["time"] >= start
    return {name: values[keep] for name, values in record.items()}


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


def turn_off_offsets(part, gate, level):
    """Gate falling edge minus the nearest zero of the coil current, for each turn-off in the window."""
    falls = crossings(part["time"], part[gate], level, rising=False)
    current = -part["emf_current"]
    zeros = np.sort(np.concatenate([crossings(part["time"], current, 0.0, True), crossings(part["time"], current, 0.0, False)]))
    offsets = []
    for fall in falls:
        if zeros.size:
            nearest = zeros[np.argmin(np.abs(zeros - fall))]
            if abs(nearest - fall) < 20e-9:
                offsets.append(fall - nearest)
    return np.array(offsets)


def on_time(part, gate, level):
    rises = crossings(part["time"], part[gate], level, rising=True)
    falls = crossings(part["time"], part[gate], level, rising=False)
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    return float(np.mean(widths)) if widths else 0.0


def figures(record):
    part = window(record)
    time = part["time"]
    span = time[-1] - time[0]
    rail = float(np.mean(part["vdd18"]))
    coil_current = -part["emf_current"]
    supply_current = -part["sup"]

    energy_ac = integral(time, (part["ac1"] - part["ac2"]) * coil_current)
    energy_vdd18 = integral(time, part["vdd18"] * supply_current)
    net = part["pin"] - part["ctl"] - part["drv"]
    energy_load = integral(time, part["out"] * part["load"])
    energy_caps = integral(time, part["out"] * (net - part["load"]))
    charge_load = integral(time, part["load"])
    charge_caps = integral(time, net - part["load"])
    if charge_load <= 0 or energy_ac + energy_vdd18 <= 0:
        raise RecordError("no power reaches the load")
    cap_share = 100 * abs(charge_caps) / charge_load
    if cap_share > CAP_SHARE_LIMIT_PCT:
        raise RecordError(f"the output is still settling: the capacitors take {cap_share:.2f}% of the load charge")

    forward = integral(time, np.maximum(part["pin"], 0))
    reverse = integral(time, np.maximum(-part["pin"], 0))
    codes = codes_per_period(record, rail, reset_release(record, rail))
    late = codes[-WINDOW_PERIODS:]
    gate_level = float(np.mean(part["out"])) / 2
    offsets = np.concatenate([turn_off_offsets(part, "gate1", gate_level), turn_off_offsets(part, "gate2", gate_level)])
    periods = span / PERIOD

    return {
        "eff_pct": 100 * (energy_load + energy_caps) / (energy_ac + energy_vdd18),
        "reverse_pct": 100 * reverse / forward,
        "lock_cycles": lock_cycle(codes),
        "dither_steps": int(late.max() - late.min()),
        "ictrl_ua": 1e6 * integral(time, part["ctl"] + supply_current) / span,
        "iload_ma": 1e3 * charge_load / span,
        "vrect_v": float(np.mean(part["out"])),
        "cap_share_pct": cap_share,
        "code_final": int(codes[-1]),
        "toff_late_ns": 1e9 * float(offsets.max()) if offsets.size else float("nan"),
        "toff_early_ns": 1e9 * float(offsets.min()) if offsets.size else float("nan"),
        "t_edges_per_period": (len(crossings(time, part["t"], rail / 2, True)) + len(crossings(time, part["t"], rail / 2, False))) / periods,
        "strobes1_per_period": len(crossings(time, part["strobe1"], rail / 2, True)) / periods,
        "strobes2_per_period": len(crossings(time, part["strobe2"], rail / 2, True)) / periods,
        "ton1_ns": 1e9 * on_time(part, "gate1", gate_level),
        "ton2_ns": 1e9 * on_time(part, "gate2", gate_level),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(read_record(os.path.join(folder, "record.txt")))
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if any(not np.isfinite(value) for value in values.values()):
        print("error: a figure is not finite: " + ", ".join(name for name, value in values.items() if not np.isfinite(value)), file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
