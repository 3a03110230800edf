"""Tests of scripts/int1_records.py: the sine's residual and harmonics, the full-scale steps and charges, the
readers and the record, on tables built here from known answers (no simulation runs)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import int1_records as records  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model", "ideal.params")
A = 0.2005


def ideal(**changes):
    p = records.load_params(IDEAL)
    p.update(changes)
    return p


# SINE TABLES

def sine_rows(p, error=lambda vin, vdac_before: 0.0, periods=521, settling=True):
    """Rows as benches/int1_sine.sp prints them: a first-order loop on x1 whose steps follow the model's equation
    plus error(vin, the DAC level of the period before)."""
    n = np.arange(periods)
    vin = p["vcm"] + A * np.sin(2 * np.pi * records.SINE_CYCLES * n / records.SINE_SPAN + 0.3)
    vdac, x1 = np.empty(periods), np.empty(periods)
    x1[0], vdac[0] = p["vcm"], p["vrefn"]
    factor = records.model_loop.settling(p, vin)
    offset = p["a1"] * p["vos1_v"] * (1 + p["g_off1_s"] * p["period_s"] / p["cs1_f"])
    for k in range(1, periods):
        vdac[k] = p["vrefp"] if x1[k - 1] > p["vcm"] else p["vrefn"]
        vs = vin[k] + (vdac[k - 1] - vin[k]) * factor[k] if settling else vin[k]
        u = vs - vdac[k]
        x1[k] = (p["vcm"] + (1 - p["leak1"]) * (x1[k - 1] - p["vcm"]) + p["a1"] * u + p["k2_1"] * u ** 2
                 + p["k3_1"] * u ** 3 + offset + p["inj1_v"] + error(vin[k], vdac[k - 1]))
    return {"vin": vin, "y": (vdac > p["vcm"]).astype(float), "vdac": vdac, "x1": x1}


def test_model_steps_follow_the_equation():
    p = ideal(k2_1=0.01, k3_1=-0.02, leak1=0.001, vos1_v=1e-3, inj1_v=2e-5)
    rows = sine_rows(p)
    predicted = records.model_steps(p, rows["vin"], rows["vdac"], rows["x1"])
    assert np.max(np.abs(rows["x1"][1:] - predicted)) < 1e-12


def test_harmonics_of_a_known_residual():
    # e = c2 (vin - vcm)^2 + c3 (vin - vcm)^3: 2nd harmonic c2 A^2 / 2, 3rd c3 A^3 / 4, mean c2 A^2 / 2
    c2, c3 = 2e-4, -5e-4
    p = ideal()
    rows = sine_rows(p, lambda vin, before: c2 * (vin - 0.5) ** 2 + c3 * (vin - 0.5) ** 3)
    found = records.sine_figures(rows, p)
    signal = p["a1"] * A
    assert found["signal_v"] == pytest.approx(signal, rel=1e-6)
    assert found["h2_dbc"] == pytest.approx(20 * math.log10(c2 * A ** 2 / 2 / signal), abs=0.01)
    assert found["h3_dbc"] == pytest.approx(20 * math.log10(abs(c3) * A ** 3 / 4 / signal), abs=0.01)
    assert found["mean_v"] == pytest.approx(c2 * A ** 2 / 2, rel=1e-3)
    assert found["floor_v"] < 1e-12
    assert found["rms_v"] == pytest.approx(found["rms_v_no_settling"])


def test_residual_is_measured_less_model():
    p = ideal()
    rows = sine_rows(p, lambda vin, before: 3e-5)
    found = records.sine_figures(rows, p)
    assert found["mean_v"] == pytest.approx(3e-5, rel=1e-6)
    assert found["peak_v"] == pytest.approx(3e-5, rel=1e-6)


def test_settling_term_left_out():
    # S1 at 1 MOhm on 1 pF leaves exp(-7.4) of the last DAC level; the model as written predicts it exactly
    p = ideal(**{name: 1e6 for name in records.model_params_file.RON_NAMES})
    rows = sine_rows(p)
    found = records.sine_figures(rows, p)
    assert found["rms_v"] < 1e-12
    previous = np.concatenate([[rows["vdac"][0]], rows["vdac"][:-1]])
    left = (p["a1"] * (previous - rows["vin"]) * math.exp(-7.4))[1:][-records.SINE_SPAN:]
    assert found["rms_v_no_settling"] == pytest.approx(float(np.sqrt(np.mean(left ** 2))), rel=1e-6)
    assert found["settling_max"] == pytest.approx(math.exp(-7.4), rel=1e-9)
    assert found["settling_effect_v"] == pytest.approx(float(np.max(np.abs(left))), rel=1e-6)


def test_slope_on_the_p1_step_keeps_its_sign():
    p = ideal()
    rows = sine_rows(p, lambda vin, before: -4e-5 * (vin - before))
    found = records.sine_figures(rows, p)
    assert found["p1_slope"] == pytest.approx(-4e-5, rel=1e-6)
    assert found["rms_v_without_p1"] < 1e-12


@pytest.mark.parametrize("change, message", [
    (lambda rows: {k: v[:300] for k, v in rows.items()}, "fewer than"),
    (lambda rows: {**rows, "x1": np.where(np.arange(len(rows["x1"])) == 40, np.nan, rows["x1"])}, "not a number"),
    (lambda rows: {**rows, "vdac": rows["vdac"] + 0.01}, "neither vrefn nor vrefp"),
    (lambda rows: {**rows, "vin": 0.5 + (rows["vin"] - 0.5) / 2}, "amplitude"),
])
def test_bad_sine_tables_fail(change, message):
    p = ideal()
    with pytest.raises(records.RecordError, match=message):
        records.sine_figures(change(sine_rows(p)), p)


# -75.2 dBc of a 20 mV signal step is 3.48 uV
@pytest.mark.parametrize("h2, h3, floor, passed, word", [
    (1e-7, 2.5e-6, 1e-8, True, "at most"),
    (4e-6, 1e-7, 1e-8, False, "above"),
    (1e-7, 5e-6, 1e-8, False, "above"),
    (1e-7, 2e-6, 1e-6, False, "undecided"),
])
def test_judge_sine(h2, h3, floor, passed, word):
    signal = 0.02
    found = {"signal_v": signal, "floor_v": floor, "h2_v": h2, "h3_v": h3,
             "h2_dbc": records.dbc(h2, signal), "h3_dbc": records.dbc(h3, signal)}
    result, reasons = records.judge_sine(found)
    assert result is passed
    assert any(word in reason for reason in reasons)


# FULL-SCALE TABLES

PATTERN = [(0.2, 0.1), (0.1, 0.9), (0.9, 0.1), (0.2, 0.1), (0.1, 0.9), (0.8, 0.9), (0.9, 0.1), (0.2, 0.1),
           (0.1, 0.9), (0.8, 0.9), (0.9, 0.1)]


def fullscale_rows(gain=0.0997, constant=5e-6, errors=None, vg1_low=0.06, nb_low=0.06):
    """The bench's 11 periods; errors maps a period to the amount its step misses gain u + constant by."""
    errors = errors or {}
    rows = {name: np.zeros(len(PATTERN)) for name in records.FULLSCALE_COLUMNS}
    x1 = 0.5
    for i, (vin, vdac) in enumerate(PATTERN):
        k = i + 1
        u = vin - vdac
        x1 += gain * u + constant + errors.get(k, 0.0)
        down, up = u > 0.5, u < -0.5
        rows["period_k"][i], rows["vin"][i], rows["vdac"][i], rows["x1"][i] = k, vin, vdac, x1
        rows["vg1_min"][i] = vg1_low if down else 0.45
        rows["vg1_max"][i] = 0.75 if up else 0.52
        rows["nb_min"][i] = nb_low if down else 0.43
        rows["nb_max"][i] = 1.13 if up else 0.59
        rows["vo_min"][i] = 0.016 if down else 0.42
        rows["vo_max"][i] = 0.76 if up else 0.53
        rows["q_r1_fc"][i] = -0.03 * k if down else 0.0
        rows["q_s1e_fc"][i] = -0.01 if down else 0.0
        rows["q_junction_fc"][i] = -0.004
        rows["ij_peak"][i] = -2e-13
    return rows


def test_fullscale_known_steps():
    rows = fullscale_rows(errors={3: 2e-5, 7: 4e-5, 11: 1e-5, 2: -3e-5, 5: 1e-5, 9: -1e-5})
    found = records.fullscale_figures(rows)
    assert found["gain"] == pytest.approx(0.0997, rel=1e-9)
    assert found["constant_v"] == pytest.approx(5e-6, rel=1e-6)
    down, up = found["down"], found["up"]
    assert down["periods"] == [3, 7, 11] and up["periods"] == [2, 5, 9]
    assert down["error_v"] == pytest.approx(4e-5, rel=1e-6)
    assert down["expected_v"] == pytest.approx(0.0997 * 0.8 + 5e-6, rel=1e-9)
    assert down["error_rel"] == pytest.approx(4e-5 / (0.0997 * 0.8), rel=1e-6)
    assert up["error_v"] == pytest.approx(-3e-5, rel=1e-6)
    assert up["step_v"] == pytest.approx(-0.0997 * 0.8 + 5e-6 - 3e-5, rel=1e-9)
    assert up["error_rel"] == pytest.approx(3e-5 / (0.0997 * 0.8), rel=1e-6)
    assert down["q_r1_fc"] == pytest.approx(-0.33)
    assert down["q_switch_fc"] == pytest.approx(-0.34)
    assert found["vg1_min"] == pytest.approx(0.06)


@pytest.mark.parametrize("errors, worst", [({3: 1e-5, 7: -6e-5}, -6e-5), ({3: -6e-5, 7: 1e-5}, -6e-5),
                                          ({7: 2e-5, 11: 5e-5}, 5e-5), ({7: 5e-5, 11: 2e-5}, 5e-5)])
def test_fullscale_worst_in_either_order(errors, worst):
    assert records.fullscale_figures(fullscale_rows(errors=errors))["down"]["error_v"] == pytest.approx(worst)


@pytest.mark.parametrize("vg1_low, nb_low, passed", [(0.06, 0.06, True), (0.0, 0.0, True), (-0.002, 0.06, False),
                                                     (0.06, -0.002, False)])
def test_judge_fullscale(vg1_low, nb_low, passed):
    found = records.fullscale_figures(fullscale_rows(vg1_low=vg1_low, nb_low=nb_low))
    assert records.judge_fullscale(found)[0] is passed


def test_fullscale_needs_small_and_full_steps():
    rows = fullscale_rows()
    rows["vin"][3], rows["vin"][7] = 0.9, 0.9
    with pytest.raises(records.RecordError, match="small steps"):
        records.fullscale_figures(rows)
    rows = fullscale_rows()
    rows["q_s2e_fc"][4] = np.nan
    with pytest.raises(records.RecordError, match="not a number"):
        records.fullscale_figures(rows)


# READERS

TABLE = """int1_sine table
--------------------------------------------------------------------------------
Index   vin             y               vdac            x1
--------------------------------------------------------------------------------
0\t5.0e-01\t1.0e+00\t9.0e-01\t4.97e-01\t
1\t5.1e-01\t0.0e+00\t1.0e-01\t5.39e-01\t
int1_sine done
"""


def test_read_table():
    rows = records.read_table(TABLE, "int1_sine table", ["vin", "y", "vdac", "x1"], "int1_sine")
    assert list(rows["x1"]) == [0.497, 0.539]


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("int1_sine done\n", ""), "did not reach its end"),
    (TABLE.replace("5.39e-01", "5.39e-0x"), "unparsable"),
    (TABLE.replace("1\t5.1e-01\t0.0e+00\t1.0e-01\t5.39e-01\t", "1\t5.1e-01\t0.0e+00\t1.0e-01\t"), "garbled"),
    (TABLE.replace("x1\n", "x2\n"), "no column x1"),
    (TABLE + "doAnalyses: TRAN:  Timestep too small; time = 1e-4\n", "Timestep too small"),
    ("", "did not reach its end"),
])
def test_garbled_logs_fail(text, message):
    with pytest.raises(records.RecordError, match=message):
        records.read_table(text, "int1_sine table", ["vin", "y", "vdac", "x1"], "int1_sine")


def test_parameter_file_missing_or_garbled(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.load_params(str(tmp_path / "none.params"))
    bad = tmp_path / "bad.params"
    bad.write_text(open(IDEAL).read().replace("a1 = 0.1", "a1 = 0.1x"))
    with pytest.raises(records.RecordError, match="a1"):
        records.load_params(str(bad))


NETLIST = """.subckt int1 vdd vss vin vcm vg1 nb nm p1e p2e rst
X71 nb p2e vg1 vss sg13_lv_nmos w=0.39u l=0.13u
X74 nm rst vg1 vss sg13_lv_nmos w=0.45u l=0.15u
X55 vcm p1e nb vss sg13_lv_nmos w=0.45u l=0.15u
.ends
"""


def test_replicas_against_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = os.path.join(ROOT, "benches", "int1_fullscale.sp")
    records.check_replicas(deck, str(netlist))
    netlist.write_text(NETLIST.replace("w=0.39u l=0.13u", "w=0.78u l=0.13u"))
    with pytest.raises(records.RecordError, match="XS2e"):
        records.check_replicas(deck, str(netlist))
    with pytest.raises(records.RecordError, match="cannot read"):
        records.check_replicas(deck, str(tmp_path / "none.spice"))


# RECORD AND FAILURES

def test_record_keeps_the_other_section(tmp_path):
    path = str(tmp_path / "records.md")
    records.write_record(path, "int1-fullscale", ["## int1-fullscale", "", "Result: **PASS**."])
    text = open(path).read()
    assert text.startswith(records.TITLE)
    assert "## int1-sine\n\nNot run yet." in text
    records.write_record(path, "int1-sine", ["## int1-sine", "", "Result: **FAIL**."])
    text = open(path).read()
    assert "Result: **PASS**." in text and "Result: **FAIL**." in text
    assert text.index("## int1-sine") < text.index("## int1-fullscale")


def test_failed_simulation_is_recorded(monkeypatch, tmp_path):
    def failing(config, bench, corner, out, log):
        handle = open(log, "w")
        process = records.subprocess.Popen([sys.executable, "-c", "print('stopped'); raise SystemExit(3)"],
                                           stdout=handle, stderr=records.subprocess.STDOUT)
        return process, handle, ["signoff", "sim", config, bench, "--corner", corner]
    monkeypatch.setattr(records, "signoff_sim", failing)
    path = str(tmp_path / "records.md")
    code = records.main(["int1-fullscale", "--out", str(tmp_path / "runs"), "--record", path])
    assert code == 1
    text = open(path).read()
    assert "Result: **FAIL**. The run gave no figures" in text
    assert "exited 3: stopped" in text
