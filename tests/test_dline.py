import numpy as np
import pytest

from gelpatch import dline
from gelpatch.measure import RecordError

PERIOD = 147.5e-9
FIRST_RISE = 151e-9
SETTLE = 16
RAIL = 1.8
EDGE = 0.2e-9


def schedule(codes=None):
    """(change time, code) pairs as the bench steps them: 3 ns before a falling T edge."""
    codes = codes or ([(c, 1) for c in range(1, 16)] + [(c, 1) for c in (0, 16, 31, 32, 47)]
                      + [(c, 2) for c in (48, 63, 64, 79, 80, 95, 96, 111, 112, 119, 127)])
    changes, period = [], SETTLE
    for code, hold in codes:
        changes.append((FIRST_RISE + (period + 0.5) * PERIOD - 3e-9, code))
        period += hold
    return changes, period + 1


def square(points, end):
    """Time and value arrays of a logic waveform from (time, level) steps."""
    time, value, level = [0.0], [0.0], 0
    for moment, new in points:
        if new != level and moment + EDGE < end:
            time += [moment, moment + EDGE]
            value += [level * RAIL, new * RAIL]
            level = new
    time.append(end)
    value.append(level * RAIL)
    return np.array(time), np.array(value)


def record(delay, codes=None, startup=lambda period: 0.0, skew=0.1e-9):
    """A synthetic bench record whose delay at each code is delay(code) seconds."""
    changes, periods = schedule(codes)
    end = FIRST_RISE + periods * PERIOD

    def code_at(moment):
        code = 0
        for change, new in changes:
            if change + EDGE / 2 <= moment:
                code = new
        return code

    t_points, td_points = [], []
    for period in range(periods):
        for half, rising in ((0, True), (0.5, False)):
            launch = FIRST_RISE + (period + half) * PERIOD
            code = code_at(launch)
            base = delay(code) + startup(period) * (code == 0 and launch < changes[0][0])
            t_points.append((launch, int(rising)))
            td_points.append((launch + base + (skew if rising else -skew) / 2, int(rising)))
    grid = [square(t_points, end), square(sorted(td_points), end)]
    bits = [square([(change, (code >> bit) & 1) for change, code in changes], end) for bit in range(7)]
    time = np.unique(np.concatenate([g[0] for g in grid + bits] + [np.linspace(0, end, 2000)]))
    columns = {"time": time, "v(hi)": np.full(time.size, RAIL), "i(vs)": np.full(time.size, 10e-6)}
    columns["v(t)"] = np.interp(time, *grid[0])
    columns["v(td)"] = np.interp(time, *grid[1])
    for bit in range(7):
        columns[f"v(c{bit})"] = np.interp(time, *bits[bit])
    return columns


def line(coarse_fine_steps, fine=0.5e-9, base=20e-9):
    return lambda code: base + fine * (code % 16) + coarse_fine_steps * fine * (code // 16)


def test_known_answer():
    values = dline.figures(record(line(15.5), startup=lambda period: 2e-9 * np.exp(-period / 3)))
    assert values["d0_ns"] == pytest.approx(20, abs=0.05)
    assert values["fine_step_ns"] == pytest.approx(0.5, abs=1e-3)
    assert values["d127_ns"] == pytest.approx(20 + 7.5 + 7 * 7.75, abs=1e-3)
    assert values["reach_lo_ns"] == pytest.approx(24, abs=1e-3)
    assert values["reach_hi_ns"] == pytest.approx(20 + 3.5 + 7 * 7.75, abs=1e-3)
    assert values["step_16_ns"] == pytest.approx(0.25, abs=1e-3)
    assert values["step_max_ns"] == pytest.approx(0.5, abs=1e-3)
    assert values["step_min_ns"] == pytest.approx(0.25, abs=1e-3)
    assert values["step_faults"] == 0
    assert values["dskew_ns"] == pytest.approx(0.1, abs=1e-3)
    assert values["tedges"] == 2
    assert values["td_runts"] == 0
    assert values["idd_ua"] == pytest.approx(10)
    assert values["settle_periods"] == 9


def test_coarse_jump_fails():
    values = dline.figures(record(line(17)))
    assert values["step_faults"] == 7
    assert values["step_max_ns"] == pytest.approx(1.0, abs=1e-3)


def test_negative_step_fails():
    values = dline.figures(record(line(14.5)))
    assert values["step_faults"] == 7
    assert values["step_min_ns"] == pytest.approx(-0.25, abs=1e-3)


def test_runt_counts():
    values = record(line(15.5))
    pulse = (values["time"] > 5.0e-6) & (values["time"] < 5.005e-6)
    values["v(td)"] = np.where(pulse, RAIL - values["v(td)"], values["v(td)"])
    assert dline.figures(values)["td_runts"] >= 1


def test_missing_code_fails():
    codes = [(c, 1) for c in range(1, 16)] + [(c, 2) for c in (0, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 119)]
    with pytest.raises(RecordError, match="127"):
        dline.figures(record(line(15.5), codes=codes))


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "record.txt").write_text("time v(hi) v(t)\n0 1.8 0\n1e-9 1.8 garbled\n")
    assert dline.main(["dline", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert dline.main(["dline", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def loop_record(response, slow=20, fast=14, scale=0.95):
    """A synthetic dline_loop record: the period shortens by scale after slow periods, and the delay of
    period p after the step is response(p)."""
    launches = FIRST_RISE + PERIOD * np.concatenate([np.arange(slow + 1), slow + scale * np.arange(1, fast + 1)])
    t_points, td_points = [], []
    for index, launch in enumerate(launches[:-1]):
        length = launches[index + 1] - launch
        delay = response(index - slow) if index >= slow else response(-1)
        for half, level in ((0, 1), (0.5, 0)):
            t_points.append((launch + half * length, level))
            td_points.append((launch + half * length + delay, level))
    end = launches[-1] + 10e-9
    grid = [square(t_points, end), square(td_points, end)]
    time = np.unique(np.concatenate([g[0] for g in grid] + [np.linspace(0, end, 2000)]))
    return {"time": time, "v(hi)": np.full(time.size, RAIL),
            "v(t)": np.interp(time, *grid[0]), "v(td)": np.interp(time, *grid[1])}


def test_loop_known_answer():
    before, after = 50e-9, 47.5e-9
    values = dline.loop_figures(loop_record(lambda p: after + (before - after) * np.exp(-(p + 1) / 2)))
    assert values["loop_d_before_ns"] == pytest.approx(50, abs=0.01)
    assert values["loop_d_after_ns"] == pytest.approx(47.5, abs=0.01)
    assert values["loop_track_pct"] == pytest.approx(0, abs=0.05)
    assert values["loop_overshoot_pct"] < 1
    assert values["loop_settle_periods"] == 4


def test_loop_ringing_shows():
    before, after = 50e-9, 47.5e-9
    values = dline.loop_figures(loop_record(lambda p: after + (before - after) * np.exp(-p / 6) * np.cos(p)))
    assert values["loop_overshoot_pct"] > 30
    assert values["loop_settle_periods"] > 8


def test_loop_without_step_fails():
    with pytest.raises(RecordError, match="step"):
        dline.loop_figures(loop_record(lambda p: 50e-9, scale=1.0))
