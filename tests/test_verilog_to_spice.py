"""Tests of scripts/verilog_to_spice.py."""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verilog_to_spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

spec = importlib.util.spec_from_file_location("verilog_to_spice", ROOT / "scripts" / "verilog_to_spice.py")
v2s = importlib.util.module_from_spec(spec)
spec.loader.exec_module(v2s)


def run(tmp_path, verilog, liberty=True):
    netlist = tmp_path / "tiny.v"
    netlist.write_text(verilog)
    output = tmp_path / "tiny.spice"
    args = [str(netlist), "--cells", str(CASES / "cells.spice"), "-o", str(output)]
    if liberty:
        args += ["--liberty", str(CASES / "cells.lib")]
    return v2s.main(args), output


def tiny():
    return (CASES / "tiny.v").read_text()


def test_known_netlist(tmp_path):
    status, output = run(tmp_path, tiny())
    assert status == 0
    assert output.read_text() == (CASES / "tiny.spice").read_text()


def test_kit_pin_order():
    pins = v2s.read_cell_pins(KIT_CELLS)
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__nand2b_1"] == ["A_N", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_cell_missing_from_kit(tmp_path, capsys):
    status, output = run(tmp_path, tiny().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_16"))
    assert status == 1
    assert "sky130_fd_sc_hd__inv_16 is not in the kit" in capsys.readouterr().err
    assert not output.exists()


def test_missing_input_pin(tmp_path, capsys):
    status, _ = run(tmp_path, tiny().replace("    .B(d[0]),\n", ""))
    assert status == 1
    assert "pin B of _3_ is not connected" in capsys.readouterr().err


def test_floating_output_needs_liberty(tmp_path, capsys):
    status, _ = run(tmp_path, tiny(), liberty=False)
    assert status == 1
    assert "pin LO of _6_ is not connected" in capsys.readouterr().err


def test_unknown_pin(tmp_path, capsys):
    status, _ = run(tmp_path, tiny().replace(".CLK(clk)", ".CK(clk)"))
    assert status == 1
    assert "has no pin CK" in capsys.readouterr().err


def test_garbled_line(tmp_path, capsys):
    status, _ = run(tmp_path, tiny().replace("    .D(_1_),", "    .D(_1_) ,, #"))
    assert status == 1
    assert "tiny.v:25: cannot read '#'" in capsys.readouterr().err


def test_missing_semicolon(tmp_path, capsys):
    status, _ = run(tmp_path, tiny().replace("  wire _1_;", "  wire _1_"))
    assert status == 1
    assert "tiny.v:13: expected ','" in capsys.readouterr().err


def test_constant_is_refused(tmp_path, capsys):
    status, _ = run(tmp_path, tiny().replace(".A(one)", ".A(1'h1)"))
    assert status == 1
    assert "constant on pin A of _7_" in capsys.readouterr().err


def test_shorted_ports(tmp_path, capsys):
    status, _ = run(tmp_path, tiny().replace("assign q[0] = \\u0.mid ;", "assign q[0] = nq;"))
    assert status == 1
    assert "are one net" in capsys.readouterr().err
