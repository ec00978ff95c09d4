"""Figures of the forced-code sweep and the stress bench, and their summaries in doc/."""

import argparse
import os
import sys

import numpy as np

from gelpatch.measure import PERIOD, RecordError, codes_per_period, crossings, integral, lock_cycle, read_columns, reset_release

HALF_PERIOD = PERIOD / 2
JUDGED_PERIODS = 4
LOCK_TAIL_PERIODS = 8
FLIP_WINDOW_NS = (-3.0, 0.0)
CODE_BITS = [f"c{bit}" for bit in range(7)]

SWEEP_COLUMNS = ["vdd18", "rst_n", "ac1", "ac2", "coil", "out", "pin", "ctl", "drv", "load", "sup",
                 "gate1", "gate2", "t", "td", "strobe1", "strobe2", "below1", "below2", *CODE_BITS]
STRESS_COLUMNS = ["vdd18", "rst_n", "amplitude", "range", "ac1", "ac2", "coil", "pin", "out",
                  "gate1", "gate1b", "gate2", "gate2b", *CODE_BITS]
STRESS_GATES = ["gate1", "gate1b", "gate2", "gate2b"]
DIP_WINDOW = 5e-9
DIP_LEVEL = 0.2
LOCK_LIMIT = 64
CODE_TOP = 127

# EMF peak and starting range of each scenario, as set in benches/stress.sp
STRESS_DECK = {scenario: {"vpk": 5.0, "full": 1.0} for scenario in range(1, 6)}
STRESS_DECK.update({6: {"vpk": 3.0, "full": 0.0}, 7: {"vpk": 3.0, "full": 0.0},
                    8: {"vpk": 4.0, "full": 1.0}, 9: {"vpk": 4.0, "full": 0.0}})

STRESS_CASES = {
    1: "20-period carrier gap from a 0 degree start",
    2: "step from 5 V to 3 V peak from a 180 degree start",
    3: "comparator offset of +6.6 mV from a 0 degree start",
    4: "comparator offset of -6.6 mV from a 0 degree start",
    5: "plain start at 180 degrees",
    6: "light-range start at 3 V peak, where the AC nodes ring after every pulse",
    7: "light-range restart at 3 V peak with the output precharged for 5 V",
    8: "range changed from full to light while running",
    9: "range changed from light to full while running",
}

# What each scenario must show, as (rule, figure, test) rows. A rule whose figure is missing fails.
HALF_PERIOD_NS = 1e9 * PERIOD / 2
GATE_RULE = ("no gate stays high for half a period", "gate_high_max_ns", lambda value: value < HALF_PERIOD_NS)
START_RULE = ("the loop locks within 64 periods of reset", "lock_start_cycles", lambda value: value <= LOCK_LIMIT)
STRESS_RULES = {
    1: [GATE_RULE, START_RULE,
        ("the loop locks within 64 periods of the carrier's return", "lock_resume_cycles", lambda value: value <= LOCK_LIMIT)],
    2: [GATE_RULE, START_RULE],
    3: [GATE_RULE, START_RULE],
    4: [GATE_RULE, START_RULE],
    5: [GATE_RULE, START_RULE],
    6: [GATE_RULE,
        ("no switch turns on while its drain has rung back above ground", "dip_turn_ons", lambda value: value == 0),
        ("the loop locks within 64 periods of reset", "lock_start_cycles", lambda value: value <= LOCK_LIMIT),
        ("both switches turn on in every half period at the end", "turn_on_share", lambda value: value >= 1.0)],
    7: [GATE_RULE,
        ("the code is off its end stops when conduction resumes", "code_at_first_turn_on",
         lambda value: 0 < value < CODE_TOP),
        ("the loop locks within 64 periods of the first turn-on", "lock_first_on_cycles", lambda value: value <= LOCK_LIMIT),
        ("both switches turn on in every half period at the end", "turn_on_share_end", lambda value: value >= 1.0)],
    8: [GATE_RULE, START_RULE,
        ("the loop locks within 64 periods of the range change", "lock_change_cycles", lambda value: value <= LOCK_LIMIT),
        ("both switches turn on in every half period at the end", "turn_on_share_end", lambda value: value >= 1.0)],
    9: [GATE_RULE, START_RULE,
        ("the loop locks within 64 periods of the range change", "lock_change_cycles", lambda value: value <= LOCK_LIMIT),
        ("both switches turn on in every half period at the end", "turn_on_share_end", lambda value: value >= 1.0)],
}


def run_case(folder):
    """Corner and parameters from a run folder named like ss_cold_full_1.0_vpk_5.0.

    Corner names hold underscores too, so the name and value pairs are read from the end.
    """
    name = os.path.basename(os.path.normpath(folder))
    parts = name.split("_")
    params = {}
    while len(parts) >= 3:
        try:
            value = float(parts[-1])
        except ValueError:
            break
        params[parts[-2]] = value
        parts = parts[:-2]
    if not params or not parts or not all(parts):
        raise RecordError(f"{folder}: the folder name gives no corner and parameters")
    return "_".join(parts), dict(reversed(params.items()))


def restrict(record, start, end):
    keep = (record["time"] >= start) & (record["time"] <= end)
    return {name: values[keep] for name, values in record.items()}


def logic_level(record):
    return float(np.mean(record["vdd18"])) / 2


def last_release(record):
    return reset_release(record, 2 * logic_level(record))


def high_intervals(time, values, level):
    """(rise, fall) pairs of every high pulse, with a pulse open at either end cut at the record's ends."""
    rises = list(crossings(time, values, level, rising=True))
    falls = list(crossings(time, values, level, rising=False))
    if values[0] > level:
        rises.insert(0, float(time[0]))
    if values[-1] > level:
        falls.append(float(time[-1]))
    return list(zip(rises, falls))


# Forced-code sweep

def code_steps(record):
    """(code, start, end) of every stretch of one code, from the last release of reset on."""
    start = last_release(record)
    part = restrict(record, start, record["time"][-1])
    level = logic_level(record)
    codes = sum((part[bit] > level).astype(int) << weight for weight, bit in enumerate(CODE_BITS))
    changes = np.nonzero(codes[1:] != codes[:-1])[0] + 1

    # bits cross the threshold a little apart, so changes closer than 5 ns are one step
    bounds = [0]
    for index in changes:
        if part["time"][index] - part["time"][bounds[-1]] > 5e-9:
            bounds.append(index)
        else:
            bounds[-1] = index
    bounds.append(len(codes) - 1)
    steps = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        middle = (first + last) // 2
        steps.append((int(codes[middle]), float(part["time"][first]), float(part["time"][last])))
    return steps


def current_zero(record, rise, fall):
    """The coil current's zero that ends the conduction pulse between rise and fall.

    We take the first zero after the pulse's peak, because the floating AC nodes ring after every
    pulse and the nearest zero to a late turn-off can be a ring zero. The pulse's direction is that of
    its net charge: a turn-off forced far past the zero lets the reverse current grow beyond the
    forward peak, but it flows for a shorter time.
    """
    time = record["time"]
    inside = (time >= rise) & (time <= fall)
    if np.count_nonzero(inside) < 2:
        return None
    current = record["coil"]
    sign = np.sign(integral(time[inside], current[inside]))
    if sign == 0:
        return None
    peak_index = np.nonzero(inside)[0][np.argmax(sign * current[inside])]
    after = slice(peak_index, None)
    zeros = crossings(time[after], sign * current[after], 0.0, rising=False)
    zeros = zeros[zeros < fall + HALF_PERIOD / 2]
    return float(zeros[0]) if zeros.size else None


def turn_offs(record, switch, start, end):
    """Turn-off minus current zero, sampled sign (True = early), below level at the strobe and pulse peak."""
    gate_level = float(np.mean(record["out"])) / 2
    level = logic_level(record)
    time = record["time"]
    strobes = crossings(time, record[f"strobe{switch}"], level, rising=True)
    result = []
    for rise, fall in high_intervals(time, record[f"gate{switch}"], gate_level):
        if not start <= fall < end or rise <= time[0]:
            continue
        # the run can end before the strobe of its last turn-off
        if fall + HALF_PERIOD / 2 > time[-1]:
            continue
        zero = current_zero(record, rise, fall)
        later = strobes[(strobes > fall) & (strobes < fall + HALF_PERIOD / 2)]
        if zero is None or not later.size:
            raise RecordError(f"switch {switch}: no current zero or no strobe for the turn-off at {fall * 1e9:.1f} ns")
        below = float(np.interp(later[0], time, record[f"below{switch}"]))
        inside = (time >= rise) & (time <= fall)
        peak = float(np.max(np.abs(record["coil"][inside])))
        result.append((fall - zero, below > level, below, peak))
    return result


def line_delay(record, start, end):
    """Mean delay from each edge of T to the same edge of td."""
    level = logic_level(record)
    time = record["time"]
    delays = []
    for rising in (True, False):
        t_edges = crossings(time, record["t"], level, rising)
        td_edges = crossings(time, record["td"], level, rising)
        for edge in t_edges[(t_edges >= start) & (t_edges < end)]:
            later = td_edges[(td_edges > edge) & (td_edges < edge + PERIOD)]
            if later.size:
                delays.append(later[0] - edge)
    return float(np.mean(delays)) if delays else float("nan")


def window_figures(record, start, end):
    part = restrict(record, start, end)
    time = part["time"]
    energy_ac = integral(time, (part["ac1"] - part["ac2"]) * part["coil"])
    energy_vdd18 = integral(time, part["vdd18"] * -part["sup"])
    net = part["pin"] - part["ctl"] - part["drv"]
    energy_out = integral(time, part["out"] * net)
    forward = integral(time, np.maximum(part["pin"], 0))
    reverse = integral(time, np.maximum(-part["pin"], 0))
    if forward <= 0 or energy_ac + energy_vdd18 <= 0:
        raise RecordError(f"no power reaches the output between {start * 1e9:.0f} and {end * 1e9:.0f} ns")
    return 100 * energy_out / (energy_ac + energy_vdd18), 100 * reverse / forward


def sweep_rows(record):
    rows = []
    for code, start, end in code_steps(record):
        if end - start < (JUDGED_PERIODS + 1) * PERIOD - 1e-12:
            continue
        start = end - JUDGED_PERIODS * PERIOD
        efficiency, reverse = window_figures(record, start, end)
        row = {"code": code, "delay_ns": 1e9 * line_delay(record, start, end), "eff_pct": efficiency, "reverse_pct": reverse,
               "level": logic_level(record)}
        for switch in (1, 2):
            events = turn_offs(record, switch, start, end)
            row[f"toff{switch}"] = [1e9 * event[0] for event in events]
            row[f"early{switch}"] = [event[1] for event in events]
            row[f"below{switch}"] = [event[2] for event in events]
            row[f"peak{switch}"] = [1e3 * event[3] for event in events]
        rows.append(row)
    if not rows:
        raise RecordError("no code was held long enough to judge")
    return rows


def flip_check(rows):
    """Turn-offs that read against the rule: late ones read early, or more than 3 ns early ones read late."""
    wrong_early, wrong_late = [], []
    for row in rows:
        for switch in (1, 2):
            for offset, early, peak in zip(row[f"toff{switch}"], row[f"early{switch}"], row[f"peak{switch}"]):
                if early and offset > FLIP_WINDOW_NS[1]:
                    wrong_early.append((row["code"], switch, offset, peak))
                if not early and offset < FLIP_WINDOW_NS[0]:
                    wrong_late.append((row["code"], switch, offset, peak))
    return wrong_early, wrong_late


def flip_points(rows, switch):
    """The latest turn-off read early and the earliest read late, in ns from the current zero."""
    events = [(offset, early) for row in rows for offset, early in zip(row[f"toff{switch}"], row[f"early{switch}"])]
    early = [offset for offset, flag in events if flag]
    late = [offset for offset, flag in events if not flag]
    return (max(early) if early else None, min(late) if late else None)


# Stress bench

def settled_lock(codes):
    """The lock cycle, or None where fewer than LOCK_TAIL_PERIODS periods follow it to show that it holds."""
    cycle = lock_cycle(codes)
    return cycle if len(codes) - cycle + 1 >= LOCK_TAIL_PERIODS else None


def code_range(codes):
    """Lowest and highest code over the last LOCK_TAIL_PERIODS periods."""
    tail = codes[-LOCK_TAIL_PERIODS:]
    return int(tail.min()), int(tail.max())


def first_change(time, values, size):
    changes = np.nonzero(np.abs(values - values[0]) > size)[0]
    return float(time[changes[0]]) if changes.size else None


def dip_turn_ons(part, gate_level):
    """Times of the turn-ons in whose first DIP_WINDOW the switch's own drain is above DIP_LEVEL, which only a ring dip gives."""
    time = part["time"]
    found = []
    for switch in (1, 2):
        for rise in crossings(time, part[f"gate{switch}"], gate_level, rising=True):
            inside = (time >= rise) & (time <= rise + DIP_WINDOW)
            if np.any(part[f"ac{switch}"][inside] > DIP_LEVEL):
                found.append(float(rise))
    return sorted(found)


def reverse_shares(part, gate_level, start, stop):
    """Negative vrect-pin charge between start and stop, in all and while a gate is on, as shares of the positive."""
    piece = restrict(part, start, stop)
    time = piece["time"]
    backward = np.maximum(-piece["pin"], 0)
    forward = integral(time, np.maximum(piece["pin"], 0))
    if forward <= 0:
        return None, None
    gate_on = (piece["gate1"] > gate_level) | (piece["gate2"] > gate_level)
    return 100 * integral(time, backward) / forward, 100 * integral(time, np.where(gate_on, backward, 0.0)) / forward


def stress_figures(record):
    release = last_release(record)
    part = restrict(record, release, record["time"][-1])
    time = part["time"]
    gate_level = float(np.mean(part["out"])) / 2
    amplitude = part["amplitude"]
    carrier_event = first_change(time, amplitude, 0.05)
    range_event = first_change(time, part["range"], logic_level(record))
    events = [when for when in (carrier_event, range_event) if when is not None]
    event = min(events) if events else None

    widths = []
    for gate in STRESS_GATES:
        widths += [fall - rise for rise, fall in high_intervals(time, part[gate], gate_level)]
    values = {
        "gate_high_max_ns": 1e9 * max(widths, default=0.0),
        "coil_peak_ma": 1e3 * float(np.max(np.abs(part["coil"]))),
    }
    dips = dip_turn_ons(part, gate_level)
    values["dip_turn_ons"] = len(dips)
    values["dip_periods"] = [int((dip - release) // PERIOD) + 1 for dip in dips]

    codes = codes_per_period(record, 2 * logic_level(record), release)
    start_periods = len(codes) if event is None else int((event - release) / PERIOD)
    if start_periods < LOCK_TAIL_PERIODS:
        raise RecordError("the record holds too few periods before the event")
    values["lock_start_cycles"] = settled_lock(codes[:start_periods])
    values["start_periods"] = start_periods
    values["code_start"] = code_range(codes[:start_periods])

    # turn-ons per half period over the last periods before the event or the end, and at the end
    stop = time[-1] if event is None else event
    rises = [edge for gate in ("gate1", "gate2") for edge in crossings(time, part[gate], gate_level, rising=True)]
    values["turn_on_share"] = sum(stop - LOCK_TAIL_PERIODS * PERIOD <= edge < stop for edge in rises) / (2 * LOCK_TAIL_PERIODS)
    values["turn_on_share_end"] = sum(edge >= time[-1] - LOCK_TAIL_PERIODS * PERIOD for edge in rises) / (2 * LOCK_TAIL_PERIODS)
    reverse, reverse_gate = reverse_shares(part, gate_level, stop - LOCK_TAIL_PERIODS * PERIOD, stop)
    if reverse is not None:
        values["reverse_pct"] = reverse
        values["reverse_gate_pct"] = reverse_gate

    # the first conduction after reset, which comes late where the output starts above its balance
    if rises:
        first_on = min(rises)
        values["first_turn_on_period"] = int((first_on - release) // PERIOD) + 1
        values["code_at_first_turn_on"] = int(codes[min(values["first_turn_on_period"], len(codes)) - 1])
        first = int(np.ceil((first_on - release) / PERIOD - 1e-9))
        values["lock_first_on_cycles"] = settled_lock(codes[first:])
        values["first_on_periods"] = len(codes) - first
        values["code_end"] = code_range(codes[first:])

    if range_event is not None:
        first = int(np.ceil((range_event - release) / PERIOD))
        values["lock_change_cycles"] = settled_lock(codes[first:])
        values["change_periods"] = len(codes) - first
        values["code_end"] = code_range(codes[first:])

    if carrier_event is not None:
        event = carrier_event
        falls = []
        for switch in (1, 2):
            edges = crossings(time, part[f"gate{switch}"], gate_level, rising=False)
            edges = edges[edges < event]
            if edges.size:
                falls.append((edges[-1], switch))
        if not falls:
            raise RecordError("no switch turned off before the event")
        values["last_side"] = max(falls)[1]
        after = time >= event
        values["gate_high_after_ns"] = 1e9 * max(
            (fall - rise for gate in STRESS_GATES for rise, fall in high_intervals(time, part[gate], gate_level) if fall > event),
            default=0.0)
        values["coil_peak_after_ma"] = 1e3 * float(np.max(np.abs(part["coil"][after])))
        values["gate_rises_after"] = sum(edge > event for edge in rises)
        values["turn_ons_at_end"] = sum(edge > time[-1] - LOCK_TAIL_PERIODS * PERIOD for edge in rises)
        returns = np.nonzero(after & (np.abs(amplitude - amplitude[0]) < 0.05))[0]
        if returns.size:
            back = float(time[returns[0]])
            later = [edge for edge in rises if edge > back]
            if later:
                resume = min(later)
                first = int(np.ceil((resume - release) / PERIOD - 1e-9))
                values["lock_resume_cycles"] = settled_lock(codes[first:])
                values["resume_periods"] = len(codes) - first
                values["code_end"] = code_range(codes[first:])
    return values


def stress_verdicts(scenario, values):
    """(rule, passed) for every rule of the scenario; a rule whose figure the run did not give fails."""
    verdicts = []
    for rule, figure, test in STRESS_RULES.get(scenario, [GATE_RULE]):
        value = values.get(figure)
        verdicts.append((rule, value is not None and bool(test(value))))
    return verdicts


# Summaries

def run_label(bench, corner, params):
    words = [bench, corner]
    if "vpk" in params:
        words.append(f"{params['vpk']:g} V peak")
    if "full" in params:
        words.append("full range, 10 mA" if params["full"] > 0.5 else "light range, 1 mA")
    if "scenario" in params:
        words.append(f"scenario {params['scenario']:g}")
    return ", ".join(words)


def signs(flags):
    if not flags:
        return "none"
    early = sum(flags)
    if early == len(flags):
        return "early"
    if early == 0:
        return "late"
    return f"{early}/{len(flags)} early"


def offsets(values):
    if not values:
        return "none"
    low, high = min(values), max(values)
    return f"{low:+.1f}" if high - low < 0.05 else f"{low:+.1f} to {high:+.1f}"


def listing(events):
    return ", ".join(f"code {code} switch {switch} at {offset:+.1f} ns on a {peak:.0f} mA pulse" for code, switch, offset, peak in events)


def marginal(rows):
    """Samples taken while below_k was within a quarter of the rail from the threshold, and their codes."""
    codes = []
    count = 0
    for row in rows:
        for switch in (1, 2):
            near = [abs(below - row["level"]) < row["level"] / 2 for below in row[f"below{switch}"]]
            count += sum(near)
            if any(near) and row["code"] not in codes:
                codes.append(row["code"])
    return count, codes


def sweep_section(label, rows):
    lines = [f"### {label}", "",
             "| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        peaks = row["peak1"] + row["peak2"]
        peak = "none" if not peaks else f"{min(peaks):.0f}" if round(max(peaks)) == round(min(peaks)) else f"{min(peaks):.0f} to {max(peaks):.0f}"
        lines.append(f"| {row['code']} | {row['delay_ns']:.1f} | {offsets(row['toff1'])} | {signs(row['early1'])} | "
                     f"{offsets(row['toff2'])} | {signs(row['early2'])} | {peak} | {row['reverse_pct']:.2f} | {row['eff_pct']:.1f} |")
    lines.append("")
    for switch in (1, 2):
        last_early, first_late = flip_points(rows, switch)
        if last_early is None or first_late is None:
            lines.append(f"Switch {switch} reads one sign at every code, so the sweep does not bracket its flip.")
        else:
            lines.append(f"For switch {switch}, the latest turn-off that reads early is at {last_early:+.1f} ns and the earliest "
                         f"that reads late is at {first_late:+.1f} ns.")
    lines.append("")
    idle = [str(row["code"]) for row in rows if not row["toff1"] and not row["toff2"]]
    if idle:
        lines.append(f"No switch turned on at code{'s' if len(idle) > 1 else ''} {', '.join(idle)}.")
    wrong_early, wrong_late = flip_check(rows)
    if len(idle) == len(rows):
        lines.append("No turn-off was judged, so this run does not test the rule.")
    elif not wrong_early and not wrong_late:
        lines.append("The rule holds. No late turn-off reads early, and every turn-off more than 3 ns early reads early.")
    if wrong_early:
        lines.append(f"The rule fails, because {len(wrong_early)} late turn-off{'s' if len(wrong_early) > 1 else ''} "
                     f"read early ({listing(wrong_early)}).")
    if wrong_late:
        lines.append(f"On the early side, {len(wrong_late)} turn-off{'s' if len(wrong_late) > 1 else ''} more than 3 ns "
                     f"before the zero read late ({listing(wrong_late)}).")
    count, codes = marginal(rows)
    if count:
        lines.append(f"{count} sample{'s were' if count > 1 else ' was'} taken while below_k was within a quarter of the rail "
                     f"of the threshold, where the sampler's own threshold decides (code{'s' if len(codes) > 1 else ''} {', '.join(map(str, codes))}).")
    lines.append("")
    return lines


SWEEP_HEAD = """# Forced-code sweep

The delay-locked loop relies on one property of the sign sampler. A turn-off after the current zero must never be sampled as early, because the code would then move the wrong way and the lock point would drift late. This sweep checks that property at transistor level. The testbench `code_sweep` drives `rectifier_core`, which is the rectifier without its code logic, and forces the delay code through a staircase from 1 kOhm sources with edges of about 2 ns. It first finds its operating point for 30 periods on 22 nF at the middle code, then restarts from reset with the 1 uF precharged. Each code is held for six periods, and we judge the last four, because a code that changes while an edge is in the line spoils the turn-off after it.

For every turn-off we take the time at which the switch gate falls through half of vdrv, minus the zero of the coil current that ends that conduction pulse. The sign is what the sampler reads, which is below_k at the rising edge of strobe_k (early means the drain is still below the threshold). D is the measured delay from an edge of T to the same edge of td. Pulse peak is the largest coil current while the gate is high, which tells full conduction pulses from the short ones that follow a disturbed half period. Reverse charge is the negative charge through the vrect pin over the positive charge. Efficiency is the net energy into the output over the energy into the AC terminals and the 1.8 V rail. Both are taken over the four judged periods with an output that has not settled to each code, so they compare codes with each other and do not stand in for the specification's rows. Where the switches hardly conduct, the control and drive currents outweigh the output and the efficiency goes negative. {source}

The rule is that the sampled sign flips from early to late between 3 ns and 0 ns before the current zero. A turn-off after the zero must read late, and one more than 3 ns before it must read early. Every turn-off is judged on its own, and the table gives the range over the four periods of each code.

## Results
"""

SWEEP_TAIL = """## Not run

{corners} The 3 V light-range case and comparator offsets at plus and minus three sigma were not run in this sweep.

This page is written by `make code-sweep` (gelpatch/records.py) from the runs named in its tables.
"""

CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]


def corner_key(corner):
    return (CORNER_ORDER.index(corner), "") if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def corners_run(corners):
    corners = sorted(set(corners), key=corner_key)
    missing = [corner for corner in CORNER_ORDER if corner not in corners]
    text = f"The runs are at {', '.join(corners[:-1]) + ' and ' if len(corners) > 1 else ''}{corners[-1]}."
    if missing:
        text += f" The {' and '.join(missing)} corner{'s were' if len(missing) > 1 else ' was'} not run."
    return text


SCHEMATIC_ONLY = ("Every block is simulated from its schematic here (records/records.toml), not from the extracted "
                  "comparator and bias that the sign-off benches use.")
EXTRACTED = ("The comparator and bias are simulated from their extracted layouts here, as in the sign-off benches, and "
             "the other blocks from their schematics (records/records.toml).")


def simulated_from(folder):
    """Whether the run's comparator and bias came from extracted layouts: signoff sim keeps each extracted cell's
    netlist in the cells folder of its output, beside the spec folder that holds BENCH/RUN."""
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(folder))))
    found = [os.path.isfile(os.path.join(root, "cells", cell, "flat.spice")) for cell in ("comparator", "bias")]
    if all(found):
        return "extracted"
    if not any(found):
        return "schematic"
    raise RecordError(f"{folder}: only one of the comparator and bias was extracted")


def source_text(sources):
    if len(set(sources)) != 1:
        raise RecordError("the runs mix extracted and schematic cells")
    return EXTRACTED if sources[0] == "extracted" else SCHEMATIC_ONLY


def sweep_document(results, source):
    lines = [SWEEP_HEAD.format(source=source)]
    for label, rows, _ in results:
        lines += sweep_section(label, rows)
    lines.append(SWEEP_TAIL.format(corners=corners_run([corner for *_, corner in results])))
    return "\n".join(lines)


STRESS_HEAD = """# Stress bench

The testbench `stress` runs the whole `rectifier` with its own logic and disturbs it in ways that the steady benches never do. The EMF is a sine whose amplitude follows a piecewise-linear source, and the range pin follows another. The output starts on the 1 uF precharged to its estimated value and the coil starts at rest, so every run begins with the real start-up, in which the tank rings up over about ten periods. There is no operating-point phase, because none of these figures needs a settled output. {source}

Scenarios 1 to 5 run the full range with a 10 mA load and a 5 V peak EMF, and are chosen for the failure in which switch 1 is left on with nobody to turn it off. Each event starts at an upward zero of the EMF, which ends a half period of side 1, and the table shows which side really conducted last. From the 180 degree start side 1 skips the half period before period 49, so the step is placed half a period earlier, after its last pulse.

Scenario 6 runs the light range at 1 mA and a 3 V peak, where the AC nodes ring at about 80 MHz after every pulse. Scenario 7 restarts the light range at 3 V peak with the output precharged to the 5 V estimate (4.55 V), so that every window closes before conduction until the output has fallen to the 3 V balance. That takes milliseconds on 1 uF, so this case has 4.7 nF instead, and conduction resumes after about 35 periods. Scenarios 8 and 9 change the range pin while the carrier runs at 4 V peak, with the load switched between 10 mA and 1 mA at the same moment.

| Scenario | Start phase | Range and load | Event | Periods |
|---|---|---|---|---|
| 1 | 0 degrees | full, 10 mA | EMF off for 20 periods from period 50 | 145 |
| 2 | 180 degrees | full, 10 mA | EMF steps from 5 V to 3 V peak at period 48.5 | 70 |
| 3 | 0 degrees | full, 10 mA | none, comparator offset +6.6 mV | 80 |
| 4 | 0 degrees | full, 10 mA | none, comparator offset -6.6 mV | 80 |
| 5 | 180 degrees | full, 10 mA | none | 80 |
| 6 | 0 degrees | light, 1 mA, 3 V peak | none | 80 |
| 7 | 0 degrees | light, 1 mA, 3 V peak, output at 4.55 V on 4.7 nF | restart above the balance | 110 |
| 8 | 0 degrees | full, 10 mA, 4 V peak | light range and 1 mA from period 64.3 | 136 |
| 9 | 0 degrees | light, 1 mA, 4 V peak | full range and 10 mA from period 64.3 | 136 |

A gate is high while it is above half of vdrv, and the limit is half a carrier period (73.7 ns). Both gate segments of both switches are watched for the whole run. The lock cycle is counted as in the whole-circuit benches, as the first period from which the code never again spans more than two adjacent values. It is counted from the release of reset, from the first turn-on after the carrier returns, from the first turn-on of a restart and from a range change, and only where at least eight recorded periods follow it. The limit on lock is 64 periods.

A turn-on counts as a ring-dip turn-on when the switch's own drain is above +0.2 V at any time in the 5 ns after its gate has risen through half of vdrv. A turn-on that follows a real conduction finds the drain at the body diode's drop below ground. Reverse charge is the negative vrect-pin charge over the last eight periods before the event or the end as a share of the positive, in all and while a gate is high.

The comparator offsets are made in the testbench alone. Before the run, the threshold of the input transistor (XM2) of both comparators is raised or lowered by 6.6 mV, which the design review takes as three sigma, with `alter` of its delvto instance parameter on top of the value that the PDK gives it. A higher threshold on this common-gate input means the drain must go further below ground before below_k is asserted. Nothing in the netlist changes.

## Results
"""


STRESS_TAIL = """## Not run

{corners} The range changes were not run at 3 or 5 V peak.

This page is written by `make stress` (gelpatch/records.py) from the runs named in its tables.
"""


def span(codes):
    low, high = codes
    return f"{low}" if low == high else f"{low} to {high}"


def lock_text(cycle, periods):
    return f"{cycle} of {periods}" if cycle is not None else f"none in {periods}"


def lock_verdict(cycle, periods, when):
    if cycle is not None:
        return f"locks {cycle} periods {when}" + (", which is more than 64" if cycle > 64 else "")
    if periods >= 64 + LOCK_TAIL_PERIODS:
        return f"does not lock within 64 periods {when}"
    return f"does not lock within the {periods} periods recorded {when}, which is too short to judge the 64-period limit"


def stress_document(results, source):
    lines = [STRESS_HEAD.format(source=source),
             "| Case | Run | Longest gate high (ns) | Peak coil current (mA) | Lock from reset (cycles) | Codes before event or end | "
             "Half periods with a turn-on (%) |",
             "|---|---|---|---|---|---|---|"]
    events = ["| Case | Side last on | Longest gate high after event (ns) | Peak coil current after event (mA) | "
              "Turn-ons after event | Lock after resume (cycles) | Codes at end |",
              "|---|---|---|---|---|---|---|"]
    further = ["| Case | Ring-dip turn-ons | Reverse charge (%) | With a gate high (%) | First turn-on (period) | "
               "Code then | Lock from first turn-on (cycles) | Lock after range change (cycles) | Codes at end |",
               "|---|---|---|---|---|---|---|---|---|"]
    rules = ["| Case | Rule | Result |", "|---|---|---|"]
    dips = []
    verdicts = []
    for label, scenario, values, corner in results:
        case = STRESS_CASES.get(scenario, f"scenario {scenario}")
        name = f"{case}, {corner}"
        lines.append(f"| {case} | {label} | {values['gate_high_max_ns']:.1f} | {values['coil_peak_ma']:.0f} | "
                     f"{lock_text(values['lock_start_cycles'], values['start_periods'])} | {span(values['code_start'])} | "
                     f"{100 * values['turn_on_share']:.0f} |")
        reverse = f"{values['reverse_pct']:.2f} | {values['reverse_gate_pct']:.2f}" if "reverse_pct" in values else "n/a | n/a"
        change = lock_text(values["lock_change_cycles"], values["change_periods"]) if "change_periods" in values else "n/a"
        first_on = (f"{values['first_turn_on_period']} | {values['code_at_first_turn_on']} | "
                    f"{lock_text(values['lock_first_on_cycles'], values['first_on_periods'])}"
                    if "first_turn_on_period" in values else "none | n/a | n/a")
        further.append(f"| {name} | {values['dip_turn_ons']} | {reverse} | {first_on} | {change} | "
                       f"{span(values['code_end']) if 'code_end' in values else 'n/a'} |")
        for rule, passed in stress_verdicts(scenario, values):
            rules.append(f"| {name} | {rule} | {'met' if passed else 'not met'} |")
        if values["dip_periods"]:
            dips.append(f"At {corner}, with a {case}, the ring-dip turn-ons come in period{'s' if len(values['dip_periods']) > 1 else ''} "
                        f"{', '.join(map(str, values['dip_periods']))} after the release of reset.")
        sentence = f"At {corner}, with a {case}, "
        longest = values["gate_high_max_ns"]
        if longest >= 1e9 * HALF_PERIOD:
            sentence += f"a gate stays high for {longest:.1f} ns, which fails the half-period limit, "
        else:
            sentence += f"no gate stays high for half a period (longest {longest:.1f} ns), "
        if scenario == 7 and "first_on_periods" in values:
            sentence += (f"conduction starts in period {values['first_turn_on_period']}, and the loop "
                         + lock_verdict(values["lock_first_on_cycles"], values["first_on_periods"], "from the first turn-on"))
        else:
            sentence += "and the loop " + lock_verdict(values["lock_start_cycles"], values["start_periods"], "from reset")
        if values["code_start"][0] == 0 or values["code_start"][1] == 127:
            sentence += ". The code runs into the end of its range, so the loop is stuck rather than locked"
        if values["turn_on_share"] < 0.95:
            sentence += (f". Over the last {LOCK_TAIL_PERIODS} periods before the event or the end, the switches turn on in"
                         f" {100 * values['turn_on_share']:.0f}% of the half periods")
        if "last_side" in values:
            resume = "n/a"
            end = "n/a"
            if "lock_resume_cycles" in values:
                resume = lock_text(values["lock_resume_cycles"], values["resume_periods"])
                end = span(values["code_end"])
                sentence += ". After the carrier returns it " + lock_verdict(
                    values["lock_resume_cycles"], values["resume_periods"], "from the first turn-on")
            elif values["turn_ons_at_end"] == 0:
                count = values["gate_rises_after"]
                sentence += (f". After the event the switches turn on {'once' if count == 1 else f'{count} times'}"
                             f" (longest {values['gate_high_after_ns']:.1f} ns) and then stop, because the output stays above"
                             " what the lower amplitude can charge until the load has drained the 1 uF")
            events.append(f"| {name} | {values['last_side']} | {values['gate_high_after_ns']:.1f} | "
                          f"{values['coil_peak_after_ma']:.0f} | {values['gate_rises_after']} | {resume} | {end} |")
            if values["last_side"] != 1:
                sentence += ". Side 2, not side 1, conducted last before the event, so this run misses the case it was meant for"
        verdicts.append(sentence + ".")
    lines += ["", "Cases with an event:", "", *events, "", "Ring, restart and range change:", "", *further, ""]
    for dip in dips:
        lines += [dip, ""]
    lines += ["What each case must show:", "", *rules, ""]
    for verdict in verdicts:
        lines += [verdict, ""]
    lines.append(STRESS_TAIL.format(corners=corners_run([corner for *_, corner in results])))
    return "\n".join(lines)


def post_figures(kind, folder):
    """The figures that signoff prints for one run, as name and value pairs."""
    if kind == "sweep":
        rows = sweep_rows(read_columns(os.path.join(folder, "record.txt"), SWEEP_COLUMNS))
        wrong_early, wrong_late = flip_check(rows)
        values = {"late_read_early": len(wrong_early), "early_read_late": len(wrong_late)}
        for switch in (1, 2):
            last_early, first_late = flip_points(rows, switch)
            if last_early is not None:
                values[f"last_early{switch}_ns"] = last_early
            if first_late is not None:
                values[f"first_late{switch}_ns"] = first_late
        return values
    values = stress_figures(read_columns(os.path.join(folder, "record.txt"), STRESS_COLUMNS))
    return {name: value for name, value in values.items()
            if isinstance(value, (int, float)) and not name.endswith("_periods")}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gelpatch.records")
    parser.add_argument("kind", choices=["sweep", "stress"])
    parser.add_argument("runs", nargs="*", help="run folders, each holding a record.txt")
    parser.add_argument("-o", "--output", help="summary to write; without it, print the figures of $SIGNOFF_DIR")
    arguments = parser.parse_args(argv[1:])

    if not arguments.output:
        try:
            values = post_figures(arguments.kind, os.environ.get("SIGNOFF_DIR", "."))
        except (OSError, RecordError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        return 0

    if not arguments.runs:
        parser.error("a summary needs run folders")
    results = []
    try:
        source = source_text([simulated_from(folder) for folder in arguments.runs])
        for folder in sorted(arguments.runs):
            corner, params = run_case(folder)
            if arguments.kind == "sweep":
                rows = sweep_rows(read_columns(os.path.join(folder, "record.txt"), SWEEP_COLUMNS))
                results.append((run_label("code_sweep", corner, params), rows, corner))
            else:
                scenario = int(params.get("scenario", 0))
                values = stress_figures(read_columns(os.path.join(folder, "record.txt"), STRESS_COLUMNS))
                deck = STRESS_DECK.get(scenario, {})
                results.append((run_label("stress", corner, {**deck, **params}), scenario, values, corner))
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results.sort(key=lambda result: corner_key(result[-1]))
    text = sweep_document(results, source) if arguments.kind == "sweep" else stress_document(results, source)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
