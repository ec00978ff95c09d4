import numpy as np
import pytest

from gelpatch import model_timing as timing
from gelpatch.spice import SpiceError

RAIL = 1.8
HALF = RAIL / 2
NS = 1e-9


def wave(time, crossings, high=RAIL, edge=0.2 * NS, start=0):
    """A logic signal that passes mid-rail at each of crossings, with linear edges, starting at level start."""
    points, level = [(time[0], start * high)], start
    for moment in crossings:
        points += [(moment - edge / 2, level * high), (moment + edge / 2, (1 - level) * high)]
        level = 1 - level
    points.append((time[-1], level * high))
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def grid(end, step=0.01 * NS):
    return np.arange(0, end, step)


# record arithmetic

def test_first_crossing_after_a_moment():
    time = grid(30 * NS)
    record = {"time": time, "v(x)": wave(time, [5 * NS, 10 * NS, 20 * NS, 25 * NS])}
    assert timing.first_crossing(record, "v(x)", HALF, True) == pytest.approx(5 * NS, abs=1e-15)
    assert timing.first_crossing(record, "v(x)", HALF, True, 6 * NS) == pytest.approx(20 * NS, abs=1e-15)
    assert timing.first_crossing(record, "v(x)", HALF, False, 6 * NS) == pytest.approx(10 * NS, abs=1e-15)
    with pytest.raises(SpiceError):
        timing.first_crossing(record, "v(x)", HALF, True, 21 * NS)
    with pytest.raises(SpiceError):
        timing.first_crossing(record, "v(x)", HALF, True, 0, 4 * NS)


def test_edge_time_of_ramps():
    time = grid(20 * NS)
    record = {"time": time, "v(g)": ramp(time, 5 * NS, 6 * NS, 0, 3) - ramp(time, 12 * NS, 14 * NS, 0, 3)}
    assert timing.edge_time(record, "v(g)", 0, 3, True) == pytest.approx(0.8 * NS, rel=1e-6)
    assert timing.edge_time(record, "v(g)", 0, 3, False, 10 * NS) == pytest.approx(1.6 * NS, rel=1e-6)
    with pytest.raises(SpiceError):
        timing.edge_time(record, "v(g)", 0, 4, True)


@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_threshold_keeps_its_sign(offset):
    drain = np.linspace(offset - 2.5e-3, offset + 2.5e-3, 101)
    sweep = {"v(drain)": drain, "v(below)": HALF * (1 - np.tanh((drain - offset) / 0.1e-3))}
    assert timing.threshold(sweep, HALF) == pytest.approx(offset, abs=1e-7)


def test_threshold_needs_exactly_one_crossing():
    drain = np.linspace(-5e-3, 5e-3, 101)
    with pytest.raises(SpiceError):
        timing.threshold({"v(drain)": drain, "v(below)": np.full(drain.size, RAIL)}, HALF)
    with pytest.raises(SpiceError):
        timing.threshold({"v(drain)": drain, "v(below)": HALF * (1 + np.cos(drain / 1e-3))}, HALF)


def test_mean_over_a_window():
    time = np.linspace(0, 1e-6, 11)
    record = {"time": time, "i(vs)": time * 1e-4 / 1e-6}
    assert timing.mean_over(record, "i(vs)", 0.2e-6, 0.6e-6) == pytest.approx(0.4e-4)
    assert timing.mean_over(record, "i(vs)", 0.25e-6, 0.35e-6) == pytest.approx(0.3e-4)
    with pytest.raises(SpiceError):
        timing.mean_over(record, "i(vs)", 0.5e-6, 1.5e-6)


def test_shortest_passing():
    widths = [7.4, 7.0, 7.3, 7.1, 7.2]
    assert timing.shortest_passing(widths, [True, False, True, False, True]) == 7.2
    assert timing.shortest_passing(widths, [True] * 5) is None
    assert timing.shortest_passing(widths, [False] * 5) is None
    with pytest.raises(SpiceError):
        timing.shortest_passing(widths, [False, False, True, True, False])


def test_pwl_from_events():
    events = [(10 * NS, 1), (20 * NS, 0)]
    assert timing.pwl(events, 1.8, 0.3 * NS) == "pwl(0.0000n 0 10.0000n 0 10.3000n 1.8 20.0000n 1.8 20.3000n 0)"
    assert timing.pwl(events, 1.8, 0.3 * NS, start=15 * NS) == "pwl(0.0000n 1.8 5.0000n 1.8 5.3000n 0)"
    assert timing.pwl(events, 2, 1 * NS, stop=15 * NS) == "pwl(0.0000n 0 10.0000n 0 11.0000n 2)"
    with pytest.raises(ValueError):
        timing.pwl([(10 * NS, 1), (10.1 * NS, 0)], 1.8, 0.3 * NS)


# comparator and switch

def test_comparator_figures():
    offset = 4e-3
    drain = np.linspace(-10e-3, 10e-3, 201)
    sweep = {"v(drain)": drain, "v(below)": HALF * (1 - np.tanh((drain - offset) / 0.1e-3))}
    time = grid(210 * NS)
    falls = 130 * NS + (0.5 - offset) / 1e9
    rises = 170 * NS + (offset + 0.7) / 0.5e9
    record = {
        "time": time,
        "v(drain)": 0.5 - ramp(time, 130 * NS, 131.2 * NS, 0, 1.2) + ramp(time, 170 * NS, 172.4 * NS, 0, 1.2),
        "v(below)": wave(time, [falls + 3 * NS, rises + 4 * NS]),
        "v(above)": wave(time, [falls + 3.1 * NS, rises + 5 * NS], start=1),
        "v(go)": wave(time, [20 * NS, 80 * NS]),
        "v(strobe)": wave(time, [27 * NS, 80.5 * NS]),
    }
    figures = timing.comparator_figures(sweep, record, HALF)
    assert figures["offset"] == pytest.approx(offset, abs=1e-7)
    assert figures["t_cmp_fall"] == pytest.approx(3 * NS, abs=1e-12)
    assert figures["t_cmp_rise"] == pytest.approx(5 * NS, abs=1e-12)
    assert figures["t_replica"] == pytest.approx(7 * NS, abs=1e-12)
    record["v(strobe)"] = np.zeros(time.size)
    with pytest.raises(SpiceError):
        timing.comparator_figures(sweep, record, HALF)


def switch_record(drive=3.0):
    time = grid(85 * NS)
    gate = ramp(time, 23.75 * NS, 24.25 * NS, 0, drive) - ramp(time, 56 * NS, 56.4 * NS, 0, drive)
    return {
        "time": time,
        "v(below)": wave(time, [15 * NS, 75 * NS]),
        "v(wa)": wave(time, [5 * NS, 55 * NS]),
        "v(xdut.ga)": gate,
        "v(done)": wave(time, [59.2 * NS]),
        "v(xdut.qual)": wave(time, [22.3 * NS, 75.2 * NS]),
    }


def test_switch_figures():
    figures = timing.switch_figures(switch_record(3.0), HALF, 3.0)
    assert figures["t_on"] == pytest.approx(9 * NS, abs=1e-12)
    assert figures["t_rise"] == pytest.approx(0.4 * NS, abs=1e-12)
    assert figures["t_fall"] == pytest.approx(0.32 * NS, abs=1e-12)
    assert figures["t_off"] == pytest.approx(1.2 * NS, abs=1e-12)
    assert figures["t_done"] == pytest.approx(3 * NS, abs=1e-12)
    assert figures["qualify"] == pytest.approx(7.3 * NS, abs=1e-12)


def test_switch_figures_need_the_gate_to_reach_its_drive():
    with pytest.raises(SpiceError):
        timing.switch_figures(switch_record(3.0), HALF, 4.0)


def test_pulse_trials():
    widths = [7.0 * NS, 7.2 * NS, 7.4 * NS]
    window, below, starts = timing.pulse_windows(widths)
    assert len(starts) == 4 and len(window) == 6 and len(below) == 6
    time = grid(starts[-1])
    gate_on = [moment + 9 * NS for (moment, level), width in zip(below[::2], widths) if width > 7.1 * NS]
    gate_off = [moment + 1 * NS for moment, level in window[1::2]][1:]
    record = {
        "time": time,
        "v(below)": wave(time, [moment + 0.15 * NS for moment, _ in below], edge=0.3 * NS),
        "v(xdut.ga)": wave(time, sorted(gate_on + gate_off), high=3.0),
    }
    found, passed = timing.pulse_outcomes(record, starts, HALF, 3.0)
    assert found == pytest.approx(widths, abs=1e-13)
    assert passed == [False, True, True]
    assert timing.shortest_passing(found, passed) == pytest.approx(7.2 * NS, abs=1e-13)


# delay line

def line_record(rise_delays, fall_delays, end):
    """t and td of a line with the given delays in successive periods."""
    time = grid(end, 0.05 * NS)
    launches = [k * timing.PERIOD + moment for k in range(len(rise_delays))
                for moment in (41 * NS, 114.75 * NS)]
    arrivals = [launch + delay for launch, delay in zip(launches, np.ravel(list(zip(rise_delays, fall_delays))))]
    return {"time": time, "v(t)": wave(time, launches), "v(td)": wave(time, arrivals)}


def test_hold_delays_take_whole_edges_inside_the_hold():
    rises = [40 * NS, 42 * NS, 42.03 * NS]
    falls = [41 * NS, 41.5 * NS, 41.52 * NS]
    record = line_record(rises, falls, 3 * timing.PERIOD + 60 * NS)
    found_rises, found_falls = timing.hold_delays(record, 0, 3 * timing.PERIOD + 60 * NS, HALF)
    assert found_rises == pytest.approx(rises, abs=1e-13)
    assert found_falls == pytest.approx(falls, abs=1e-13)
    assert timing.settled(found_rises) and timing.settled(found_falls)
    assert not timing.settled(found_rises[:2]) and not timing.settled(found_rises[:1])

    # an edge launched before the hold, or arriving after it, is not the hold's
    found_rises, found_falls = timing.hold_delays(record, 50 * NS, 2 * timing.PERIOD + 150 * NS, HALF)
    assert found_rises == pytest.approx(rises[1:], abs=1e-13)
    assert found_falls == pytest.approx(falls[:2], abs=1e-13)


def test_stitch_joins_runs():
    first = {"time": np.array([0.0, 1.0]), "v(t)": np.array([0.0, 1.0])}
    second = {"time": np.array([1.5, 2.0]), "v(t)": np.array([2.0, 3.0])}
    joined = timing.stitch([first, second])
    assert list(joined["time"]) == [0.0, 1.0, 1.5, 2.0] and list(joined["v(t)"]) == [0.0, 1.0, 2.0, 3.0]


def test_latch_delays():
    time = grid(300 * NS)
    record = {
        "time": time,
        "v(above1)": wave(time, [40.5 * NS, 100 * NS, 188 * NS, 250 * NS]),
        "v(above2)": wave(time, [114 * NS, 150 * NS, 261.75 * NS, 290 * NS]),
        "v(t)": wave(time, [41.5 * NS, 114.5 * NS, 189 * NS, 262.25 * NS]),
    }
    rise, fall = timing.latch_delays(record, HALF)
    assert rise == pytest.approx(1 * NS, abs=1e-12)
    assert fall == pytest.approx(0.5 * NS, abs=1e-12)
    record["v(t)"] = np.zeros(time.size)
    with pytest.raises(SpiceError):
        timing.latch_delays(record, HALF)


def arm_record(tests, passes):
    """Comparator outputs of two regular periods and the trials after them, and a t latch that a pulse moves
    when passes(width, side) holds."""
    below1, below2 = timing.line_events(2, tests)
    end = (2 + len(tests) // 2 + 1) * timing.PERIOD
    time = grid(end, 0.02 * NS)
    record = {"time": time}
    pulses = []
    for side, events in ((1, below1), (2, below2)):
        crossings = [moment + timing.LINE_EDGE / 2 for moment, _ in sorted(events)]
        record[f"v(below{side})"] = wave(time, crossings, edge=timing.LINE_EDGE)
        record[f"v(above{side})"] = RAIL - record[f"v(below{side})"]
        pulses += [(fall, fall - rise, side) for rise, fall in zip(crossings[::2], crossings[1::2])]
    level, moves = 0, []
    for fall, width, side in sorted(pulses):
        wanted = 1 if side == 1 else 0
        if level != wanted and width > 6 * NS and passes(width, side):
            moves.append(fall + 1 * NS)
            level = wanted
    record["v(t)"] = wave(time, moves)
    return record


def test_arm_trials_alternate_sides():
    tests = [13.0 * NS, 12.75 * NS, 12.5 * NS, 12.25 * NS, 12.0 * NS]
    record = arm_record(tests, lambda width, side: width >= 12.4 * NS)
    widths, passed = timing.arm_outcomes(record, len(tests), 2 * timing.PERIOD, HALF)
    assert widths == pytest.approx(tests, abs=1e-12)
    assert passed == [True, True, True, False, False]
    assert timing.shortest_passing(widths, passed) == pytest.approx(12.5 * NS, abs=1e-12)


def test_arm_trials_refuse_a_move_after_a_failure():
    tests = [13.0 * NS, 12.75 * NS, 12.5 * NS, 12.25 * NS, 12.0 * NS]
    record = arm_record(tests, lambda width, side: width > 40 * NS or abs(width - 12.5 * NS) > 0.1 * NS)
    with pytest.raises(SpiceError):
        timing.arm_outcomes(record, len(tests), 2 * timing.PERIOD, HALF)


def test_regular_line_pattern():
    below1, below2 = timing.line_events(1)
    assert below1[:2] == [(0.0, 1), (40 * NS, 0)]
    assert [moment for moment, _ in below2[:2]] == pytest.approx([timing.PERIOD / 2, timing.PERIOD / 2 + 40 * NS])
    assert [level for _, level in below2[:2]] == [1, 0]
    assert len(below1) == len(below2) == 2 + 2 * len(timing.RING_DIPS)


def test_main_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert timing.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_main_writes_the_figures(monkeypatch, tmp_path, capsys):
    values = {name: 1e-9 for name in ("offset_full", "offset_light", "t_cmp_fall_full", "t_cmp_rise_full",
                                       "t_replica_full", "t_qual_full", "t_arm", "t_latch_rise", "t_latch_fall",
                                       "i_vdd18_line")}
    values.update({f"{name}_{part}": [1e-9, 2e-9, 3e-9, 4e-9] for name in ("t_on", "t_off", "t_done")
                   for part in ("full", "light")})
    values.update({"dline_codes": [32, 64, 96, 112], "d_rise": [40.1e-9, 56.1e-9, 72.1e-9, 80.1e-9],
                   "d_fall": [39.9e-9, 55.9e-9, 71.9e-9, 79.9e-9]})
    monkeypatch.setattr(timing, "measure", lambda where, folder: values)
    for name, value in (("HEADER", "h"), ("NETLIST", "n"), ("DIR", str(tmp_path)), ("CORNER", "tt"), ("VDD", "1.8"),
                        ("VRECT", "3.0"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert timing.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["d_64_ns"]) == pytest.approx(56)
    assert float(printed["fine_step_ns"]) == pytest.approx(0.5)
    assert float(printed["t_on_full_ns"]) == pytest.approx(2)
    assert (tmp_path / "model_timing.json").exists()
