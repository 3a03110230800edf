"""Known-answer tests of the soak's reading of runs (scripts/soak.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import soak  # noqa: E402

T = 15.625e-6
TCLK0 = 15e-6

STOPPED_LOG = """Initial Transient Solution
doAnalyses: TRAN:  Timestep too small; time = 0.000128125, timestep = 2.5e-19: trouble with node "vin"
tran simulation(s) aborted
sim_end_us = 128.125
"""


def test_spice_numbers():
    assert soak.spice_number("30n") == pytest.approx(30e-9)
    assert soak.spice_number("15.625u") == pytest.approx(15.625e-6)
    assert soak.spice_number("2meg") == pytest.approx(2e6)
    assert soak.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        soak.spice_number("{T/2}")


def test_deck_param():
    deck = "x\n.param T = 15.625u\n.param tclk0 = 15u\n.param t0 = {tclk0 + T}\n"
    assert soak.deck_param(deck, "T") == pytest.approx(T)
    assert soak.deck_param(deck, "tclk0") == pytest.approx(TCLK0)
    with pytest.raises(ValueError):
        soak.deck_param(deck, "t0")
    with pytest.raises(ValueError):
        soak.deck_param(deck, "tstop")


def test_read_run():
    assert soak.read_run(STOPPED_LOG) == ("stopped", pytest.approx(128.125e-6), pytest.approx(128.125e-6))
    assert soak.read_run("ones_density = 0.625\nsim_end_us = 2547.0\n") == ("whole", None,
                                                                           pytest.approx(2.547e-3))
    # no end line: the deck crashed before its measurement
    assert soak.read_run("Error: unknown subckt\n")[0] == "error"
    assert soak.read_run("tran simulation(s) aborted\nsim_end_us = 12\n")[0] == "error"


def test_nearest_edge_both_kinds():
    kind, edge, after = soak.nearest_edge(TCLK0 + 3 * T + T / 2 + 300e-9, TCLK0, T)
    assert kind == "falling"
    assert edge == pytest.approx(TCLK0 + 3.5 * T)
    assert after == pytest.approx(300e-9)
    kind, edge, after = soak.nearest_edge(TCLK0 + 4 * T - 5e-9, TCLK0, T)
    assert kind == "rising"
    assert after == pytest.approx(-5e-9)


def test_stop_before_the_clock_starts():
    # the supply ramp: 4.2 us with the first edge at 15 us is no edge's neighbour
    kind, edge, after = soak.nearest_edge(4.2e-6, 15e-6, T)
    assert kind == "before" and edge == 15e-6 and abs(after + 10.8e-6) < 1e-12
    # a stop just before the first edge still counts as that edge's
    kind, edge, after = soak.nearest_edge(15e-6 - 2e-9, 15e-6, T)
    assert kind == "rising" and abs(after + 2e-9) < 1e-15


def test_poisson_bound():
    assert soak.poisson_upper(0) == pytest.approx(2.996, abs=0.002)
    assert soak.poisson_upper(1) == pytest.approx(4.744, abs=0.002)
    assert soak.poisson_upper(3) == pytest.approx(7.754, abs=0.002)


def test_probe_deck():
    deck = ".control\nsave v(a) v(b)\ntran 10n $&tsim 0 $&m_tmax\nlet x = 1\n.endc\n"
    out = soak.probe_deck(deck, 1.5e-4).splitlines()
    assert "save all" in out
    assert "save v(a) v(b)" not in out
    assert "tran 10n $&tsim 1.500000000e-04 $&m_tmax" in out
    assert out.index("write probe.raw") == out.index("tran 10n $&tsim 1.500000000e-04 $&m_tmax") + 2
    short = soak.probe_deck(".control\ntran 1n 5u\n.endc\n", 2e-6)
    assert "tran 1n 5u 2.000000000e-06" in short
    with pytest.raises(ValueError):
        soak.probe_deck(".control\nop\n.endc\n", 1e-6)


def raw(path, names, points):
    lines = ["Title: probe", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{j}\t{n}\t{'time' if j == 0 else 'voltage'}" for j, n in enumerate(names)]
    lines.append("Values:")
    for i, p in enumerate(points):
        lines.append(f" {i}\t{p[0]:.12e}")
        lines += [f"\t{v:.12e}" for v in p[1:]]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_fastest_nodes_in_both_orders(tmp_path):
    # slow: 0.1 V over 100 ns; jump: 1 V in the last 1 ns; old: 10 V/ns but 50 ns before the end (outside 20 ns)
    times = [0.0, 49e-9, 50e-9, 99e-9, 100e-9]
    slow = [0.0, 0.049, 0.05, 0.099, 0.1]
    jump = [0.0, 0.0, 0.0, 0.0, 1.0]
    old = [0.0, 0.0, 10.0, 10.0, 10.0]
    for order in ((slow, jump, old), (jump, old, slow)):
        names = ["time"] + [{id(slow): "v(slow)", id(jump): "v(jump)", id(old): "v(old)"}[id(v)] for v in order]
        points = [[t] + [v[i] for v in order] for i, t in enumerate(times)]
        got_names, values = soak.read_ascii_raw(raw(tmp_path / "p.raw", names, points))
        ranked = soak.fastest_nodes(got_names, values, 20e-9)
        assert ranked[0][0] == "v(jump)"
        assert ranked[0][1] == pytest.approx(1e9)
        assert dict(ranked)["v(slow)"] == pytest.approx(1e6)
        assert dict(ranked)["v(old)"] == 0.0


def test_garbled_raw_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: probe\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        soak.read_ascii_raw(str(bad))
    with pytest.raises(OSError):
        soak.read_ascii_raw(str(tmp_path / "missing.raw"))


def test_samples_job_holds_eight_cores_and_runs_nine():
    jobs = {j["name"]: j for j in soak.deck_jobs()}
    job = jobs["mod_samples_moved"]
    cmd = soak.command(job, "out", None)
    assert job["cores"] == 8
    assert cmd[cmd.index("-j") + 1] == "9"
    assert cmd[cmd.index("--seed") + 1] == "2" and cmd[cmd.index("--samples") + 1] == "8"
    single = soak.command(jobs["pd_tt"], "out", "30n")
    assert single[single.index("-j") + 1] == "1" and "tmax=30n" in single
