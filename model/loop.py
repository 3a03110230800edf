import math

import numpy as np

from .params import RON_NAMES, RON_VIN

BOLTZMANN = 1.380649e-23  # J/K
RELEASE = 16  # first period with the integrators free
FLICKER_BAND_HZ = (1.0, 250.0)
STATE_LIMIT_V = 100.0  # |x - vcm| beyond this is a diverged loop, not a circuit state


def flicker(rms, periods, period_s, rng):
    """1/f noise, one sample a period, whose rms over 1 to 250 Hz is rms.

    Every bin of the record holds its expected 1/f power with a random phase, so the in-band rms is the same on
    every seed. The record is at least 1/(1 Hz) long and the first periods of it are returned.
    """
    length = 1 << max(periods - 1, math.ceil(1.0 / (FLICKER_BAND_HZ[0] * period_s)) - 1).bit_length()
    f = np.fft.rfftfreq(length, period_s)
    shape = np.zeros_like(f)
    shape[1:-1] = 1.0 / f[1:-1]

    # scale to the power in the bins of 1 to 250 Hz
    band = (f >= FLICKER_BAND_HZ[0]) & (f <= FLICKER_BAND_HZ[1])
    power = shape * rms**2 / shape[band].sum()

    phase = rng.uniform(0.0, 2.0 * math.pi, f.size)
    spectrum = length / 2 * np.sqrt(2.0 * power) * np.exp(1j * phase)
    return np.fft.irfft(spectrum, length)[:periods]


def noise(p, periods, seed):
    """Per-period noise samples (V): kT/C on vs and ota1's own noise on u1, both input-referred."""
    ktc_rng, white_rng, flicker_rng = (np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(3))
    kelvin = p["temp_c"] + 273.15
    ktc = math.sqrt(2.0 * BOLTZMANN * kelvin / p["cs1_f"]) * ktc_rng.standard_normal(periods)
    noise1 = p["vn_white_v"] * white_rng.standard_normal(periods)
    if p["vn_flicker_v"] > 0:
        noise1 += flicker(p["vn_flicker_v"], periods, p["period_s"], flicker_rng)
    return ktc, noise1


def settling(p, vin):
    """exp(-t_p1_s / tau) of S1 at each vin, tau = Ron(vin) cs1_f; 0 for an ideal switch."""
    ron = np.interp(vin, RON_VIN, [p[name] for name in RON_NAMES])
    tau = ron * p["cs1_f"]
    with np.errstate(divide="ignore"):
        return np.exp(-p["t_p1_s"] / tau)


def run(p, vin, periods, seed=1, release=RELEASE):
    """Run the loop for periods clock periods on vin (V, a scalar or one value a period).

    Element k of each array is period k + 1: y is the decision at the end of p1, x1 and x2 the integrator outputs
    it sees (held since the last p2). Periods before release hold x1 = x2 = vcm.
    """
    vin = np.broadcast_to(np.asarray(vin, dtype=float), (periods,))
    ktc, noise1 = noise(p, periods, seed)
    settle = settling(p, vin)

    vcm, vrefp, vrefn = p["vcm"], p["vrefp"], p["vrefn"]
    a1, k2_1, k3_1, leak1, inj1_v = p["a1"], p["k2_1"], p["k3_1"], p["leak1"], p["inj1_v"]
    a2, b2, leak2, inj2_v = p["a2"], p["b2"], p["leak2"], p["inj2_v"]
    vos_cmp_v, hyst_cmp_v = p["vos_cmp_v"], p["hyst_cmp_v"]
    offset1 = a1 * p["vos1_v"] * (1.0 + p["g_off1_s"] * p["period_s"] / p["cs1_f"])

    y = np.zeros(periods, dtype=np.int8)
    x1 = np.empty(periods)
    x2 = np.empty(periods)
    x1_n, x2_n = vcm, vcm
    y_last, vdac_last = 0, vrefn
    for n, (vin_n, settle_n, ktc_n, noise1_n) in enumerate(zip(vin.tolist(), settle.tolist(), ktc.tolist(),
                                                            noise1.tolist())):
        x1[n], x2[n] = x1_n, x2_n

        # p1: S1 samples vin, the comparator decides on x2
        vs = vin_n + (vdac_last - vin_n) * settle_n + ktc_n
        y_n = 1 if x2_n - vcm - vos_cmp_v + (hyst_cmp_v / 2) * (2 * y_last - 1) > 0 else 0

        # p2: DAC and both integrators
        vdac = vrefp if y_n else vrefn
        u1 = vs - vdac + noise1_n
        if n + 1 < release:
            x1_next, x2_next = vcm, vcm
        else:
            x1_next = vcm + (1 - leak1) * (x1_n - vcm) + a1 * u1 + k2_1 * u1**2 + k3_1 * u1**3 + offset1 + inj1_v
            x2_next = vcm + (1 - leak2) * (x2_n - vcm) + a2 * (x1_n - vcm) - b2 * (vdac - vcm) + inj2_v
            if not (abs(x1_next - vcm) < STATE_LIMIT_V and abs(x2_next - vcm) < STATE_LIMIT_V):
                raise ValueError(f"the loop diverged in period {n + 1}: x1 = {x1_next:.3g} V, x2 = {x2_next:.3g} V")

        y[n] = y_n
        x1_n, x2_n = x1_next, x2_next
        y_last, vdac_last = y_n, vdac
    return y, x1, x2
