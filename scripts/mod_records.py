#!/usr/bin/env python3
"""Whole-circuit records (make mod-second-phase, make dc-sweep): runs them with signoff, reads their logs and writes
each target's section of doc/mod_records.md, a failure too. `dc-bench` is the command that signoff runs for the DC
sweep (benches/records.toml)."""
import argparse
import concurrent.futures
import datetime
import glob
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
import record_doc  # noqa: E402

MOD_CONFIG = "signoff/ashmod.toml"
RECORDS_CONFIG = "benches/records.toml"
LIMITS = os.path.join(ROOT, "signoff", "ashmod.limits.toml")
MOD_DECK = os.path.join(ROOT, "benches", "mod.sp")
IDEAL_PARAMS = os.path.join(ROOT, "tests", "cases", "model", "noiseless.params")
RECORD = os.path.join(ROOT, "doc", "mod_records.md")
TITLE = "# Whole-circuit records"
SECTIONS = ("mod-second-phase", "dc-sweep")
CORNER = "tt"
# files whose uncommitted change makes a run's commit name untrue
RUN_INPUTS = ["ip", "rtl", "layout", "benches", "model", "signoff", "scripts/mod_records.py", "scripts/model_bench.py",
              "scripts/model_params.py"]

# SECOND PHASE
# en a quarter period before a rising edge, in the middle of the low half where the gate latch is transparent
# (mod's own placement, 10 ns after a rising edge, holds the latch closed for the whole high half)
SECOND_PHASE = 0.75
RESET_EDGE = 16
VALID_EDGE = 32
MOD_FIGURES = ("sim_end_us", "rst_after_us", "valid_after_us", "ones_count", "x1_mean_mv", "ones_density")

# DC SWEEP
LEVEL_COUNT = 7
LEVEL_SPAN_MV = 300
WAVE_LEVEL_MV = 100  # mod's own input, vcm + 100 mV
WAVE_BEFORE = 1  # periods before en in the waveform file
WAVE_AFTER = 35  # periods after en
WAVE_SIGNALS = (("en", "v(en)"), ("clk", "v(clk)"), ("p1", "v(xdut.xcore.p1)"), ("p2", "v(xdut.xcore.p2)"),
                ("rst", "v(xdut.rst)"), ("valid", "v(valid)"), ("bs", "v(bs)"), ("x1", "v(xdut.xcore.x1)"),
                ("x2", "v(xdut.xcore.x2)"), ("vcm", "v(vcm)"))
LEVEL_FIGURES = ("vin_v", "ones_count", "ones_density", "density_model", "density_ideal", "rst_after_us",
                 "valid_after_us", "sim_end_us", "run_minutes")
DC_JOBS = 4

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LEVEL_FIGURE = re.compile(r"^([a-z_]+?)_at_(m?)(\d+)mv$")
LEVEL_FAILURE = re.compile(r"^level (m?)(\d+)mv failed: (.+)$")


class RecordError(Exception):
    pass


# READING

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum]?)", text.strip(), re.I)
    if not match:
        raise RecordError(f"not a SPICE number: {text!r}")
    unit = match.group(2).lower()
    return float(match.group(1)) * (1e6 if unit == "meg" else SI[unit])


def deck_param(deck, name):
    match = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck, re.M)
    if len(match) != 1:
        raise RecordError(f"mod's deck sets .param {name} {len(match)} times, not once with a number")
    return spice_number(match[0])


def source_level(deck, name):
    """The level that a bench source of mod's deck ramps to with vdd (PWL(0 0 10u LEVEL))."""
    pattern = rf"^{name}\s+\S+\s+0\s+PWL\(0\s+0\s+10u\s+(\S+)\)\s*$"
    match = re.findall(pattern, deck, re.M)
    if len(match) != 1:
        raise RecordError(f"mod's deck has {len(match)} lines of source {name} as PWL(0 0 10u LEVEL), not one")
    return spice_number(match[0])


def en_timing(deck):
    """(period, time from a rising clock edge to en when shift is 0) from mod's deck."""
    match = re.findall(r"^\.param\s+t0\s*=\s*\{\s*tclk0\s*\+\s*T\s*\+\s*(\S+)\s*\+\s*en_shift\s*\}\s*$", deck, re.M)
    if len(match) != 1 or not re.search(r"^\.param\s+en_shift\s*=\s*\{\s*shift\s*\}\s*$", deck, re.M):
        raise RecordError("mod's deck no longer sets t0 = {tclk0 + T + DELAY + en_shift} with en_shift = {shift}")
    return deck_param(deck, "T"), spice_number(match[0])


def read_figures(text, names):
    """The named figures of a log's 'name = number' lines; each must be there once (or repeated equal) and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise RecordError(f"the log printed no {name}")
        try:
            numbers = {float(text) for text in found[name]}
        except ValueError:
            raise RecordError(f"the log printed {name} as {found[name][0]!r}, not a number") from None
        if len(numbers) != 1:
            raise RecordError(f"the log printed {name} {len(found[name])} times with different values")
        value = numbers.pop()
        if not math.isfinite(value):
            raise RecordError(f"the log printed {name} = {value}")
        values[name] = value
    return values


def rising_edge(after_s, phase_s, period_s):
    """(k, delay): an event after_s after en, where en lies phase_s after a rising clock edge, follows the k-th
    rising edge after en by delay seconds."""
    if not (0 <= phase_s < period_s and period_s > 0):
        raise RecordError(f"en at {phase_s:g} s after a rising edge lies outside the period of {period_s:g} s")
    first = period_s - phase_s
    if after_s < first:
        return 0, after_s
    k = int(math.floor((after_s - first) / period_s)) + 1
    return k, after_s - first - (k - 1) * period_s


def sequence_check(figures, phase_s, period_s):
    """Each of rst's fall and valid's rise: its edge, its delay after that edge and whether it follows the control
    sequence (edge 16 and edge 32, in the half period after the edge)."""
    checks = []
    for label, name, edge in (("rst falls", "rst_after_us", RESET_EDGE), ("valid rises", "valid_after_us",
                                                                            VALID_EDGE)):
        k, delay = rising_edge(figures[name] * 1e-6, phase_s, period_s)
        checks.append({"event": label, "after_us": figures[name], "edge": k, "delay_ns": delay * 1e9,
                       "expected": edge, "holds": k == edge and delay < period_s / 2})
    return checks


def mod_rows(limits_path=LIMITS, corner=CORNER):
    """The locked rows that judge a figure of mod at the corner on the nominal circuit (no mismatch samples)."""
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read the limits ({limits_path}): {error}") from None
    rows = []
    for spec in limits.get("spec", []):
        figure = spec.get("figure", "")
        if not figure.startswith("mod.") or spec.get("samples") or corner not in spec.get("corners", [corner]):
            continue
        rows.append({"name": spec["name"], "figure": figure.split(".", 1)[1], "min": spec.get("min"),
                     "max": spec.get("max"), "about": spec.get("about", "")})
    if not rows:
        raise RecordError(f"the limits ({limits_path}) hold no row on mod at {corner}")
    return rows


def limit_row(name, limits_path=LIMITS):
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read the limits ({limits_path}): {error}") from None
    for spec in limits.get("spec", []):
        if spec.get("name") == name:
            return spec
    raise RecordError(f"the limits ({limits_path}) hold no row {name}")


def judge(rows, figures):
    verdicts = []
    for row in rows:
        value = figures.get(row["figure"])
        met = value is not None and (row["min"] is None or value >= row["min"]) and \
            (row["max"] is None or value <= row["max"])
        verdicts.append(dict(row, value=value, met=met))
    return verdicts


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"at least {row['min']:g}, at most {row['max']:g}"
    return f"at least {row['min']:g}" if row["min"] is not None else f"at most {row['max']:g}"


# LEVELS

def pick_levels(count=LEVEL_COUNT, span_mv=LEVEL_SPAN_MV):
    """count levels in whole mV, evenly spaced from vcm - span_mv to vcm + span_mv."""
    if count < 2 or span_mv <= 0:
        raise RecordError(f"{count} levels over +-{span_mv} mV: at least two levels over a span above 0")
    levels = [int(round(-span_mv + 2 * span_mv * k / (count - 1))) for k in range(count)]
    if len(set(levels)) != count:
        raise RecordError(f"{count} levels over +-{span_mv} mV do not fall on distinct whole mV")
    return levels


def levels_list(text):
    """Levels in mV about vcm from 'a,b,c'."""
    try:
        levels = [int(item) for item in text.split(",")]
    except ValueError:
        raise RecordError(f"levels are whole mV about vcm separated by commas, read {text!r}") from None
    if len(set(levels)) != len(levels):
        raise RecordError(f"a level is repeated in {text!r}")
    return sorted(levels)


def level_tag(mv):
    return f"{'m' if mv < 0 else ''}{abs(int(mv))}mv"


def read_levels(text):
    """({level in mV: {figure: value}}, {level in mV: failure}) from the dc bench's log."""
    found, failures = {}, {}
    for line in text.splitlines():
        failure = LEVEL_FAILURE.match(line.strip())
        if failure:
            mv = -int(failure.group(2)) if failure.group(1) else int(failure.group(2))
            failures[mv] = failure.group(3)
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        tagged = LEVEL_FIGURE.match(match.group(1))
        if not tagged or tagged.group(1) not in LEVEL_FIGURES:
            continue
        mv = -int(tagged.group(3)) if tagged.group(2) else int(tagged.group(3))
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"the log printed {match.group(1)} as {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"the log printed {match.group(1)} = {value}")
        level = found.setdefault(mv, {})
        if tagged.group(1) in level and level[tagged.group(1)] != value:
            raise RecordError(f"the log printed {match.group(1)} twice with different values")
        level[tagged.group(1)] = value
    if not found and not failures:
        raise RecordError("the log holds no level's figures")
    return found, failures


def level_results(found, failures, levels):
    """One entry a level: its figures, or its failure when a figure is missing."""
    results = {}
    for mv in levels:
        figures = found.get(mv, {})
        missing = [name for name in LEVEL_FIGURES if name not in figures]
        if mv in failures:
            results[mv] = {"failure": failures[mv], **figures}
        elif missing:
            results[mv] = {"failure": "the log printed no " + ", ".join(missing), **figures}
        else:
            results[mv] = dict(figures)
    return results


def worst_difference(results, bits=128):
    """(levels, transistors less model) where the two densities differ by the most counted bits, every level of that
    difference listed; None when no level has both."""
    counts = {mv: round((r["ones_density"] - r["density_model"]) * bits) for mv, r in results.items()
              if "ones_density" in r and "density_model" in r}
    if not counts:
        return None
    largest = max(abs(count) for count in counts.values())
    levels = sorted(mv for mv, count in counts.items() if abs(count) == largest)
    return levels, [counts[mv] / bits for mv in levels]


# WAVEFORMS

def read_raw(path):
    """(names, data[points, names]) of an ngspice binary raw file of real vectors."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read the raw file {path} ({error.strerror})") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path} is not a binary raw file (no 'Binary:' line)")
    header = content[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names, in_variables = [], False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RecordError(f"{path}: unreadable variable line {line!r}")
            names.append(words[1])
            continue
        in_variables = line.startswith("Variables:")
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RecordError(f"{path}: no variable or point count in its header") from None
    if fields.get("Flags", "").lower() != "real" or len(names) != count or count < 2:
        raise RecordError(f"{path}: expected {count} real variables, read {len(names)} ({fields.get('Flags')})")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise RecordError(f"{path}: {len(data)} bytes of data, not {count} x {points} doubles")
    return names, np.frombuffer(data, dtype="<f8").reshape(points, count)


def waveform_window(names, data, t0, period, before=WAVE_BEFORE, after=WAVE_AFTER):
    """The columns of WAVE_SIGNALS from before periods before en to after periods after it, time from en in us."""
    if names[0] != "time":
        raise RecordError(f"the raw file's first vector is {names[0]}, not time")
    columns = {}
    for label, vector in WAVE_SIGNALS:
        if vector not in names:
            raise RecordError(f"the raw file holds no {vector}")
        columns[label] = data[:, names.index(vector)]
    t = data[:, 0]
    if t[-1] < t0 + after * period:
        raise RecordError(f"the run ended at {t[-1] * 1e6:.2f} us, before {after} periods after en")
    pick = (t >= t0 - before * period) & (t <= t0 + after * period)
    window = {"time_us": (t[pick] - t0) * 1e6}
    window.update({label: values[pick] for label, values in columns.items()})
    return window


def write_waveform(path, window, note):
    labels = ["time_us"] + [label for label, _ in WAVE_SIGNALS]
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(",".join(labels) + "\n")
        for row in zip(*(window[label] for label in labels)):
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def read_waveform(path, least_rows=100):
    """The waveform file's columns as arrays (time from en in us, node voltages in V) and its note line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read the waveform file {path} ({error.strerror})") from None
    if len(lines) < 2 or not lines[0].startswith("# "):
        raise RecordError(f"{path}: no note line and header")
    labels = lines[1].split(",")
    wanted = ["time_us"] + [label for label, _ in WAVE_SIGNALS]
    if labels != wanted:
        raise RecordError(f"{path}: columns {labels}, expected {wanted}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        try:
            row = [float(item) for item in line.split(",")]
        except ValueError:
            raise RecordError(f"{path}, line {number}: not a row of numbers") from None
        if len(row) != len(labels) or not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}, line {number}: {len(row)} values or one not finite")
        rows.append(row)
    if len(rows) < least_rows:
        raise RecordError(f"{path}: {len(rows)} rows, fewer than {least_rows}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase row by row")
    return {label: table[:, k] for k, label in enumerate(labels)}, lines[0][2:]


# DC BENCH (run by signoff in benches/records.toml)

def level_deck(env, body, vin, tag, wave):
    lines = list(body)
    source = re.compile(r"^Vvin\s+vins\s+0\s+PWL\(0\s+0\s+10u\s+\S+\)\s*$")
    vin_lines = [k for k, line in enumerate(lines) if source.match(line)]
    if len(vin_lines) != 1:
        raise RecordError(f"mod's deck has {len(vin_lines)} input source lines Vvin ... PWL(0 0 10u LEVEL), not one")
    lines[vin_lines[0]] = re.sub(r"10u\s+\S+\)", f"10u {vin:.6g})", lines[vin_lines[0]])
    if wave:
        tran = [k for k, line in enumerate(lines) if line.split()[:1] == ["tran"]]
        if len(tran) != 1:
            raise RecordError(f"mod's deck has {len(tran)} tran lines, not one")
        vectors = " ".join(vector for _, vector in WAVE_SIGNALS)
        lines[tran[0]:tran[0] + 1] = [
            "save " + " ".join(vector for _, vector in WAVE_SIGNALS),
            lines[tran[0]],
            "set filetype=binary",
            f"write wave.raw {vectors}",
            "let wave_t0_us = m_t0 * 1e6",
            'echo "wave_t0_us = $&wave_t0_us"',
        ]
    return "\n".join([f"dc_sweep: the whole circuit from enable at vin = {vin:.6g} V ({tag} about vcm), mod's deck "
                      "with its input level changed",
                      f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + lines) + "\n"


def run_level(env, body, mv, vin, period):
    tag = level_tag(mv)
    folder = os.path.join(os.path.abspath(env["SIGNOFF_DIR"]), f"level_{tag}")
    os.makedirs(folder, exist_ok=True)
    wave = mv == WAVE_LEVEL_MV
    with open(os.path.join(folder, "whole.sp"), "w") as handle:
        handle.write(level_deck(env, body, vin, tag, wave))
    model_bench.link_root(folder)
    log = os.path.join(folder, "whole.log")
    start = time.time()
    try:
        output = model_bench.run(["ngspice", "-b", "whole.sp"], log, cwd=folder)
    except model_bench.BenchError as error:
        raise RecordError(str(error)) from None
    minutes = (time.time() - start) / 60
    failures = [line for line in output.splitlines() if model_bench.NGSPICE_FAILURE.search(line)]
    if failures:
        raise RecordError(f"the whole-circuit run failed: {failures[0].strip()}; see {log}")
    figures = read_figures(output, ("ones_count", "ones_density", "rst_after_us", "valid_after_us", "sim_end_us"))
    figures["run_minutes"] = minutes
    if wave:
        t0 = read_figures(output, ("wave_t0_us",))["wave_t0_us"] * 1e-6
        names, data = read_raw(os.path.join(folder, "wave.raw"))
        window = waveform_window(names, data, t0, period)
        corner = os.environ.get("SIGNOFF_CORNER", "corner unknown")
        write_waveform(os.path.join(folder, "wave.csv"), window,
                       f"dc_sweep at vin = vcm {mv:+d} mV, {corner}: time from en (us) and node voltages (V), "
                       "transistors")
        os.remove(os.path.join(folder, "wave.raw"))
        figures["wave_file"] = os.path.join(folder, "wave.csv")
    return figures


def model_density(params, vin, log):
    try:
        _, found = model_bench.model(["density", "--params", params, "--vin", f"{vin:.9g}"], log)
    except model_bench.BenchError as error:
        raise RecordError(str(error)) from None
    if "ones_density" not in found:
        raise RecordError(f"the model printed no ones_density; see {log}")
    return found["ones_density"]


def bench_dc(levels, jobs):
    try:
        env = model_bench.environment()
    except model_bench.BenchError as error:
        raise RecordError(str(error)) from None
    with open(MOD_DECK) as handle:
        deck = handle.read()
    vcm = source_level(deck, "Vcm")
    full_scale = (source_level(deck, "Vrp") - source_level(deck, "Vrn")) / 2
    period, _ = en_timing(deck)
    outside = [mv for mv in levels if abs(mv) * 1e-3 >= full_scale]
    if outside:
        raise RecordError(f"levels {outside} mV lie outside the full scale of +-{full_scale * 1e3:g} mV")
    body = model_bench.inlined(MOD_DECK)[1:]
    folder = env["SIGNOFF_DIR"]

    # four whole-circuit runs at once beside the parameter decks, one ngspice thread each
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side, \
            concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        params_job = side.submit(model_bench.parameters, env)
        jobs_by_level = {mv: pool.submit(run_level, env, body, mv, vcm + mv * 1e-3, period) for mv in levels}
        for mv, job in jobs_by_level.items():
            try:
                results[mv] = job.result()
            except (RecordError, OSError) as error:
                failures[mv] = str(error)
            except Exception as error:  # a crash of one level is recorded beside the others' figures
                failures[mv] = f"{type(error).__name__}: {error}"
        try:
            params = params_job.result()
        except model_bench.BenchError as error:
            params = None
            print(f"dc-bench: the model's parameters failed: {error}")

    for mv in levels:
        tag = level_tag(mv)
        vin = vcm + mv * 1e-3
        figures = results.get(mv, {})
        try:
            if params:
                figures["density_model"] = model_density(params, vin, os.path.join(folder, f"model_{tag}.log"))
            figures["density_ideal"] = model_density(IDEAL_PARAMS, vin, os.path.join(folder, f"ideal_{tag}.log"))
        except RecordError as error:
            failures.setdefault(mv, str(error))
        print(f"vin_v_at_{tag} = {vin:.6g}")
        for name in LEVEL_FIGURES[1:]:
            if name in figures:
                print(f"{name}_at_{tag} = {figures[name]:.6g}")
        if mv in failures:
            print(f"level {tag} failed: {failures[mv]}")
    if params:
        print(f"params_file = {os.path.abspath(params)}")
    if WAVE_LEVEL_MV in results and "wave_file" in results[WAVE_LEVEL_MV]:
        print(f"wave_file = {results[WAVE_LEVEL_MV]['wave_file']}")
    return not failures and params is not None


# RUNS

def signoff_sim(command, log):
    start = time.time()
    try:
        with open(log, "w") as handle:
            code = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True).returncode
    except FileNotFoundError:
        raise RecordError("signoff is missing") from None
    with open(log) as handle:
        tail = " / ".join(handle.read().strip().splitlines()[-2:])
    return code, tail, time.time() - start


def run_log(sim_out, bench, name="run.log"):
    logs = glob.glob(os.path.join(sim_out, "spec", bench, "*", name))
    if len(logs) != 1:
        raise RecordError(f"the {bench} run left {len(logs)} run logs under {sim_out}, not one")
    with open(logs[0], errors="replace") as handle:
        return handle.read(), os.path.dirname(logs[0])


def shift_text(shift_s):
    return f"{shift_s * 1e9:.4f}n"


def second_phase_shift(deck):
    period, delay = en_timing(deck)
    shift = SECOND_PHASE * period - delay
    return shift, SECOND_PHASE * period


def run_second_phase(out):
    with open(MOD_DECK) as handle:
        deck = handle.read()
    period, _ = en_timing(deck)
    shift, phase = second_phase_shift(deck)
    sim_out = os.path.join(out, "sim")
    command = ["signoff", "sim", MOD_CONFIG, "mod", "--corner", CORNER, "--samples", "0", "--at",
               f"shift={shift_text(shift)}", "--out", sim_out, "-j", "1"]
    code, tail, _ = signoff_sim(command, os.path.join(out, "signoff.log"))
    found = {"command": " ".join(command[:-4]), "phase_s": phase, "period_s": period}
    try:
        text, folder = run_log(sim_out, "mod")
    except RecordError as error:
        raise RecordError(f"{error}; signoff exited {code}: {tail}") from None
    stops = [line.strip() for line in text.splitlines() if model_bench.NGSPICE_FAILURE.search(line)]
    if stops:
        raise RecordError(f"the run failed: {stops[0]}")
    try:
        figures = read_figures(text, MOD_FIGURES)
    except RecordError as error:
        raise RecordError(f"{error} (signoff exited {code}: {tail})") from None
    if code != 0:
        raise RecordError(f"signoff exited {code} with every figure printed: {tail}")
    found.update(figures=figures, folder=folder, rows=judge(mod_rows(), figures),
                 sequence=sequence_check(figures, phase, period))
    return found


def run_dc_sweep(out):
    sim_out = os.path.join(out, "sim")
    command = ["signoff", "sim", RECORDS_CONFIG, "dc_sweep", "--corner", CORNER, "--out", sim_out, "-j", "1"]
    code, tail, _ = signoff_sim(command, os.path.join(out, "signoff.log"))
    try:
        text, folder = run_log(sim_out, "dc_sweep", "command.log")
        found, failures = read_levels(text)
    except RecordError as error:
        raise RecordError(f"{error}; signoff exited {code}: {tail}") from None
    # a level that the bench did not reach prints nothing, so the default levels are asked for by name
    levels = sorted(set(pick_levels()) | set(found) | set(failures))
    results = level_results(found, failures, levels)
    files = {}
    for name in ("params_file", "wave_file"):
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        files[name] = match.group(1) if match else None
    bench_failure = None
    if code != 0:
        bench_failure = f"signoff exited {code}: {tail}"
    return {"command": " ".join(command[:-4]), "levels": levels, "results": results, "folder": folder,
            "bench_failure": bench_failure, **files}


def judge_dc(found):
    """The +100 mV level against the rows that judge it there (ones_density at tt and model_agreement); every level
    must have run whole."""
    reasons, passed = [], True
    failed = [mv for mv, r in found["results"].items() if "failure" in r]
    if failed:
        passed = False
        reasons.append("Levels " + ", ".join(f"{mv:+d} mV" for mv in failed) + " gave no figures.")
    if found["bench_failure"] and not failed:
        passed = False
        reasons.append(f"The bench failed: {found['bench_failure']}.")
    with open(MOD_DECK) as handle:
        period, delay = en_timing(handle.read())
    broken = [mv for mv, r in found["results"].items() if "failure" not in r
              and not all(check["holds"] for check in sequence_check(r, delay, period))]
    if broken:
        passed = False
        reasons.append("At " + ", ".join(f"{mv:+d} mV" for mv in broken) + " rst or valid missed its clock edge "
                       f"(edge {RESET_EDGE} and edge {VALID_EDGE} after en).")
    elif not failed:
        reasons.append(f"At every level rst fell on rising clock edge {RESET_EDGE} after en and valid rose on edge "
                       f"{VALID_EDGE}.")
    mod_level = found["results"].get(WAVE_LEVEL_MV)
    if mod_level is None or "failure" in mod_level:
        passed = False
        reasons.append(f"The level {WAVE_LEVEL_MV:+d} mV, where the rows judge, gave no figures.")
        return passed, reasons, []
    verdicts = judge(mod_rows(), mod_level)
    agreement = limit_row("model_agreement")
    error = abs(mod_level["ones_density"] - mod_level["density_model"])
    verdicts.append({"name": "model_agreement", "figure": "density_err", "min": agreement.get("min"),
                     "max": agreement.get("max"), "about": agreement.get("about", ""), "value": error,
                     "met": error <= agreement["max"]})
    for verdict in verdicts:
        passed &= verdict["met"]
        reasons.append(row_sentence(verdict, f" at vcm {WAVE_LEVEL_MV:+d} mV"))
    return passed, reasons, verdicts


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (git failed)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--"] + RUN_INPUTS, cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes to its inputs" if dirty else "")


# RECORD

def second_phase_section(found):
    figures = found["figures"]
    lines = [f"en rises {found['phase_s'] * 1e6:.5g} us after a rising clock edge, in the middle of the clock's "
             "low half, where the phase gate latch is transparent. mod itself puts en 10 ns after a rising edge.", "",
             "| row | limit | figure | status |", "|---|---|---|---|"]
    for row in found["rows"]:
        value = "-" if row["value"] is None else f"{row['value']:.5g}"
        lines.append(f"| {row['name']} ({row['about']}) | {limit_text(row)} | {value} | "
                     f"{'met' if row['met'] else 'missed'} |")
    lines += ["", "| event | after en (us) | rising clock edge after en | after that edge (ns) | control sequence |",
              "|---|---|---|---|---|"]
    for check in found["sequence"]:
        lines.append(f"| {check['event']} | {check['after_us']:.4f} | {check['edge']} | {check['delay_ns']:.1f} | "
                     f"edge {check['expected']}, {'holds' if check['holds'] else 'does not hold'} |")
    lines += ["", f"mod also printed ones_count = {figures['ones_count']:g}, x1_mean_mv = {figures['x1_mean_mv']:.4g} "
              f"(x1's mean less vcm over the 128 bits) and sim_end_us = {figures['sim_end_us']:.6g}."]
    return lines


def row_sentence(verdict, where=""):
    status = "inside" if verdict["met"] else "outside"
    return f"{verdict['name']}{where} reads {verdict['value']:.4g}, {status} its limit ({limit_text(verdict)})."


def second_phase_verdict(found):
    reasons = [row_sentence(row) for row in found["rows"]]
    passed = all(row["met"] for row in found["rows"])
    events = []
    for check in found["sequence"]:
        passed &= check["holds"]
        events.append(f"{check['event']} {check['delay_ns']:.1f} ns after rising clock edge {check['edge']} "
                      f"({'as' if check['holds'] else 'not as'} the control sequence has it, edge "
                      f"{check['expected']})")
    reasons.append("After en, " + " and ".join(events) + ".")
    return passed, reasons


def dc_section(found, verdicts):
    lines = ["| vin - vcm (mV) | vin (V) | transistors, ones of 128 | transistors | model | ideal loop | "
             "transistors less model | run (min) |", "|---|---|---|---|---|---|---|---|"]
    for mv in found["levels"]:
        r = found["results"][mv]
        cells = [f"{mv:+d}" if mv else "0", f"{r['vin_v']:.3f}" if "vin_v" in r else "-"]
        cells.append(f"{r['ones_count']:.0f}" if "ones_count" in r else "-")
        for name in ("ones_density", "density_model", "density_ideal"):
            cells.append(f"{r[name]:.4f}" if name in r else "-")
        cells.append(f"{r['ones_density'] - r['density_model']:+.4f}" if "ones_density" in r and "density_model" in r
                     else "-")
        cells.append(f"{r['run_minutes']:.1f}" if "run_minutes" in r else "-")
        lines.append("| " + " | ".join(cells) + " |")
    failures = [f"- {mv:+d} mV: {r['failure']}" for mv, r in found["results"].items() if "failure" in r]
    if failures:
        lines += ["", "Levels without figures:", ""] + failures
    worst = worst_difference(found["results"])
    lines.append("")
    if worst:
        places = " and ".join(f"{mv:+d} mV ({difference * 128:+.0f} of 128)" for mv, difference in zip(*worst))
        lines.append(f"The transistors and the model differ most at {places}. The limit of model_agreement (0.016) "
                     "is set at vcm + 100 mV alone.")
    if verdicts:
        lines += ["", "| row at vcm + 100 mV | limit | figure | status |", "|---|---|---|---|"]
        for verdict in verdicts:
            lines.append(f"| {verdict['name']} ({verdict['about']}) | {limit_text(verdict)} | "
                         f"{verdict['value']:.4g} | {'met' if verdict['met'] else 'missed'} |")
    if found.get("params_file"):
        lines += ["", f"The model's parameters are those of the bench's own parameter decks at tt "
                  f"({os.path.relpath(found['params_file'], ROOT)})."]
    return lines


def section(target, command, ran_on, seconds, cpu_seconds, body, passed, reasons):
    verdict = "PASS" if passed else "FAIL"
    return [f"## {target}", "",
            f"`make {target}` at {CORNER}, {ran_on}: `{command}`. Run time {seconds / 60:.1f} min wall, "
            f"{cpu_seconds / 60:.1f} CPU-minutes.", "",
            f"Result: **{verdict}**. " + " ".join(reasons), ""] + body


def failure_section(target, command, ran_on, seconds, cpu_seconds, error):
    return [f"## {target}", "",
            f"`make {target}` at {CORNER}, {ran_on}: `{command}`. Run time {seconds / 60:.1f} min wall, "
            f"{cpu_seconds / 60:.1f} CPU-minutes.", "",
            f"Result: **FAIL**. The run gave no figures: {error}."]


INTRO = [
    TITLE, "",
    "Written by scripts/mod_records.py; each make target rewrites its own section. Both run the whole circuit on",
    "transistors as mod does (schematic netlists, int1 extracted from build/int1.gds with capacitance only, the",
    "sequencer as its RTL in d_cosim) at tt. A failed simulation or a log that cannot be read is recorded as a",
    "failure.",
    "",
    "- `make mod-second-phase` runs mod through the sign-off configuration with en moved by mod's own shift",
    "  parameter into the middle of the clock's low half. It is judged against the rows of the figures that mod",
    "  prints, and rst and valid must follow the control sequence (rst falls on the 16th rising clock edge after en,",
    "  valid rises on the 32nd).",
    "- `make dc-sweep` runs mod's deck with its input level changed, at seven levels from vcm - 300 mV to",
    "  vcm + 300 mV (benches/records.toml, bench dc_sweep, four runs at once beside the model's parameter decks).",
    "  Each level counts the 128 bits after valid as mod does. The model's density comes from the same bench's",
    "  parameters and the ideal loop's from the designed coefficients without noise, both with the same start",
    "  (reset released in period 16, the 128 bits from period 31 on). The run at vcm + 100 mV also writes the",
    "  waveforms from one period before en to 35 after it (wave.csv in its folder, not committed).",
]


def write_record(path, target, lines):
    record_doc.write_sections(path, target, lines, INTRO, SECTIONS)


def write_result(out, result):
    with open(os.path.join(out, "result.json"), "w") as handle:
        json.dump(result, handle, indent=1, default=float)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=SECTIONS + ("dc-bench",))
    parser.add_argument("--out", help="folder for the runs (default build/records/TARGET)")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--levels", help="dc-bench: levels in mV about vcm, a,b,c (default seven over +-300 mV)")
    parser.add_argument("--jobs", type=int, default=DC_JOBS, help="dc-bench: whole-circuit runs at once")
    arguments = parser.parse_args(argv)
    target = arguments.target

    if target == "dc-bench":
        try:
            levels = levels_list(arguments.levels) if arguments.levels else pick_levels()
            return 0 if bench_dc(levels, max(1, arguments.jobs)) else 1
        except (RecordError, OSError) as error:
            print(f"dc-bench: {error}", file=sys.stderr)
            return 1

    out = os.path.abspath(arguments.out or os.path.join(ROOT, "build", "records", target))
    os.makedirs(out, exist_ok=True)
    for stale in ("result.json", "signoff.log"):
        if os.path.isfile(os.path.join(out, stale)):
            os.remove(os.path.join(out, stale))
    ran_on = f"commit {commit()}, {datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}"
    command = "signoff sim"
    start = time.time()
    result = {"target": target, "ran_on": ran_on, "corner": CORNER}
    try:
        if target == "mod-second-phase":
            found = run_second_phase(out)
            passed, reasons = second_phase_verdict(found)
            body = second_phase_section(found)
            result.update(figures=found["figures"], phase_s=found["phase_s"], folder=found["folder"])
        else:
            found = run_dc_sweep(out)
            passed, reasons, verdicts = judge_dc(found)
            body = dc_section(found, verdicts)
            result.update(levels_mv=found["levels"], results={str(mv): r for mv, r in found["results"].items()},
                          params_file=found["params_file"], wave_file=found["wave_file"], folder=found["folder"])
        command = found["command"]
        error = None
    except RecordError as failure:
        error, passed = str(failure), False
    seconds = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    if command == "signoff sim":
        command = {"mod-second-phase": f"signoff sim {MOD_CONFIG} mod --corner {CORNER} --samples 0 --at shift=...",
                   "dc-sweep": f"signoff sim {RECORDS_CONFIG} dc_sweep --corner {CORNER}"}[target]

    if error is None:
        lines = section(target, command, ran_on, seconds, cpu_seconds, body, passed, reasons)
    else:
        lines = failure_section(target, command, ran_on, seconds, cpu_seconds, error)
    result.update(passed=passed, error=error, command=command, wall_s=seconds, cpu_s=cpu_seconds)
    write_result(out, result)
    write_record(arguments.record, target, lines)
    print("\n".join(lines))
    print(f"{target}: {'PASS' if passed else 'FAIL'}; wrote {arguments.record}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
