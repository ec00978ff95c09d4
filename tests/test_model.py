import copy
import math
import pathlib
import subprocess

import numpy as np
import pytest

from gelpatch import model

VR = [2.0, 3.0, 4.0, 5.0]


def figures(switch_ohm=1.5, pmos_ohm=4.0, ideal=False):
    """Block figures of a made-up bridge: resistive channels and diodes of 0.1 ohm above 0.6 V.

    With ideal set, the switches never conduct and the diodes are ideal (0.1 ohm from 0 V), and nothing draws
    control power: an ideal diode bridge.
    """
    knee = 0.0 if ideal else 0.6

    def diode(v):
        return max(v - knee, 0.0) / 0.1

    vgs = [2.0, 3.0, 4.0, 5.0]
    vds = [round(-1 + 0.05 * k, 3) for k in range(41)]
    on = [[(0.0 if ideal else v * g / (3.0 * switch_ohm / 2)) - diode(-v) for v in vds] for g in vgs]
    half = [[(0.0 if ideal else v * g / (3.0 * switch_ohm)) - diode(-v) for v in vds] for g in vgs]
    off_vds = [round(-1.2 + 0.05 * k, 3) for k in range(145)]
    vsg = [round(-1 + 0.25 * k, 3) for k in range(29)]
    vsd = [round(-1 + 0.05 * k, 3) for k in range(40)] + [round(1 + 0.25 * k, 3) for k in range(21)]

    def pmos(gate, drain):
        channel = 0.0 if ideal or gate <= 0.8 else -drain * gate / (3.0 * pmos_ohm)
        return channel + diode(-drain)

    control = 0.0 if ideal else 1.0
    power = {
        "nmos_vgs": vgs, "nmos_vds": vds, "nmos_full": on, "nmos_light": half,
        "nmos_off_vds": off_vds, "nmos_off": [-diode(-v) for v in off_vds],
        "pmos_vsg": vsg, "pmos_vsd": vsd, "pmos": [[pmos(g, d) for d in vsd] for g in vsg],
        "cap_vr": VR, "c_self": [0.05e-12 if ideal else 3e-12] * 4, "c_couple": [0.0 if ideal else 0.5e-12] * 4,
        "ctl_vr": VR, "i_vctl_full": [control * 150e-6] * 4, "i_vctl_light": [control * 80e-6] * 4,
        "q_drv_full": [control * 10e-12] * 4, "q_drv_light": [control * 5e-12] * 4,
        "q_vdd18_full": [control * 1e-12] * 4, "q_vdd18_light": [control * 1e-12] * 4,
    }
    timing = {
        "offset_full": 0.0, "offset_light": 0.0, "t_cmp_fall_full": 2e-9, "t_cmp_fall_light": 3e-9,
        "t_cmp_rise_full": 2e-9, "t_cmp_rise_light": 3e-9, "t_replica_full": 2e-9, "t_replica_light": 3e-9,
        "drv_vr": VR, "t_qual_full": 7e-9, "t_qual_light": 7e-9, "t_on_full": [9e-9] * 4, "t_on_light": [9e-9] * 4,
        "t_off_full": [2e-9] * 4, "t_off_light": [2e-9] * 4, "t_done_full": [3e-9] * 4, "t_done_light": [4e-9] * 4,
        "t_arm": 12e-9, "t_latch_rise": 1e-9, "t_latch_fall": 1e-9,
        "dline_codes": [0, 127], "d_rise": [10e-9, 73.5e-9], "d_fall": [10e-9, 73.5e-9],
        "i_vdd18_line": control * 50e-6,
    }
    return power, timing


def test_ideal_bridge_at_low_current_peaks_at_the_emf():
    # an ideal bridge with almost no load charges the output to the EMF's peak, with no loss of its own
    power, timing = figures(ideal=True)
    point = model.balance(power, timing, 4.0, 1e6, True, 64, 1.8, vout=3.9, warm=8, measured=4)
    assert point.vout == pytest.approx(4.0, rel=0.01)
    assert point.eff_pct == pytest.approx(100.0, abs=1.0)


def test_twice_a_resistance_costs_efficiency():
    # at code 100 the switch conducts until about 7.6 ns before the current zero
    def point(**resistances):
        power, timing = figures(**resistances)
        return model.balance(power, timing, 4.0, 300.0, True, 100, 1.8, vout=3.0, warm=6, measured=2)

    base = point()
    for resistances, cost in (({"pmos_ohm": 8.0}, 1.0), ({"switch_ohm": 3.0}, 0.2)):
        worse = point(**resistances)
        assert worse.eff_pct < base.eff_pct - cost
        assert worse.vout < base.vout


def test_missing_figure_fails():
    power, timing = figures()
    del power["nmos_full"]
    with pytest.raises(model.ModelError, match="nmos_full"):
        model.Blocks(power, timing, True, 3.0, 1.8)


@pytest.mark.parametrize("bad", [math.nan, "3e-9", None])
def test_garbled_figure_fails(bad):
    power, timing = figures()
    timing["t_cmp_fall_full"] = bad
    with pytest.raises(model.ModelError, match="t_cmp_fall_full"):
        model.Blocks(power, timing, True, 3.0, 1.8)


def test_garbled_table_fails():
    power, timing = figures()
    power["pmos"] = copy.deepcopy(power["pmos"])
    power["pmos"][3].pop()
    with pytest.raises(model.ModelError):
        model.Blocks(power, timing, True, 3.0, 1.8)


def test_table_slopes():
    curve = model.Curve([0.0, 1.0, 3.0], [0.0, 2.0, 3.0])
    assert curve.slope(0.5) == (1.0, 2.0)
    assert curve.slope(2.0) == (2.5, 0.5)
    assert curve(4.0) == pytest.approx(3.5)
    surface = model.Surface([0.0, 1.0], [0.0, 2.0], [[0.0, 4.0], [1.0, 5.0]])
    assert surface(0.5, 1.0) == pytest.approx((2.5, 1.0, 2.0))


def run_logic(target, periods=60):
    """The logic against a plant whose turn-off is late above the target code."""
    logic = model.Logic(full=True)
    codes = []
    for _ in range(periods):
        logic.td_rise()
        logic.strobe(2, below=logic.code <= target)
        logic.gate_on(1)
        logic.td_fall()
        logic.strobe(1, below=logic.code <= target)
        logic.gate_on(2)
        codes.append(logic.code)
    return logic, codes


@pytest.mark.parametrize("target", [3, 40, 77, 100, 125])
def test_search_finds_the_target(target):
    logic, codes = run_logic(target)
    assert logic.locked
    assert target - 1 <= min(codes[-20:]) and max(codes[-20:]) <= target + 1
    assert model.lock_cycle(np.asarray(codes)) <= 50


def test_no_turn_on_reads_early():
    # a window with no turn-on is never late, so the search climbs to the top
    logic = model.Logic(full=True)
    for _ in range(60):
        logic.td_rise()
        logic.strobe(2, below=False)
        logic.td_fall()
        logic.strobe(1, below=False)
    assert logic.code == model.CODE_TOP


def test_logic_follows_the_rtl(tmp_path):
    # the same random turn-ons and samples through the RTL in Icarus and through the model's logic
    random = __import__("random").Random(7)
    events = []
    for _ in range(160):
        events.append(("td", 1))
        if random.random() < 0.9:
            events.append(("strobe2", random.random() < 0.5))
        if random.random() < 0.85:
            events.append(("gate1", 1))
        events.append(("td", 0))
        if random.random() < 0.9:
            events.append(("strobe1", random.random() < 0.5))
        if random.random() < 0.85:
            events.append(("gate2", 1))
    (tmp_path / "events.txt").write_text("".join(f"{name} {int(value)}\n" for name, value in events))
    root = pathlib.Path(__file__).resolve().parent.parent
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "harness.vvp"), str(root / "rtl" / "dll_ctrl.sv"),
                    str(root / "tests" / "cases" / "model_logic" / "harness.sv")], check=True)
    printed = subprocess.run(["vvp", "-n", "harness.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    rtl = [tuple(int(word) for word in line.split()[1:]) for line in printed.stdout.splitlines()
           if line.startswith("code ")]

    logic = model.Logic(full=True)
    python = []
    for name, value in events:
        if name == "td" and value:
            logic.td_rise()
            python.append((logic.code, int(logic.locked)))
        elif name == "td":
            logic.td_fall()
        elif name.startswith("strobe"):
            logic.strobe(int(name[-1]), below=bool(value))
        else:
            logic.gate_on(int(name[-1]))
    assert len(rtl) == 160
    assert python == rtl
