"""Known-answer tests of the loop model (model/), its spectrum measure and its command line."""
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from model import loop, params, spectrum  # noqa: E402
from model.__main__ import level_name, ones_count, sine_sndr  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
IDEAL = os.path.join(CASES, "ideal.params")
NOISELESS = os.path.join(CASES, "noiseless.params")
FS = 64e3
OSR = 128
KT_300 = 1.380649e-23 * 300.15
SIGNAL_6DBFS = (0.4 * 10 ** (-6 / 20)) ** 2 / 2  # V^2, the sine's mean square at -6 dBFS
NUMBER_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


@pytest.fixture(scope="module")
def ideal():
    return params.load(IDEAL)


@pytest.fixture(scope="module")
def noiseless():
    return params.load(NOISELESS)


def combined_db(*sndr_db):
    """SNDR of independent noise sources, each given by the SNDR it would give alone."""
    return -10 * math.log10(sum(10 ** (-x / 10) for x in sndr_db))


def snr_db(noise_v2):
    return 10 * math.log10(SIGNAL_6DBFS / noise_v2)


def cli(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        match = NUMBER_LINE.match(line)
        assert match, f"unparsed line {line!r}"
        assert match.group(1) not in out, f"figure {match.group(1)} printed twice"
        out[match.group(1)] = float(match.group(2))
    return out


def write_params(path, p, drop=(), extra=()):
    lines = [f"{name} = {value!r}" for name, value in p.items() if name not in drop]
    path.write_text("\n".join(["* test case", *lines, *extra]) + "\n")
    return str(path)


# REFERENCE LOOP
def reference_count(vin):
    """The ideal loop of the interface in plain floats: reset to period 15, 128 bits from period 31."""
    x1 = x2 = 0.5
    ones = 0
    for period in range(1, 159):
        y = 1 if x2 - 0.5 > 0 else 0
        vdac = 0.9 if y else 0.1
        if period >= 31:
            ones += y
        if period >= 16:
            x1, x2 = x1 + 0.1 * (vin - vdac), x2 + 0.5 * (x1 - 0.5) - 0.1 * (vdac - 0.5)
    return ones


# ONES COUNT
def test_ones_count_against_reference(ideal, noiseless):
    assert reference_count(0.6) == 80
    for vin in (0.6, 0.5 - 0.176, 0.5 + 0.037):
        expected = reference_count(vin)
        assert ones_count(noiseless, vin) == expected, vin
        # kT/C of 1 pF moves the states by tens of uV, and a decision near the threshold by one count at most
        assert abs(ones_count(ideal, vin, seed=1) - expected) <= 1, vin
    assert ones_count(ideal, 0.6, seed=1) == 80
    assert reference_count(0.5 - 0.176) == 37 and reference_count(0.5 + 0.037) == 70


def test_reset_holds_integrators(ideal):
    y, x1, x2 = loop.run(ideal, 0.7, 40)
    assert np.all(x1[:16] == 0.5) and np.all(x2[:16] == 0.5)
    assert x1[16] != 0.5 and x2[16] != 0.5
    assert np.all(y[:16] == 0)


# LOOP EQUATIONS
def test_first_periods_follow_the_equations(noiseless):
    p = dict(noiseless, k2_1=0.002, k3_1=-0.004, leak1=0.01, inj1_v=1e-4, vos1_v=2e-3, g_off1_s=3.2e-8,
             leak2=0.02, inj2_v=-2e-4)
    y, x1, x2 = loop.run(p, 0.6, 19)
    offset1 = 0.1 * 2e-3 * (1 + 3.2e-8 * 15.625e-6 / 1e-12) + 1e-4  # g_off T / Cs1 = 0.5

    # period 16: y = 0, DAC vrefn, u1 = 0.6 - 0.1
    u1 = 0.5
    x1_17 = 0.1 * u1 + 0.002 * u1**2 - 0.004 * u1**3 + offset1
    x2_17 = -0.1 * (0.1 - 0.5) - 2e-4
    # period 17: y = 1, DAC vrefp, u1 = 0.6 - 0.9
    u1 = -0.3
    x1_18 = 0.99 * x1_17 + 0.1 * u1 + 0.002 * u1**2 - 0.004 * u1**3 + offset1
    x2_18 = 0.98 * x2_17 + 0.5 * x1_17 - 0.1 * (0.9 - 0.5) - 2e-4

    assert list(y[15:18]) == [0, 1, 1]
    assert x1[16] - 0.5 == pytest.approx(x1_17, abs=1e-12)
    assert x2[16] - 0.5 == pytest.approx(x2_17, abs=1e-12)
    assert x1[17] - 0.5 == pytest.approx(x1_18, abs=1e-12)
    assert x2[17] - 0.5 == pytest.approx(x2_18, abs=1e-12)
    assert x1_17 == pytest.approx(0.0504) and x2_18 == pytest.approx(0.024004)


def test_s1_settles_from_the_last_dac_level(noiseless):
    ron = {name: 1e6 for name in params.RON_NAMES}
    ron["ron_s1_400mv"] = 3e6
    p = dict(noiseless, **ron)
    y, x1, _ = loop.run(p, 0.35, 19)
    left = math.exp(-7.4e-6 / (2e6 * 1e-12))  # Ron 2 MOhm, halfway between the 0.3 and 0.4 V entries
    assert list(y[15:18]) == [0, 1, 1]
    # periods 16, 17, 18: the plate starts at vrefn, vrefn, vrefp
    step = [0.1 * (0.35 + (0.1 - 0.35) * left - 0.1),
            0.1 * (0.35 + (0.1 - 0.35) * left - 0.9),
            0.1 * (0.35 + (0.9 - 0.35) * left - 0.9)]
    assert list(np.diff(x1[15:19])) == pytest.approx(step, abs=1e-12)
    assert left == pytest.approx(0.0247, abs=1e-4)


def test_comparator_offset_and_hysteresis(noiseless):
    # vin 0.6 gives x2 - vcm = 0.04, 0.025, -0.005 in periods 17 to 19, with y = 1, 1, 0
    def bits(**changes):
        return list(loop.run(dict(noiseless, **changes), 0.6, 19)[0][16:19])

    assert bits() == [1, 1, 0]
    assert bits(vos_cmp_v=0.03) == [1, 0, 1]
    # after a 0 the threshold rises by hyst / 2: 0.04 - 0.05 < 0
    assert bits(hyst_cmp_v=0.1)[0] == 0
    # after a 1 it falls by hyst / 2: -0.005 + 0.01 > 0
    assert bits(hyst_cmp_v=0.02) == [1, 1, 1]
    # decisions during the reset see x2 = vcm
    y = loop.run(dict(noiseless, vos_cmp_v=-0.01), 0.6, 15)[0]
    assert np.all(y == 1)
    y = loop.run(dict(noiseless, vos_cmp_v=-0.01, hyst_cmp_v=0.03), 0.6, 15)[0]
    assert np.all(y == 0)


@pytest.mark.parametrize("changes, shift", [
    ({}, 0.0),
    ({"vos1_v": 2e-3, "g_off1_s": 6.4e-8}, 4e-3),  # g_off T / Cs1 = 1
    ({"vos1_v": -3e-3}, -3e-3),
    ({"inj1_v": 2e-4}, 2e-3),  # divided by a1
    ({"inj1_v": -1e-4}, -1e-3),
    ({"inj2_v": 1e-3}, 0.0),  # shaped by int1
    ({"vos_cmp_v": 5e-3, "hyst_cmp_v": 5e-3}, 0.0),
    ({"leak2": 0.02}, 0.0),
    ({"ron_s1_100mv": 1e6, "ron_s1_900mv": 5e6}, 0.0),  # the charge left on Cs1 is transferred a period later
])
def test_dc_density(noiseless, changes, shift):
    p = dict(noiseless, **changes)
    y, _, _ = loop.run(p, 0.6, 65536 + 15)
    assert y[15:].mean() == pytest.approx((0.6 + shift - 0.1) / 0.8, abs=1e-4)


def test_dc_density_with_leak1(noiseless):
    # int1's leak balances the loop at vdac - vcm = (vin - vcm) / (1 + leak1 b2 / (a1 a2))
    y, _, _ = loop.run(dict(noiseless, leak1=0.01), 0.6, 65536 + 15)
    assert y[15:].mean() == pytest.approx((0.1 / 1.02 + 0.4) / 0.8, abs=1e-4)


def test_diverged_loop_fails(noiseless):
    with pytest.raises(ValueError, match="diverged"):
        loop.run(dict(noiseless, leak1=0.0, a2=50.0), 0.6, 200)


# NOISE
def test_flicker_rms_and_shape():
    length = 1 << 20
    x = loop.flicker(10e-6, length, 1 / FS, np.random.default_rng(7))
    power = np.abs(np.fft.rfft(x)) ** 2 * 2 / length**2
    f = np.fft.rfftfreq(length, 1 / FS)
    rms = math.sqrt(power[(f >= 1) & (f <= 250)].sum())
    assert rms == pytest.approx(10e-6, rel=0.10)
    # 1/f: the same power in each octave
    octaves = [power[(f >= lo) & (f < 2 * lo)].sum() for lo in (2, 8, 32, 128)]
    assert octaves == pytest.approx([octaves[0]] * 4, rel=0.10)
    assert power[(f > 250) & (f <= 500)].sum() == pytest.approx(octaves[0], rel=0.10)


def test_flicker_seeded():
    one = loop.flicker(10e-6, 4096, 1 / FS, np.random.default_rng(1))
    again = loop.flicker(10e-6, 4096, 1 / FS, np.random.default_rng(1))
    other = loop.flicker(10e-6, 4096, 1 / FS, np.random.default_rng(2))
    assert np.array_equal(one, again) and not np.allclose(one, other)


def test_white_and_ktc_sigma(ideal):
    ktc, white = loop.noise(dict(ideal, vn_white_v=30e-6), 100000, seed=3)
    assert ktc.std() == pytest.approx(math.sqrt(2 * KT_300 / 1e-12), rel=0.02)
    assert white.std() == pytest.approx(30e-6, rel=0.02)
    assert abs(np.corrcoef(ktc, white)[0, 1]) < 0.02
    ktc_again, _ = loop.noise(ideal, 100000, seed=3)
    assert np.array_equal(ktc, ktc_again)


# SNDR OF THE LOOP
def test_ideal_sndr(ideal, noiseless):
    # quantization alone; a band, window or amplitude off by 2 moves it by 3 dB or more
    assert 85.0 < sine_sndr(noiseless, -6, seed=1) < 85.7
    # with kT/C of 1 pF at 27 C (84.9 dB alone)
    assert 80.7 < sine_sndr(ideal, -6, seed=1) < 81.7


# white noise of sigma a sample puts sigma^2 / OSR in the band; flicker is given as its in-band rms
@pytest.mark.parametrize("name, value, alone_db, floor, tolerance", [
    ("vn_white_v", 1e-3, snr_db(1e-6 / OSR), "ideal", 1.0),
    ("vn_white_v", 2e-3, snr_db(4e-6 / OSR), "ideal", 1.0),
    ("cs1_f", 10e-15, snr_db(2 * KT_300 / 10e-15 / OSR), "noiseless", 1.0),
    ("vn_flicker_v", 100e-6, snr_db(100e-6**2), "ideal", 1.0),
    ("vn_flicker_v", 30e-6, snr_db(30e-6**2), "ideal", 1.0),
    # HD3 relative to the sine: k3_1 A^2 / (2 a1); HD2: k2_1 A / (2 a1)
    ("k3_1", 0.01, -20 * math.log10(0.01 * 0.2005**2 / 0.2), "ideal", 0.5),
    ("k3_1", -0.01, -20 * math.log10(0.01 * 0.2005**2 / 0.2), "ideal", 0.5),
    ("k2_1", 0.01, -20 * math.log10(0.01 * 0.2005 / 0.2), "ideal", 0.5),
])
def test_parameter_sets_sndr(request, ideal, name, value, alone_db, floor, tolerance):
    floor_db = sine_sndr(request.getfixturevalue(floor), -6, seed=1)
    got = sine_sndr(dict(ideal, **{name: value}), -6, seed=1)
    assert got < sine_sndr(ideal, -6, seed=1) - 5
    assert got == pytest.approx(combined_db(alone_db, floor_db), abs=tolerance)


def test_leak1_sndr(ideal, noiseless):
    # int1's leak moves one NTF zero to 1 - leak1: in-band quantization noise times 1 + (5/3) (leak1 OSR / pi)^2
    quantization = sine_sndr(noiseless, -6, seed=1)
    ktc = snr_db(2 * KT_300 / 1e-12 / OSR)
    for leak1 in (0.02, 0.05):
        expected = combined_db(quantization - 10 * math.log10(1 + 5 / 3 * (leak1 * OSR / math.pi) ** 2), ktc)
        assert sine_sndr(dict(ideal, leak1=leak1), -6, seed=1) == pytest.approx(expected, abs=1.0)
    assert sine_sndr(dict(ideal, leak1=0.05), -6, seed=1) < sine_sndr(ideal, -6, seed=1) - 4


# SPECTRUM MEASURE
def tone(amplitude, hz, length, phase=0.3):
    return amplitude * np.sin(2 * np.pi * hz * np.arange(length) / FS + phase)


def bin_hz(k, length):
    return k * FS / length


def test_sine_and_white_noise():
    length = 1 << 18
    sigma = 0.01
    signal = tone(0.5, bin_hz(201, length), length)
    noise = sigma * np.random.default_rng(5).standard_normal(length)
    result = spectrum.in_band(signal + noise, FS)
    in_band_noise = sigma**2 / OSR  # 250 Hz of fs / 2 = 32 kHz
    assert result.signal_hz == pytest.approx(bin_hz(201, length))
    assert result.signal_power == pytest.approx(0.125, rel=1e-3)
    assert result.noise_power == pytest.approx(in_band_noise, rel=0.1)
    assert result.sndr_db == pytest.approx(10 * math.log10(0.125 / in_band_noise), abs=0.5)


def test_harmonic_counted_and_dc_left_out():
    length = 1 << 16
    x = tone(0.5, bin_hz(51, length), length) + tone(0.5e-3, bin_hz(153, length), length) + 0.3
    x += 1e-7 * np.random.default_rng(1).standard_normal(length)
    assert spectrum.in_band(x, FS).sndr_db == pytest.approx(60.0, abs=0.05)


def test_band_edges():
    length = 1 << 16
    base = tone(0.5, bin_hz(51, length), length) + 1e-6 * np.random.default_rng(2).standard_normal(length)
    inside = spectrum.in_band(base + tone(0.5e-2, bin_hz(246, length), length), FS).sndr_db  # 240.2 Hz
    outside = spectrum.in_band(base + tone(0.5e-2, bin_hz(266, length), length), FS).sndr_db  # 259.8 Hz
    alone = spectrum.in_band(base, FS).sndr_db
    assert inside == pytest.approx(40.0, abs=0.05)
    assert outside == pytest.approx(alone, abs=0.05)
    assert alone > 90


def test_out_of_band_sine_not_signal():
    length = 1 << 16
    small = tone(0.1, bin_hz(61, length), length)
    large = tone(0.8, bin_hz(307, length), length) + tone(0.8, bin_hz(1024, length), length)  # 300 Hz, 1 kHz
    noise = 1e-4 * np.random.default_rng(3).standard_normal(length)
    with_large = spectrum.in_band(small + large + noise, FS)
    without = spectrum.in_band(small + noise, FS)
    assert with_large.signal_hz == pytest.approx(bin_hz(61, length))
    assert with_large.sndr_db == pytest.approx(without.sndr_db, abs=0.05)
    with pytest.raises(ValueError, match="not inside the band"):
        spectrum.in_band(small + large, FS, signal_hz=bin_hz(307, length))


@pytest.mark.parametrize("low, high", [(0.5, 0.05), (0.05, 0.5)])
def test_larger_tone_is_signal(low, high):
    length = 1 << 16
    x = tone(low, bin_hz(41, length), length) + tone(high, bin_hz(181, length), length)
    result = spectrum.in_band(x + 1e-9 * np.random.default_rng(4).standard_normal(length), FS)
    assert result.signal_hz == pytest.approx(bin_hz(41 if low > high else 181, length))
    assert result.sndr_db == pytest.approx(20.0, abs=0.01)


def test_bitstream():
    length = 1 << 16
    level = 0.5 + 0.25 * np.sin(2 * np.pi * 51 * np.arange(length) / length)
    bits = (level > np.random.default_rng(6).uniform(size=length)).astype(np.int8)
    result = spectrum.in_band(2.0 * bits - 1, FS)
    assert spectrum.sndr_db(bits, FS) == result.sndr_db
    assert result.signal_hz == pytest.approx(bin_hz(51, length))
    # an alternating stream is +-1 at fs / 2 and holds nothing in the band
    with pytest.raises(ValueError, match="undefined"):
        spectrum.sndr_db(np.arange(length) % 2, FS)


@pytest.mark.parametrize("record, message", [
    ([], "non-empty"),
    (np.r_[np.ones(4096), np.nan], "finite"),
    (np.ones(64), "too few bins"),
    (np.zeros(4096), "undefined"),
])
def test_garbled_record_fails(record, message):
    with pytest.raises(ValueError, match=message):
        spectrum.in_band(record, FS)


def test_bits_other_than_zero_and_one_fail():
    with pytest.raises(ValueError, match="only 0 and 1"):
        spectrum.sndr_db(np.r_[np.zeros(4096), 2], FS)


def test_signal_in_dc_bins_fails():
    length = 1 << 16
    with pytest.raises(ValueError, match="DC bins"):
        spectrum.in_band(tone(0.5, bin_hz(2, length), length), FS, signal_hz=bin_hz(2, length))


# PARAMETER FILE
def test_ideal_file_reads(ideal):
    assert set(ideal) == set(params.NAMES) and len(params.NAMES) == 31
    assert ideal["period_s"] == 15.625e-6 and ideal["ron_s1_900mv"] == 0.0


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("a2 = 0.5\n", ""), "missing entry a2"),
    (lambda text: text + "b2 = 0.1\n", "entry 'b2' repeated"),
    (lambda text: text + "a3 = 0.1\n", "unknown entry 'a3'"),
    (lambda text: text.replace("leak1 = 0\n", "leak1 = 1e-3x\n"), "entry 'leak1' has the value '1e-3x', not a number"),
    (lambda text: text.replace("leak1 = 0\n", "leak1 = nan\n"), "entry 'leak1' has the value 'nan'"),
    (lambda text: text.replace("leak1 = 0\n", "leak1 =\n"), "entry 'leak1' has the value ''"),
    (lambda text: text.replace("cs1_f = 1.0e-12\n", "cs1_f = -1.0e-12\n"), "entry 'cs1_f' = -1e-12 must be above 0"),
    (lambda text: text.replace("t_p1_s = 7.4e-6\n", "t_p1_s = 7.4\n"), "entry 't_p1_s'"),
    (lambda text: text.replace("vcm = 0.5\n", "vcm 0.5\n"), "expected 'name = value'"),
])
def test_garbled_file_fails(edit, message):
    with open(IDEAL) as file:
        text = edit(file.read())
    with pytest.raises(params.ParamError, match=re.escape(message)):
        params.parse(text, "case.params")


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamError, match="cannot read"):
        params.load(str(tmp_path / "none.params"))


# COMMAND LINE
def test_cli_sndr(ideal):
    result = cli("sndr", "--params", IDEAL, "--periods", "16384")
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert set(out) == {"sndr_db", *params.NAMES}
    assert all(out[name] == pytest.approx(ideal[name], rel=1e-9) for name in params.NAMES)
    assert out["sndr_db"] == pytest.approx(sine_sndr(ideal, -6, periods=16384, seed=1), abs=1e-3)
    assert 75 < out["sndr_db"] < 85


def test_cli_density():
    result = cli("density", "--params", IDEAL, "--vin", "0.6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"ones_count": 80, "ones_density": 0.625}


def test_cli_sweep(ideal):
    result = cli("sweep", "--params", IDEAL, "--levels", "-60,-6.5,0", "--periods", "4096", "--seed", "2")
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert list(out) == ["sndr_db_at_m60", "sndr_db_at_m6p5", "sndr_db_at_0"]
    assert out["sndr_db_at_m6p5"] == pytest.approx(sine_sndr(ideal, -6.5, periods=4096, seed=2), abs=1e-3)
    assert out["sndr_db_at_m60"] < out["sndr_db_at_m6p5"] - 40
    assert level_name(-6) == "sndr_db_at_m6"


@pytest.mark.parametrize("drop, extra, message", [
    (("b2",), (), "b2"),
    ((), ("a1 = 0.1",), "a1"),
    ((), ("gain = 2",), "gain"),
    ((), (), None),
])
def test_cli_garbled_file_fails(tmp_path, ideal, drop, extra, message):
    path = write_params(tmp_path / "case.params", ideal, drop, extra)
    if message is None:
        path = path.replace("case", "none")
        message = "none.params"
    for command in (("sndr", "--params", path), ("density", "--params", path, "--vin", "0.6")):
        result = cli(*command)
        assert result.returncode != 0
        assert message in result.stderr and result.stdout == ""


def test_cli_non_numeric_fails(tmp_path, ideal):
    path = write_params(tmp_path / "case.params", ideal, ("vos1_v",), ("vos1_v = 2m",))
    result = cli("sndr", "--params", path)
    assert result.returncode != 0 and "vos1_v" in result.stderr and "not a number" in result.stderr
