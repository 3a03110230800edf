"""Tests of the ctrl_tb command bench (scripts/ctrl_tb.py): its reading of the benches' output, and the whole script
on the RTL and on wrong copies of it, each synthesised as make ctrl does."""
import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
SCRIPT = os.path.join(ROOT, "scripts", "ctrl_tb.py")
CASES = os.path.join(HERE, "cases", "ctrl_tb")
RTL = os.path.join(ROOT, "rtl", "ashmod_ctrl.sv")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ctrl_tb  # noqa: E402

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


# BENCH OUTPUT
def test_counts_read_exactly():
    assert ctrl_tb.read_counts(case("tb_three_failures.log"), "ctrl_tb") == (4020, 3)
    assert ctrl_tb.read_counts(case("reset_two_unknown.log"), "ctrl_reset") == (516, 2)


def test_garbled_count_fails():
    with pytest.raises(ctrl_tb.BenchError, match="unparsed count line"):
        ctrl_tb.read_counts(case("tb_garbled.log"), "ctrl_tb")


def test_truncated_output_fails():
    with pytest.raises(ctrl_tb.BenchError, match="without its final count line"):
        ctrl_tb.read_counts(case("tb_truncated.log"), "ctrl_tb")


def test_count_unlike_listed_lines_fails():
    text = case("tb_three_failures.log").replace("3 failures", "2 failures")
    with pytest.raises(ctrl_tb.BenchError, match="counted 2 failures but listed 3"):
        ctrl_tb.read_counts(text, "ctrl_tb")


def test_no_checks_and_two_count_lines_fail():
    with pytest.raises(ctrl_tb.BenchError, match="no checks"):
        ctrl_tb.read_counts("ctrl_tb end: 0 checks, 0 failures\n", "ctrl_tb")
    with pytest.raises(ctrl_tb.BenchError, match="2 final count lines"):
        ctrl_tb.read_counts("ctrl_tb end: 9 checks, 0 failures\n" * 2, "ctrl_tb")


def test_the_other_bench_line_is_not_taken():
    with pytest.raises(ctrl_tb.BenchError, match="without its final count line"):
        ctrl_tb.read_counts(case("reset_two_unknown.log"), "ctrl_tb")


# KIT CELL MODELS
def test_cell_models_drop_ifnone_edge_paths_alone(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "sg13g2_stdcell.v").write_text("\n".join([
        "module cell (X, A, B);",
        "\tspecify",
        "\t\tif (B == 1'b0)",
        "\t\t\t(posedge A => (X : A)) = (0.0,0.0);",
        "\t\tifnone ",
        "\t\t\t(posedge A => (X : A)) = (0.0,0.0);",
        "\t\tifnone",
        "\t\t\t(negedge A => (X:A)) = (0.0,0.0);",
        "\t\tifnone",
        "\t\t\t(B => X) = (0.0,0.0);",
        "\tendspecify",
        "endmodule",
    ]) + "\n")
    (kit / "sg13g2_udp.v").write_text("primitive p (q, a); output q; input a; table 0 : 0; 1 : 1; endtable endprimitive\n")
    copy, primitives = ctrl_tb.cell_models(str(kit), str(tmp_path))
    lines = open(copy).read().splitlines()
    assert "without its 2 ifnone edge-sensitive paths" in lines[0]
    assert lines[1:] == ["module cell (X, A, B);", "\tspecify", "\t\tif (B == 1'b0)",
                         "\t\t\t(posedge A => (X : A)) = (0.0,0.0);", "\t\tifnone", "\t\t\t(B => X) = (0.0,0.0);",
                         "\tendspecify", "endmodule"]
    assert primitives == str(kit / "sg13g2_udp.v")


def test_missing_cell_models_fail(tmp_path):
    with pytest.raises(ctrl_tb.BenchError, match="cell models are missing"):
        ctrl_tb.cell_models(str(tmp_path), str(tmp_path))


# WHOLE SCRIPT
def synthesised(tmp_path, rtl_text):
    # a copy of the RTL and of make ctrl's synthesis scripts, which take the RTL beside them
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "scripts").mkdir()
    for name in ("ctrl_synth.sh", "ctrl_synth.ys", "ctrl_spice.py"):
        shutil.copy(os.path.join(ROOT, "scripts", name), copy / "scripts" / name)
    rtl = copy / "rtl" / "ashmod_ctrl.sv"
    rtl.write_text(rtl_text)
    build = copy / "build"
    result = subprocess.run(["bash", str(copy / "scripts" / "ctrl_synth.sh"), str(build)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return rtl, build / "ashmod_ctrl.v"


def bench(tmp_path, rtl, netlist, routed=None, env=None):
    # the routed view takes the synthesised netlist unless a test gives another
    routed = netlist if routed is None else routed
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "run"), "--rtl", str(rtl), "--netlist",
                             str(netlist), "--routed", str(routed)], capture_output=True, text=True, env=env)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout holds more than figures: {line!r}"
        found[match.group(1)] = int(match.group(2))
    return result, found


def rtl_text():
    with open(RTL) as text:
        return text.read()


def wrong(old, new):
    text = rtl_text()
    assert text.count(old) == 1, f"the RTL no longer holds {old!r}"
    return text.replace(old, new)


def test_rtl_passes(tmp_path):
    rtl, netlist = synthesised(tmp_path, rtl_text())
    result, found = bench(tmp_path, rtl, netlist)
    assert result.returncode == 0, result.stderr
    assert found == {"failures_rtl": 0, "failures_gates": 0, "failures_routed": 0, "unknown_outputs_rtl": 0,
                     "unknown_outputs_gates": 0, "unknown_outputs_routed": 0, "failures": 0, "unknown_outputs": 0}


def test_wrong_routed_netlist_fails_in_its_view_alone(tmp_path):
    good_rtl, good_netlist = synthesised(tmp_path / "good", rtl_text())
    _, bad_netlist = synthesised(tmp_path / "bad", wrong("4'd13", "4'd14"))
    result, found = bench(tmp_path, good_rtl, good_netlist, routed=bad_netlist)
    assert result.returncode == 0, result.stderr
    assert found["failures_rtl"] == 0
    assert found["failures_gates"] == 0
    assert found["failures_routed"] > 0
    assert found["failures"] == found["failures_routed"]


@pytest.mark.parametrize("old, new", [
    ("posedge clk", "negedge clk"),               # swapped edge
    ("4'd13", "4'd14"),                           # rst on edge 17, valid on edge 33
    ("if (rel && hit)", "if (rel && cnt == 4'd14)"),  # valid alone on edge 17
    ("sync2 <= sync1;", "sync2 <= 1'b1;"),        # one synchronizer flop: every edge one early
], ids=["swapped_edge", "count_off_by_one", "valid_count", "one_sync_flop"])
def test_wrong_copy_fails_in_both_views(tmp_path, old, new):
    rtl, netlist = synthesised(tmp_path, wrong(old, new))
    result, found = bench(tmp_path, rtl, netlist)
    assert result.returncode == 0, result.stderr
    assert found["failures_rtl"] > 0
    assert found["failures_gates"] > 0
    assert found["failures"] == found["failures_rtl"] + found["failures_gates"] + found["failures_routed"]


def test_output_without_reset_is_unknown(tmp_path):
    rtl, netlist = synthesised(tmp_path, wrong("bs_q  <= 1'b0;", ""))
    result, found = bench(tmp_path, rtl, netlist)
    assert result.returncode == 0, result.stderr
    assert found["unknown_outputs_rtl"] > 0
    assert found["unknown_outputs_gates"] > 0
    assert found["unknown_outputs"] == (found["unknown_outputs_rtl"] + found["unknown_outputs_gates"]
                                        + found["unknown_outputs_routed"])


def test_missing_netlist_fails(tmp_path):
    result, found = bench(tmp_path, RTL, tmp_path / "missing.v")
    assert result.returncode != 0
    assert "netlist is missing" in result.stderr
    assert found == {}


def test_missing_routed_netlist_fails(tmp_path):
    result, found = bench(tmp_path, RTL, RTL, routed=tmp_path / "missing.v")
    assert result.returncode != 0
    assert "final netlist is missing" in result.stderr
    assert found == {}


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(rtl_text().replace("endmodule", ""))
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module ashmod_ctrl(); endmodule\n")
    result, found = bench(tmp_path, broken, netlist)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert found == {}


def test_missing_icarus_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    result, found = bench(tmp_path, RTL, RTL, env=env)
    assert result.returncode != 0
    assert "iverilog (Icarus Verilog) is not on PATH" in result.stderr
    assert found == {}


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "no run folder" in result.stderr
    assert result.stdout == ""
