#!/usr/bin/env python3
"""The datasheet's curves as small PNGs: the model's spectrum at -6 dBFS and its SNDR against level, the ones
density against DC input and the enable-to-valid waveform on transistors (make datasheet-plots)."""
import argparse
import json
import math
import os
import re
import sys
import textwrap

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from model import params as model_params  # noqa: E402
from model.__main__ import SIGNAL_HZ, full_scale  # noqa: E402
from model.loop import RELEASE, run  # noqa: E402
from model.spectrum import BAND_HZ, hann, sndr_db  # noqa: E402
import mod_records  # noqa: E402

DPI = 100
SPECTRUM_LEVEL_DBFS = -6.0
SPECTRUM_PERIODS = 65536
SEED = 1
CIRCUIT = "schematic, int1 extracted"
SWEEP_ROW = re.compile(r"^\|\s*(-?\d+(?:\.\d+)?)\s*\|(.*)\|\s*$")
SWEEP_CELL = re.compile(r"^(-?\d+(?:\.\d+)?) dB$")
SWEEP_RUN = re.compile(r"\(`make model-sweep`\) on (commit \S+(?: with uncommitted changes)?, \d{4}-\d{2}-\d{2})")


class PlotError(Exception):
    pass


# INPUTS

def load_dc_sweep(folder):
    """result.json of make dc-sweep, with its waveform and parameter files there."""
    path = os.path.join(folder, "result.json")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing: run make dc-sweep first")
    try:
        with open(path) as handle:
            result = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    if result.get("target") != "dc-sweep" or result.get("error"):
        raise PlotError(f"{path} holds no dc-sweep figures ({result.get('error') or result.get('target')})")
    for key in ("ran_on", "levels_mv", "results", "params_file", "wave_file"):
        if not result.get(key):
            raise PlotError(f"{path} has no {key}: the dc-sweep run did not give it")
    for key in ("params_file", "wave_file"):
        if not os.path.isfile(result[key]):
            raise PlotError(f"{result[key]} ({key} of {path}) is missing: run make dc-sweep again")
    return result


def read_model_sweep(path):
    """(run name, corners, levels, {corner: SNDR list}) from the record of make model-sweep; a corner that failed
    reads nan."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"{path} cannot be read ({error.strerror}): run make model-sweep") from None
    run_name = SWEEP_RUN.search(" ".join(text.split()))
    if not run_name:
        raise PlotError(f"{path} names no run (make model-sweep on commit ..., date)")
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.startswith("| level (dBFS) |")]
    if len(header) != 1:
        raise PlotError(f"{path} has {len(header)} tables of SNDR against level, not one")
    corners = [cell.strip() for cell in lines[header[0]].strip().strip("|").split("|")[1:]]
    if not corners or not all(corners):
        raise PlotError(f"{path}: the table names no corners")
    levels, values = [], {corner: [] for corner in corners}
    for line in lines[header[0] + 2:]:
        if not line.startswith("|"):
            break
        match = SWEEP_ROW.match(line.strip())
        cells = [cell.strip() for cell in match.group(2).split("|")] if match else []
        if not match or len(cells) != len(corners):
            raise PlotError(f"{path}: unreadable row {line!r}")
        levels.append(float(match.group(1)))
        for corner, cell in zip(corners, cells):
            number = SWEEP_CELL.match(cell)
            if cell == "-":
                values[corner].append(math.nan)
            elif number:
                values[corner].append(float(number.group(1)))
            else:
                raise PlotError(f"{path}: cell {cell!r} at {levels[-1]:g} dBFS is neither 'N dB' nor '-'")
    if len(levels) < 2:
        raise PlotError(f"{path}: the table holds {len(levels)} levels")
    return run_name.group(1), corners, levels, values


def model_spectrum(p, level_dbfs=SPECTRUM_LEVEL_DBFS, periods=SPECTRUM_PERIODS, seed=SEED):
    """(frequencies, dBFS in each bin, SNDR in band, the sine's frequency) of the model's bitstream for a sine at
    level_dbfs, placed and windowed as the model's sndr command does."""
    signal_bin = int(round(SIGNAL_HZ * periods * p["period_s"])) | 1
    amplitude = full_scale(p) * 10 ** (level_dbfs / 20)
    n = np.arange(RELEASE - 1 + periods) - (RELEASE - 1)
    vin = p["vcm"] + amplitude * np.sin(2 * np.pi * signal_bin * n / periods)
    y, _, _ = run(p, vin, vin.size, seed)
    bits = y[RELEASE - 1:]
    rate = 1 / p["period_s"]
    sndr = sndr_db(bits, rate, BAND_HZ, signal_bin / (periods * p["period_s"]))
    window = hann(periods)
    v = 2.0 * bits - 1.0
    power = np.abs(np.fft.rfft(v * window)) ** 2 * 2.0 / (periods * np.sum(window ** 2))
    # a full-scale sine on the +-1 stream has a mean square of 1/2
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / 0.5)
    return np.fft.rfftfreq(periods, p["period_s"]), dbfs, sndr, signal_bin / (periods * p["period_s"])


def crossing(time, values, level, rising):
    """First time that values crosses level in the direction given, or None."""
    above = values > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if edges.size == 0:
        return None
    k = edges[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


# PLOTS

def footnote(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, 116), fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    return os.path.getsize(path)


def plot_spectrum(plt, dc, out):
    p = model_params.load(dc["params_file"])
    frequency, dbfs, sndr, signal_hz = model_spectrum(p)
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.semilogx(frequency[1:], dbfs[1:], lw=0.4, color="tab:blue")
    axes.axvline(BAND_HZ, color="0.4", ls="--", lw=0.8)
    axes.text(BAND_HZ * 1.08, -25, "250 Hz", fontsize=8, color="0.3")
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_ylim(-170, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS in each bin (Hann, 65,536 bits)")
    axes.set_title(f"Model output spectrum, {SPECTRUM_LEVEL_DBFS:g} dBFS at {signal_hz:.1f} Hz, tt: "
                   f"SNDR {sndr:.1f} dB in 250 Hz", fontsize=9)
    axes.grid(True, which="both", lw=0.3, color="0.85")
    figure.subplots_adjust(left=0.11, right=0.98, top=0.91, bottom=0.22)
    footnote(figure, f"Model (model/, seed {SEED}) on tt parameters from the model bench's decks in make dc-sweep, "
             f"{dc['ran_on']}.")
    return save(figure, os.path.join(out, "spectrum.png")), sndr


def plot_sndr_level(plt, sweep, out):
    run_name, corners, levels, values = sweep
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, marker in zip(corners, "osd^v"):
        axes.plot(levels, values[corner], marker=marker, ms=3.5, lw=1, label=corner)
    axes.axhline(70, color="0.4", ls="--", lw=0.8)
    axes.axvline(SPECTRUM_LEVEL_DBFS, color="0.6", ls=":", lw=0.8)
    axes.text(-50, 71.5, "70 dB, the sndr row at -6 dBFS", fontsize=8, color="0.3")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 250 Hz (dB)")
    axes.set_title("SNDR against input level, model at tt, ss_cold and ff_hot", fontsize=9)
    axes.grid(True, lw=0.3, color="0.85")
    axes.legend(fontsize=8, loc="lower right")
    figure.subplots_adjust(left=0.11, right=0.98, top=0.91, bottom=0.2)
    footnote(figure, f"Model on each corner's parameters from the model bench (int1 extracted), 65,536 periods, "
             f"seed 1: make model-sweep, {run_name}.")
    return save(figure, os.path.join(out, "sndr_level.png"))


def plot_density(plt, dc, out):
    levels = dc["levels_mv"]
    results = [dc["results"][str(mv)] for mv in levels]

    def series(name):
        return np.array([r.get(name, math.nan) for r in results], dtype=float)

    transistors, model, ideal = series("ones_density"), series("density_model"), series("density_ideal")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(levels, ideal, color="0.5", lw=1, marker="+", ms=8, label="ideal loop")
    top.plot(levels, model, ls="none", marker="x", ms=6, color="tab:orange", label="model, tt parameters")
    top.plot(levels, transistors, ls="none", marker="o", ms=5, mfc="none", color="tab:blue",
             label="transistors, tt")
    top.set_ylabel("ones density, 128 bits")
    top.set_ylim(0, 1)
    top.grid(True, lw=0.3, color="0.85")
    top.legend(fontsize=8, loc="upper left")
    top.set_title("Ones density against DC input, 128 bits after valid", fontsize=9)
    bottom.axhline(0, color="0.5", lw=0.8)
    bottom.plot(levels, (transistors - ideal) * 128, ls="none", marker="o", ms=5, mfc="none", color="tab:blue",
                label="transistors")
    bottom.plot(levels, (model - ideal) * 128, ls="none", marker="x", ms=6, color="tab:orange", label="model")
    bottom.set_ylabel("less ideal (bits)")
    bottom.set_xlabel("vin - vcm (mV)")
    bottom.grid(True, lw=0.3, color="0.85")
    span = np.nanmax(np.abs(np.concatenate([(transistors - ideal) * 128, (model - ideal) * 128, [1.0]])))
    bottom.set_ylim(-span - 1, span + 1)
    figure.subplots_adjust(left=0.12, right=0.98, top=0.93, bottom=0.18, hspace=0.08)
    missing = [f"{mv:+d}" for mv, r in zip(levels, results) if "failure" in r]
    note = f"Transistors ({CIRCUIT}), mod's deck at each level. Model on the tt parameters of the same run's model " \
           f"bench decks, ideal loop on the designed coefficients without noise. make dc-sweep, {dc['ran_on']}."
    if missing:
        note += f" No figures at {', '.join(missing)} mV."
    footnote(figure, note)
    return save(figure, os.path.join(out, "density_dc.png"))


def plot_enable_valid(plt, dc, out):
    wave, note = mod_records.read_waveform(dc["wave_file"])
    t = wave["time_us"]
    vdd = float(np.max(wave["en"]))
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.8), sharex=True, gridspec_kw={"height_ratios": [1.3, 1, 1.2]})
    for panel, names in ((axes[0], ("clk", "en", "p1", "p2")), (axes[1], ("rst", "valid", "bs"))):
        offsets = [1.4 * (len(names) - 1 - k) for k in range(len(names))]
        for name, offset in zip(names, offsets):
            panel.plot(t, wave[name] / vdd + offset, lw=0.6)
        panel.set_yticks([offset + 0.5 for offset in offsets], names, fontsize=8)
        panel.tick_params(axis="y", length=0)
        panel.set_ylim(-0.3, offsets[0] + 1.5)
    axes[2].plot(t, (wave["x1"] - wave["vcm"]) * 1e3, lw=0.6, label="x1 - vcm")
    axes[2].plot(t, (wave["x2"] - wave["vcm"]) * 1e3, lw=0.6, label="x2 - vcm")
    axes[2].set_ylabel("mV", fontsize=8)
    axes[2].legend(fontsize=8, loc="lower right", ncol=2)
    axes[2].set_xlabel("time after en (us)")
    for name, rising, label in (("rst", False, "rst falls"), ("valid", True, "valid rises")):
        moment = crossing(t, wave[name], vdd / 2, rising)
        if moment is None:
            continue
        for panel in axes:
            panel.axvline(moment, color="0.5", ls=":", lw=0.8)
        axes[0].text(moment, axes[0].get_ylim()[1], f"{label}, {moment:.2f} us ", fontsize=7, va="bottom",
                     ha="right" if rising else "center")
    for panel in axes:
        panel.grid(True, axis="x", lw=0.3, color="0.85")
    figure.suptitle("Enable to valid on transistors, vin = vcm + 100 mV, tt", fontsize=9, y=0.985)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.92, bottom=0.16, hspace=0.08)
    footnote(figure, f"Transistors ({CIRCUIT}): the +100 mV run of make dc-sweep, "
             f"{dc['ran_on']}. Before en the integrators are powered down. x1's spikes follow each rise of p2 (the DAC "
             "step's kick) and are gone well before p2 ends.")
    return save(figure, os.path.join(out, "enable_valid.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dc-sweep", default=os.path.join(ROOT, "build", "records", "dc-sweep"))
    parser.add_argument("--model-sweep", default=os.path.join(ROOT, "doc", "model_sweep.md"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("datasheet-plots: matplotlib is missing", file=sys.stderr)
        return 1
    try:
        dc = load_dc_sweep(arguments.dc_sweep)
        sweep = read_model_sweep(arguments.model_sweep)
        sizes = {}
        sizes["spectrum.png"], sndr = plot_spectrum(plt, dc, arguments.out)
        sizes["sndr_level.png"] = plot_sndr_level(plt, sweep, arguments.out)
        sizes["density_dc.png"] = plot_density(plt, dc, arguments.out)
        sizes["enable_valid.png"] = plot_enable_valid(plt, dc, arguments.out)
    except (PlotError, mod_records.RecordError, model_params.ParamError, ValueError) as error:
        print(f"datasheet-plots: {error}", file=sys.stderr)
        return 1
    for name, size in sizes.items():
        print(f"datasheet-plots: wrote {os.path.join(arguments.out, name)} ({size / 1024:.0f} kB)")
    print(f"datasheet-plots: model SNDR at {SPECTRUM_LEVEL_DBFS:g} dBFS on the tt parameters {sndr:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
