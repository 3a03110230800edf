from collections import namedtuple

import numpy as np

BAND_HZ = 250.0
LOBE = 1  # bins either side of a tone that the periodic Hann window spreads it over

InBand = namedtuple("InBand", "sndr_db signal_hz signal_power noise_power")


def hann(length):
    """Periodic Hann window: a tone on a bin spreads over exactly LOBE bins either side, and no further."""
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / length)


def in_band(v, fs_hz, band_hz=BAND_HZ, signal_hz=None):
    """SNDR of the record v (one sample a clock period at fs_hz) in the band from DC to band_hz.

    The signal is the largest in-band bin clear of the DC bins (or the bin of signal_hz) with LOBE bins either side. Noise and
    distortion are all other bins up to band_hz, with the DC bins (0 to LOBE) left out. Powers are mean squares
    in the units of v: a sine of amplitude A reads A**2 / 2, white noise of variance s**2 reads s**2 times the
    band's share of fs_hz / 2.
    """
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size == 0:
        raise ValueError("the record must be a non-empty sequence of samples")
    if not np.all(np.isfinite(v)):
        raise ValueError("the record holds a sample that is not a finite number")
    if not (fs_hz > 0 and 0 < band_hz <= fs_hz / 2):
        raise ValueError(f"band {band_hz} Hz does not fit a sample rate of {fs_hz} Hz")

    length = v.size
    window = hann(length)
    power = np.abs(np.fft.rfft(v * window)) ** 2 * 2.0 / (length * np.sum(window**2))
    last = int(np.floor(band_hz * length / fs_hz * (1 + 1e-12)))
    first = LOBE + 1
    if last - first < 4 * LOBE + 2:
        raise ValueError(f"a record of {length} samples holds too few bins below {band_hz} Hz")

    if signal_hz is None:
        signal = first + LOBE + int(np.argmax(power[first + LOBE:last + 1]))
    else:
        signal = int(round(signal_hz * length / fs_hz))
        if not first <= signal <= last:
            raise ValueError(f"the signal at {signal_hz} Hz is not inside the band")
    if signal - LOBE < first:
        raise ValueError(f"the signal bin {signal} touches the DC bins")

    tone = slice(signal - LOBE, signal + LOBE + 1)
    signal_power = float(np.sum(power[tone]))
    in_band_power = power[first:last + 1].copy()
    in_band_power[tone.start - first:tone.stop - first] = 0.0
    noise_power = float(np.sum(in_band_power))
    # an empty band still holds rounding, some 1e-33 of the record's power
    if signal_power <= 1e-15 * np.sum(power) or noise_power <= 0:
        raise ValueError("no signal or no noise in the band: the SNDR is undefined")
    return InBand(10.0 * np.log10(signal_power / noise_power), signal * fs_hz / length, signal_power, noise_power)


def sndr_db(bits, fs_hz, band_hz=BAND_HZ, signal_hz=None):
    """SNDR in band of a bitstream of 0 and 1, mapped to -1 and +1."""
    bits = np.asarray(bits)
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    return in_band(2.0 * bits - 1.0, fs_hz, band_hz, signal_hz).sndr_db
