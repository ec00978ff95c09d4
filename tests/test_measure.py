"""Short tests of the transient-record figures."""

import numpy as np
import pytest

from gelpatch import measure
from gelpatch.measure import PERIOD, RecordError

STEPS = 400  # samples per period


def clean_record(periods=40, code=37, vout=3.0, iload=10e-3, vdd18=1.8, ivdd=50e-6, ictl=100e-6):
    """A settled rectifier with round numbers: input power is a sine product, the output is DC."""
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
    """30 ns gate pulses with 1 ns edges, each falling offset after a current zero."""
    gate = np.zeros_like(time)
    for zero in zeros:
        rise = np.clip((time - (zero - 30e-9)) / 1e-9 + 0.5, 0, 1)
        fall = np.clip(((zero + offset) - time) / 1e-9 + 0.5, 0, 1)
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


def test_settling_record_is_refused():
    record = clean_record()
    # 5% more current than the load takes goes into the capacitors
    record["pin"] = record["pin"] + 0.05 * record["load"]
    with pytest.raises(RecordError, match="settling"):
        measure.figures(record)


def test_lock_counts_from_the_last_reset():
    record = clean_record(periods=50)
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
    write(tmp_path / "record.txt", clean_record(), names=[name for name in measure.COLUMNS if name != "i(vloadm)"])
    with pytest.raises(RecordError, match="vloadm"):
        measure.read_record(tmp_path / "record.txt")


def test_garbled_line_fails(tmp_path):
    write(tmp_path / "record.txt", clean_record(), garble=True)
    with pytest.raises(RecordError, match="unreadable"):
        measure.read_record(tmp_path / "record.txt")
