import numpy as np
import pytest

from gelpatch import model_power, spice

SWITCH_COLUMNS = ["time", "v(drain)", "i(vd)", "v(xdut.ga)", "v(xdut.gb)"]
SUPPLY_COLUMNS = ["time", "i(vmctl)", "i(vmdrv1)", "i(vmdrv2)", "i(vmdd)",
                  "v(xsw1.ga)", "v(xsw1.gb)", "v(xsw2.ga)", "v(xsw2.gb)"]


def write_table(path, record):
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.10e")


def switch_record(conductance, capacitance, drive, full, step=0.5e-9):
    """A drain sweep as the switch bench runs it, with i(vd) the current out of the drain."""
    start, span = model_power.SWEEP_START, model_power.SWEEP_TIME
    time = np.arange(0, start + 2 * span + step / 2, step)
    low, high = model_power.SWEEP_LOW, model_power.SWEEP_HIGH
    drain = np.interp(time, [0, start - 20e-9, start, start + span, start + 2 * span], [0, 0, low, high, low])
    slope = np.gradient(drain, time)
    into_drain = conductance * drain + capacitance * slope
    gate = np.full_like(time, drive)
    return {"time": time, "v(drain)": drain, "i(vd)": -into_drain, "v(xdut.ga)": gate,
            "v(xdut.gb)": gate if full else np.zeros_like(time)}


def test_grid_ends_on_both_limits():
    assert model_power.grid(-1.0, 1.0, 0.05)[20] == 0.0
    assert len(model_power.SWITCH_DRAINS) == 41 and model_power.SWITCH_DRAINS[-1] == 1.0
    assert len(model_power.PMOS_VSG) == 29 and len(model_power.PMOS_VSD) == 61
    assert model_power.OFF_DRAINS[0] == -1.2 and model_power.OFF_DRAINS[-1] == 6.0


def test_sweep_reads_either_direction():
    x = np.linspace(-1, 1, 21)
    assert model_power.sweep(x, 3 * x, [-0.5, 0.25]) == pytest.approx([-1.5, 0.75])
    assert model_power.sweep(x[::-1], 3 * x[::-1], [0.25]) == pytest.approx([0.75])


@pytest.mark.parametrize("x, points", [
    (np.array([0, 0.5, 0.4, 1.0]), [0.2]),
    (np.linspace(0, 0.9, 10), [1.0]),
    (np.array([0.0]), [0.0]),
])
def test_sweep_refuses_a_bad_sweep(x, points):
    with pytest.raises(spice.SpiceError):
        model_power.sweep(x, x, points)


def test_charge_interpolates_the_window_ends():
    time = np.array([0, 10e-9, 20e-9])
    current = np.array([0, 1e-3, 1e-3])
    assert model_power.charge(time, current, 5e-9, 20e-9) == pytest.approx(5e-9 * 0.75e-3 + 10e-9 * 1e-3)
    with pytest.raises(spice.SpiceError):
        model_power.charge(time, current, 5e-9, 25e-9)


def test_switch_current_drops_the_drain_capacitance():
    record = switch_record(0.5, 1e-12, 3.0, True)
    current = model_power.switch_current(record, 3.0, True)
    assert current == pytest.approx([0.5 * v for v in model_power.SWITCH_DRAINS], abs=1e-9)


@pytest.mark.parametrize("drive, full, gate_b", [(3.0, True, 0.0), (3.0, False, 3.0), (3.0, True, 2.5)])
def test_switch_current_refuses_a_gate_not_on_as_asked(drive, full, gate_b):
    record = switch_record(0.5, 0, drive, full)
    record["v(xdut.gb)"] = np.full_like(record["time"], gate_b)
    with pytest.raises(spice.SpiceError):
        model_power.switch_current(record, drive, full)


def test_high_side_table_is_current_out_of_the_node(tmp_path):
    top = model_power.HIGH_SIDE_VRECT
    node, gate = np.meshgrid(top - np.array(model_power.PMOS_VSD), top - np.array(model_power.PMOS_VSG))
    vsg = top - gate

    # one side as a conductance of vsg mS, so a node above vrect feeds vrect
    into_node = vsg * 1e-3 * (node - top)
    write_table(tmp_path / "high_side.txt", {"v-sweep": node.ravel(), "v(ac1)": node.ravel(),
                                             "v(ac2)": gate.ravel(), "i(vac1)": -into_node.ravel()})
    table = np.array(model_power.high_side_table(str(tmp_path))["pmos"])
    row, column = model_power.PMOS_VSG.index(3.0), model_power.PMOS_VSD.index(-0.5)
    assert table[row][column] == pytest.approx(1.5e-3)
    assert model_power.on_resistance([-v for v in model_power.PMOS_VSD[::-1]], table[row][::-1]) == pytest.approx(
        1 / 3e-3)


def test_high_side_table_needs_every_point(tmp_path):
    write_table(tmp_path / "high_side.txt", {"v-sweep": np.array([6.0, 5.95]), "v(ac1)": np.array([6.0, 5.95]),
                                             "v(ac2)": np.array([6.0, 6.0]), "i(vac1)": np.array([0.0, 0.0])})
    with pytest.raises(spice.SpiceError, match="no point"):
        model_power.high_side_table(str(tmp_path))


def node_record(supply, own, mutual, static=10e-6, step=0.1e-9):
    """Currents into both nodes for the swings of the node bench, with a static current at 0 V."""
    swing = model_power.SWING_TIME
    time = np.arange(0, model_power.SWINGS["rise2"] + swing + 2e-9, step)
    voltage = {}
    for node in "12":
        fall, rise = model_power.SWINGS[f"fall{node}"], model_power.SWINGS[f"rise{node}"]
        voltage[node] = np.interp(time, [0, fall, fall + swing, rise, rise + swing], [supply, supply, 0, 0, supply])
    slope = {node: np.gradient(voltage[node], time) for node in "12"}
    record = {"time": time}
    for node, other in (("1", "2"), ("2", "1")):
        leak = static * (1 - voltage[node] / supply)
        record[f"i(vm{node})"] = own * slope[node] - mutual * slope[other] + leak
    return record


def test_capacitances_from_the_swings():
    own, mutual = model_power.capacitances(node_record(3.0, 2.7e-12, 0.9e-12), 3.0)
    assert own == pytest.approx(2.7e-12, rel=1e-3)
    assert mutual == pytest.approx(0.9e-12, rel=1e-3)


def test_node_tables_need_every_supply(tmp_path):
    write_table(tmp_path / "nodes_0.txt", node_record(2.0, 2.7e-12, 0.9e-12))
    with pytest.raises(spice.SpiceError):
        model_power.node_tables(str(tmp_path))


def supply_record(supply, full, ctl=100e-6, drive=5e-12, logic=1e-12, step=0.2e-9):
    """Steady currents over the supply bench: a constant vctl current, and per period one gate pulse on each
    switch with a charge pulse of drive from its vdrv and logic from vdd18."""
    period = model_power.PERIOD
    time = np.arange(0, model_power.MEASURE_START + period + 1e-9, step)
    record = {"time": time, "i(vmctl)": np.full_like(time, ctl), "i(vmdd)": np.full_like(time, logic / period)}
    for side, delay in (("1", 0.0), ("2", period / 2)):
        phase = (time - model_power.CONDUCTION_START - delay) % period
        gate = np.where((phase > 10e-9) & (phase < period / 2 - 5e-9), supply, 0.0)
        pulse = (phase > 10e-9) & (phase < 12e-9)
        record[f"i(vmdrv{side})"] = np.where(pulse, drive / 2e-9, 0.0)
        record[f"v(xsw{side}.ga)"] = gate
        record[f"v(xsw{side}.gb)"] = gate if full else np.zeros_like(time)
    return record


def test_supply_charges_per_period():
    current, drive, logic = model_power.supply_charges(supply_record(3.0, True), 3.0, True)
    assert current == pytest.approx(100e-6, rel=1e-6)
    assert drive == pytest.approx(5e-12, rel=0.01)
    assert logic == pytest.approx(1e-12, rel=1e-6)


def test_supply_charges_refuse_a_switch_that_never_turned_off():
    record = supply_record(3.0, False)
    record["v(xsw2.ga)"] = np.full_like(record["time"], 3.0)
    with pytest.raises(spice.SpiceError, match="switch 2"):
        model_power.supply_charges(record, 3.0, False)
    with pytest.raises(spice.SpiceError, match="switch 1"):
        model_power.supply_charges(supply_record(3.0, False), 3.0, True)


def test_supply_tables_refuse_a_garbled_table(tmp_path):
    for name in model_power.RANGES:
        for index, supply in enumerate(model_power.SUPPLIES):
            write_table(tmp_path / f"supply_{name}_{index}.txt", supply_record(supply, name == "full"))
    assert model_power.supply_tables(str(tmp_path))["q_drv_light"] == pytest.approx([5e-12] * 4, rel=0.01)
    path = tmp_path / "supply_light_2.txt"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(spice.SpiceError):
        model_power.supply_tables(str(tmp_path))


def test_switch_tables_read_both_ranges(tmp_path):
    columns = SWITCH_COLUMNS[1:]
    drain = np.array(model_power.grid(-1.2, 6.0, 0.05))
    write_table(tmp_path / "switch_off.txt", {"v-sweep": drain, "v(drain)": drain, "i(vd)": -1e-9 * drain,
                                              "v(xdut.ga)": 0 * drain, "v(xdut.gb)": 0 * drain})
    for name, full in model_power.RANGES.items():
        for index, drive in enumerate(model_power.GATE_DRIVES):
            record = switch_record(drive * (1 + full) / 10, 1e-12, drive, full)
            write_table(tmp_path / f"switch_{name}_{index}.txt", {key: record[key] for key in ["time"] + columns})
    values = model_power.switch_tables(str(tmp_path))
    at = model_power.SWITCH_DRAINS.index(0.5)
    assert values["nmos_full"][2][at] == pytest.approx(0.3, abs=1e-9)
    assert values["nmos_light"][2][at] == pytest.approx(0.15, abs=1e-9)
    assert values["nmos_off"][model_power.OFF_DRAINS.index(6.0)] == pytest.approx(6e-9)

    (tmp_path / "switch_light_6.txt").unlink()
    with pytest.raises(spice.SpiceError):
        model_power.switch_tables(str(tmp_path))


def test_on_resistance_refuses_a_falling_table():
    drains = model_power.SWITCH_DRAINS
    assert model_power.on_resistance(drains, [v / 2.0 for v in drains]) == pytest.approx(2.0)
    with pytest.raises(spice.SpiceError):
        model_power.on_resistance(drains, [-v / 2.0 for v in drains])


@pytest.mark.parametrize("deck, names", [
    (model_power.switch_deck, ["switch_off.txt"] + [f"switch_{name}_{index}.txt" for name in model_power.RANGES
                                                    for index in range(len(model_power.GATE_DRIVES))]),
    (model_power.high_side_deck, ["high_side.txt"]),
    (model_power.nodes_deck, [f"nodes_{index}.txt" for index in range(len(model_power.SUPPLIES))]),
    (model_power.supply_deck, [f"supply_{name}_{index}.txt" for name in model_power.RANGES
                               for index in range(len(model_power.SUPPLIES))]),
])
def test_every_deck_writes_the_tables_its_reader_opens(deck, names):
    text = deck({"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8, "vrect": 3.0})
    written = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")]
    assert written == names
    assert "set num_threads=1" in text
