"""Timing of the comparator, the switch and the delay line at one corner, for the rectifier's model."""

import os
import sys

import numpy as np

from gelpatch import spice
from gelpatch.measure import PERIOD, crossings
from gelpatch.model_power import SWITCH_LOADS

RANGES = {"full": 1, "light": 0}
DRIVE_LEVELS = [2.0, 3.0, 4.0, 5.0]

# The loop locks between codes 40 and 110. With every second coarse level from 32, and 112 above the range,
# a straight line between two neighbouring points crosses one coarse boundary at most.
LINE_CODES = [32, 64, 96, 112]

LOGIC_EDGE = 0.3e-9
LINE_EDGE = 1e-9
QUAL_STEP = 0.1e-9
ARM_STEP = 0.25e-9
SETTLED = 0.05e-9

# The line's bias loop takes some 17 periods to settle from power-up, so a first deck at a loose tolerance
# settles it and the measured decks start from its node voltages. Each deck ends 5 ns before a period starts,
# where no input moves. At the 0.2 ns step cap trtol 3 gives the delays of trtol 1 within 0.04 ns in three
# quarters of the time.
SETTLE_PERIODS = 17
RESET_RELEASE = 100e-9
PATTERN_START = 110e-9
RESTART_PHASE = -5e-9
HOLD_PERIODS = 5
MAX_HOLD_PERIODS = 10
LINE_OPTIONS = "klu method=trap reltol=1e-3 trtol=3"
LINE_STEP = 0.2e-9
SETTLE_OPTIONS = "klu method=trap reltol=5e-3"
SETTLE_STEP = 5e-9

# side 1 of a carrier period
CONDUCTION_END = 40e-9
RING_DIPS = [(58e-9, 63e-9), (122e-9, 127e-9)]

DRAIN_LOADS = """
* below drives a switch and the line, above the line's T latch
xlb1 below 0 0 vdd18 vdd18 lb1 sky130_fd_sc_hd__inv_1
xlb2 below 0 0 vdd18 vdd18 lb2 sky130_fd_sc_hd__inv_1
cwb below 0 20f
xla above vdd18 0 0 vdd18 vdd18 la sky130_fd_sc_hd__and2_1
cwa above 0 20f
xls strobe 0 0 vdd18 vdd18 ls sky130_fd_sc_hd__inv_1
cws strobe 0 10f
"""

LINE_LOADS = """
* t and td drive two switch windows and the logic clock
xlt1 t 0 0 hi hi lt1 sky130_fd_sc_hd__inv_2
xlt2 t 0 0 hi hi lt2 sky130_fd_sc_hd__inv_2
xlt3 t 0 0 hi hi lt3 sky130_fd_sc_hd__inv_1
xld1 td 0 0 hi hi ld1 sky130_fd_sc_hd__inv_2
xld2 td 0 0 hi hi ld2 sky130_fd_sc_hd__inv_2
xld3 td 0 0 hi hi ld3 sky130_fd_sc_hd__inv_1
"""

CONTROL_END = """set wr_singlescale
set wr_vecnames
option numdgt=7
"""


# record arithmetic

def first_crossing(record, name, level, rising, after=-np.inf, before=np.inf):
    """Time of the first crossing of level by record[name] inside (after, before)."""
    moments = crossings(record["time"], record[name], level, rising)
    moments = moments[(moments > after) & (moments < before)]
    if not moments.size:
        way = "rise" if rising else "fall"
        span = "".join(f" {word} {moment * 1e9:.4g} ns" for word, moment in (("after", after), ("before", before))
                       if np.isfinite(moment))
        raise spice.SpiceError(f"{name} does not {way} through {level:.4g} V{span}")
    return float(moments[0])


def edge_time(record, name, low, high, rising, after=-np.inf):
    """10 to 90% time of the first edge after a moment, for a signal that swings from low to high."""
    start, end = (0.1, 0.9) if rising else (0.9, 0.1)
    first = first_crossing(record, name, low + start * (high - low), rising, after)
    second = first_crossing(record, name, low + end * (high - low), rising, first)
    return second - first


def threshold(sweep, level):
    """Input at which the output of a DC sweep passes level, which it must do exactly once."""
    found = np.concatenate([crossings(sweep["v(drain)"], sweep["v(below)"], level, rising)
                            for rising in (True, False)])
    if found.size != 1:
        raise spice.SpiceError(f"below crosses {level:.4g} V {found.size} times in the sweep of the drain")
    return float(found[0])


def mean_over(record, name, start, stop):
    """Time average of record[name] from start to stop, both inside the record."""
    time = record["time"]
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12 or stop <= start:
        raise spice.SpiceError(f"no record of {name} from {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(moments, time, record[name])
    return float(np.sum(np.diff(moments) * (values[1:] + values[:-1]) / 2) / (stop - start))


def shortest_passing(widths, passed):
    """The shortest width that passed, where every shorter one failed and every longer one passed, or None
    when the widths do not reach across the change."""
    order = np.argsort(widths)
    outcome = np.asarray(passed, dtype=bool)[order]
    if outcome.size == 0 or outcome.all() or not outcome.any():
        return None
    first = int(np.argmax(outcome))
    if not outcome[first:].all():
        raise spice.SpiceError("the pulses that passed are not all longer than those that failed")
    return float(np.asarray(widths)[order][first])


def pwl(events, high, edge, start=0.0, stop=np.inf):
    """PWL source of a logic signal from (time, level) events, the deck's time 0 being event time start."""
    events = sorted(events)
    level = 0
    for moment, new in events:
        if moment <= start:
            level = new
    points = [(0.0, level)]
    for moment, new in events:
        if start < moment < stop and new != level:
            if moment - start < points[-1][0] + edge / 2:
                raise ValueError(f"logic events closer than their edge at {moment:.4g} s")
            points += [(moment - start, level), (moment - start + edge, new)]
            level = new
    text = " ".join(f"{moment * 1e9:.4f}n {value * high:.6g}" for moment, value in points)
    return f"pwl({text})"


# comparator

# The comparator runs from vctl, which is the output: about 3.0 V at 10 mA and 4 V peak at every corner, the
# point that the model is compared at. At ff_hot with vctl at 4.8 V the light range's replica never raises
# its strobe, so the corner's own vrect cannot serve there.
COMPARATOR_SUPPLY = 3.0


def comparator_deck(where, full):
    body = f"""
vctl vctl 0 {COMPARATOR_SUPPLY}
vcmp vctl vctl_cmp 0
vdd vdd18 0 {{vdd}}
xbias vctl 0 ib ib_spare bias
cwire ib 0 50f
xspare ib_spare ib_spare vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
vfull full_src 0 {full * where['vdd']}
rfull full_src full 1k
* The strobe request comes as at a turn-off, about 1.4 ns after the drain has risen through ground. The
* replica answers up to 3 ns faster there than with the drain held still, since it shares the input's bias.
vgo go_src 0 {pwl([(172.8e-9, 1), (200e-9, 0)], where['vdd'], LOGIC_EDGE)}
rgo go_src go 1k

* drain: falls at 1 V/ns as at a turn-on, rises at 0.5 V/ns as when a body diode stops
vdrain drain_src 0 pwl(0 0.5 130n 0.5 131.2n -0.7 170n -0.7 172.4n 0.5)
rdrain drain_src drain 10
cwd drain 0 20f

xdut drain vctl_cmp vdd18 0 ib full go below above strobe comparator
{DRAIN_LOADS}
.control
set num_threads=1
save v(drain) v(below)
dc vdrain -60m 60m 2m
meas dc coarse find v(drain) when v(below)={where['vdd'] / 2}
let low = coarse - 2.5m
let high = coarse + 2.5m
dc vdrain $&low $&high 50u
{CONTROL_END}wrdata sweep.txt v(drain) v(below)
save v(drain) v(below) v(above) v(go) v(strobe)
tran 0.1n 210n
{CONTROL_END}wrdata record.txt v(drain) v(below) v(above) v(go) v(strobe)
.endc
"""
    return spice.deck("model_timing: comparator edges and threshold", body, where)


def comparator_figures(sweep, record, half):
    offset = threshold(sweep, half)
    drain_falls = first_crossing(record, "v(drain)", offset, False, 130e-9)
    drain_rises = first_crossing(record, "v(drain)", offset, True, 170e-9)
    go_rises = first_crossing(record, "v(go)", half, True)
    return {
        "offset": offset,
        "t_cmp_fall": first_crossing(record, "v(below)", half, True, drain_falls) - drain_falls,
        "t_cmp_rise": first_crossing(record, "v(above)", half, True, drain_rises) - drain_rises,
        "t_replica": first_crossing(record, "v(strobe)", half, True, go_rises) - go_rises,
    }


def comparator(where, folder, name, full):
    path = os.path.join(folder, name)
    spice.run(comparator_deck(where, full), path, "deck")
    sweep = spice.table(os.path.join(path, "sweep.txt"), ["v(drain)", "v(below)"])
    record = spice.table(os.path.join(path, "record.txt"), ["time", "v(drain)", "v(below)", "v(above)", "v(go)",
                                                            "v(strobe)"])
    try:
        return comparator_figures(sweep, record, where["vdd"] / 2)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{name}: {error}") from error


# switch

def switch_deck(where, full, drive, window, below, stop):
    vdd = where["vdd"]
    body = f"""
vs vdd18 0 {{vdd}}
vr vr 0 {drive}
vwa wa_src 0 {pwl(window, vdd, LOGIC_EDGE)}
rwa wa_src wa 1k
vwb wb_src 0 0
rwb wb_src wb 1k
voo oo_src 0 {vdd}
roo oo_src other_off 1k
vf full_src 0 {full * vdd}
rf full_src full 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vb b_src 0 {pwl(below, vdd, LOGIC_EDGE)}
rb b_src below 1k
cb below 0 10f

* drain held near its conduction level
vd d_src 0 0.5
rd d_src drain 100

xdut drain vr vr vdd18 0 full wa wb below other_off rst_n off done ls_switch
{SWITCH_LOADS}
.control
set num_threads=1
save v(below) v(wa) v(done) v(xdut.ga) v(xdut.qual)
tran 0.1n {stop * 1e9:.4f}n
{CONTROL_END}wrdata record.txt v(below) v(wa) v(done) v(xdut.ga) v(xdut.qual)
.endc
"""
    return spice.deck("model_timing: switch turn-on and turn-off", body, where)


SWITCH_COLUMNS = ["time", "v(below)", "v(wa)", "v(done)", "v(xdut.ga)", "v(xdut.qual)"]


def switch_figures(record, half, drive):
    below_rises = first_crossing(record, "v(below)", half, True)
    gate_rises = first_crossing(record, "v(xdut.ga)", drive / 2, True, below_rises)
    window_closes = first_crossing(record, "v(wa)", half, False, gate_rises)
    gate_falls = first_crossing(record, "v(xdut.ga)", drive / 2, False, window_closes)
    return {
        "t_on": gate_rises - below_rises,
        "t_rise": edge_time(record, "v(xdut.ga)", 0, drive, True, below_rises),
        "t_fall": edge_time(record, "v(xdut.ga)", 0, drive, False, window_closes),
        "t_off": gate_falls - window_closes,
        "t_done": first_crossing(record, "v(done)", half, True, gate_falls) - gate_falls,
        "qualify": first_crossing(record, "v(xdut.qual)", half, True, below_rises) - below_rises,
    }


def switch(where, folder, name, full, drive):
    window = [(5e-9, 1), (55e-9, 0)]
    below = [(15e-9 - LOGIC_EDGE / 2, 1), (75e-9, 0)]
    path = os.path.join(folder, name)
    spice.run(switch_deck(where, full, drive, window, below, 85e-9), path, "deck")
    record = spice.table(os.path.join(path, "record.txt"), SWITCH_COLUMNS)
    try:
        return switch_figures(record, where["vdd"] / 2, drive)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{name}: {error}") from error


def pulse_windows(widths):
    """Window and below events of one trial a width, and the start of each trial and the end."""
    window, below, starts = [], [], []
    moment = 5e-9
    for width in widths:
        starts.append(moment)
        window += [(moment, 1), (moment + width + 30e-9, 0)]
        below += [(moment + 10e-9, 1), (moment + 10e-9 + width, 0)]
        moment += width + 45e-9
    return window, below, starts + [moment]


def pulse_outcomes(record, starts, half, drive):
    """Width of each below pulse at the pin, and whether the gate rose through half the drive after it."""
    widths, passed = [], []
    for start, end in zip(starts[:-1], starts[1:]):
        rises = first_crossing(record, "v(below)", half, True, start, end)
        widths.append(first_crossing(record, "v(below)", half, False, rises, end) - rises)
        inside = (record["time"] > start) & (record["time"] < end)
        passed.append(bool(np.max(record["v(xdut.ga)"][inside]) > drive / 2))
    return widths, passed


def qualification(where, folder, name, full, estimate):
    """Shortest below pulse that turns the gate on, from trials around an estimate, widened if needed."""
    for attempt, span in enumerate((3, 20)):
        widths = [estimate + step * QUAL_STEP for step in range(-span, span + 1)]
        window, below, starts = pulse_windows(widths)
        path = os.path.join(folder, f"{name}_{attempt}")
        spice.run(switch_deck(where, full, where["vrect"], window, below, starts[-1]), path, "deck")
        record = spice.table(os.path.join(path, "record.txt"), SWITCH_COLUMNS)
        found = shortest_passing(*pulse_outcomes(record, starts, where["vdd"] / 2, where["vrect"]))
        if found is not None:
            return found
    raise spice.SpiceError(f"{name}: no pulse from {widths[0]:.4g} to {widths[-1]:.4g} s brackets the turn-on")


# delay line

def side_events(period_start, width=None):
    """Below events of one side in one period: a conduction of the given width ending at 40 ns, two ring dips."""
    conduction = CONDUCTION_END if width is None else width
    events = [(period_start + CONDUCTION_END - conduction, 1), (period_start + CONDUCTION_END, 0)]
    for rise, fall in RING_DIPS:
        events += [(period_start + rise, 1), (period_start + fall, 0)]
    return events


def line_events(periods, tests=()):
    """Below events of both sides from period 0. Trials shorten the conductions from the period after the last
    regular one, side 1 first."""
    below1, below2 = [], []
    for k in range(periods + (len(tests) + 1) // 2):
        trial = 2 * (k - periods)
        width1 = tests[trial] if 0 <= trial < len(tests) else None
        width2 = tests[trial + 1] if 0 <= trial + 1 < len(tests) else None
        below1 += side_events(k * PERIOD, width1)
        below2 += side_events(k * PERIOD + PERIOD / 2, width2)
    return below1, below2


def complement(events):
    return [(-1.0, 1)] + [(moment, 1 - level) for moment, level in events]


def wrap(text, width=100):
    """A long source line cut into SPICE continuation lines."""
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word if line else word
    return "\n".join(lines + [line])


def line_run(where, path, first, periods, steps, tests=(), state=None, options=None, step=None):
    """Run the line from pattern time first to the same phase periods later, or to the end of the trials.

    steps are the (pattern time, code) changes, tests the trial widths that follow the regular periods. The
    run starts from power-up when state is None, else from the node voltages in the file state. It saves its
    own final state, and returns its record with times on the pattern's clock.
    """
    vdd = where["vdd"]
    regular = int(round((first - RESTART_PHASE) / PERIOD)) + periods
    stop = first + periods * PERIOD
    if tests:
        last = len(tests) - 1
        stop += last // 2 * PERIOD + last % 2 * PERIOD / 2 - RESTART_PHASE + CONDUCTION_END + 25e-9
    below1, below2 = line_events(regular, tests)
    if state is None:
        start = first - PATTERN_START
        reset = pwl([(first - PATTERN_START + RESET_RELEASE, 1)], vdd, LINE_EDGE, start)
    else:
        start, reset = first, str(vdd)
    sources = [("vb1 b1_src", below1), ("va1 a1_src", complement(below1)), ("vb2 b2_src", below2),
               ("va2 a2_src", complement(below2))]
    stimulus = [f"vrst rst_src 0 {reset}"]
    stimulus += [wrap(f"{name} 0 {pwl(events, vdd, LINE_EDGE, start, stop)}") for name, events in sources]
    for bit in range(7):
        events = [(-np.inf, 0)] + [(moment, (code >> bit) & 1) for moment, code in steps]
        stimulus.append(f"vc{bit} c{bit}_src 0 {pwl(events, vdd, LINE_EDGE, start, stop)}")
    if state is not None:
        stimulus.append(f".include {os.path.abspath(state)}")
    names = "v(t) v(td) v(below1) v(below2) v(above1) v(above2) v(xdut.qual1) i(vs)"
    body = f"""
vhi hi 0 {{vdd}}
vs hi vdd 0
{chr(10).join(stimulus)}
rrst rst_src rst_n 1k
rb1 b1_src below1 1k
ra1 a1_src above1 1k
rb2 b2_src below2 1k
ra2 a2_src above2 1k
{chr(10).join(f"rc{bit} c{bit}_src c{bit} 1k" for bit in range(7))}
xdut vdd 0 rst_n below1 above1 below2 above2 c6 c5 c4 c3 c2 c1 c0 t td dline
{LINE_LOADS}
.option {options or LINE_OPTIONS}
.control
set num_threads=1
save {names}
tran {(step or LINE_STEP) * 1e9:g}n {(stop - start) * 1e9:.4f}n{"" if state is None else " uic"}
wrnodev state.ic
{CONTROL_END}wrdata record.txt {names}
.endc
"""
    spice.run(spice.deck("model_timing: delay line", body, where), path, "deck")
    record = spice.table(os.path.join(path, "record.txt"), ["time", *names.split()])
    record["time"] = record["time"] + start
    return record, os.path.join(path, "state.ic")


def hold_delays(record, first, last, half):
    """Delays from t to td of the rising and of the falling edges launched after first that arrived before last."""
    found = []
    for rising in (True, False):
        arrivals = crossings(record["time"], record["v(td)"], half, rising)
        delays = []
        for launch in crossings(record["time"], record["v(t)"], half, rising):
            arrival = arrivals[arrivals > launch]
            if first < launch and arrival.size and arrival[0] < last:
                delays.append(float(arrival[0] - launch))
        found.append(delays)
    return found


def settled(delays):
    return len(delays) >= 2 and abs(delays[-1] - delays[-2]) <= SETTLED


def stitch(records):
    """One record from runs that each start where the one before ended."""
    return {name: np.concatenate([record[name] for record in records]) for name in records[0]}


def latch_delays(record, half):
    """Mean delay from above1 rising to t rising and from above2 rising to t falling."""
    delays = {}
    for name, rising in (("v(above1)", True), ("v(above2)", False)):
        moved = crossings(record["time"], record["v(t)"], half, rising)
        found = []
        for edge in crossings(record["time"], record[name], half, True):
            after = moved[(moved > edge) & (moved < edge + 20e-9)]
            if after.size:
                found.append(after[0] - edge)
        if not found:
            raise spice.SpiceError(f"t never followed {name}")
        delays[rising] = float(np.mean(found))
    return delays[True], delays[False]


def qualify_time(record, half):
    """Mean time from below1 rising to the end of its qualification, over the conductions of a record."""
    found = []
    qualified = crossings(record["time"], record["v(xdut.qual1)"], half, True)
    for edge in crossings(record["time"], record["v(below1)"], half, True):
        after = qualified[(qualified > edge) & (qualified < edge + 30e-9)]
        if after.size:
            found.append(after[0] - edge)
    if not found:
        raise spice.SpiceError("below1 was never qualified")
    return float(np.mean(found))


def arm_outcomes(record, count, first, half):
    """Width of each trial's below pulse and whether t moved at the above edge after it, for trials on
    alternate sides from the period that starts at first."""
    widths, passed = [], []
    for index in range(count):
        side = 1 + index % 2
        start = first + index // 2 * PERIOD + (side - 1) * PERIOD / 2
        end = start + CONDUCTION_END + 20e-9
        rises = first_crossing(record, f"v(below{side})", half, True, start - 1e-9, end)
        widths.append(first_crossing(record, f"v(below{side})", half, False, rises, end) - rises)
        above = first_crossing(record, f"v(above{side})", half, True, rises, end)
        moved = crossings(record["time"], record["v(t)"], half, side == 1)
        passed.append(bool(np.any((moved > above) & (moved < end))))
    failed = [index for index, outcome in enumerate(passed) if not outcome]
    if failed and any(passed[failed[0]:]):
        raise spice.SpiceError("t moved after a trial that failed")
    return widths, passed


def hold(where, folder, first, code, previous, state):
    """Hold one code from pattern time first, a period at a time after the first few, until the last two
    periods agree. Returns the record, the rise and fall delays, the end of the hold and its state."""
    half = where["vdd"] / 2
    records, moment, periods = [], first, HOLD_PERIODS
    steps = [(-np.inf, previous), (first + LINE_EDGE, code)]
    for held in range(HOLD_PERIODS, MAX_HOLD_PERIODS + 1):
        path = os.path.join(folder, f"line_{code}_{len(records)}")
        record, state = line_run(where, path, moment, periods, steps, state=state)
        records.append(record)
        moment = first + held * PERIOD
        rises, falls = hold_delays(stitch(records), first, moment, half)
        if settled(rises) and settled(falls):
            return stitch(records), rises[-1], falls[-1], moment, state
        periods = 1
    raise spice.SpiceError(f"the line's delay at code {code} still moved by more than {SETTLED * 1e9:g} ns a period "
                           f"after {MAX_HOLD_PERIODS} periods")


def delay_line(where, folder):
    """Delays at each code, latch delays, supply current and arm time of the line, from power-up."""
    half = where["vdd"] / 2
    _, state = line_run(where, os.path.join(folder, "line_settle"), RESTART_PHASE, SETTLE_PERIODS,
                        [(-np.inf, LINE_CODES[0])], options=SETTLE_OPTIONS, step=SETTLE_STEP)

    # A code change moves the line's bias as well, which then settles over several periods.
    first = moment = SETTLE_PERIODS * PERIOD + RESTART_PHASE
    records, rises, falls = [], [], []
    for previous, code in zip(LINE_CODES[:1] + LINE_CODES[:-1], LINE_CODES):
        record, rise, fall, moment, state = hold(where, folder, moment, code, previous, state)
        records.append(record)
        rises.append(rise)
        falls.append(fall)
    record = stitch(records)
    latch_rise, latch_fall = latch_delays(record, half)
    supply = mean_over(record, "i(vs)", first + PERIOD, moment)

    # Trials alternate sides with falling widths, so that t stays put after the first failure.
    estimate = qualify_time(record, half)
    for attempt, (top, bottom) in enumerate(((4, -1), (16, -8))):
        tests = [estimate + step * ARM_STEP for step in range(top, bottom - 1, -1)]
        path = os.path.join(folder, f"line_arm_{attempt}")
        trial, _ = line_run(where, path, moment, 0, [(-np.inf, LINE_CODES[-1])], tests, state)
        arm = shortest_passing(*arm_outcomes(trial, len(tests), moment - RESTART_PHASE, half))
        if arm is not None:
            break
    else:
        raise spice.SpiceError(f"no trial from {tests[-1]:.4g} to {tests[0]:.4g} s brackets the arm time")
    return {
        "t_arm": arm,
        "t_latch_rise": latch_rise,
        "t_latch_fall": latch_fall,
        "dline_codes": list(LINE_CODES),
        "d_rise": rises,
        "d_fall": falls,
        "i_vdd18_line": supply,
    }


def measure(where, folder):
    values = {}
    for name, full in RANGES.items():
        for key, value in comparator(where, folder, f"comparator_{name}", full).items():
            values[f"{key}_{name}"] = value
    for name, full in RANGES.items():
        rows = [switch(where, folder, f"switch_{name}_{drive:g}", full, drive) for drive in DRIVE_LEVELS]
        for key in ("t_on", "t_rise", "t_fall", "t_off", "t_done"):
            values[f"{key}_{name}"] = [row[key] for row in rows]
        estimate = rows[DRIVE_LEVELS.index(3.0)]["qualify"]
        values[f"t_qual_{name}"] = qualification(where, folder, f"qual_{name}", full, estimate)
    values.update(delay_line(where, folder))
    values["drv_vr"] = list(DRIVE_LEVELS)
    for key, value in values.items():
        if not np.all(np.isfinite(value)):
            raise spice.SpiceError(f"{key} is not finite")
    values = {key: [float(v) for v in value] if isinstance(value, list) else float(value)
              for key, value in values.items()}
    values["dline_codes"] = list(LINE_CODES)
    return values


def summary(values):
    at = DRIVE_LEVELS.index(3.0)
    codes = values["dline_codes"]
    delays = (np.array(values["d_rise"]) + np.array(values["d_fall"])) / 2
    return {
        "offset_full_mv": values["offset_full"] * 1e3,
        "offset_light_mv": values["offset_light"] * 1e3,
        "t_cmp_fall_full_ns": values["t_cmp_fall_full"] * 1e9,
        "t_cmp_rise_full_ns": values["t_cmp_rise_full"] * 1e9,
        "t_replica_full_ns": values["t_replica_full"] * 1e9,
        "t_qual_full_ns": values["t_qual_full"] * 1e9,
        "t_on_full_ns": values["t_on_full"][at] * 1e9,
        "t_off_full_ns": values["t_off_full"][at] * 1e9,
        "t_done_full_ns": values["t_done_full"][at] * 1e9,
        "t_done_light_ns": values["t_done_light"][at] * 1e9,
        "t_arm_ns": values["t_arm"] * 1e9,
        "t_latch_rise_ns": values["t_latch_rise"] * 1e9,
        "t_latch_fall_ns": values["t_latch_fall"] * 1e9,
        **{f"d_{code}_ns": delay * 1e9 for code, delay in zip(codes, delays)},
        "fine_step_ns": np.polyfit(codes, delays, 1)[0] * 1e9,
        "i_vdd18_line_ua": values["i_vdd18_line"] * 1e6,
    }


def main():
    return spice.bench_main(measure, "model_timing", summary)


if __name__ == "__main__":
    sys.exit(main())
