import os

import pytest

from measure_util import control_tail, phase_edges, run, steps, write_deck

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MEASURE = os.path.join(ROOT, "benches", "pd_measure.inc")

VDD = 1.2
T = 15.625e-6
TCLK0 = 50e-6
T0 = TCLK0 + 2 * T + 10e-9
TOFF = T0 + 24 * T
TSTOP = TCLK0 + 28 * T + 0.75 * T
TEND = TSTOP + 40e-6
TCK = T0 + 30e-6
# rst falls 2 ns after clock edge 16 after enable
TRST = TCLK0 + 18 * T + 2e-9
RST_AFTER_US = (TRST + 0.5e-9 - T0) * 1e6

# The last phase ends before T0 + 30 us, and the first one after it (a decoy).
LAST_P1_END = TCLK0 + 3 * T + T / 2 - 100e-9
LAST_P2_END = TCLK0 + 2 * T + T - 100e-9
NEXT_P2_END = TCLK0 + 3 * T + T - 100e-9
assert LAST_P1_END < TCK < NEXT_P2_END and LAST_P2_END < TCK
assert TRST + 8 * T < TOFF


def level(points):
    return steps(points, TEND + 2e-6)


def integrator(err_p1_mv, err_p2_mv, decoy_mv=9.0):
    """vcm + 1 mV, with the given errors held over the microsecond before the last p1 and p2 ends before the deadline
    and a larger decoy before the first phase end after it. Each returns to vcm + 1 mV as its phase ends, so a read
    after the end misses it."""
    return level([(0.0, 0.501),
                  (LAST_P2_END - 1e-6, 0.5 + err_p2_mv / 1e3), (LAST_P2_END - 1e-9, 0.501),
                  (LAST_P1_END - 1e-6, 0.5 + err_p1_mv / 1e3), (LAST_P1_END - 1e-9, 0.501),
                  (NEXT_P2_END - 1e-6, 0.5 + decoy_mv / 1e3), (NEXT_P2_END - 1e-9, 0.501)])


def bias(at_deadline, final):
    """A bias current: `at_deadline` over the period that ends 30 us after enable, `final` over the last period
    before en falls; decoys in the period after the deadline and in the one before the last."""
    return level([(0.0, 0.0), (T0, at_deadline * 0.5), (TCK - T, at_deadline), (TCK, 249e-9),
                  (TCK + T, 253e-9), (TOFF - T, final), (TOFF + 2e-6, 0.0)])


def supply(pd1, pd2):
    """vdd current: 3 uA up to window 1, pd1 over it, 2 uA up to reset release, 5 uA over the 8 periods after it,
    9 uA up to window 2, pd2 over it and 3 uA after it."""
    return level([(0.0, 3e-6), (19.9e-6, pd1), (40.1e-6, 2e-6), (TRST, 5e-6), (TRST + 8 * T, 9e-6),
                  (TSTOP + 19.9e-6, pd2), (TSTOP + 40.1e-6, 3e-6)])


def deck(tmp, pd=(5e-9, 12e-9), ib=(245e-9, 252e-9), x1=(2.0, -4.0), x2=(1.0, 1.5), rst=TRST, tran_end=TEND + 1e-6,
         phase_start=TCLK0, omit=()):
    p1, p2 = phase_edges(TCLK0, T, VDD, TEND + 2e-6, phase_start)
    rst_wave = level([(0.0, VDD), (rst, 0.0), (TOFF + 50e-9, VDD)]) if rst else VDD
    pin = level([(0.0, 50e-9), (19.9e-6, 2e-9), (40.1e-6, 50e-9), (T0, 1e-6), (TOFF, 50e-9),
                 (TSTOP + 19.9e-6, 4e-9), (TSTOP + 40.1e-6, 50e-9)])
    vectors = {"idd": "i(Vdd)", "iib": "i(Vib)", "ib1": "i(Vb1)", "ib2": "i(Vb2)", "vcmp": "v(vcm)",
               "vx1": "v(x1)", "vx2": "v(x2)", "vp1": "v(p1)", "vp2": "v(p2)", "vrst": "v(rst)"}
    lines = [
        "pd measurement test",
        f".csparam m_vdd={VDD} m_T={T:.9e} m_t0={T0:.9e} m_toff={TOFF:.9e} m_tstop={TSTOP:.9e}",
        "Vdd vdd 0 1.2", f"Idd vdd 0 {supply(*pd)}",
        "Vib vib 0 0", f"Iib vib 0 {pin}",
        "Vb1 nb1 0 0", f"Ib1 0 nb1 {bias(ib[0], 250e-9)}",
        "Vb2 nb2 0 0", f"Ib2 0 nb2 {bias(ib[1], 250e-9)}",
        "Vcm vcm 0 0.5",
        f"Vx1 x1 0 {integrator(*x1)}", f"Vx2 x2 0 {integrator(*x2)}",
        f"Vp1 p1 0 {level(p1)}", f"Vp2 p2 0 {level(p2)}",
        f"Vrst rst 0 {rst_wave}",
        *control_tail(tran_end, [f"let {name} = {source}" for name, source in vectors.items() if name not in omit],
                      MEASURE)]
    return write_deck(tmp, lines)


def test_known_figures(tmp_path):
    figs, log = run(deck(str(tmp_path)))
    assert figs["i_pd1_na"] == pytest.approx(5.0, rel=0.01), log[-2000:]
    assert figs["i_pd2_na"] == pytest.approx(12.0, rel=0.01)
    assert figs["i_pd_na"] == pytest.approx(12.0, rel=0.01)
    assert figs["i_ibias_pin_pd1_na"] == pytest.approx(2.0, rel=0.01)
    assert figs["i_ibias_pin_pd2_na"] == pytest.approx(4.0, rel=0.01)
    # ib1 245 nA against 250 nA final: 2.0 %; ib2 252 nA: 0.8 %
    assert figs["ibias_err_pct"] == pytest.approx(2.0, rel=0.02)
    assert figs["ib1_final_na"] == pytest.approx(250.0, rel=0.002)
    assert figs["ib2_final_na"] == pytest.approx(250.0, rel=0.002)
    # x1 at the last p2 end before the deadline (-4 mV) is the worst; the 9 mV decoy after it is not read
    assert figs["vint_err_phase_ends"] == 2
    assert figs["vint_err_mv"] == pytest.approx(4.0, rel=0.02)
    assert figs["rst_after_us"] == pytest.approx(RST_AFTER_US, abs=0.002)
    # 2 uA before the release and 9 uA after the 8 periods: one period off reads 4.6 or 5.5 uA
    assert figs["i_active_ua"] == pytest.approx(5.0, rel=0.01)


def test_worst_in_the_other_order(tmp_path):
    # window 2 smaller; ib2 244 nA (2.4 %) worse than ib1 253 nA (1.2 %); x2 at the last p1 end (-6 mV)
    figs, log = run(deck(str(tmp_path), pd=(12e-9, 5e-9), ib=(253e-9, 244e-9), x1=(1.0, 1.5), x2=(-6.0, 2.0)))
    assert figs["i_pd1_na"] == pytest.approx(12.0, rel=0.01), log[-2000:]
    assert figs["i_pd2_na"] == pytest.approx(5.0, rel=0.01)
    assert figs["i_pd_na"] == pytest.approx(12.0, rel=0.01)
    assert figs["ibias_err_pct"] == pytest.approx(2.4, rel=0.02)
    assert figs["vint_err_mv"] == pytest.approx(6.0, rel=0.02)


def test_run_cut_before_window_two(tmp_path):
    """A transient that stopped 30 us after the clock: no window 2, so no i_pd_na; the rest is printed."""
    figs, log = run(deck(str(tmp_path), tran_end=TSTOP + 30e-6))
    for name in ("i_pd2_na", "i_ibias_pin_pd2_na", "i_pd_na"):
        assert name not in figs, (name, log[-2000:])
    assert figs["i_pd1_na"] == pytest.approx(5.0, rel=0.01)
    assert figs["ibias_err_pct"] == pytest.approx(2.0, rel=0.02)
    assert figs["i_active_ua"] == pytest.approx(5.0, rel=0.01)


def test_run_cut_inside_the_active_window(tmp_path):
    """Stopped 4 periods after reset release: no active current and no final bias currents."""
    figs, log = run(deck(str(tmp_path), tran_end=TRST + 4 * T))
    for name in ("i_active_ua", "ibias_err_pct", "ib1_final_na", "i_pd2_na", "i_pd_na"):
        assert name not in figs, (name, log[-2000:])
    assert figs["i_pd1_na"] == pytest.approx(5.0, rel=0.01)
    assert figs["vint_err_mv"] == pytest.approx(4.0, rel=0.02)
    assert figs["rst_after_us"] == pytest.approx(RST_AFTER_US, abs=0.002)


def test_run_cut_before_the_deadline(tmp_path):
    """Stopped 20 us after enable: the integrators are not read at earlier phase ends."""
    figs, log = run(deck(str(tmp_path), tran_end=T0 + 20e-6))
    for name in ("vint_err_mv", "vint_err_phase_ends", "rst_after_us", "i_active_ua"):
        assert name not in figs, (name, log[-2000:])
    assert figs["i_pd1_na"] == pytest.approx(5.0, rel=0.01)


def test_run_cut_in_window_one(tmp_path):
    figs, log = run(deck(str(tmp_path), tran_end=30e-6))
    assert not {"i_pd1_na", "i_ibias_pin_pd1_na", "i_pd_na"} & set(figs), log[-2000:]


def test_missing_reset_edge_gives_no_active_current(tmp_path):
    figs, log = run(deck(str(tmp_path), rst=None))
    for name in ("rst_after_us", "i_active_ua"):
        assert name not in figs, (name, log[-2000:])
    assert figs["i_pd_na"] == pytest.approx(12.0, rel=0.01)
    assert figs["ibias_err_pct"] == pytest.approx(2.0, rel=0.02)


def test_reset_released_a_period_late_gives_no_active_current(tmp_path):
    """Released on edge 17: its 8 periods would reach past en falling."""
    figs, log = run(deck(str(tmp_path), rst=TRST + T))
    assert figs["rst_after_us"] == pytest.approx(RST_AFTER_US + T * 1e6, abs=0.002), log[-2000:]
    assert "i_active_ua" not in figs


def test_missing_supply_vector_gives_no_current(tmp_path):
    figs, log = run(deck(str(tmp_path), omit=("idd",)))
    for name in ("i_pd1_na", "i_pd2_na", "i_pd_na", "i_active_ua"):
        assert name not in figs, (name, log[-2000:])
    assert figs["ibias_err_pct"] == pytest.approx(2.0, rel=0.02)


def test_phases_started_late_read_at_the_p1_end_alone(tmp_path):
    """Phases that start in the third period after en: one p1 has ended by the deadline and no p2. The figure is
    read at that p1 end alone (x1 2 mV, x2 1 mV: 2.0), not at the p2 error before the phases started (4 mV) nor at
    the decoy after the deadline (9 mV)."""
    figs, log = run(deck(str(tmp_path), phase_start=TCLK0 + 3 * T))
    assert figs["vint_err_phase_ends"] == 1, log[-2000:]
    assert figs["vint_err_mv"] == pytest.approx(2.0, rel=0.02)


def test_no_phase_end_before_the_deadline_gives_no_figure(tmp_path):
    figs, log = run(deck(str(tmp_path), phase_start=TCLK0 + 4 * T))
    assert "vint_err_mv" not in figs, log[-2000:]
