"""Figures of the delay-line testbenches (the post step of the dline and dline_loop benches).

The dline bench holds code 0 while the bias settles, then steps the code through the fine codes, both sides
of every coarse boundary and the reach codes. An edge counts only if no code bit moved between its T edge
and its td edge, and the last such edge of each code gives that code's delay. The dline_loop bench steps the
carrier period by 5% at a fixed code, and its figures follow the delay through the bias loop's response.
"""

import os
import sys

import numpy as np

from gelpatch.measure import RecordError, crossings, integral, print_figures, read_columns

BITS = [f"v(c{bit})" for bit in range(7)]
COLUMNS = ["v(hi)", "v(t)", "v(td)", *BITS, "i(vs)"]
FINE_CODES = list(range(16))
BOUNDARIES = [16 * k for k in range(1, 8)]
REACH_LO, REACH_HI = 8, 119
REQUIRED = sorted(set(FINE_CODES + BOUNDARIES + [b - 1 for b in BOUNDARIES] + [REACH_LO, REACH_HI, 127]))

# a code bit must sit this far from mid-rail, and stay still this long around an edge
BIT_MARGIN = 0.25
GUARD = 1e-9

# A step may exceed the mean fine step by the timing resolution of the simulation and no more.
RESOLUTION = 0.01e-9


def code_at(record, moment, rail):
    """The code at one moment, or None while a bit is near mid-rail."""
    code = 0
    for bit, name in enumerate(BITS):
        value = np.interp(moment, record["time"], record[name]) / rail
        if abs(value - 0.5) < BIT_MARGIN:
            return None
        code |= int(value > 0.5) << bit
    return code


def edges(record):
    """Delay of every T edge: a list of (launch time, rising, delay, code or None when the code moved)."""
    time = record["time"]
    rail = float(np.median(record["v(hi)"]))
    level = rail / 2
    coded = all(name in record for name in BITS)
    bit_edges = np.sort(np.concatenate([crossings(time, record[name], level, rising)
                                        for name in BITS if coded for rising in (True, False)] + [[]]))
    found = []
    for rising in (True, False):
        arrivals = crossings(time, record["v(td)"], level, rising)
        for launch in crossings(time, record["v(t)"], level, rising):
            later = arrivals[arrivals > launch]
            if not later.size:
                continue
            arrival = later[0]
            moved = np.any((bit_edges > launch - GUARD) & (bit_edges < arrival + GUARD))
            code = None if moved or not coded else code_at(record, launch, rail)
            found.append((launch, rising, arrival - launch, code))
    return sorted(found)


def per_period(times, first, period, count):
    """How many of times fall in each whole period from first."""
    return np.histogram(times, bins=first + period * np.arange(count + 1))[0]


def step_faults(delays, fine_step):
    """Every code step checked, and those that are not positive or exceed one fine step, as (from code, step)."""
    pairs = [(code, code + 1) for code in FINE_CODES[:-1]] + [(b - 1, b) for b in BOUNDARIES]
    steps = [(low, delays[high] - delays[low]) for low, high in pairs]
    return steps, [(low, step) for low, step in steps if step <= 0 or step > fine_step + RESOLUTION]


def figures(record):
    found = edges(record)
    if not found:
        raise RecordError("no T edge reached td")
    time = record["time"]
    rail = float(np.median(record["v(hi)"]))
    launches = np.array([launch for launch, rising, _, _ in found if rising])
    if launches.size < 3:
        raise RecordError("fewer than three rising T edges")
    period = float(np.median(np.diff(launches)))

    # start-up: code 0 from the first T edge to the first code step
    bits_move = np.concatenate([crossings(time, record[name], rail / 2, rising)
                                for name in BITS for rising in (True, False)])
    if not bits_move.size:
        raise RecordError("the code never moved")
    first_step = bits_move.min()
    startup = {}
    for launch, rising, delay, code in found:
        if launch < first_step and code == 0:
            startup.setdefault(int(round((launch - launches[0]) / period - (0 if rising else 0.5))), []).append(delay)
    startup = {index: np.mean(pair) for index, pair in startup.items() if len(pair) == 2}

    # the last clean rise and fall of each code
    rise, fall = {}, {}
    for launch, rising, delay, code in found:
        if code is not None:
            (rise if rising else fall)[code] = delay
    missing = [code for code in REQUIRED if code not in rise or code not in fall]
    if missing:
        raise RecordError("no clean edge pair for code " + ", ".join(map(str, missing)))
    last_start = max(startup) if startup else None
    if last_start is None:
        raise RecordError("no code-0 period before the first code step")
    delays = {code: (rise[code] + fall[code]) / 2 for code in rise if code in fall}
    final_zero = delays[0]
    delays[0] = startup[last_start]

    fine_step = (delays[15] - delays[0]) / 15
    steps, faults = step_faults(delays, fine_step)
    settled = [index for index, value in startup.items() if abs(value - final_zero) > fine_step / 4]
    sweep = (time > first_step) & (time < launches[-1])
    periods = int((launches[-1] - first_step) // period)
    start = launches[-1] - (periods - 0.25) * period
    t_count = sum(per_period(crossings(time, record["v(t)"], rail / 2, rising), start, period, periods - 1)
                  for rising in (True, False))

    # A code change must make no edge: every td pulse after the first T edge lasts about half a period.
    td_edges = np.sort(np.concatenate([crossings(time, record["v(td)"], rail / 2, rising) for rising in (True, False)]))
    runts = int(np.count_nonzero(np.diff(td_edges[td_edges > launches[0]]) < period / 4))

    # supply current of the worst period that holds one code
    supply = []
    for k in range(periods):
        window = (launches[-1] - (k + 1) * period, launches[-1] - k * period)
        if not np.any((bits_move > window[0]) & (bits_move < window[1])):
            inside = (time > window[0]) & (time < window[1])
            moments = np.concatenate([[window[0]], time[inside], [window[1]]])
            current = np.interp(moments, time, record["i(vs)"])
            supply.append(integral(moments, current) / (window[1] - window[0]))
    if not supply:
        raise RecordError("no period holds one code")
    if not np.any(sweep):
        raise RecordError("no sweep window")

    values = {
        "d0_ns": delays[0],
        "d127_ns": delays[127],
        "fine_step_ns": fine_step,
        "step_max_ns": max(step for _, step in steps),
        "step_min_ns": min(step for _, step in steps),
        **{f"step_{b}_ns": delays[b] - delays[b - 1] for b in BOUNDARIES},
        "step_faults": len(faults),
        "dskew_ns": max(abs(rise[code] - fall[code]) for code in delays),
        "tedges": float(t_count[np.argmax(np.abs(t_count - 2))]),
        "td_runts": runts,
        "idd_ua": max(supply),
        "reach_lo_ns": delays[REACH_LO],
        "reach_hi_ns": delays[REACH_HI],
        "settle_periods": float(max(settled) + 1 if settled else 0),
        "d0_drift_ns": final_zero - delays[0],
    }
    return {name: value * 1e9 if name.endswith("_ns") else value * 1e6 if name.endswith("_ua") else value
            for name, value in values.items()}


def period_delays(record):
    """Launch time and mean of rise and fall delay for every whole period, from the T rising edges."""
    found = [(launch, rising, delay) for launch, rising, delay, _ in edges(record)]
    rises = [(launch, delay) for launch, rising, delay in found if rising]
    falls = np.array([(launch, delay) for launch, rising, delay in found if not rising])
    if len(rises) < 3 or falls.size == 0:
        raise RecordError("fewer than three T periods reached td")
    pairs = []
    for launch, delay in rises:
        after = falls[falls[:, 0] > launch]
        if after.size:
            pairs.append((launch, (delay + after[0, 1]) / 2))
    return np.array(pairs)


def loop_figures(record, tail=4):
    """Response of the delay to the step of the carrier period."""
    pairs = period_delays(record)
    launches, delays = pairs[:, 0], pairs[:, 1]
    periods = np.diff(launches)
    change = np.flatnonzero(np.abs(periods / periods[0] - 1) > 0.01)
    if not change.size or change[0] < tail or len(periods) - change[0] < 2 * tail:
        raise RecordError("no step of the carrier period with settled periods on both sides")
    step = change[0]
    before, after = np.mean(delays[step - tail:step]), np.mean(delays[-tail:])
    ratio = np.mean(periods[-tail:]) / np.mean(periods[:step])
    move = after - before
    if abs(move) < 1e-12:
        raise RecordError("the delay did not move with the period")
    response = delays[step:]
    overshoot = max(0.0, np.max((response - after) * np.sign(move)))
    outside = np.flatnonzero(np.abs(response - after) > 0.1 * abs(move))
    return {
        "loop_d_before_ns": before * 1e9,
        "loop_d_after_ns": after * 1e9,
        "loop_track_pct": 100 * (after / before / ratio - 1),
        "loop_overshoot_pct": 100 * overshoot / abs(move),
        "loop_settle_periods": float(outside[-1] + 1 if outside.size else 0),
    }


def main(argv):
    options = [word for word in argv[1:] if word.startswith("--")]
    folders = [word for word in argv[1:] if not word.startswith("--")]
    folder = folders[0] if folders else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if "--loop" in options:
            values = loop_figures(read_columns(os.path.join(folder, "record.txt"), ["v(hi)", "v(t)", "v(td)"]))
        else:
            values = figures(read_columns(os.path.join(folder, "record.txt"), COLUMNS))
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(values)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
