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


# OPENROAD'S LAYOUT NETLIST
LIBERTY = os.path.join(CASES, "cells.lib")
EXPECTED_LAYOUT = [
    ".subckt ashmod_ctrl vdd vss clk en y bias_en rst rsh valid bs",
    "Xclkbuf_0_clk clknet_0_clk clk vdd vss sg13g2_buf_1",
    "Xclkload0 nc_clkload0_Y clknet_0_clk vdd vss sg13g2_inv_1",
    "Xcnt_0___DFFE_PN0P_ cnt_0 clknet_0_clk net en vdd vss sg13g2_dfrbpq_1",
    "Xcnt_0___DFFE_PN0P__1 net vdd vss sg13g2_tiehi",
    "Xbs__DFF_PN0_ bs clknet_0_clk y en vdd vss sg13g2_dfrbpq_1",
    "Xoutput4 bias_en en vdd vss sg13g2_buf_1",
    "X_28_ rst cnt_0 vdd vss sg13g2_inv_1",
    "X_29_ rsh rst vdd vss sg13g2_inv_1",
    "Xoutput8 valid rsh vdd vss sg13g2_buf_1",
    "XANTENNA_1 cnt_0 vdd vss sg13g2_antennanp",
    "XFILLER_0_0 vdd vss sg13g2_fill_1",
    ".ends ashmod_ctrl",
]


def layout():
    with open(os.path.join(CASES, "openroad.v")) as f:
        return f.read()


def test_layout_netlist_exact_lines(tmp_path):
    # escaped names, a fill cell on the supplies alone, an antenna diode, and the dummy load's open output
    r, out = run(tmp_path, netlist=os.path.join(CASES, "openroad.v"), extra=("--liberty", LIBERTY))
    assert r.returncode == 0, r.stderr
    lines = [l for l in out.read_text().splitlines() if not l.startswith("*")]
    assert lines == EXPECTED_LAYOUT


def test_origin_in_header(tmp_path):
    r, out = run(tmp_path, netlist=os.path.join(CASES, "openroad.v"),
                 extra=("--liberty", LIBERTY, "--origin", "the flow's final layout"))
    assert r.returncode == 0, r.stderr
    assert "from the flow's final layout." in out.read_text().splitlines()[0]


def test_output_pins_from_liberty():
    outputs = ctrl_spice.read_output_pins(LIBERTY)
    assert outputs == {"sg13g2_inv_1": {"Y"}, "sg13g2_dfrbpq_1": {"Q"}, "sg13g2_buf_1": {"X"}, "sg13g2_fill_1": set()}


def test_open_output_without_liberty_fails(tmp_path):
    r, out = run(tmp_path, netlist=os.path.join(CASES, "openroad.v"))
    assert r.returncode != 0 and not out.exists()
    assert "clkload0: pin Y" in r.stderr


@pytest.mark.parametrize("garble", [
    (".A(clknet_0_clk));\n sg13g2_dfrbpq_1", ".A());\n sg13g2_dfrbpq_1"),            # an input left open
    ("    .D(y),\n", ""),                                                            # an input left out
])
def test_inputs_stay_required_with_liberty(tmp_path, garble):
    old, new = garble
    text = layout()
    assert old in text
    r, out = run(tmp_path, netlist_text=text.replace(old, new), extra=("--liberty", LIBERTY))
    assert r.returncode != 0 and not out.exists()


@pytest.mark.parametrize("garble", [
    ("sg13g2_inv_1 _29_ (.Y(rsh),\n    .A(rst));",                                 # nets cnt[0] and cnt_0
     "sg13g2_inv_1 _29_ (.Y(rsh),\n    .A(cnt_0));"),
    ("sg13g2_inv_1 _29_ (.Y(rsh),\n    .A(rst));",                                 # nets net and NET
     "sg13g2_inv_1 _29_ (.Y(rsh),\n    .A(NET));"),
    ("sg13g2_inv_1 _29_", "sg13g2_inv_1 _28_"),                                      # two instances _28_
    ("sg13g2_buf_1 output8", "sg13g2_buf_1 \\clkbuf_0$clk "),                        # clkbuf_0_clk twice
])
def test_names_equal_in_spice_fail(tmp_path, garble):
    old, new = garble
    text = layout()
    assert old in text
    r, out = run(tmp_path, netlist_text=text.replace(old, new), extra=("--liberty", LIBERTY))
    assert r.returncode != 0 and not out.exists()
    assert "ctrl_spice:" in r.stderr


@pytest.mark.parametrize("garble", [
    ("sg13g2_inv_1 _29_", "sg13g2_inv_1 \\_29_ "),                                   # escaped, the same name
    (" wire net;", " wire net;\n wire \\net[1] ;"),                                  # a declaration alone
])
def test_equal_names_written_alike_pass(tmp_path, garble):
    old, new = garble
    text = layout()
    assert old in text
    r, out = run(tmp_path, netlist_text=text.replace(old, new), extra=("--liberty", LIBERTY))
    assert r.returncode == 0, r.stderr
