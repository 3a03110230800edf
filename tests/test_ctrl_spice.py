"""Short tests of the sequencer's SPICE writer (scripts/ctrl_spice.py): a known netlist, and inputs that must fail."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "ctrl_spice.py")
CASES = os.path.join(HERE, "cases", "ctrl_spice")
CELLS = os.path.join(CASES, "cells.spice")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import ctrl_spice  # noqa: E402

EXPECTED = [
    ".subckt ashmod_ctrl vdd vss clk en y bias_en rst rsh valid bs",
    "X_10_ q_1 clk _1_ en vdd vss sg13g2_dfrbpq_1",
    "X_11_ rst q_1 vdd vss sg13g2_inv_1",
    "X_12_ bias_en en vdd vss sg13g2_buf_1",
    "X_13_ _1_ vdd vss sg13g2_tiehi",
    "X_14_ bs clk y en vdd vss sg13g2_dfrbpq_1",
    "X_15_ rsh rst vdd vss sg13g2_inv_1",
    "X_16_ valid rsh vdd vss sg13g2_buf_1",
    ".ends ashmod_ctrl",
]


def run(tmp_path, netlist_text=None, netlist=None, cells=CELLS, extra=()):
    if netlist is None:
        netlist = tmp_path / "in.v"
        netlist.write_text(netlist_text)
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, SCRIPT, str(netlist), str(cells), str(out), *extra],
                       capture_output=True, text=True)
    return r, out


def small():
    with open(os.path.join(CASES, "small.v")) as f:
        return f.read()


def test_known_netlist_exact_lines(tmp_path):
    r, out = run(tmp_path, netlist=os.path.join(CASES, "small.v"))
    assert r.returncode == 0, r.stderr
    lines = [l for l in out.read_text().splitlines() if not l.startswith("*")]
    assert lines == EXPECTED


def test_kit_pin_order_not_verilog_order():
    # the flop's pins are written Q CLK D RESET_B (kit order), whatever order the Verilog names them in
    text = small().replace("    .CLK(clk),\n    .D(_1_),\n    .Q(q[1]),\n    .RESET_B(en)",
                           "    .RESET_B(en),\n    .Q(q[1]),\n    .D(_1_),\n    .CLK(clk)")
    spice = ctrl_spice.to_spice(text, ctrl_spice.read_kit_pins(CELLS), "ashmod_ctrl",
                                ctrl_spice.DEFAULT_PORTS.split())
    assert "X_10_ q_1 clk _1_ en vdd vss sg13g2_dfrbpq_1" in spice.splitlines()


def test_missing_netlist_fails(tmp_path):
    r, out = run(tmp_path, netlist=tmp_path / "nothing.v")
    assert r.returncode != 0 and not out.exists()


def test_missing_kit_file_fails(tmp_path):
    r, out = run(tmp_path, netlist=os.path.join(CASES, "small.v"), cells=tmp_path / "nocells.spice")
    assert r.returncode != 0 and not out.exists()


@pytest.mark.parametrize("garble", [
    ("endmodule", ""),                                  # truncated file
    ("sg13g2_inv_1 _11_", "sg13g2_inv_9 _11_"),         # a cell the kit does not have
    (".Y(rst)", ".Z(rst)"),                              # a pin the cell does not have
    ("    .D(y),\n", ""),                                # a pin left out
    (".D(_1_)", ".D(1'h1)"),                             # a constant on a pin
    ("assign valid = _v_;", "assign valid = rst;"),     # two ports joined by an assign
    ("module ashmod_ctrl(", "module other("),           # wrong module
    ("input y;", "input y;\n  garbage here;"),          # an unreadable statement
    ("valid, bs)", "valid, bs, extra)"),               # a port list unlike the one asked for
])
def test_garbled_input_fails(tmp_path, garble):
    old, new = garble
    text = small()
    assert old in text
    r, out = run(tmp_path, netlist_text=text.replace(old, new))
    assert r.returncode != 0 and not out.exists()
    assert "ctrl_spice:" in r.stderr
