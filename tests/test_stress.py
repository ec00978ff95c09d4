"""Short tests of the device-voltage post."""

import numpy as np
import pytest

from gelpatch import stress
from gelpatch.stress import StressError

NETLIST = """* two levels
.subckt pair a b top gnd
XMP1 a b top top sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=600 nf=60 ad='int((nf+1)/2) * W/nf * 0.29'
XMN1 a inner gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10
XMT inner a gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends pair
.subckt core p q r gnd
xhalf p q r gnd pair
.ends core
xdut n1 n2 out 0 core
"""


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray(rows, dtype=np.float64).tobytes())


def devices_of(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    return stress.thick_devices(stress.logical_lines(deck), "xdut")


def test_nodes_follow_the_hierarchy(tmp_path):
    devices = devices_of(tmp_path)
    assert devices == [("xdut.xhalf.xmp1", "n1", "n2", "out"), ("xdut.xhalf.xmn1", "n1", "xdut.xhalf.inner", "0")]


def test_worst_voltage_and_its_device(tmp_path):
    devices = devices_of(tmp_path)
    time = np.linspace(0, 1e-6, 101)
    waves = {"time": time, "n1": 4.8 * np.ones_like(time), "n2": -0.9 * np.sin(2e7 * time),
             "out": 4.8 * np.ones_like(time), "xdut.xhalf.inner": 1.0 * np.ones_like(time)}
    worst = stress.worst_voltages(waves, devices)
    assert worst["vgs"][0] == pytest.approx(4.8 + 0.9 * np.max(np.sin(2e7 * time)), rel=1e-9)
    assert worst["vgs"][1] == "xdut.xhalf.xmp1"
    assert worst["vds"] == (pytest.approx(4.8), "xdut.xhalf.xmn1")

    # the same worst comes out with the devices in the other order
    assert stress.worst_voltages(waves, devices[::-1])["vgs"][1] == "xdut.xhalf.xmp1"


def test_raw_round_trip(tmp_path):
    path = tmp_path / "stress.raw"
    write_raw(path, ["time", "v(a)", "b"], [[0, 1, 2], [1, 3, -4]])
    waves = stress.read_raw(path)
    assert list(waves["v(a)"]) == [1, 3]
    assert stress.node(waves, "a")[1] == 3
    assert stress.node(waves, "b")[1] == -4


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "stress.raw"
    write_raw(path, ["time", "a"], [[0, 1], [1, 2]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(StressError):
        stress.read_raw(path)


def test_missing_node_fails(tmp_path):
    devices = devices_of(tmp_path)
    with pytest.raises(StressError):
        stress.worst_voltages({"time": np.zeros(3), "n1": np.zeros(3)}, devices)


def test_missing_files_fail(tmp_path):
    assert stress.main(["stress", str(tmp_path)]) == 1
    (tmp_path / "run.sp").write_text(NETLIST)
    assert stress.main(["stress", str(tmp_path)]) == 1
