"""Tests of scripts/gates_to_xspice.py."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gates_to_xspice", ROOT / "scripts" / "gates_to_xspice.py")
g2x = importlib.util.module_from_spec(spec)
spec.loader.exec_module(g2x)

PINS = ["vdd18", "gnd", "clk", "rst_n", "a", "b", "y0", "y1"]


def netlist(cells):
    """A two-bit module: y[0] = a AND NOT b through a flop, y[1] = a XOR b."""
    ports = {
        "clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
        "a": {"direction": "input", "bits": [4]}, "b": {"direction": "input", "bits": [5]},
        "y": {"direction": "output", "bits": [6, 7]},
    }
    return {"modules": {"tiny": {"ports": ports, "cells": cells}}}


def good_cells():
    return {
        "g1": {"type": "$_ANDNOT_", "connections": {"A": [4], "B": [5], "Y": [8]}},
        "g2": {"type": "$_XOR_", "connections": {"A": [4], "B": [5], "Y": [7]}},
        "f1": {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": [8], "Q": [6], "R": [3]}},
    }


def test_known_answer():
    text = g2x.convert(netlist(good_cells()), "tiny", PINS, "buf")
    lines = text.splitlines()
    assert lines[0] == ".subckt tiny vdd18 gnd clk rst_n a b y0 y1"
    assert "ain [clk rst_n a b] [d_clk d_rst_n d_a d_b] tiny_in" in lines
    # bit 0 of the bus is the first in Yosys's list, so the flop drives y0
    assert any(line.endswith("d_n8 d_clk logic_zero ~d_rst_n d_y0 NULL tiny_dff") for line in lines)
    assert any(line.endswith("[d_a ~d_b] d_n8 tiny_and") for line in lines)
    assert any(line.endswith("[d_a d_b] d_y1 tiny_xor") for line in lines)
    assert "aout [d_y0 d_y1] [a_y0 a_y1] tiny_out" in lines
    assert "xbuf_y1 a_y1 gnd gnd vdd18 vdd18 y1 buf" in lines
    assert lines[-1] == ".ends tiny"


def test_set_flop_uses_set_pin():
    cells = good_cells()
    cells["f1"]["type"] = "$_DFF_PN1_"
    text = g2x.convert(netlist(cells), "tiny", PINS, "buf")
    assert "d_n8 d_clk ~d_rst_n logic_zero d_y0 NULL tiny_dff" in text


def test_unknown_cell_fails():
    cells = good_cells()
    cells["g3"] = {"type": "$_MUX_", "connections": {"A": [4], "B": [5], "S": [2], "Y": [9]}}
    with pytest.raises(g2x.NetlistError, match="MUX"):
        g2x.convert(netlist(cells), "tiny", PINS, "buf")


def test_missing_pin_fails():
    cells = good_cells()
    del cells["g2"]["connections"]["B"]
    with pytest.raises(g2x.NetlistError, match="lacks pin"):
        g2x.convert(netlist(cells), "tiny", PINS, "buf")


def test_port_mismatch_fails():
    with pytest.raises(g2x.NetlistError, match="no port y2"):
        g2x.convert(netlist(good_cells()), "tiny", PINS + ["y2"], "buf")
    with pytest.raises(g2x.NetlistError, match="no pin for y1"):
        g2x.convert(netlist(good_cells()), "tiny", PINS[:-1], "buf")


def test_constant_one_fails():
    cells = good_cells()
    cells["g1"]["connections"]["B"] = ["1"]
    with pytest.raises(g2x.NetlistError, match="constant 1"):
        g2x.convert(netlist(cells), "tiny", PINS, "buf")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"modules": {"tiny": ')
    assert g2x.main([str(path), "--top", "tiny", "--pins", " ".join(PINS), "-o", str(tmp_path / "out.spice")]) == 1
    path.write_text(json.dumps(netlist(good_cells())))
    assert g2x.main([str(path), "--top", "other", "--pins", " ".join(PINS), "-o", str(tmp_path / "out.spice")]) == 1
    assert g2x.main([str(path), "--top", "tiny", "--pins", " ".join(PINS), "-o", str(tmp_path / "out.spice")]) == 0
