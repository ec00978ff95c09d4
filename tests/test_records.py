"""Short tests of the forced-code sweep and stress figures."""

import numpy as np
import pytest

from gelpatch import records
from gelpatch.measure import PERIOD, RecordError, read_columns

STEPS = 400  # samples per period
VDD = 1.8
RESTART = 0.3 * PERIOD


def ramp_pulses(time, starts, ends, high, edge=1e-9):
    """High between each start and end, with linear edges centred on them."""
    level = np.zeros_like(time)
    for start, end in zip(starts, ends):
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((end - time) / edge + 0.5, 0, 1)
        level += high * np.minimum(rise, fall)
    return level


def sweep_record(offsets=(-6e-9, 2e-9), codes=(70, 90), hold=6, threshold=1.5e-9):
    """Two forced codes, each held for hold periods, with every turn-off at a known distance from its current zero.

    The coil current is a 40 mA sine, so its zeros fall on whole and half periods. The comparator reads
    below until threshold after the zero, and the strobe comes 3 ns after the turn-off.
    """
    periods = len(codes) * hold
    time = np.arange(int((periods * PERIOD + RESTART) / PERIOD * STEPS) + 1) * PERIOD / STEPS
    phase = 2 * np.pi * time / PERIOD
    record = {name: np.zeros_like(time) for name in records.SWEEP_COLUMNS}
    record["time"] = time
    record["vdd18"] = np.full_like(time, VDD)
    record["rst_n"] = np.where(time > RESTART, VDD, 0.0)
    record["coil"] = 0.040 * np.sin(phase)
    record["ac1"] = 2.0 * np.sin(phase)
    record["out"] = np.full_like(time, 3.0)
    record["pin"] = np.full_like(time, 10e-3)
    record["load"] = np.full_like(time, 10e-3)
    record["t"] = VDD * (np.sin(phase) > 0)
    record["td"] = VDD * (np.sin(phase - 2 * np.pi * 50e-9 / PERIOD) > 0)

    step_of = np.clip(((time - RESTART) // (hold * PERIOD)).astype(int), 0, len(codes) - 1)
    code = np.array(codes)[step_of]
    for bit in range(7):
        record[f"c{bit}"] = VDD * ((code >> bit) & 1)

    # switch 2 carries the positive half, switch 1 the negative one
    for switch, first_zero in ((2, 0.5 * PERIOD), (1, PERIOD)):
        zeros = np.arange(first_zero, time[-1] - 0.1 * PERIOD, PERIOD)
        offset = np.array(offsets)[np.clip(((zeros - RESTART) // (hold * PERIOD)).astype(int), 0, len(codes) - 1)]
        falls = zeros + offset
        record[f"gate{switch}"] = ramp_pulses(time, zeros - 0.4 * PERIOD, falls, 3.0)
        record[f"strobe{switch}"] = ramp_pulses(time, falls + 3e-9, falls + 5e-9, VDD)
        record[f"below{switch}"] = ramp_pulses(time, zeros - 0.4 * PERIOD, zeros + threshold, VDD)
    return record


def test_sweep_known_answer():
    rows = records.sweep_rows(sweep_record())
    assert [row["code"] for row in rows] == [70, 90]
    first, second = rows
    assert np.allclose(first["toff1"] + first["toff2"], -6.0, atol=0.05)
    assert np.allclose(second["toff1"] + second["toff2"], 2.0, atol=0.05)
    assert len(first["toff1"]) == records.JUDGED_PERIODS and len(second["toff2"]) == records.JUDGED_PERIODS
    assert all(first["early1"] + first["early2"]) and not any(second["early1"] + second["early2"])
    assert first["delay_ns"] == pytest.approx(50.0, abs=0.3)
    assert np.allclose(first["peak1"] + second["peak2"], 40.0, rtol=0.01)
    # 30 mW out of 40 mW in
    assert first["eff_pct"] == pytest.approx(75.0, rel=1e-3)
    assert first["reverse_pct"] == pytest.approx(0.0, abs=1e-9)
    assert records.flip_check(rows) == ([], [])
    assert records.flip_points(rows, 1) == (pytest.approx(-6.0, abs=0.05), pytest.approx(2.0, abs=0.05))


def test_current_zero_of_a_turn_off_far_past_the_zero():
    # a 15 mA forward half sine, then a reverse current that reaches 20 mA in the 8 ns before the turn-off
    time = np.linspace(0, 80e-9, 8001)
    zero, fall = 60e-9, 68e-9
    current = np.where(time < zero, 15e-3 * np.sin(np.pi * time / zero), -20e-3 * (time - zero) / (fall - zero))
    record = {"time": time, "coil": np.where(time <= fall, current, 0.0)}
    assert records.current_zero(record, 1e-9, fall) == pytest.approx(zero, abs=0.02e-9)
    record["coil"] = -record["coil"]
    assert records.current_zero(record, 1e-9, fall) == pytest.approx(zero, abs=0.02e-9)


def test_turn_off_at_the_end_of_the_run_is_not_judged():
    record = sweep_record()
    last_fall = records.high_intervals(record["time"], record["gate1"], 1.5)[-1][1]
    keep = record["time"] < last_fall + 1e-9
    rows = records.sweep_rows({name: values[keep] for name, values in record.items()})
    assert [row["code"] for row in rows] == [70, 90]


def test_late_turn_off_read_early_breaks_the_rule():
    wrong_early, wrong_late = records.flip_check(records.sweep_rows(sweep_record(threshold=6e-9)))
    assert len(wrong_early) == 2 * records.JUDGED_PERIODS and not wrong_late
    assert all(code == 90 for code, *_ in wrong_early)


def test_flip_too_early_breaks_the_rule():
    wrong_early, wrong_late = records.flip_check(records.sweep_rows(sweep_record(offsets=(-4e-9, 2e-9), threshold=-2e-9)))
    assert not wrong_early and len(wrong_late) == 2 * records.JUDGED_PERIODS


def test_swapped_sign_and_edge_change_the_answer():
    record = sweep_record()
    record["below1"] = VDD - record["below1"]
    wrong_early, wrong_late = records.flip_check(records.sweep_rows(record))
    assert [switch for _, switch, *_ in wrong_early + wrong_late] == [1] * (2 * records.JUDGED_PERIODS)

    record = sweep_record()
    record["gate2"] = 3.0 - record["gate2"]
    with pytest.raises(RecordError):
        records.sweep_rows(record)


def test_reverse_charge_share():
    record = sweep_record()
    where = (record["time"] % PERIOD) / PERIOD
    record["pin"] = np.where(where < 0.5, 20e-3, np.where(where < 0.6, -2e-3, 0.0))
    rows = records.sweep_rows(record)
    assert rows[0]["reverse_pct"] == pytest.approx(2.0, rel=0.02)
    # 9.8 mA net at 3 V out of 40 mW
    assert rows[0]["eff_pct"] == pytest.approx(73.5, rel=0.01)


def test_short_hold_is_not_judged():
    with pytest.raises(RecordError):
        records.sweep_rows(sweep_record(hold=3))


def stress_record(long_pulse=100e-9, gap=(20, 30)):
    """Start-up with a known search, a carrier gap and one long gate pulse after it."""
    periods = 50
    time = np.arange(periods * STEPS + 1) * PERIOD / STEPS
    record = {name: np.zeros_like(time) for name in records.STRESS_COLUMNS}
    record["time"] = time
    record["vdd18"] = np.full_like(time, VDD)
    record["rst_n"] = np.where(time > RESTART, VDD, 0.0)
    record["out"] = np.full_like(time, 3.9)
    carrier = (time < gap[0] * PERIOD) | (time >= gap[1] * PERIOD)
    record["amplitude"] = np.where(carrier, 5.0, 0.0)
    record["coil"] = 0.2 * np.sin(2 * np.pi * time / PERIOD) * carrier
    record["coil"][STEPS * 35] = -0.25

    starts = np.arange(0.1, periods, 1.0) * PERIOD
    starts = starts[(starts < gap[0] * PERIOD) | (starts > gap[1] * PERIOD)]
    ends = starts + 40e-9
    ends[np.argmin(np.abs(starts - 32.1 * PERIOD))] += long_pulse - 40e-9
    record["gate1"] = ramp_pulses(time, starts, ends, 3.9)
    record["gate2"] = ramp_pulses(time, starts + PERIOD / 2, ends + PERIOD / 2 - (ends - starts - 40e-9), 3.9)
    record["gate1b"] = record["gate1"]
    record["gate2b"] = record["gate2"]

    # search settles at 84 after 9 periods, and the carrier returns to 85 for 3 periods
    code = np.full_like(time, 84, dtype=int)
    code[time < RESTART + 9 * PERIOD] = 64
    code[(time > 31 * PERIOD) & (time < 34 * PERIOD)] = 90
    for bit in range(7):
        record[f"c{bit}"] = VDD * ((code >> bit) & 1)
    return record


def test_stress_known_answer():
    values = records.stress_figures(stress_record())
    assert values["gate_high_max_ns"] == pytest.approx(100.0, abs=0.5)
    assert values["gate_high_after_ns"] == pytest.approx(100.0, abs=0.5)
    assert values["coil_peak_ma"] == pytest.approx(250.0, rel=1e-6)
    assert values["lock_start_cycles"] == 9
    assert values["turn_on_share"] == pytest.approx(1.0)
    assert values["last_side"] == 2
    # the carrier returns at period 30, the first gate rises at 30.1, and the code is back in range from 34.3
    assert values["lock_resume_cycles"] == 4
    assert values["resume_periods"] == 19


def test_stress_worst_gate_in_both_orders():
    record = stress_record(long_pulse=40e-9)
    record["gate2b"] = ramp_pulses(record["time"], [40.1 * PERIOD], [40.1 * PERIOD + 90e-9], 3.9)
    assert records.stress_figures(record)["gate_high_max_ns"] == pytest.approx(90.0, abs=0.5)
    record = stress_record(long_pulse=120e-9)
    record["gate2b"] = ramp_pulses(record["time"], [40.1 * PERIOD], [40.1 * PERIOD + 90e-9], 3.9)
    assert records.stress_figures(record)["gate_high_max_ns"] == pytest.approx(120.0, abs=0.5)


def test_gate_left_on_counts_to_the_end():
    record = stress_record()
    record["gate1"][-STEPS * 2:] = 3.9
    assert records.stress_figures(record)["gate_high_max_ns"] > 1e9 * PERIOD


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return str(path)


def test_missing_column_fails(tmp_path):
    with pytest.raises(RecordError):
        read_columns(write(tmp_path, "time vdd18\n0 1.8\n1e-9 1.8\n"), records.SWEEP_COLUMNS)


def test_garbled_record_fails(tmp_path):
    names = " ".join(["time", *records.STRESS_COLUMNS])
    row = " ".join(["1"] * (len(records.STRESS_COLUMNS) + 1))
    with pytest.raises(RecordError):
        read_columns(write(tmp_path, f"{names}\n0 {row[2:]}\nnot numbers\n"), records.STRESS_COLUMNS)
    with pytest.raises(RecordError):
        read_columns(write(tmp_path, f"{names}\n{row}\n0 {row[2:]}\n"), records.STRESS_COLUMNS)
    with pytest.raises(RecordError):
        read_columns(write(tmp_path, f"{names}\n{row}\n{row}\n"), records.STRESS_COLUMNS)


def test_repeated_time_point_keeps_the_later_sample(tmp_path):
    names = " ".join(["time", *records.STRESS_COLUMNS])
    rest = " ".join(["1"] * (len(records.STRESS_COLUMNS) - 1))
    text = f"{names}\n0 0 {rest}\n1e-9 1 {rest}\n1e-9 2 {rest}\n2e-9 3 {rest}\n"
    record = read_columns(write(tmp_path, text), records.STRESS_COLUMNS)
    assert list(record["vdd18"]) == [0, 2, 3]
    with pytest.raises(OSError):
        read_columns(str(tmp_path / "absent.txt"), records.STRESS_COLUMNS)


def test_run_folder_name():
    assert records.run_case("build/x/tt_full_1.0_vpk_5.0/") == ("tt", {"full": 1.0, "vpk": 5.0})
    assert records.run_case("build/x/ss_cold_full_0.0_vpk_3.0") == ("ss_cold", {"full": 0.0, "vpk": 3.0})
    assert records.run_case("build/x/ff_hot_scenario_8.0") == ("ff_hot", {"scenario": 8.0})
    with pytest.raises(RecordError):
        records.run_case("build/x/tt_full")
    with pytest.raises(RecordError):
        records.run_case("build/x/tt_full_high")


def run_folder(root, cells):
    for cell in cells:
        (root / "cells" / cell).mkdir(parents=True)
        (root / "cells" / cell / "flat.spice").write_text("* extracted\n")
    folder = root / "spec" / "code_sweep" / "tt_full_1.0_vpk_3.0"
    folder.mkdir(parents=True)
    return str(folder)


def test_page_says_where_the_cells_came_from(tmp_path):
    extracted = run_folder(tmp_path / "a", ["comparator", "bias"])
    schematic = run_folder(tmp_path / "b", [])
    assert records.simulated_from(extracted) == "extracted"
    assert records.simulated_from(schematic) == "schematic"
    assert records.source_text(["extracted"]) == records.EXTRACTED
    assert records.SWEEP_HEAD.count("{source}") == 1 and records.STRESS_HEAD.count("{source}") == 1
    with pytest.raises(RecordError):
        records.source_text(["extracted", "schematic"])
    with pytest.raises(RecordError):
        records.simulated_from(run_folder(tmp_path / "c", ["comparator"]))


def test_main_fails_on_a_missing_record(tmp_path, capsys):
    folder = tmp_path / "tt_scenario_1.0"
    folder.mkdir()
    assert records.main(["records", "stress", str(folder), "-o", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_lock_needs_periods_after_it():
    assert records.settled_lock(np.array([5] * 10)) == 1
    assert records.settled_lock(np.array([64, 96, 80] + [84, 85] * 5)) == 4
    assert records.settled_lock(np.array([84] * 10 + [90, 91, 92])) is None


def test_skipped_half_periods_lower_the_turn_on_share():
    record = stress_record()
    record["gate2"] = np.zeros_like(record["time"])
    assert records.stress_figures(record)["turn_on_share"] == pytest.approx(0.5)


def steady_record():
    """Fifty periods of carrier with every turn-on at a negative drain, 1 V below ground."""
    record = stress_record(long_pulse=40e-9, gap=(60, 60))
    record["ac1"] = np.full_like(record["time"], -1.0)
    record["ac2"] = np.full_like(record["time"], -1.0)
    record["range"] = np.full_like(record["time"], VDD)
    return record


def test_ring_dip_turn_on_is_counted_on_either_side():
    assert records.stress_figures(steady_record())["dip_turn_ons"] == 0
    for switch, other in ((1, 2), (2, 1)):
        record = steady_record()
        time = record["time"]
        rises = records.crossings(time, record[f"gate{switch}"], 3.9 / 2, rising=True)
        # the drain has rung back to +0.9 V 3 ns after one turn-on, and the other side's drain sits at +0.9 V
        # between its pulses, where no turn-on is judged
        record[f"ac{switch}"] = np.where(np.abs(time - (rises[20] + 3e-9)) < 0.5e-9, 0.9, -1.0)
        record[f"ac{other}"] = np.where(record[f"gate{other}"] > 0.1, -1.0, 0.9)
        values = records.stress_figures(record)
        assert values["dip_turn_ons"] == 1
        # the rise at 20.1 or 20.6 periods is 19.8 or 20.3 periods after the release of reset
        assert values["dip_periods"] == [20 if switch == 1 else 21]
        record[f"ac{switch}"] = np.where(np.abs(time - (rises[20] + 7e-9)) < 0.5e-9, 0.9, -1.0)
        assert records.stress_figures(record)["dip_turn_ons"] == 0


def test_reverse_share_while_a_gate_is_high():
    record = steady_record()
    time = record["time"]
    where = (time % PERIOD) / PERIOD
    # 20 mA forward for half of each period, 1 mA back for a tenth while gate 1 is high (0.1 to 0.37 of
    # the period) and 0.5 mA back for a tenth while both gates are low
    record["pin"] = np.where((where > 0.4) & (where < 0.9), 20e-3, 0.0)
    record["pin"] -= np.where((where > 0.15) & (where < 0.25), 1e-3, 0.0)
    record["pin"] -= np.where(where > 0.9, 0.5e-3, 0.0)
    values = records.stress_figures(record)
    assert values["reverse_gate_pct"] == pytest.approx(1.0, rel=0.05)
    assert values["reverse_pct"] == pytest.approx(1.5, rel=0.05)


def test_range_change_lock_and_rules():
    record = steady_record()
    time = record["time"]
    # the range falls at period 20.3, and the code moves from 84 to 60 and settles 6 periods later
    record["range"] = np.where(time < 20.3 * PERIOD, VDD, 0.0)
    code = np.where(time < 21 * PERIOD, 84, np.where(time < 27 * PERIOD, 50 + (time / PERIOD).astype(int), 60))
    for bit in range(7):
        record[f"c{bit}"] = VDD * ((code >> bit) & 1)
    values = records.stress_figures(record)
    assert values["lock_change_cycles"] == 7
    assert values["code_end"] == (60, 60)
    assert values["lock_start_cycles"] == 1
    verdicts = dict(records.stress_verdicts(8, values))
    assert verdicts["the loop locks within 64 periods of the range change"]
    assert verdicts["the loop locks within 64 periods of reset"]
    values["lock_change_cycles"] = None
    assert not dict(records.stress_verdicts(8, values))["the loop locks within 64 periods of the range change"]
    del values["turn_on_share_end"]
    assert not dict(records.stress_verdicts(8, values))["both switches turn on in every half period at the end"]


def test_late_first_turn_on():
    record = steady_record()
    time = record["time"]
    # no conduction for the first 15 periods, with the code run up to 127 and back
    for gate in records.STRESS_GATES:
        record[gate] = np.where(time < 15 * PERIOD, 0.0, record[gate])
    code = np.where(time < 15 * PERIOD, 127, np.where(time < 18 * PERIOD, 100, 90))
    for bit in range(7):
        record[f"c{bit}"] = VDD * ((code >> bit) & 1)
    values = records.stress_figures(record)
    # the first rise is at 15.1 periods, 14.8 after the release of reset
    assert values["first_turn_on_period"] == 15
    assert values["code_at_first_turn_on"] == 100
    assert values["lock_first_on_cycles"] == 3
    verdicts = dict(records.stress_verdicts(7, values))
    assert verdicts["the code is off its end stops when conduction resumes"]
    record = steady_record()
    for gate in records.STRESS_GATES:
        record[gate] = np.where(time < 15 * PERIOD, 0.0, record[gate])
    code = np.where(time < 16 * PERIOD, 127, 90)
    for bit in range(7):
        record[f"c{bit}"] = VDD * ((code >> bit) & 1)
    values = records.stress_figures(record)
    assert values["code_at_first_turn_on"] == 127
    assert not dict(records.stress_verdicts(7, values))["the code is off its end stops when conduction resumes"]


def test_sweep_without_turn_offs_does_not_pass_the_rule():
    rows = records.sweep_rows(sweep_record())
    for row in rows:
        for name in ("toff1", "toff2", "early1", "early2", "below1", "below2"):
            row[name] = []
    text = "\n".join(records.sweep_section("idle", rows))
    assert "does not test the rule" in text and "The rule holds" not in text
