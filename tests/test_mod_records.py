"""Tests of scripts/mod_records.py and scripts/datasheet_plots.py: the readers of run logs, raw and waveform files
and the model sweep's record, the edge count of rst and valid, the levels, the rows and the deck copy, on inputs
built here from known answers (no whole-circuit runs)."""
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots as plots  # noqa: E402
import mod_records as records  # noqa: E402
from model import params as model_params  # noqa: E402
from model.__main__ import sine_sndr  # noqa: E402

T = 15.625e-6
IDEAL = os.path.join(ROOT, "tests", "cases", "model", "ideal.params")


def mod_deck():
    with open(records.MOD_DECK) as handle:
        return handle.read()


# RUN LOGS

MOD_LOG = """Circuit: * run at tt, 1.2 v, 27 c
trst                =  2.543750e-04
sim_end_us = 2532.1
rst_after_us = 238.2843
valid_after_us = 488.2843
bk                  =  1.199990e+00
ones_count = 80
x1_mean_mv = 2.51
ones_density = 0.625
"""


def test_mod_figures_known_answer():
    found = records.read_figures(MOD_LOG, records.MOD_FIGURES)
    assert found == {"sim_end_us": 2532.1, "rst_after_us": 238.2843, "valid_after_us": 488.2843, "ones_count": 80,
                     "x1_mean_mv": 2.51, "ones_density": 0.625}


@pytest.mark.parametrize("log, message", [
    (MOD_LOG.replace("ones_density = 0.625", ""), "printed no ones_density"),
    (MOD_LOG.replace("ones_density = 0.625", "ones_density = 0.6.25"), "not a number"),
    (MOD_LOG.replace("ones_density = 0.625", "ones_density = nan"), "ones_density = nan"),
    (MOD_LOG + "ones_density = 0.617\n", "different values"),
])
def test_mod_figures_garbled_or_missing_fail(log, message):
    with pytest.raises(records.RecordError, match=message):
        records.read_figures(log, records.MOD_FIGURES)


# EDGES

def test_rst_on_edge_16_at_mods_own_phase():
    # en 10 ns after a rising edge: the 16th edge after it comes 16 T - 10 ns later
    k, delay = records.rising_edge(16 * T - 10e-9 + 3e-9, 10e-9, T)
    assert k == 16 and delay == pytest.approx(3e-9, abs=1e-12)


def test_rst_and_valid_at_the_second_phase():
    figures = {"rst_after_us": (15.25 * T + 4e-9) * 1e6, "valid_after_us": (31.25 * T + 5e-9) * 1e6}
    checks = records.sequence_check(figures, 0.75 * T, T)
    assert [c["edge"] for c in checks] == [16, 32]
    assert [round(c["delay_ns"], 3) for c in checks] == [4.0, 5.0]
    assert all(c["holds"] for c in checks)


def test_rst_one_edge_early_or_on_a_falling_edge_does_not_hold():
    early = records.sequence_check({"rst_after_us": (14.25 * T + 4e-9) * 1e6,
                                    "valid_after_us": (31.25 * T + 4e-9) * 1e6}, 0.75 * T, T)
    assert early[0]["edge"] == 15 and not early[0]["holds"] and early[1]["holds"]
    falling = records.sequence_check({"rst_after_us": (15.75 * T + 4e-9) * 1e6,
                                      "valid_after_us": (31.75 * T + 4e-9) * 1e6}, 0.75 * T, T)
    assert [c["edge"] for c in falling] == [16, 32]
    assert not any(c["holds"] for c in falling)


def test_en_phase_outside_the_period_fails():
    with pytest.raises(records.RecordError, match="outside the period"):
        records.rising_edge(1e-4, T, T)


def test_second_phase_shift_from_mods_deck():
    period, delay = records.en_timing(mod_deck())
    assert period == pytest.approx(T) and delay == pytest.approx(10e-9)
    shift, phase = records.second_phase_shift(mod_deck())
    assert phase == pytest.approx(0.75 * T)
    assert shift == pytest.approx(0.75 * T - 10e-9)
    assert records.shift_text(shift) == "11708.7500n"


def test_changed_en_timing_fails():
    deck = mod_deck().replace(".param t0 = {tclk0 + T + 10n + en_shift}", ".param t0 = {tclk0 + 10n}")
    with pytest.raises(records.RecordError, match="no longer sets t0"):
        records.en_timing(deck)


# ROWS

def test_rows_of_mod_at_tt():
    rows = records.mod_rows()
    assert [row["name"] for row in rows] == ["ones_density_tt", "ones_density"]
    assert all(row["min"] == 0.605 and row["max"] == 0.645 for row in rows)


@pytest.mark.parametrize("value, met", [(0.625, True), (0.605, True), (0.6016, False), (0.6484, False)])
def test_density_against_the_rows(value, met):
    verdicts = records.judge(records.mod_rows(), {"ones_density": value})
    assert [v["met"] for v in verdicts] == [met, met]


def test_missing_limits_fail(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read the limits"):
        records.mod_rows(str(tmp_path / "none.toml"))


# LEVELS

def test_seven_levels_over_300_mv():
    assert records.pick_levels() == [-300, -200, -100, 0, 100, 200, 300]
    assert records.pick_levels(5, 300) == [-300, -150, 0, 150, 300]


@pytest.mark.parametrize("count, span", [(1, 300), (7, 0), (700, 1)])
def test_unusable_level_picks_fail(count, span):
    with pytest.raises(records.RecordError):
        records.pick_levels(count, span)


def test_levels_list():
    assert records.levels_list("100,-300,0") == [-300, 0, 100]
    for text in ("100,x", "0.1,0.2", "100,100"):
        with pytest.raises(records.RecordError):
            records.levels_list(text)


def test_level_tags():
    assert [records.level_tag(mv) for mv in (-300, 0, 100)] == ["m300mv", "0mv", "100mv"]


def bench_log(levels=(-100, 100), density=(0.375, 0.625), model=(0.375, 0.617188)):
    lines = ["dc-bench started"]
    for mv, d, m in zip(levels, density, model):
        tag = records.level_tag(mv)
        lines += [f"vin_v_at_{tag} = {0.5 + mv / 1000:.6g}", f"ones_count_at_{tag} = {d * 128:g}",
                  f"ones_density_at_{tag} = {d:g}", f"density_model_at_{tag} = {m:g}",
                  f"density_ideal_at_{tag} = {d:g}", f"rst_after_us_at_{tag} = 249.995",
                  f"valid_after_us_at_{tag} = 499.994", f"sim_end_us_at_{tag} = 2556.9",
                  f"run_minutes_at_{tag} = 7.5"]
    return "\n".join(lines + ["params_file = /run/model.params"]) + "\n"


def test_levels_from_the_bench_log():
    found, failures = records.read_levels(bench_log())
    assert failures == {}
    assert sorted(found) == [-100, 100]
    assert found[100]["ones_density"] == 0.625 and found[100]["density_model"] == 0.617188
    assert found[-100]["vin_v"] == pytest.approx(0.4) and found[-100]["ones_count"] == 48
    results = records.level_results(found, failures, [-100, 100])
    assert all("failure" not in r for r in results.values())


def test_failed_level_and_missing_figure():
    log = bench_log().replace("ones_density_at_m100mv = 0.375", "") + "level 100mv failed: timestep too small\n"
    found, failures = records.read_levels(log)
    assert failures == {100: "timestep too small"}
    results = records.level_results(found, failures, [-100, 100])
    assert "ones_density" in results[-100]["failure"]
    assert results[100]["failure"] == "timestep too small"


def test_level_absent_from_the_log_fails():
    found, failures = records.read_levels(bench_log())
    results = records.level_results(found, failures, records.pick_levels())
    assert "failure" not in results[100]
    assert results[300]["failure"].startswith("the log printed no vin_v")


@pytest.mark.parametrize("log", ["", "no figures here\n", bench_log().replace("= 0.625", "= 0.62x5"),
                                 bench_log().replace("= 0.625", "= inf"),
                                 bench_log() + "ones_density_at_100mv = 0.5\n"])
def test_garbled_bench_logs_fail(log):
    with pytest.raises(records.RecordError):
        records.read_levels(log)


def test_worst_difference_either_order():
    a = {-100: {"ones_density": 0.375, "density_model": 0.359375}, 100: {"ones_density": 0.625, "density_model": 0.6}}
    b = dict(reversed(list(a.items())))
    assert records.worst_difference(a) == ([100], [pytest.approx(3 / 128)])
    assert records.worst_difference(b) == ([100], [pytest.approx(3 / 128)])
    c = {-100: {"ones_density": 0.34375, "density_model": 0.375}, 100: {"ones_density": 0.625, "density_model": 0.6}}
    assert records.worst_difference(c) == ([-100], [pytest.approx(-4 / 128)])
    assert records.worst_difference({100: {"failure": "x"}}) is None


def test_equal_differences_are_all_listed():
    # one bit each way, with the rounding of the printed densities
    results = {300: {"ones_density": 0.882812, "density_model": 0.875},
               -200: {"ones_density": 0.257812, "density_model": 0.25},
               0: {"ones_density": 0.5, "density_model": 0.5}}
    assert records.worst_difference(results) == ([-200, 300], [1 / 128, 1 / 128])


def dc_found(model_at_100=0.625, failure=None):
    found, failures = records.read_levels(bench_log(model=(0.375, model_at_100)))
    if failure:
        failures[-100] = failure
    return {"results": records.level_results(found, failures, [-100, 100]), "levels": [-100, 100],
            "bench_failure": None}


def test_dc_judged_at_100_mv():
    passed, reasons, verdicts = records.judge_dc(dc_found())
    assert passed
    assert [v["name"] for v in verdicts] == ["ones_density_tt", "ones_density", "model_agreement"]
    passed, reasons, verdicts = records.judge_dc(dc_found(model_at_100=0.6))
    assert not passed and not verdicts[-1]["met"] and verdicts[-1]["value"] == pytest.approx(0.025)


def test_dc_level_with_a_late_reset_fails():
    found = dc_found()
    found["results"][-100]["rst_after_us"] = 249.995 + 15.625
    passed, reasons, _ = records.judge_dc(found)
    assert not passed and reasons[0].startswith("At -100 mV rst or valid missed")


def test_dc_with_a_failed_level_fails():
    passed, reasons, _ = records.judge_dc(dc_found(failure="timestep too small"))
    assert not passed and "-100 mV" in reasons[0]


# DECK COPY

def test_level_deck_changes_the_input_alone():
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    body = mod_deck().splitlines()[1:]
    deck = records.level_deck(env, body, 0.2, "m300mv", wave=False).splitlines()
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    changed = [line for line in deck[3:] if line not in body]
    assert changed == ["Vvin vins 0 PWL(0 0 10u 0.2)"]
    assert len(deck) == len(body) + 3


def test_wave_deck_writes_after_the_transient():
    env = {"SIGNOFF_HEADER": "/h", "SIGNOFF_NETLIST": "/n"}
    deck = records.level_deck(env, mod_deck().splitlines()[1:], 0.6, "100mv", wave=True).splitlines()
    tran = next(k for k, line in enumerate(deck) if line.startswith("tran "))
    assert deck[tran - 1].startswith("save v(en) v(clk)") and "v(xdut.xcore.x2)" in deck[tran - 1]
    assert deck[tran + 2].startswith("write wave.raw v(en)")


def test_deck_without_its_input_source_fails():
    body = [line for line in mod_deck().splitlines()[1:] if not line.startswith("Vvin")]
    with pytest.raises(records.RecordError, match="input source"):
        records.level_deck({"SIGNOFF_HEADER": "/h", "SIGNOFF_NETLIST": "/n"}, body, 0.6, "100mv", wave=False)


def test_dc_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert records.main(["dc-bench", "--levels", "100"]) == 1


# RAW AND WAVEFORM FILES

def write_raw(path, names, data, points=None, flags="real"):
    header = ["Title: case", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0] if points is None else points}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray(data, dtype="<f8").tobytes())


def wave_raw(tmp_path, t0=30e-6, periods=40, points_per_period=50):
    t = np.linspace(0, t0 + periods * T, int((t0 / T + periods) * points_per_period))
    names = ["time"] + [vector for _, vector in records.WAVE_SIGNALS]
    columns = [t] + [np.full_like(t, 0.01 * k) for k in range(1, len(names))]
    columns[1] = np.where(t >= t0, 1.2, 0.0)  # en
    data = np.column_stack(columns)
    path = str(tmp_path / "wave.raw")
    write_raw(path, names, data)
    return path, t, data


def test_raw_known_answer(tmp_path):
    path, t, data = wave_raw(tmp_path)
    names, read = records.read_raw(path)
    assert names[0] == "time" and names[1] == "v(en)" and names[-1] == "v(vcm)"
    assert np.array_equal(read, data)


def test_raw_cut_short_or_without_data_fails(tmp_path):
    path, t, data = wave_raw(tmp_path)
    names = ["time"] + [vector for _, vector in records.WAVE_SIGNALS]
    write_raw(path, names, data, points=data.shape[0] + 1)
    with pytest.raises(records.RecordError, match="bytes of data"):
        records.read_raw(path)
    with open(path, "w") as handle:
        handle.write("Title: x\nValues:\n0 0\n")
    with pytest.raises(records.RecordError, match="not a binary raw"):
        records.read_raw(path)
    write_raw(path, names, data, flags="complex")
    with pytest.raises(records.RecordError, match="real variables"):
        records.read_raw(path)
    with pytest.raises(records.RecordError, match="cannot read"):
        records.read_raw(str(tmp_path / "none.raw"))


def test_waveform_window_and_file_round_trip(tmp_path):
    t0 = 30e-6
    path, t, data = wave_raw(tmp_path, t0=t0)
    window = records.waveform_window(*records.read_raw(path), t0, T)
    assert window["time_us"][0] >= -T * 1e6 and window["time_us"][-1] <= 35 * T * 1e6 + 1e-9
    assert window["time_us"][-1] > 34.9 * T * 1e6
    csv = str(tmp_path / "wave.csv")
    records.write_waveform(csv, window, "case at vcm + 100 mV")
    read, note = records.read_waveform(csv)
    assert note == "case at vcm + 100 mV"
    assert np.allclose(read["time_us"], window["time_us"], rtol=1e-8)
    # en rises at 0 us after en, not half a period off
    rise = read["time_us"][np.argmax(read["en"] > 0.6)]
    assert 0 <= rise < T * 1e6 / 50 + 1e-9
    assert read["vcm"][0] == pytest.approx(0.01 * len(records.WAVE_SIGNALS))


def test_waveform_window_of_a_short_run_or_missing_vector_fails(tmp_path):
    path, t, data = wave_raw(tmp_path, periods=20)
    with pytest.raises(records.RecordError, match="before 35 periods"):
        records.waveform_window(*records.read_raw(path), 30e-6, T)
    names, data = records.read_raw(wave_raw(tmp_path)[0])
    names = [name if name != "v(xdut.xcore.x2)" else "v(x2)" for name in names]
    with pytest.raises(records.RecordError, match="xcore.x2"):
        records.waveform_window(names, data, 30e-6, T)


def test_garbled_waveform_files_fail(tmp_path):
    path, t, data = wave_raw(tmp_path)
    csv = str(tmp_path / "wave.csv")
    records.write_waveform(csv, records.waveform_window(*records.read_raw(path), 30e-6, T), "case")
    lines = open(csv).read().splitlines()
    cases = {"number": lines[:50] + ["1,2,x"] + lines[51:], "columns": [lines[0], "time_us,en"] + lines[2:],
             "order": lines[:2] + [lines[3], lines[2]] + lines[4:], "short": lines[:20]}
    for name, content in cases.items():
        bad = str(tmp_path / f"{name}.csv")
        with open(bad, "w") as handle:
            handle.write("\n".join(content) + "\n")
        with pytest.raises(records.RecordError):
            records.read_waveform(bad)
    with pytest.raises(records.RecordError, match="cannot read"):
        records.read_waveform(str(tmp_path / "none.csv"))


# RECORD

def test_record_keeps_the_other_section(tmp_path):
    path = str(tmp_path / "records.md")
    records.write_record(path, "dc-sweep", ["## dc-sweep", "", "first"])
    records.write_record(path, "mod-second-phase", ["## mod-second-phase", "", "second"])
    text = open(path).read()
    assert text.startswith(records.TITLE)
    assert text.index("## mod-second-phase") < text.index("## dc-sweep")
    assert "first" in text and "second" in text


# DATASHEET PLOTS

SWEEP = """# SNDR against input level (model)

Written by scripts/model_sweep.py (`make model-sweep`) on commit 8aeeb0c, 2026-12-27. Each corner's parameters come
from the model bench.

| level (dBFS) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -60 | 23.5 dB | 23.9 dB | 22.6 dB |
| -6 | 76.7 dB | - | 75.6 dB |
| -1 | 69.3 dB | 69.1 dB | 69.1 dB |
"""


def test_model_sweep_record_known_answer(tmp_path):
    path = tmp_path / "sweep.md"
    path.write_text(SWEEP)
    run_name, corners, levels, values = plots.read_model_sweep(str(path))
    assert run_name == "commit 8aeeb0c, 2026-12-27"
    assert corners == ["tt", "ss_cold", "ff_hot"] and levels == [-60, -6, -1]
    assert values["tt"] == [23.5, 76.7, 69.3] and values["ff_hot"][1] == 75.6
    assert math.isnan(values["ss_cold"][1])


def test_model_sweep_record_as_committed():
    run_name, corners, levels, values = plots.read_model_sweep(os.path.join(ROOT, "doc", "model_sweep.md"))
    assert corners == ["tt", "ss_cold", "ff_hot"] and -6 in levels and run_name.startswith("commit ")


@pytest.mark.parametrize("change", [("76.7 dB", "76.7"), ("on commit 8aeeb0c, 2026-12-27", "today"),
                                    ("| -6 | 76.7 dB | - | 75.6 dB |", "| -6 | 76.7 dB | 75.6 dB |"),
                                    ("| level (dBFS) |", "| level |")])
def test_garbled_model_sweep_record_fails(tmp_path, change):
    path = tmp_path / "sweep.md"
    path.write_text(SWEEP.replace(*change))
    with pytest.raises(plots.PlotError):
        plots.read_model_sweep(str(path))
    with pytest.raises(plots.PlotError, match="model-sweep"):
        plots.read_model_sweep(str(tmp_path / "none.md"))


def test_spectrum_sndr_as_the_model_prints_it():
    p = model_params.load(IDEAL)
    frequency, dbfs, sndr, signal_hz = plots.model_spectrum(p, -6, periods=4096)
    assert sndr == pytest.approx(sine_sndr(p, -6, 4096, 1), abs=1e-9)
    # the sine's three bins hold -6 dBFS, the level asked for
    signal = int(round(plots.SIGNAL_HZ * 4096 * p["period_s"])) | 1
    assert frequency[signal] == pytest.approx(signal_hz)
    total = 10 * math.log10(np.sum(10 ** (dbfs[signal - 1:signal + 2] / 10)))
    assert total == pytest.approx(-6.0, abs=0.15)


def test_crossing_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.2, 1.2])
    assert plots.crossing(t, v, 0.6, True) == pytest.approx(1.5)
    assert plots.crossing(t, v, 0.6, False) is None
    assert plots.crossing(t, v[::-1], 0.6, False) == pytest.approx(1.5)


def test_missing_dc_sweep_names_its_target(tmp_path):
    with pytest.raises(plots.PlotError, match="make dc-sweep"):
        plots.load_dc_sweep(str(tmp_path))
    (tmp_path / "result.json").write_text(json.dumps({"target": "dc-sweep", "error": "the run stopped"}))
    with pytest.raises(plots.PlotError, match="the run stopped"):
        plots.load_dc_sweep(str(tmp_path))
    (tmp_path / "result.json").write_text("{not json")
    with pytest.raises(plots.PlotError, match="cannot be read"):
        plots.load_dc_sweep(str(tmp_path))
