"""Tests of scripts/model_params.py: its readers of netlists and ngspice logs, its fits and its measures, on known
answers written here (no simulation runs)."""
import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("model_params", os.path.join(ROOT, "scripts", "model_params.py"))
mp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mp)

INT1 = """* a small int1 in the netlist's form
.subckt int1 vdd vss vin vcm vg1
X1 na p1 vin vss sg13_lv_nmos w=1u l=0.5u
X2 na p1 vin vss sg13_lv_nmos w=1u
+ l=0.5u
X66 nb na cap_cmim w=18.2u l=18.2u
X93 na nb cap_cmim w=18.2u l=18.2u
X7 vg1 vof cap_cmim w=18.2u l=18.2u
.ends
"""


# NUMBERS AND NETLISTS

@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("1meg", 1e6), ("3.5f", 3.5e-15), ("-1e-3", -1e-3),
                                         ("18.2um", 18.2e-6), ("7", 7.0)])
def test_spice_number(text, value):
    assert mp.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u2", "1..2", "abc"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(mp.ModelError):
        mp.spice_number(text)


def test_cs1_units_found_in_either_orientation():
    units = mp.find_cs1(INT1)
    assert [name for name, _, _ in units] == ["X66", "X93"]


def test_cs1_missing_fails():
    with pytest.raises(mp.ModelError, match="Cs1 not found"):
        mp.find_cs1(INT1.replace("nb na cap", "nb nx cap").replace("na nb cap", "nx nb cap"))


def test_int1_missing_or_twice_fails():
    with pytest.raises(mp.ModelError, match="no complete subcircuit"):
        mp.find_cs1(INT1.replace(".ends", ""))
    with pytest.raises(mp.ModelError, match="twice"):
        mp.find_cs1(INT1 + INT1)


def test_switch_width_summed_over_fingers_and_continuations():
    width, length = mp.find_switch(INT1, "sg13_lv_nmos", "p1", ("vin", "na"))
    assert width == pytest.approx(2e-6) and length == pytest.approx(0.5e-6)


def test_switch_missing_fails():
    with pytest.raises(mp.ModelError):
        mp.find_switch(INT1, "sg13_lv_pmos", "p1b", ("vin", "na"))


# LOGS

def test_scalar_read_once():
    assert mp.parse_scalar("x\ncs1 = 1.25e-12\n", "cs1", "deck") == pytest.approx(1.25e-12)


@pytest.mark.parametrize("log", ["", "cs1 = 1e-12\ncs1 = 2e-12\n", "cs1 = nan\n", "cs1 = 1,0\n"])
def test_scalar_missing_repeated_or_garbled_fails(log):
    with pytest.raises(mp.ModelError):
        mp.parse_scalar(log, "cs1", "deck")


TABLE = """model_s1 ron table
------------------------
Index   vin             ron_s1
------------------------
0\t1.000000e-01\t9.0e+02
1\t2.000000e-01\t1.1e+03
model_s1 done
"""


def test_table_read():
    table = mp.parse_table(TABLE, "model_s1 ron table", "deck", ["vin", "ron_s1"])
    assert table == {"vin": [0.1, 0.2], "ron_s1": [900.0, 1100.0]}


@pytest.mark.parametrize("log", [TABLE.replace("1\t2.000000e-01\t1.1e+03", "1\t2.000000e-01"),
                                 TABLE.replace("1\t2.0", "3\t2.0"), TABLE.replace("9.0e+02", "9.0x02"),
                                 TABLE.replace("model_s1 ron table", "model_s1 other"), TABLE + TABLE])
def test_table_garbled_or_missing_fails(log):
    with pytest.raises(mp.ModelError):
        mp.parse_table(log, "model_s1 ron table", "deck", ["vin", "ron_s1"])


def test_table_missing_column_fails():
    with pytest.raises(mp.ModelError, match="no column"):
        mp.parse_table(TABLE, "model_s1 ron table", "deck", ["vin", "gm"])


def test_words_read_and_garbled_fails():
    assert mp.parse_words("model_int1 levels vcm 0.5 vrefp 0.9\n", "model_int1 levels", "d") == {"vcm": 0.5,
                                                                                                  "vrefp": 0.9}
    with pytest.raises(mp.ModelError):
        mp.parse_words("model_int1 levels vcm 0.5 vrefp\n", "model_int1 levels", "d")


def test_error_lines_fail():
    with pytest.raises(mp.ModelError):
        mp.check_log("doAnalyses: TRAN:  Timestep too small\n", "deck")
    mp.check_log("Note: no compatibility mode selected\n", "deck")


def test_run_not_done_fails():
    with pytest.raises(mp.ModelError, match="did not reach"):
        mp.require_done("model_int1 table\n", "model_int1", "deck")


# FITS

def int1_steps(a1, k2, k3, leak, c0, n=120, seed=3):
    rng = np.random.default_rng(seed)
    vs = rng.uniform(0.3, 0.7, n)
    vdac = np.where(rng.uniform(size=n) > 0.5, 0.9, 0.1)
    x1 = np.empty(n)
    x1[0] = 0.5
    for k in range(1, n):
        u = vs[k] - vdac[k]
        x1[k] = x1[k - 1] - leak * (x1[k - 1] - 0.5) + a1 * u + k2 * u ** 2 + k3 * u ** 3 + c0
    return vs, vdac, x1


def test_int1_fit_known_answer():
    fit = mp.fit_int1(*int1_steps(0.1, 3e-4, -2e-4, 7e-5, 4e-5), 0.5)
    assert fit["a1"] == pytest.approx(0.1, rel=1e-6)
    assert fit["k2_1"] == pytest.approx(3e-4, rel=1e-4)
    assert fit["k3_1"] == pytest.approx(-2e-4, rel=1e-4)
    assert fit["leak1"] == pytest.approx(7e-5, rel=1e-3)
    assert fit["c0"] == pytest.approx(4e-5, rel=1e-3)
    assert fit["rms"] < 1e-12


def test_int1_fit_too_few_steps_fails():
    vs, vdac, x1 = int1_steps(0.1, 0, 0, 0, 0, n=8)
    with pytest.raises(mp.ModelError, match="too few"):
        mp.fit_int1(vs, vdac, x1, 0.5)


def test_int2_fit_known_answer_and_signs():
    rng = np.random.default_rng(5)
    n = 80
    x1 = 0.5 + rng.uniform(-0.06, 0.06, n)
    vdac = np.where(rng.uniform(size=n) > 0.5, 0.9, 0.1)
    x2 = np.empty(n)
    x2[0] = 0.5
    for k in range(1, n):
        x2[k] = x2[k - 1] - 1.5e-4 * (x2[k - 1] - 0.5) + 0.5 * (x1[k] - 0.5) - 0.1 * (vdac[k] - 0.5) + 1.8e-4
    fit = mp.fit_int2(x1, vdac, x2, 0.5)
    assert fit["a2"] == pytest.approx(0.5, rel=1e-6)
    assert fit["b2"] == pytest.approx(0.1, rel=1e-6)
    assert fit["leak2"] == pytest.approx(1.5e-4, rel=1e-3)
    assert fit["inj2_v"] == pytest.approx(1.8e-4, rel=1e-3)


def test_sampled_input_settles_to_vin():
    levels, ron = np.arange(1, 10) * 0.1, np.full(9, 1000.0)
    # tau = 1 ns against 7.4 us: vs is vin
    assert mp.sampled_input([0.6, 0.4], [0.1, 0.9], 7.4e-6, 1e-12, levels, ron) == pytest.approx([0.6, 0.4])
    # tau = t_p1: vs keeps exp(-1) of the step from the previous DAC level (the first row's own level)
    vs = mp.sampled_input([0.6, 0.4], [0.1, 0.9], 1e-6, 1e-9, levels, ron)
    assert vs[1] == pytest.approx(0.4 + (0.1 - 0.4) * math.exp(-1))


# COMPARATOR

def test_comparator_known_answer_both_orders():
    # after a 0 the threshold is +25 uV, after a 1 -15 uV: vos 5 uV, hysteresis 40 uV
    after_zero = ([0.0, 20e-6, 30e-6, 24e-6, 26e-6], [0, 0, 1, 0, 1])
    after_one = ([0.0, -20e-6, -10e-6, -16e-6, -14e-6], [1, 0, 1, 0, 1])
    vos, hyst, resolution = mp.comparator(after_zero, after_one)
    assert vos == pytest.approx(5e-6) and hyst == pytest.approx(40e-6) and resolution == pytest.approx(2e-6)
    # the searches swapped: the hysteresis changes sign, the offset stays
    vos, hyst, _ = mp.comparator(after_one, after_zero)
    assert vos == pytest.approx(5e-6) and hyst == pytest.approx(-40e-6)


def test_comparator_search_without_crossing_or_not_monotonic_fails():
    with pytest.raises(mp.ModelError, match="never crossed"):
        mp.threshold([0.0, 1e-5], [1, 1], "search")
    with pytest.raises(mp.ModelError, match="not monotonic"):
        mp.threshold([0.0, 1e-5], [1, 0], "search")


# NOISE

def test_power_law_integral_white_and_flicker():
    freq = np.logspace(0, 4, 41)
    # white 100 nV/rtHz from 1 to 250 Hz: (100n)^2 * 249
    white = mp.power_law_integral(freq, np.full(41, 100e-9), 1.0, 250.0)
    assert white == pytest.approx(1e-14 * 249, rel=1e-9)
    # 1/f power K/f: K ln(250)
    flick = mp.power_law_integral(freq, np.sqrt(1e-12 / freq), 1.0, 250.0)
    assert flick == pytest.approx(1e-12 * math.log(250), rel=1e-9)


def test_power_law_integral_uncovered_band_fails():
    with pytest.raises(mp.ModelError, match="does not cover"):
        mp.power_law_integral([10.0, 100.0], [1e-7, 1e-7], 1.0, 250.0)


def test_flicker_less_floor_and_no_excess_fails():
    freq = np.logspace(0, 4, 41)
    density = np.sqrt(1e-12 / freq + 1e-14)
    assert mp.flicker(freq, density, 100e-9) == pytest.approx(math.sqrt(1e-12 * math.log(250)), rel=1e-2)
    with pytest.raises(mp.ModelError, match="does not exceed"):
        mp.flicker(freq, np.full(41, 100e-9), 100e-9)


# RUN

def test_not_run_by_signoff_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mp.main() == 1
    assert "not run by signoff" in capsys.readouterr().err
    assert not (tmp_path / "model.params").exists()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in [("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(tmp_path / "none.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_VDD", "1.2")]:
        monkeypatch.setenv(name, value)
    with pytest.raises(mp.ModelError, match="names no file"):
        mp.environment()
