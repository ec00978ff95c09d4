"""Short tests of the transient-record figures."""

import numpy as np
import pytest

from gelpatch import measure
from gelpatch.measure import PERIOD, RecordError

STEPS = 400  # samples per period


def clean_record(periods=40, code=37, vout=3.0, iload=10e-3, vdd18=1.8, ivdd=50e-6, ictl=100e-6, time=None):
    """A settled rectifier with round numbers: input power is a sine product, the output is DC."""
    if time is None:
        time = np.arange(periods * STEPS + 1) * PERIOD / STEPS
    phase = 2 * np.pi * time / PERIOD
    record = {name: np.zeros_like(time) for name in measure.COLUMNS.values()}
    record["time"] = time
    # 2 V and 40 mA peak in phase: 40 mW in
    record["ac1"] = 2.0 * np.sin(phase)
    record["emf_current"] = -0.040 * np.sin(phase)
    record["out"] = np.full_like(time, vout)
    record["vdd18"] = np.full_like(time, vdd18)
    record["rst_n"] = np.where(time > 0.2 * PERIOD, vdd18, 0.0)
    record["locked"] = np.where(time > 2 * PERIOD, vdd18, 0.0)
    record["sup"] = np.full_like(time, -ivdd)
    record["ctl"] = np.full_like(time, ictl)
    record["load"] = np.full_like(time, iload)
    record["pin"] = iload + ictl + np.zeros_like(time)
    high = (np.sin(phase) > 0).astype(float)
    record["t"] = vdd18 * high
    record["strobe1"] = vdd18 * high
    record["strobe2"] = vdd18 * (1 - high)
    for bit in range(7):
        record[f"c{bit}"] = np.full_like(time, vdd18 * ((code >> bit) & 1))
    current = -record["emf_current"]
    record["gate1"] = gate_pulses(time, measure.crossings(time, current, 0.0, True), 0.0, vout)
    record["gate2"] = gate_pulses(time, measure.crossings(time, current, 0.0, False), 0.0, vout)
    return record


def gate_pulses(time, zeros, offset, high):
    """30 ns gate pulses with 1 ns edges, each through the switch's threshold offset after a current zero."""
    gate = np.zeros_like(time)
    through = measure.SWITCH_THRESHOLD / high
    for zero in zeros:
        rise = np.clip((time - (zero - 30e-9)) / 1e-9 + through, 0, 1)
        fall = np.clip(((zero + offset) - time) / 1e-9 + through, 0, 1)
        gate += high * rise * fall
    return gate


def test_efficiency_known_answer():
    values = measure.figures(clean_record())
    # 30 mW out of 40 mW + 90 uW
    assert values["eff_pct"] == pytest.approx(100 * 0.030 / (0.040 + 1.8 * 50e-6), rel=1e-3)
    assert values["iload_ma"] == pytest.approx(10.0, rel=1e-6)
    assert values["ictrl_ua"] == pytest.approx(150.0, rel=1e-6)
    assert values["vrect_v"] == pytest.approx(3.0)
    assert values["t_edges_per_period"] == pytest.approx(2.0, abs=0.05)
    assert values["strobes1_per_period"] == pytest.approx(1.0, abs=0.05)


def test_reverse_charge_share():
    pulse = 20e-3
    record = clean_record(ictl=0.0, iload=0.49 * pulse)
    where = (record["time"] % PERIOD) / PERIOD
    # forward pulse for half a period, a tenth of the pulse flowing back for a tenth of a period
    record["pin"] = np.where(where < 0.5, pulse, np.where(where < 0.6, -0.1 * pulse, 0.0))
    values = measure.figures(record)
    assert values["reverse_pct"] == pytest.approx(2.0, rel=0.02)
    assert values["cap_share_pct"] < 0.5


def test_lock_cycle_and_dither():
    codes = np.array([0, 0, 0, 0, 64, 64, 96, 96, 80, 80, 88, 88, 84, 84, 86, 86, 85, 85, 86, 85, 86, 85, 86])
    assert measure.lock_cycle(codes) == 15
    assert measure.lock_cycle(np.array([5, 5, 7])) == 3
    assert measure.lock_cycle(np.array([3, 3, 3])) == 1


def test_turn_off_sign_and_worst_in_both_orders():
    record = clean_record()
    time = record["time"]
    current = -record["emf_current"]
    rising, falling = measure.crossings(time, current, 0.0, True), measure.crossings(time, current, 0.0, False)
    # switch 1 early and switch 2 late, then the other way round
    for offset1, offset2 in ((-2e-9, 1e-9), (1e-9, -2e-9)):
        record["gate1"] = gate_pulses(time, rising, offset1, 3.0)
        record["gate2"] = gate_pulses(time, falling, offset2, 3.0)
        values = measure.figures(record)
        assert values["toff_late_ns"] == pytest.approx(1.0, abs=0.02)
        assert values["toff_early_ns"] == pytest.approx(-2.0, abs=0.02)
        assert values["ton1_ns"] == pytest.approx(30 + offset1 * 1e9, abs=0.05)
        assert values["ton2_ns"] == pytest.approx(30 + offset2 * 1e9, abs=0.05)


def test_reverse_charge_split_by_gate():
    pulse = 20e-3
    record = clean_record(ictl=0.0, iload=0.4875 * pulse)
    where = (record["time"] % PERIOD) / PERIOD
    # 2% of the forward charge flows back while gate 1 is high (its pulse ends at the rising current zero, at
    # the period's end) and 0.5% just after that zero, with both gates low
    record["pin"] = np.where(where < 0.5, pulse, 0.0)
    record["pin"] -= np.where((where > 0.9) & (where < 0.98), 0.125 * pulse, 0.0)
    record["pin"] -= np.where((where > 0.5) & (where < 0.52), 0.125 * pulse, 0.0)
    for gate1_first in (True, False):
        if not gate1_first:
            record["gate1"], record["gate2"] = record["gate2"].copy(), record["gate1"].copy()
            record["emf_current"], record["ac1"] = -record["emf_current"], -record["ac1"]
        values = measure.figures(record)
        assert values["reverse_gate_pct"] == pytest.approx(2.0, rel=0.05)
        assert values["reverse_swing_pct"] == pytest.approx(0.5, rel=0.15)
        assert values["reverse_pct"] == pytest.approx(values["reverse_gate_pct"] + values["reverse_swing_pct"], rel=1e-9)


def late_gates(record, offset1, offset2, changed=None):
    """Gate pulses ending offset1 and offset2 after their current zeros, one pulse of changed=(side, index, offset) apart."""
    time = record["time"]
    current = -record["emf_current"]
    zeros = {1: measure.crossings(time, current, 0.0, True), 2: measure.crossings(time, current, 0.0, False)}
    for side, offset in ((1, offset1), (2, offset2)):
        offsets = np.full(zeros[side].size, offset)
        if changed and changed[0] == side:
            offsets[changed[1]] = changed[2]
        gate = np.zeros_like(time)
        for zero, shift in zip(zeros[side], offsets):
            gate += gate_pulses(time, [zero], shift, 3.0)
        record[f"gate{side}"] = gate
    return record


def test_each_side_turn_off_in_both_orders():
    for offset1, offset2 in ((-2e-9, 0.3e-9), (0.3e-9, -2e-9)):
        values = measure.figures(late_gates(clean_record(), offset1, offset2))
        assert values["toff1_early_ns"] == pytest.approx(1e9 * offset1, abs=0.02)
        assert values["toff1_late_ns"] == pytest.approx(1e9 * offset1, abs=0.02)
        assert values["toff2_early_ns"] == pytest.approx(1e9 * offset2, abs=0.02)
        assert values["toff2_late_ns"] == pytest.approx(1e9 * offset2, abs=0.02)
        assert values["lock_ok"] == 1


def test_early_and_late_worst_within_a_side():
    # one pulse of side 2 is 1.5 ns earlier than the others, then 0.2 ns later (still inside the fine step)
    record = late_gates(clean_record(), -1e-9, -1e-9, changed=(2, 36, -2.5e-9))
    values = measure.figures(record)
    assert values["toff2_early_ns"] == pytest.approx(-2.5, abs=0.02)
    assert values["toff2_late_ns"] == pytest.approx(-1.0, abs=0.02)
    assert values["toff1_early_ns"] == pytest.approx(-1.0, abs=0.02)
    record = late_gates(clean_record(), -1e-9, -1e-9, changed=(1, 36, 0.4e-9))
    values = measure.figures(record)
    assert values["toff1_late_ns"] == pytest.approx(0.4, abs=0.02)
    assert values["toff1_early_ns"] == pytest.approx(-1.0, abs=0.02)
    assert values["toff2_late_ns"] == pytest.approx(-1.0, abs=0.02)
    assert values["lock_ok"] == 1


def not_locked(record, reason):
    faults = []
    values = measure.figures(record, faults)
    periods = len(measure.codes_per_period(record, 1.8, measure.reset_release(record, 1.8)))
    assert values["lock_ok"] == 0
    assert values["lock_cycles"] == periods + 1
    assert any(reason in fault for fault in faults), faults


def test_locked_record_counts_its_lock():
    faults = []
    values = measure.figures(clean_record(), faults)
    assert values["lock_ok"] == 1 and values["lock_cycles"] == 1 and not faults


def test_stuck_code_is_not_locked():
    not_locked(clean_record(code=0), "end stop")
    not_locked(clean_record(code=127), "end stop")
    values = measure.figures(clean_record(code=126))
    assert values["lock_ok"] == 1 and values["dither_steps"] == 0


def test_missing_turn_on_is_not_locked():
    for side in (1, 2):
        record = late_gates(clean_record(), -1e-9, -1e-9)
        time = record["time"]
        # drop one pulse in the window
        record[f"gate{side}"] = np.where(np.abs(time - (30.5 + side / 2) * PERIOD) < PERIOD / 2,
                                         0.0, record[f"gate{side}"])
        not_locked(record, f"switch {side} misses 1 of")


def test_late_turn_off_is_not_locked():
    for side in (1, 2):
        record = late_gates(clean_record(), -1e-9, -1e-9, changed=(side, 30, 0.7e-9))
        not_locked(record, f"switch {side} turns off up to 0.70 ns")
        values = measure.figures(record)
        assert values[f"toff{side}_late_ns"] == pytest.approx(0.7, abs=0.02)


def test_ring_around_the_zero_and_a_weak_skipped_half_period():
    record = clean_record()
    time = record["time"]
    current = -record["emf_current"]
    zeros = np.sort(np.concatenate([measure.crossings(time, current, 0.0, True), measure.crossings(time, current, 0.0, False)]))
    record = late_gates(record, -1e-9, -1e-9)
    # the current rings by a fifth of its peak for 10 ns after every zero, crossing zero twice more
    ring = np.zeros_like(time)
    for zero in zeros:
        after = (time > zero) & (time < zero + 10e-9)
        ring[after] += 0.2 * 0.040 * np.sin(2 * np.pi * (time[after] - zero) / 5e-9)
    record["emf_current"] = record["emf_current"] - ring
    values = measure.figures(record)
    assert values["toff1_early_ns"] == pytest.approx(-1.0, abs=0.05) and values["toff2_late_ns"] == pytest.approx(-1.0, abs=0.05)
    assert values["lock_ok"] == 1

    # one period in which gate 1 stays off and the current is a third of its size
    skipped = np.abs(time - 30.75 * PERIOD) < PERIOD / 2
    record["gate1"] = np.where(skipped, 0.0, record["gate1"])
    record["emf_current"] = np.where(skipped, record["emf_current"] / 3, record["emf_current"])
    not_locked(record, "switch 1 misses 1 of")


def test_coarse_jump_is_not_locked():
    # the code dithers across the coarse boundary at 64, where the line's step is 4 ns instead of 0.5 ns
    record = clean_record()
    time = record["time"]
    code = np.where((time // PERIOD) % 2 == 0, 63, 64)
    for bit in range(7):
        record[f"c{bit}"] = 1.8 * ((code >> bit) & 1)
    current = -record["emf_current"]
    for side, rising in ((1, True), (2, False)):
        zeros = measure.crossings(time, current, 0.0, rising)
        record[f"gate{side}"] = sum(gate_pulses(time, [zero], -1e-9 if (zero // PERIOD) % 2 == 0 else 3e-9, 3.0)
                                    for zero in zeros)
    values = measure.figures(record)
    assert values["dither_steps"] == 1
    not_locked(record, "turns off up to 3.0")


def test_missing_last_turn_on_is_not_locked():
    record = late_gates(clean_record(), -1e-9, -1e-9)
    time = record["time"]
    # gate 1's last rise is at 38.8 periods, 1.2 before the end; dropping that pulse leaves 2.2 periods
    # without a turn-on, one of which is missed
    record["gate1"] = np.where(time > 38.5 * PERIOD, 0.0, record["gate1"])
    not_locked(record, "switch 1 misses 1 of")


def test_locked_flag_low_is_not_locked():
    record = clean_record()
    record["locked"] = np.where(np.abs(record["time"] - 30 * PERIOD) < 5e-9, 0.0, record["locked"])
    not_locked(record, "locked flag")


def refused(record, reason):
    faults, refusals = [], []
    values = measure.figures(record, faults, refusals)
    assert any(reason in refusal for refusal in refusals), refusals
    for name in measure.SETTLED_FIGURES:
        assert name not in values
    return values, faults


def test_aid_left_on_is_refused():
    record = clean_record()
    record["aid"] = np.where(record["time"] > 20 * PERIOD, 1e-6, 0.0)
    values, faults = refused(record, "aid")
    assert values["lock_ok"] == 1 and values["dither_steps"] == 0 and not faults


def test_settling_record_is_refused():
    record = clean_record()
    # 5% more current than the load takes goes into the capacitors
    record["pin"] = record["pin"] + 0.05 * record["load"]
    values, faults = refused(record, "settling")
    assert values["cap_share_pct"] == pytest.approx(5.0, rel=0.01)
    assert values["lock_ok"] == 1 and values["lock_cycles"] == 1 and not faults


def test_refused_record_still_judges_its_lock():
    record = clean_record(code=127)
    record["pin"] = record["pin"] + 0.05 * record["load"]
    values, faults = refused(record, "settling")
    assert values["lock_ok"] == 0 and any("end stop" in fault for fault in faults)


def test_refused_record_prints_lock_and_dither(tmp_path, capsys):
    record = clean_record(code=0)
    record["pin"] = record["pin"] + 0.05 * record["load"]
    write(tmp_path / "record.txt", record)
    assert measure.main(["measure", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    assert "lock_ok = 0" in printed.out and "dither_steps = 0" in printed.out and "lock_cycles = 40" in printed.out
    assert "eff_pct" not in printed.out and "reverse_pct" not in printed.out and "ictrl_ua" not in printed.out
    assert "settling" in printed.err and "end stop" in printed.err


def set_codes(record, code):
    for bit in range(7):
        record[f"c{bit}"] = 1.8 * ((code >> bit) & 1)


def test_walking_code_is_not_locked():
    # settled, every turn-off early, but the code walks from 84 to 87 over the last 32 periods
    record = late_gates(clean_record(), -1e-9, -1e-9)
    time = record["time"]
    set_codes(record, np.clip(84 + ((time - 8 * PERIOD) // (8 * PERIOD)).astype(int), 84, 87))
    not_locked(record, "the code spans 3 steps (84 to 87)")
    assert measure.figures(record)["dither_steps"] == 3
    assert "eff_pct" in measure.figures(record)

    # one step either way is dither, not a walk
    set_codes(record, np.where((time // PERIOD) % 3 == 0, 85, 84))
    assert measure.figures(record)["lock_ok"] == 1


def test_turn_off_judged_at_the_switch_threshold():
    record = clean_record()
    time = record["time"]
    current = -record["emf_current"]
    # gate 1 falls from 3 V over 10 ns through half its drive 2 ns before the zero, so its channel stops
    # (0.65 V) 0.83 ns after it
    for zero in measure.crossings(time, current, 0.0, True):
        near = np.abs(time - zero) < 40e-9
        ramp = np.clip(3.0 * ((zero - 2e-9 + 5e-9) - time) / 10e-9, 0, 3.0)
        rise = np.clip((time - (zero - 30e-9)) / 1e-9, 0, 1)
        record["gate1"] = np.where(near, np.minimum(ramp, 3.0 * rise), record["gate1"])
    expected = -2e-9 + 5e-9 - 10e-9 * measure.SWITCH_THRESHOLD / 3.0
    values = measure.figures(record)
    assert values["toff1_late_ns"] == pytest.approx(1e9 * expected, abs=0.02)
    assert values["toff2_late_ns"] == pytest.approx(0.0, abs=0.02)
    not_locked(record, f"switch 1 turns off up to {1e9 * expected:.2f} ns")


def test_worst_cycle_reverse_charge_in_both_orders():
    pulse = 20e-3
    for bad in (12, 35):
        record = clean_record(ictl=0.0, iload=0.495 * pulse)
        time = record["time"]
        where = (time % PERIOD) / PERIOD
        # 1% of each period's forward charge flows back after the falling current zero, 10% in one period
        back = np.where(time // PERIOD == bad, pulse, 0.1 * pulse)
        record["pin"] = np.where(where < 0.5, pulse, np.where(where < 0.55, -back, 0.0))
        # the coil current rings through zero twice after each zero, as in the light range
        ring = np.where(where % 0.5 < 0.1, 0.03 * np.sin(2 * np.pi * where * 20), 0.0)
        record["emf_current"] = record["emf_current"] - ring
        values = measure.figures(record)
        assert values["reverse_cycle_pct"] == pytest.approx(10.0, rel=0.06)
        assert values["reverse_pct"] == pytest.approx((31 * 1.0 + 10.0) / 32, rel=0.06)
        assert len(measure.reverse_per_cycle(measure.window(record))) == 31

    # a cycle without forward charge has no finite share
    record["pin"] = np.where(np.abs(time / PERIOD - 20.25) < 1.01, -0.01 * pulse, record["pin"])
    assert not np.isfinite(measure.reverse_per_cycle(measure.window(record)).max())


def test_edge_just_after_the_window_start_is_counted():
    periods = 40
    time = np.arange(periods * STEPS + 1) * PERIOD / STEPS
    start = time[-1] - 32 * PERIOD
    # no sample between 0.37 ns before the window's start and 0.37 ns after it; T and the strobes rise
    # 0.2 ns after the start
    time = time[np.abs(time - start) > 0.1e-9]
    record = clean_record(time=time)
    high = (np.sin(2 * np.pi * (time - start - 0.2e-9) / PERIOD) > 0).astype(float)
    record["t"] = 1.8 * high
    record["strobe1"] = 1.8 * high
    record["strobe2"] = 1.8 * (1 - high)
    values = measure.figures(record)
    assert values["t_edges_per_period"] == pytest.approx(2.0, abs=0.005)
    assert values["strobes1_per_period"] == pytest.approx(1.0, abs=0.005)
    assert values["strobes2_per_period"] == pytest.approx(1.0, abs=0.005)


def test_figure_not_finite_is_left_out(capsys):
    assert measure.print_figures({"eff_pct": float("nan"), "lock_ok": 1}) == 0
    printed = capsys.readouterr()
    assert "lock_ok = 1" in printed.out and "eff_pct" not in printed.out and "eff_pct" in printed.err
    assert measure.print_figures({"eff_pct": float("nan")}) == 1


def test_lock_counts_from_the_last_reset():
    record = clean_record(periods=60)
    time = record["time"]
    # the code settles 12 periods after a restart at period 10
    settle = 10 * PERIOD + 12 * PERIOD
    code = np.where(time < settle, 0, 85)
    for bit in range(7):
        record[f"c{bit}"] = 1.8 * ((code >> bit) & 1)
    record["rst_n"] = np.where((time > 0.2 * PERIOD) & ((time < 10 * PERIOD) | (time > 10.1 * PERIOD)), 1.8, 0.0)
    values = measure.figures(record)
    assert values["lock_cycles"] == 12
    assert values["code_final"] == 85
    record["rst_n"] = np.zeros_like(time)
    with pytest.raises(RecordError, match="rst_n"):
        measure.figures(record)


def test_short_record_is_refused():
    with pytest.raises(RecordError, match="shorter"):
        measure.figures(clean_record(periods=20))


def write(path, record, names=None, garble=False):
    names = names or list(measure.COLUMNS)
    columns = [record["time"]] + [record[measure.COLUMNS[name]] for name in names]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_record_round_trip(tmp_path):
    write(tmp_path / "record.txt", clean_record())
    assert measure.main(["measure", str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    assert measure.main(["measure", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    for name in ("i(vloadm)", "v(locked)", "i(vaidm)"):
        write(tmp_path / "record.txt", clean_record(), names=[other for other in measure.COLUMNS if other != name])
        with pytest.raises(RecordError, match=name.replace("(", r"\(").replace(")", r"\)")):
            measure.read_record(tmp_path / "record.txt")
        assert measure.main(["measure", str(tmp_path)]) == 1


def test_not_locked_prints_its_reason(tmp_path, capsys):
    write(tmp_path / "record.txt", clean_record(code=0))
    assert measure.main(["measure", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    # 39 whole periods follow the reset's release at 0.2 periods
    assert "lock_ok = 0" in printed.out and "lock_cycles = 40" in printed.out
    assert "end stop" in printed.err


def test_side_without_turn_off_prints_its_lock(tmp_path, capsys):
    record = clean_record()
    record["gate2"] = np.zeros_like(record["gate2"])
    write(tmp_path / "record.txt", record)
    assert measure.main(["measure", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    assert "lock_ok = 0" in printed.out and "dither_steps = 0" in printed.out
    assert "toff2_late_ns" not in printed.out and "toff1_late_ns" in printed.out and "toff_late_ns" in printed.out
    assert "switch 2 has no turn-off to judge" in printed.err and "error" not in printed.err


def test_garbled_line_fails(tmp_path):
    write(tmp_path / "record.txt", clean_record(), garble=True)
    with pytest.raises(RecordError, match="unreadable"):
        measure.read_record(tmp_path / "record.txt")
