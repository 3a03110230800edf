#!/usr/bin/env python3
"""int1's recorded benches (make int1-sine, make int1-fullscale): runs them with signoff, measures their tables and
writes each target's section of doc/int1_records.md, a failure too."""
import argparse
import datetime
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from model import loop as model_loop  # noqa: E402
from model import params as model_params_file  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import record_doc  # noqa: E402

_SPEC = importlib.util.spec_from_file_location("model_params", os.path.join(ROOT, "scripts", "model_params.py"))
mp = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(mp)

RECORDS_CONFIG = "benches/records.toml"
MODEL_CONFIG = "signoff/ashmod.toml"
RECORD = os.path.join(ROOT, "doc", "int1_records.md")
TITLE = "# int1 records"
SECTIONS = ("int1-sine", "int1-fullscale")
TARGETS = {
    "int1-sine": {"bench": "int1_sine", "corner": "ss_cold"},
    "int1-fullscale": {"bench": "int1_fullscale", "corner": "ff_hot"},
}
# files whose uncommitted change makes a run's commit name untrue
RUN_INPUTS = ["ip", "layout", "benches", "model", "signoff", "scripts/int1_records.py", "scripts/model_params.py"]

# SINE: 5 cycles in the last 512 steps (benches/int1_sine.sp)
SINE_CYCLES = 5
SINE_SPAN = 512
SINE_AMPLITUDE = 0.2005
# Each of the 2nd and 3rd harmonics at -75.2 dBc with the in-band noise at its budget's 74 dB add up to the 70 dB
# of the SNDR row; a harmonic passes when it stays below that with twice the floor of the other bins added.
HARMONIC_LIMIT_DBC = -75.2
FLOOR_MARGIN = 2.0

# FULL SCALE: steps whose |vin - vdac| is at least 0.7 V are full scale, at most 0.15 V small
FULL_U = 0.7
SMALL_U = 0.15
FULLSCALE_COLUMNS = ["period_k", "vin", "vdac", "x1", "vg1_min", "vg1_max", "vo_min", "vo_max", "nb_min", "nb_max",
                     "q_r1_fc", "q_s2e_fc", "q_s1e_fc", "q_junction_fc", "ij_peak"]
# the replicas of benches/int1_fullscale.sp and the int1 devices they stand for
REPLICAS = [("XS2e", "sg13_lv_nmos", "p2e", ("vg1", "nb")), ("XR1", "sg13_lv_nmos", "rst", ("vg1", "nm")),
            ("XS1e", "sg13_lv_nmos", "p1e", ("vcm", "nb")), ("XJr1", "sg13_lv_nmos", "rst", ("vg1", "nm")),
            ("XJs1e", "sg13_lv_nmos", "p1e", ("vcm", "nb"))]


class RecordError(Exception):
    pass


# READING

def read_table(log, marker, columns, deck):
    """The rows printed after `marker`, as numpy arrays; the deck's last line 'TAG done' must be there."""
    tag = marker.split()[0]
    try:
        mp.check_log(log, deck)
        mp.require_done(log, tag, deck)
        table = mp.parse_table(log, marker, deck, columns)
    except mp.ModelError as error:
        raise RecordError(str(error)) from None
    return {name: np.array(table[name], dtype=float) for name in columns}


def load_params(path):
    try:
        return model_params_file.load(path)
    except model_params_file.ParamError as error:
        raise RecordError(f"model parameters: {error}") from None


# SINE

def model_steps(p, vin, vdac, x1, settling=True):
    """x1[n] as the model's int1 equation predicts it from the transistors' x1[n-1], vin[n] and vdac[n]."""
    previous = np.concatenate([[vdac[0]], vdac[:-1]])
    vs = vin + (previous - vin) * model_loop.settling(p, vin) if settling else vin.copy()
    u = vs[1:] - vdac[1:]
    offset = p["a1"] * p["vos1_v"] * (1 + p["g_off1_s"] * p["period_s"] / p["cs1_f"])
    return (p["vcm"] + (1 - p["leak1"]) * (x1[:-1] - p["vcm"]) + p["a1"] * u + p["k2_1"] * u ** 2
            + p["k3_1"] * u ** 3 + offset + p["inj1_v"])


def component(values, cycles):
    """Complex amplitude of the component with `cycles` whole cycles in the record (rectangular window)."""
    n = np.arange(len(values))
    return 2.0 / len(values) * np.sum(values * np.exp(-2j * np.pi * cycles * n / len(values)))


def harmonics(residual, vin, a1, cycles):
    """Residual at the fundamental, 2nd and 3rd harmonic and its floor (the rms of the other bins), as amplitudes in
    V and in dB of the signal step a1 A, A the sine's amplitude."""
    span = len(residual)
    amplitude = abs(component(vin, cycles))
    if amplitude <= 0:
        raise RecordError("the input has no component at the sine's frequency")
    signal = a1 * amplitude
    spectrum = np.fft.rfft(residual) * 2.0 / span
    bins = {1: cycles, 2: 2 * cycles, 3: 3 * cycles}
    if bins[3] >= span // 2:
        raise RecordError(f"the 3rd harmonic (bin {bins[3]}) lies beyond half of the {span} steps")
    others = [k for k in range(1, span // 2) if k not in bins.values()]
    floor = math.sqrt(float(np.mean(np.abs(spectrum[others]) ** 2)))
    found = {"amplitude_v": amplitude, "signal_v": signal, "floor_v": floor, "floor_dbc": dbc(floor, signal)}
    for order, k in bins.items():
        found[f"h{order}_v"] = abs(spectrum[k])
        found[f"h{order}_dbc"] = dbc(abs(spectrum[k]), signal)
    return found


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def dbc(value, reference):
    return 20 * math.log10(value / reference) if value > 0 else -math.inf


def sine_figures(rows, p, cycles=SINE_CYCLES, span=SINE_SPAN):
    vin, vdac, x1 = rows["vin"], rows["vdac"], rows["x1"]
    if len(x1) < span + 2:
        raise RecordError(f"the sine table has {len(x1)} rows, fewer than the {span} steps and two more it needs")
    for name, values in (("vin", vin), ("vdac", vdac), ("x1", x1)):
        if not np.all(np.isfinite(values)):
            raise RecordError(f"the sine table's {name} holds a value that is not a number")
    levels = np.array([p["vrefn"], p["vrefp"]])
    if np.any(np.min(np.abs(vdac[:, None] - levels[None, :]), axis=1) > 1e-6):
        raise RecordError("the sine table's vdac holds a level that is neither vrefn nor vrefp")
    amplitude = abs(component(vin[-span:], cycles))
    if abs(amplitude / SINE_AMPLITUDE - 1) > 0.02:
        raise RecordError(f"the input's amplitude at {cycles} cycles is {amplitude:.4g} V, not {SINE_AMPLITUDE} V")

    found = {"steps": span, "amplitude_v": amplitude, "x1_low_v": float(x1[-span - 1:].min() - p["vcm"]),
             "x1_high_v": float(x1[-span - 1:].max() - p["vcm"]),
             "settling_max": float(model_loop.settling(p, vin[-span - 1:]).max())}
    for label, settling in (("", True), ("_no_settling", False)):
        residual = (x1[1:] - model_steps(p, vin, vdac, x1, settling))[-span:]
        parts = harmonics(residual, vin[-span:], p["a1"], cycles)
        found[f"rms_v{label}"] = float(np.sqrt(np.mean(residual ** 2)))
        found[f"peak_v{label}"] = float(np.max(np.abs(residual)))
        found[f"mean_v{label}"] = float(np.mean(residual))
        for key in ("h1_v", "h1_dbc", "h2_v", "h2_dbc", "h3_v", "h3_dbc", "floor_v", "floor_dbc"):
            found[f"{key}{label}"] = parts[key]
        found[f"signal_v{label}"] = parts["signal_v"]

    with_term = x1[1:] - model_steps(p, vin, vdac, x1, True)
    without_term = x1[1:] - model_steps(p, vin, vdac, x1, False)
    found["settling_effect_v"] = float(np.max(np.abs(with_term - without_term)[-span:]))

    # the step that S1 puts on na in p1 (vin less the DAC level left there), against the residual
    residual = (x1[1:] - model_steps(p, vin, vdac, x1, True))[-span:]
    p1_step = (vin[1:] - vdac[:-1])[-span:]
    matrix = np.column_stack([np.ones(span), p1_step])
    (constant, slope), *_ = np.linalg.lstsq(matrix, residual, rcond=None)
    found["p1_slope"] = float(slope)
    found["rms_v_without_p1"] = float(np.sqrt(np.mean((residual - matrix @ np.array([constant, slope])) ** 2)))
    return found


def judge_sine(found, limit=HARMONIC_LIMIT_DBC, margin=FLOOR_MARGIN):
    """(passed, reasons): each harmonic, with `margin` times the floor added, must stay below the limit."""
    reasons, passed = [], True
    for order in (2, 3):
        value, floor, signal = found[f"h{order}_v"], found["floor_v"], found["signal_v"]
        bound = dbc(value + margin * floor, signal)
        if found[f"h{order}_dbc"] > limit:
            passed = False
            reasons.append(f"Harmonic {order} is at {found[f'h{order}_dbc']:.1f} dBc, above {limit} dBc.")
        elif bound > limit:
            passed = False
            reasons.append(f"Harmonic {order} is undecided. It is at {found[f'h{order}_dbc']:.1f} dBc, but with "
                           f"twice the floor added at {bound:.1f} dBc, above {limit} dBc.")
        else:
            reasons.append(f"Harmonic {order} is at most {bound:.1f} dBc with twice the floor added, below "
                           f"{limit} dBc.")
    return passed, reasons


# FULL SCALE

def fullscale_figures(rows):
    u = rows["vin"] - rows["vdac"]
    step = np.diff(rows["x1"])
    u, later = u[1:], {name: values[1:] for name, values in rows.items()}
    for name, values in rows.items():
        if not np.all(np.isfinite(values)):
            raise RecordError(f"the full-scale table's {name} holds a value that is not a number")
    small = np.abs(u) <= SMALL_U
    full = np.abs(u) >= FULL_U
    if np.sum(small & (u > 0)) < 1 or np.sum(small & (u < 0)) < 1 or np.sum(small) < 3:
        raise RecordError("the full-scale table needs at least three small steps of both signs")
    if np.sum(full & (u > 0)) < 1 or np.sum(full & (u < 0)) < 1:
        raise RecordError("the full-scale table needs full-scale steps of both signs")

    # the step that charge conservation gives, from the small steps: a u + c0
    matrix = np.column_stack([u[small], np.ones(np.sum(small))])
    (gain, constant), *_ = np.linalg.lstsq(matrix, step[small], rcond=None)
    if gain <= 0:
        raise RecordError(f"the small steps give a gain of {gain:g}")
    expected = gain * u + constant
    error = step - expected

    found = {"gain": float(gain), "constant_v": float(constant),
             "small_rms_v": float(np.sqrt(np.mean(error[small] ** 2)))}
    for sign, name in ((1, "down"), (-1, "up")):
        pick = full & (np.sign(u) == sign)
        worst = np.argmax(np.abs(error[pick]))
        switches = later["q_r1_fc"] + later["q_s2e_fc"] + later["q_s1e_fc"]
        found[name] = {
            "periods": [int(k) for k in later["period_k"][pick]],
            "u_v": float(u[pick][worst]),
            "step_v": float(step[pick][worst]),
            "expected_v": float(expected[pick][worst]),
            "error_v": float(error[pick][worst]),
            "error_rel": float(error[pick][worst] / (gain * u[pick][worst])),
            "vg1_min": float(later["vg1_min"][pick].min()),
            "vg1_max": float(later["vg1_max"][pick].max()),
            "nb_min": float(later["nb_min"][pick].min()),
            "nb_max": float(later["nb_max"][pick].max()),
            "vo_min": float(later["vo_min"][pick].min()),
            "vo_max": float(later["vo_max"][pick].max()),
            "q_switch_fc": float(switches[pick][np.argmax(np.abs(switches[pick]))]),
            "q_r1_fc": float(later["q_r1_fc"][pick][np.argmax(np.abs(later["q_r1_fc"][pick]))]),
            "q_s2e_fc": float(later["q_s2e_fc"][pick][np.argmax(np.abs(later["q_s2e_fc"][pick]))]),
            "q_s1e_fc": float(later["q_s1e_fc"][pick][np.argmax(np.abs(later["q_s1e_fc"][pick]))]),
            "q_junction_fc": float(later["q_junction_fc"][pick][np.argmax(np.abs(later["q_junction_fc"][pick]))]),
            "ij_peak": float(later["ij_peak"][pick].max()),
        }
    found["vg1_min"] = float(later["vg1_min"].min())
    found["nb_min"] = float(later["nb_min"].min())
    found["ij_peak"] = float(later["ij_peak"].max())
    return found


def judge_fullscale(found):
    """The junctions on vg1 and nb stay off: neither node goes below vss (0 V) in any period after the first."""
    passed = found["vg1_min"] >= 0 and found["nb_min"] >= 0
    outcome = "no junction on vg1 or nb is" if passed else "a junction on vg1 or nb is"
    reasons = [f"The lowest v(vg1) in p2 is {found['vg1_min'] * 1e3:.1f} mV and the lowest v(nb) "
               f"{found['nb_min'] * 1e3:.1f} mV, so {outcome} forward-biased."]
    return passed, reasons


def check_replicas(deck_path, netlist_path):
    try:
        with open(deck_path) as handle:
            deck = handle.read()
        with open(netlist_path) as handle:
            netlist = handle.read()
        for replica, model, gate, ends in REPLICAS:
            width, length = mp.find_switch(netlist, model, gate, ends)
            deck_width, deck_length = mp.replica_size(deck, replica)
            if abs(width - deck_width) > 1e-9 * deck_width or abs(length - deck_length) > 1e-9 * deck_length:
                raise RecordError(f"replica {replica} is W {deck_width:g} L {deck_length:g}, int1's device "
                                  f"W {width:g} L {length:g}")
    except OSError as error:
        raise RecordError(f"cannot read {error.filename}") from None
    except mp.ModelError as error:
        raise RecordError(str(error)) from None


# RUNS

def signoff_sim(config, bench, corner, out, log):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", out, "-j", "1"]
    handle = open(log, "w")
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        handle.close()
        raise RecordError("signoff is missing") from None
    return process, handle, command


def finish(started):
    process, handle, command = started
    code = process.wait()
    handle.close()
    if code != 0:
        with open(handle.name) as text:
            tail = " / ".join(text.read().strip().splitlines()[-2:])
        raise RecordError(f"{' '.join(command[:4])} at {command[5]} exited {code}: {tail}")


def run_log(out, bench, corner):
    path = os.path.join(out, "spec", bench, corner, "run.log")
    if not os.path.isfile(path):
        raise RecordError(f"the {bench} run wrote no log ({path})")
    with open(path) as handle:
        return handle.read(), os.path.dirname(path)


def run_sine(out, corner, params=None):
    os.makedirs(out, exist_ok=True)
    jobs = [signoff_sim(RECORDS_CONFIG, "int1_sine", corner, os.path.join(out, "sine"),
                        os.path.join(out, "sine.log"))]
    if params is None:
        jobs.append(signoff_sim(MODEL_CONFIG, "model", corner, os.path.join(out, "model"),
                                os.path.join(out, "model.log")))
    errors = []
    for job in jobs:
        try:
            finish(job)
        except RecordError as error:
            errors.append(str(error))
    if errors:
        raise RecordError("; ".join(errors))
    if params is None:
        params = os.path.join(out, "model", "spec", "model", corner, "model.params")
        if not os.path.isfile(params):
            raise RecordError(f"the model bench at {corner} wrote no parameters")
    log, _ = run_log(os.path.join(out, "sine"), "int1_sine", corner)
    rows = read_table(log, "int1_sine table", ["vin", "y", "vdac", "x1"], "int1_sine")
    p = load_params(params)
    found = sine_figures(rows, p)
    found["params"] = p
    return found


def run_fullscale(out, corner):
    os.makedirs(out, exist_ok=True)
    finish(signoff_sim(RECORDS_CONFIG, "int1_fullscale", corner, os.path.join(out, "fullscale"),
                       os.path.join(out, "fullscale.log")))
    log, folder = run_log(os.path.join(out, "fullscale"), "int1_fullscale", corner)
    check_replicas(os.path.join(ROOT, "benches", "int1_fullscale.sp"), os.path.join(folder, "cells.spice"))
    rows = read_table(log, "int1_fullscale table", FULLSCALE_COLUMNS, "int1_fullscale")
    return fullscale_figures(rows)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (git failed)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--"] + RUN_INPUTS, cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes to its inputs" if dirty else "")


# RECORD

def sine_section(found, passed, reasons):
    p = found["params"]
    ron = max(p[name] for name in model_params_file.RON_NAMES)
    rows = [
        ("residual rms (uV)", f"{found['rms_v'] * 1e6:.2f}", f"{found['rms_v_no_settling'] * 1e6:.2f}"),
        ("residual peak (uV)", f"{found['peak_v'] * 1e6:.2f}", f"{found['peak_v_no_settling'] * 1e6:.2f}"),
        ("residual mean (uV)", f"{found['mean_v'] * 1e6:.2f}", f"{found['mean_v_no_settling'] * 1e6:.2f}"),
        ("2nd harmonic (dBc)", f"{found['h2_dbc']:.1f}", f"{found['h2_dbc_no_settling']:.1f}"),
        ("3rd harmonic (dBc)", f"{found['h3_dbc']:.1f}", f"{found['h3_dbc_no_settling']:.1f}"),
        ("at the fundamental (dBc)", f"{found['h1_dbc']:.1f}", f"{found['h1_dbc_no_settling']:.1f}"),
        ("floor, rms of the other bins (dBc)", f"{found['floor_dbc']:.1f}", f"{found['floor_dbc_no_settling']:.1f}"),
    ]
    lines = ["| figure | model as written | S1's settling term left out |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    lines += [
        "",
        f"The signal step a1 A is {found['signal_v'] * 1e3:.3f} mV (A = {found['amplitude_v'] * 1e3:.2f} mV, "
        f"a1 = {p['a1']:.6f}). Over the run x1 - vcm spans {found['x1_low_v'] * 1e3:.1f} to "
        f"{found['x1_high_v'] * 1e3:.1f} mV. The model's parameters give S1 at most {ron / 1e3:.2f} kOhm, so the "
        f"largest exp(-t_p1_s / tau) over the run is {found['settling_max']:.3g}, and leaving the settling term out "
        f"moves the residual by at most {found['settling_effect_v'] * 1e6:.3g} uV. The component at the fundamental "
        "moves the gain and phase of the signal only.",
        "",
        f"The residual against the step that S1 puts on na in p1 (vin less the DAC level of the period before) has "
        f"a slope of {found['p1_slope'] * 1e6:.1f} uV/V; without that part its rms is "
        f"{found['rms_v_without_p1'] * 1e6:.2f} uV. The model has no such term.",
    ]
    return lines


def fullscale_section(found, passed, reasons):
    lines = ["| figure | kick down (vin 0.9 V, vrefn) | kick up (vin 0.1 V, vrefp) |", "|---|---|---|"]
    down, up = found["down"], found["up"]

    def row(label, key, scale, digits):
        lines.append(f"| {label} | {number(down[key] * scale, digits)} | {number(up[key] * scale, digits)} |")

    lines.append(f"| periods | {', '.join(map(str, down['periods']))} | {', '.join(map(str, up['periods']))} |")
    row("lowest v(vg1) in p2 (mV)", "vg1_min", 1e3, 1)
    row("highest v(vg1) in p2 (mV)", "vg1_max", 1e3, 1)
    row("lowest v(nb) (mV)", "nb_min", 1e3, 1)
    row("highest v(nb) (mV)", "nb_max", 1e3, 1)
    row("lowest v(vo) in p2 (mV)", "vo_min", 1e3, 1)
    row("highest v(vo) in p2 (mV)", "vo_max", 1e3, 1)
    row("x1 step (mV)", "step_v", 1e3, 4)
    row("step that charge conservation gives (mV)", "expected_v", 1e3, 4)
    row("x1 step less that step (uV)", "error_v", 1e6, 1)
    row("the same, relative to the step (ppm)", "error_rel", 1e6, 0)
    row("charge through the off switches, largest (aC)", "q_switch_fc", 1e3, 1)
    row("reset pair's inner device (aC)", "q_r1_fc", 1e3, 1)
    row("p2e switch while off (aC)", "q_s2e_fc", 1e3, 1)
    row("p1e switch while off (aC)", "q_s1e_fc", 1e3, 1)
    row("junctions on vg1 and nb (aC)", "q_junction_fc", 1e3, 1)
    row("junction current on vg1 and nb, highest (pA, forward positive)", "ij_peak", 1e12, 3)
    lines += [
        "",
        f"The small steps give a gain of {found['gain']:.6f} and a constant step of {found['constant_v'] * 1e6:.1f} "
        f"uV ({found['small_rms_v'] * 1e6:.1f} uV rms about that line). The columns give the worst period of each "
        "sign. A positive difference is a step larger than charge conservation gives. The switches' charges are "
        "positive when they leave vg1 and nb, the junctions' charge and current when they flow forward (from the "
        "substrate into vg1 and nb). 1 aC moves x1 by about 0.1 uV.",
    ]
    return lines


def section(target, corner, command, ran_on, seconds, cpu_seconds, body, passed, reasons):
    verdict = "PASS" if passed else "FAIL"
    lines = [f"## {target}", "",
             f"`{command}` at {corner}, {ran_on}. Run time {seconds / 60:.1f} min wall, "
             f"{cpu_seconds / 60:.1f} CPU-minutes.", "",
             f"Result: **{verdict}**. " + " ".join(reasons), ""]
    return lines + body


def failure_section(target, corner, command, ran_on, seconds, cpu_seconds, error):
    return [f"## {target}", "",
            f"`{command}` at {corner}, {ran_on}. Run time {seconds / 60:.1f} min wall, "
            f"{cpu_seconds / 60:.1f} CPU-minutes.", "",
            f"Result: **FAIL**. The run gave no figures: {error}."]


INTRO = [
    TITLE, "",
    "Written by scripts/int1_records.py; each make target rewrites its own section. int1 is simulated as extracted",
    "from build/int1.gds (capacitance only) in benches/records.toml, at the corner named. A failed simulation or a",
    "table that cannot be read is recorded as a failure.", "",
    "- `make int1-sine` runs benches/int1_sine.sp: int1 in a first-order loop with an ideal comparator on x1, vin a",
    "  -6 dBFS sine of 625 Hz (5 cycles in 512 periods). Its x1 steps are compared with the loop model's int1",
    "  equation (Loop model, Loop equations) on the parameters that the model bench measures at the same corner and",
    "  commit, driven by the same vin and vdac. The residual's 2nd and 3rd harmonics are given in dB of the signal",
    "  step a1 A. Each must stay below -75.2 dBc with twice the floor of the other bins added: two such harmonics",
    "  and the in-band noise at its budget of 74 dB give the 70 dB of the SNDR row.",
    "- `make int1-fullscale` runs benches/int1_fullscale.sp: vin at one end of the range and the DAC at the other,",
    "  both signs, between small steps. The junctions on vg1 and nb stay off when neither node goes below vss in",
    "  any period. The extracted netlist renumbers its devices, so the charges come from replicas of the switches",
    "  on vg1 and nb driven by copies of the labelled nets.",
]


def write_record(path, target, lines):
    record_doc.write_sections(path, target, lines, INTRO, SECTIONS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=SECTIONS)
    parser.add_argument("--out", help="folder for the runs (default build/int1_records/TARGET)")
    parser.add_argument("--corner", help="in place of the target's corner")
    parser.add_argument("--params", help="the model's parameters from this file, in place of a model bench run")
    parser.add_argument("--record", default=RECORD)
    arguments = parser.parse_args(argv)
    target = arguments.target
    corner = arguments.corner or TARGETS[target]["corner"]
    out = os.path.abspath(arguments.out or os.path.join(ROOT, "build", "int1_records", target))
    command = f"make {target}"
    if arguments.corner or arguments.params:
        command = f"python3 scripts/int1_records.py {target}"
        command += f" --corner {arguments.corner}" if arguments.corner else ""
        command += f" --params {arguments.params}" if arguments.params else ""
    ran_on = f"commit {commit()}, {datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}"

    start = time.time()
    try:
        if target == "int1-sine":
            found = run_sine(out, corner, arguments.params)
            passed, reasons = judge_sine(found)
            body = sine_section(found, passed, reasons)
        else:
            found = run_fullscale(out, corner)
            passed, reasons = judge_fullscale(found)
            body = fullscale_section(found, passed, reasons)
        error = None
    except RecordError as failure:
        error, passed = str(failure), False
    seconds = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = usage.ru_utime + usage.ru_stime

    if error is None:
        lines = section(target, corner, command, ran_on, seconds, cpu_seconds, body, passed, reasons)
    else:
        lines = failure_section(target, corner, command, ran_on, seconds, cpu_seconds, error)
    write_record(arguments.record, target, lines)
    print("\n".join(lines))
    print(f"{target}: {'PASS' if passed else 'FAIL'}; wrote {arguments.record}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
