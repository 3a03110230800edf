"""Known-answer tests of mod's measurement (benches/mod_measure.inc).

Each case builds a deck of ideal sources with the timing of benches/mod.sp and known figures, includes the
measurement, runs ngspice and reads the printed figures.
"""
import os

import pytest

from measure_util import control_tail, run, steps, write_deck

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MEASURE = os.path.join(ROOT, "benches", "mod_measure.inc")

VDD = 1.2
T = 15.625e-6
TCLK0 = 15e-6
T0 = TCLK0 + T + 10e-9
TEND = T0 + 161 * T
TRST = T0 + 16 * T + 50e-9
TVAL = T0 + 32 * T + 50e-9


def bits_pattern(k):
    """80 ones in the 128 counted periods."""
    return 1 if (k * 5) % 8 < 5 else 0


def deck(tmp, valid=True, rst=True, tran_end=TEND + 1e-6, x1_mv=3.0):
    level = [(0.0, 0.0)]
    for k in range(-20, 160):
        if TVAL + k * T > TEND:
            break
        # ones around the 128 counted periods: a window one period early or late counts 81
        bit = bits_pattern(k) if 0 <= k < 128 else 1
        level.append((TVAL + k * T + 20e-9, VDD * bit))
    x1 = [(0.0, 0.5 + 20e-3), (TVAL, 0.5 + x1_mv / 1e3), (TVAL + 128 * T, 0.5 - 30e-3)]
    lines = [
        "mod measurement test",
        f".csparam m_vdd={VDD} m_T={T:.9e} m_t0={T0:.9e}",
        f"Vbs bs 0 {steps(sorted(level), TEND + 2e-6)}",
        f"Vvalid valid 0 {steps([(0.0, 0.0), (TVAL, VDD)], TEND + 2e-6) if valid else 0}",
        "Vcm vcm 0 0.5",
        f"Vx1 x1 0 {steps(x1, TEND + 2e-6)}",
        f"Vrst rst 0 {steps([(0.0, VDD), (TRST, 0.0)], TEND + 2e-6) if rst else VDD}",
        *control_tail(tran_end, ["let vbs = v(bs)", "let vvalid = v(valid)", "let vcmp = v(vcm)",
                                  "let vx1 = v(x1)", "let vrst = v(rst)"], MEASURE)]
    return write_deck(tmp, lines)


def test_known_figures(tmp_path):
    figs, log = run(deck(str(tmp_path)))
    assert figs["ones_count"] == 80, log[-2000:]
    assert figs["ones_density"] == pytest.approx(0.625)
    assert figs["rst_after_us"] == pytest.approx(16 * T * 1e6 + 0.0505, abs=0.002)
    assert figs["valid_after_us"] == pytest.approx(32 * T * 1e6 + 0.0505, abs=0.002)
    # x1 3 mV above vcm over the counted bits; +20 mV before them and -30 mV after them are decoys
    assert figs["x1_mean_mv"] == pytest.approx(3.0, abs=0.05)
    assert figs["sim_end_us"] == pytest.approx((TEND + 1e-6) * 1e6, rel=1e-5)


def test_x1_below_vcm_reads_negative(tmp_path):
    figs, log = run(deck(str(tmp_path), x1_mv=-7.0))
    assert figs["x1_mean_mv"] == pytest.approx(-7.0, abs=0.05), log[-2000:]


def test_missing_valid_gives_no_density(tmp_path):
    figs, log = run(deck(str(tmp_path), valid=False))
    assert "ones_density" not in figs and "ones_count" not in figs, log[-2000:]
    assert "rst_after_us" in figs


def test_missing_reset_edge_gives_no_reset_figure(tmp_path):
    figs, log = run(deck(str(tmp_path), rst=False))
    assert "rst_after_us" not in figs, log[-2000:]


def test_run_cut_short_gives_no_density(tmp_path):
    """A transient that stopped 60 periods after data valid, as a run that fails to converge."""
    figs, log = run(deck(str(tmp_path), tran_end=TVAL + 60 * T))
    for name in ("ones_density", "ones_count", "x1_mean_mv"):
        assert name not in figs, (name, log[-2000:])
    assert figs["valid_after_us"] == pytest.approx(32 * T * 1e6 + 0.0505, abs=0.002)
    assert figs["sim_end_us"] == pytest.approx((TVAL + 60 * T) * 1e6, rel=1e-5)
