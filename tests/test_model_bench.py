"""Tests of the model and agree command benches' own steps (scripts/model_bench.py) and of the SNDR-against-level
record (scripts/model_sweep.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_sweep  # noqa: E402


def test_figures_reads_names_and_numbers():
    text = "ones_count = 80\nones_density = 0.625\nNote: gmin stepping\nx = nan-ish\n  sim_end_us =  2540.1\n"
    found = model_bench.figures(text)
    assert found == {"ones_count": 80.0, "ones_density": 0.625, "sim_end_us": 2540.1}


def test_whole_deck_takes_mod_with_header_netlist_and_root(tmp_path):
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_DIR": str(tmp_path)}
    deck = model_bench.whole_deck(env).splitlines()
    assert deck[0].startswith("agree:")
    assert deck[1] == ".include /run/header.spice"
    assert deck[2] == ".include /run/cells.spice"
    text = "\n".join(deck)
    assert "$ROOT" not in text
    # ngspice lowercases the deck: the logic's path goes through a lowercase link in the run folder
    path = "./project_root/build/ctrl/ashmod_ctrl.vvp"
    assert path in text and path == path.lower()
    assert model_bench.ROOT not in text
    assert ".include benches/mod_measure.inc" not in text
    assert "meas tran trst when vrst" in text
    assert ".subckt ashmod_cosim" in text
    assert not any(line.startswith("mod:") for line in deck)


def test_environment_outside_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_HEADER"):
        model_bench.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(model_bench.BenchError, match="names no file"):
        model_bench.environment()


def test_failed_command_raises(tmp_path):
    with pytest.raises(model_bench.BenchError, match="exited 3"):
        model_bench.run([sys.executable, "-c", "import sys; sys.exit(3)"], str(tmp_path / "log"))


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 0.000128125, timestep = 2.5e-19: trouble with node \"vin\"",
    "tran simulation(s) aborted",
    "Error: the operating point could not be simulated successfully.",
])
def test_ngspice_failures_are_seen(line):
    assert model_bench.NGSPICE_FAILURE.search(line)


def test_ngspice_notes_are_not_failures():
    for line in ("Note: Starting dynamic gmin stepping", "ones_density = 0.625", "sim_end_us = 2540.1",
                 "Warning: singular matrix:  check nodes rvm and erep1#branch"):
        assert not model_bench.NGSPICE_FAILURE.search(line)


def agree_with(monkeypatch, capsys, transistors, model):
    monkeypatch.setattr(model_bench, "parameters", lambda env: "p")
    monkeypatch.setattr(model_bench, "whole_circuit", lambda env: {"ones_density": transistors})
    monkeypatch.setattr(model_bench, "model", lambda arguments, log: ("", {"ones_density": model}))
    model_bench.bench_agree({"SIGNOFF_DIR": "/nowhere"})
    return model_bench.figures(capsys.readouterr().out)


def test_density_error_is_the_distance_either_way(monkeypatch, capsys):
    above = agree_with(monkeypatch, capsys, 0.625, 0.640625)
    below = agree_with(monkeypatch, capsys, 0.640625, 0.625)
    assert above["density_err"] == pytest.approx(0.015625)
    assert below["density_err"] == pytest.approx(0.015625)
    assert above["density_transistors"] == pytest.approx(0.625)
    assert below["density_model"] == pytest.approx(0.625)


def test_model_without_density_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "parameters", lambda env: "p")
    monkeypatch.setattr(model_bench, "whole_circuit", lambda env: {"ones_density": 0.625})
    monkeypatch.setattr(model_bench, "model", lambda arguments, log: ("", {"ones_count": 80.0}))
    with pytest.raises(model_bench.BenchError, match="no ones_density"):
        model_bench.bench_agree({"SIGNOFF_DIR": "/nowhere"})


# SNDR AGAINST LEVEL RECORD


def test_sweep_reads_every_level_in_its_order():
    text = "sndr_db_at_m6 = 78.5\nsndr_db_at_m1 = 70.25\nsndr_db_at_m80 = 2.5\nsndr_db_at_m0p5 = 60\n"
    assert model_sweep.read_sweep(text, (-1, -6, -80)) == [70.25, 78.5, 2.5]
    assert model_sweep.read_sweep(text, (-0.5,)) == [60.0]


def test_sweep_missing_level_fails():
    with pytest.raises(ValueError, match="-3"):
        model_sweep.read_sweep("sndr_db_at_m6 = 78.5\n", (-6, -3))


def test_record_shows_a_failed_corner():
    levels = len(model_sweep.LEVELS)
    text = model_sweep.record({"tt": [1.0] * levels, "ss_cold": "no parameters", "ff_hot": [2.0] * levels}, "run x")
    assert "| -6 | 1.0 dB | - | 2.0 dB |" in text
    assert "- ss_cold: no parameters" in text


def failing(env):
    raise model_bench.BenchError("stopped")


@pytest.mark.parametrize("broken", ["parameters", "whole_circuit"])
def test_either_run_failing_fails_agree(monkeypatch, broken):
    monkeypatch.setattr(model_bench, "parameters", lambda env: "p")
    monkeypatch.setattr(model_bench, "whole_circuit", lambda env: {"ones_density": 0.625})
    monkeypatch.setattr(model_bench, "model", lambda arguments, log: ("", {"ones_density": 0.625}))
    monkeypatch.setattr(model_bench, broken, failing)
    with pytest.raises(model_bench.BenchError, match="stopped"):
        model_bench.bench_agree({"SIGNOFF_DIR": "."})


def test_root_link_points_at_the_project(tmp_path):
    model_bench.link_root(str(tmp_path))
    model_bench.link_root(str(tmp_path))
    link = tmp_path / "project_root"
    assert os.path.realpath(link) == os.path.realpath(model_bench.ROOT)
    assert (link / "rtl" / "ashmod_ctrl.sv").is_file()
