#!/usr/bin/env python3
"""The loop model's parameters at one corner, from short block simulations run through signoff's header and netlist
(int1 as extracted where signoff gives its layout): S1's on-resistance and the off conductance at vg1 on replicas
(model_s1), Cs1 from the netlist's own capacitors, ota1's offset and flicker noise as a follower (model_flicker),
the wideband noise at vg1 in p2 by .noise (model_noise, an estimate for a clocked circuit), the comparator's offset
and hysteresis by two threshold searches (model_cmp), and int1's and int2's charge-transfer steps fitted by least
squares on transients with the real DAC steps (model_int1, model_int2). Writes $SIGNOFF_DIR/model.params and prints
each parameter; any failed simulation or measure writes no file and exits 1."""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
INT1_SCHEMATIC = os.path.join(ROOT, "ip", "int1.spice")

# the interface's names, in its order
PARAMETERS = [
    "vcm", "vrefp", "vrefn", "period_s", "t_p1_s", "temp_c",
    "a1", "k2_1", "k3_1", "leak1", "inj1_v", "vos1_v", "g_off1_s", "cs1_f",
    "a2", "b2", "leak2", "inj2_v", "vos_cmp_v", "hyst_cmp_v", "vn_flicker_v", "vn_white_v",
] + [f"ron_s1_{100 * k}mv" for k in range(1, 10)]

# the steps after the reset's release settle from its charge injection: the fits start at period 2
FIRST_STEP = 2
NGSPICE_TIMEOUT_S = 900
ERROR_PATTERNS = [r"\berror\b", r"timestep too small", r"simulation\(s\) aborted", r"singular matrix", r"\bnan\b"]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


class ModelError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def finite(value, what):
    if not math.isfinite(value):
        raise ModelError(f"{what} is not a finite number ({value})")
    return value


# NETLISTS

def netlist_lines(text):
    """Logical lines (continuations joined), comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = re.split(r"\s\$", raw)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_body(text, name):
    body, inside, complete = [], False, False
    for line in netlist_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or complete:
                raise ModelError(f"subcircuit {name} is defined twice")
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            inside, complete = False, True
            continue
        if inside:
            body.append(line)
    if not complete:
        raise ModelError(f"no complete subcircuit {name} in the netlist")
    return body


def instances(body):
    """X instances of a subcircuit body: (name, nodes, model, {param: text})."""
    found = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) < 2:
            continue
        found.append((words[0], positional[:-1], positional[-1].lower(), {k.lower(): v for k, v in params.items()}))
    return found


def find_cs1(text):
    """Cs1: the cap_cmim instances of int1 with their plates on nb and na."""
    units = [(name, nodes, params) for name, nodes, model, params in instances(subckt_body(text, "int1"))
             if model == "cap_cmim" and sorted(n.lower() for n in nodes) == ["na", "nb"]]
    if not units:
        raise ModelError("no cap_cmim instance on nb and na in int1: Cs1 not found")
    return units


def find_switch(text, model, gate, ends):
    """Total width and the length of int1's devices of `model` with that gate and drain/source on `ends`."""
    width, lengths = 0.0, set()
    for name, nodes, found_model, params in instances(subckt_body(text, "int1")):
        if found_model != model or len(nodes) != 4:
            continue
        drain, gate_node, source = (n.lower() for n in nodes[:3])
        if gate_node == gate and sorted([drain, source]) == sorted(ends):
            width += spice_number(params["w"])
            lengths.add(round(spice_number(params["l"]) * 1e9, 3))
    if width == 0 or len(lengths) != 1:
        raise ModelError(f"int1 has no single-length {model} with gate {gate} between {ends[0]} and {ends[1]}")
    return width, lengths.pop() * 1e-9


def replica_size(deck_text, name):
    for line in netlist_lines(deck_text):
        words = line.split()
        if words[0] == name:
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            return spice_number(params["w"]), spice_number(params["l"])
    raise ModelError(f"replica {name} missing from the deck")


def check_replicas(deck_text, netlist_text):
    """model_s1's replicas against the devices of the int1 netlist simulated (the extracted one renumbers them)."""
    wanted = [("XS1n", "sg13_lv_nmos", "p1", ("vin", "na")), ("XS1p", "sg13_lv_pmos", "p1b", ("vin", "na")),
              ("XS2e", "sg13_lv_nmos", "p2e", ("vg1", "nb")), ("XR1", "sg13_lv_nmos", "rst", ("vg1", "nm"))]
    for replica, model, gate, ends in wanted:
        netlist_w, netlist_l = find_switch(netlist_text, model, gate, ends)
        deck_w, deck_l = replica_size(deck_text, replica)
        if abs(netlist_w - deck_w) > 1e-9 * deck_w or abs(netlist_l - deck_l) > 1e-9 * deck_l:
            raise ModelError(f"replica {replica} is W {deck_w:g} L {deck_l:g}, int1's device W {netlist_w:g} "
                             f"L {netlist_l:g}")


# DECKS AND LOGS

def write_deck(template, header, netlist, folder, name=None):
    with open(template) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ModelError(f"{template} is empty")
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    path = os.path.join(folder, name or os.path.basename(template))
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:1] + includes + lines[1:]) + "\n")
    return path


def check_log(text, deck):
    for line in text.splitlines():
        for pattern in ERROR_PATTERNS:
            if re.search(pattern, line, re.I):
                raise ModelError(f"{deck}: ngspice reported '{line.strip()}'")


def run_deck(path):
    """ngspice -b on a deck in its folder; stdout and stderr apart (stderr lines land mid-row in a shared file)."""
    folder, deck = os.path.split(path)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=env,
                                timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError("ngspice is missing") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    stem = os.path.splitext(path)[0]
    with open(stem + ".log", "w") as handle:
        handle.write(result.stdout)
    with open(stem + ".err", "w") as handle:
        handle.write(result.stderr)
    check_log(result.stdout + "\n" + result.stderr, deck)
    if result.returncode != 0:
        raise ModelError(f"{deck}: ngspice exited with {result.returncode}")
    return result.stdout


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what}: unparsable value {text!r}") from None
    return finite(value, what)


def parse_scalar(log, name, deck):
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise ModelError(f"{deck}: {len(values)} lines '{name} = ...' where one was expected")
    return parse_number(values[0], f"{deck} {name}")


def parse_words(log, prefix, deck):
    """A line 'PREFIX key value key value ...' as {key: value}."""
    lines = [line for line in log.splitlines() if line.startswith(prefix + " ")]
    if len(lines) != 1:
        raise ModelError(f"{deck}: {len(lines)} lines '{prefix} ...' where one was expected")
    words = lines[0][len(prefix):].split()
    if len(words) % 2:
        raise ModelError(f"{deck}: garbled line '{lines[0]}'")
    return {key: parse_number(value, f"{deck} {key}") for key, value in zip(words[::2], words[1::2])}


def parse_table(log, marker, deck, columns):
    """The rows that ngspice's print writes after the line `marker`: {column: [values]}."""
    lines = log.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == marker]
    if len(starts) != 1:
        raise ModelError(f"{deck}: {len(starts)} lines '{marker}' where one was expected")
    names, rows = None, []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or set(line.strip()) <= {"-"}:
            continue
        if words[0] == "Index":
            if names is not None and words[1:] != names:
                raise ModelError(f"{deck}: table '{marker}' changes its columns")
            names = words[1:]
            continue
        if names is None:
            continue
        if not re.fullmatch(r"\d+", words[0]):
            if rows:
                break
            continue
        if int(words[0]) != len(rows) or len(words) != len(names) + 1:
            raise ModelError(f"{deck}: garbled row '{line.strip()}' in table '{marker}'")
        rows.append([parse_number(word, f"{deck} table '{marker}'") for word in words[1:]])
    if names is None or not rows:
        raise ModelError(f"{deck}: table '{marker}' has no rows")
    table = {name: [row[i] for row in rows] for i, name in enumerate(names)}
    for column in columns:
        if column not in table:
            raise ModelError(f"{deck}: table '{marker}' has no column {column}")
    return table


def require_done(log, tag, deck):
    if not any(line.strip() == f"{tag} done" for line in log.splitlines()):
        raise ModelError(f"{deck}: the deck did not reach its end ('{tag} done' missing)")


# FITS AND MEASURES

def least_squares(columns, target, what):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise ModelError(f"{what}: {matrix.shape[0]} steps are too few for {matrix.shape[1]} coefficients")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1] or not np.all(np.isfinite(coefficients)):
        raise ModelError(f"{what}: the fit is singular (rank {rank} of {matrix.shape[1]})")
    residual = target - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def ron_at(vin, levels, ron):
    return np.interp(vin, levels, ron)


def sampled_input(vin, vdac, t_p1, cs1, levels, ron):
    """vs as the model's S1 settles it: from the last DAC level towards vin with tau = Ron(vin) Cs1."""
    vin, vdac = np.asarray(vin, float), np.asarray(vdac, float)
    tau = ron_at(vin, levels, ron) * cs1
    previous = np.concatenate([[vdac[0]], vdac[:-1]])
    return vin + (previous - vin) * np.exp(-t_p1 / tau)


def fit_int1(vs, vdac, x1, vcm, first=FIRST_STEP):
    """x1[n] - x1[n-1] = -leak1 (x1[n-1] - vcm) + a1 u + k2 u^2 + k3 u^3 + c0, u = vs[n] - vdac[n]."""
    vs, vdac, x1 = (np.asarray(v, float) for v in (vs, vdac, x1))
    n = np.arange(first, len(x1))
    u = vs[n] - vdac[n]
    columns = [-(x1[n - 1] - vcm), u, u ** 2, u ** 3, np.ones_like(u)]
    (leak1, a1, k2, k3, c0), rms = least_squares(columns, x1[n] - x1[n - 1], "int1 fit")
    return {"a1": a1, "k2_1": k2, "k3_1": k3, "leak1": leak1, "c0": c0, "rms": rms, "steps": len(n)}


def fit_int2(x1, vdac, x2, vcm, first=FIRST_STEP):
    """x2[n] - x2[n-1] = -leak2 (x2[n-1] - vcm) + a2 (x1[n] - vcm) - b2 (vdac[n] - vcm) + inj2."""
    x1, vdac, x2 = (np.asarray(v, float) for v in (x1, vdac, x2))
    n = np.arange(first, len(x2))
    columns = [-(x2[n - 1] - vcm), x1[n] - vcm, -(vdac[n] - vcm), np.ones(len(n))]
    (leak2, a2, b2, inj2), rms = least_squares(columns, x2[n] - x2[n - 1], "int2 fit")
    return {"a2": a2, "b2": b2, "leak2": leak2, "inj2_v": inj2, "rms": rms, "steps": len(n)}


def threshold(inputs, decisions, what):
    """Midpoint of the tightest bracket of a search: the highest input decided 0 and the lowest decided 1."""
    zeros = [v for v, q in zip(inputs, decisions) if q < 0.5]
    ones = [v for v, q in zip(inputs, decisions) if q >= 0.5]
    if not zeros or not ones:
        raise ModelError(f"{what}: the search never crossed the threshold")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise ModelError(f"{what}: decisions are not monotonic in the input ({low:g} decided 0, {high:g} 1)")
    return 0.5 * (low + high), high - low


def comparator(after_zero, after_one):
    """(vos, hyst, resolution): the threshold after a 0 is vos + hyst/2, after a 1 vos - hyst/2."""
    up, width_up = threshold(*after_zero, "comparator search after a 0")
    down, width_down = threshold(*after_one, "comparator search after a 1")
    return 0.5 * (up + down), up - down, max(width_up, width_down)


def power_law_integral(freq, density, f_low, f_high):
    """Integral of density^2 from f_low to f_high, log-log linear between points (exact for a power law)."""
    freq, power = np.asarray(freq, float), np.asarray(density, float) ** 2
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise ModelError(f"the spectrum ({freq[0]:g} to {freq[-1]:g} Hz) does not cover {f_low:g} to {f_high:g} Hz")
    if np.any(power <= 0) or np.any(np.diff(freq) <= 0):
        raise ModelError("the spectrum has a non-positive density or unordered frequencies")
    total = 0.0
    for i in range(len(freq) - 1):
        f0, f1 = max(freq[i], f_low), min(freq[i + 1], f_high)
        if f1 <= f0:
            continue
        slope = math.log(power[i + 1] / power[i]) / math.log(freq[i + 1] / freq[i])
        p0 = power[i] * (f0 / freq[i]) ** slope
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def flicker(freq, density, floor):
    """rms over 1-250 Hz of the density less the white floor (V)."""
    excess = power_law_integral(freq, density, 1.0, 250.0) - floor ** 2 * 249.0
    if excess <= 0:
        raise ModelError("the 1-250 Hz noise does not exceed the white floor")
    return math.sqrt(excess)


# CS1

CS1_DECK = """model_cs1: Cs1's cap_cmim units of the netlist simulated, by a small AC current at {freq:g} Hz
.include "{header}"
Vplus plus 0 dc 0.5 ac 1
Vminus minus 0 dc 0.5
{units}
.control
ac lin 1 {freq:g} {freq:g}
let cs1 = imag(i(Vminus))/(2*pi*{freq:g})
set numdgt=12
print cs1
echo "model_cs1 done"
.endc
.end
"""


def measure_cs1(netlist_text, header, folder, freq=1e5):
    units = find_cs1(netlist_text)
    lines = [" ".join([f"Xcs1_{i}", "plus", "minus", "cap_cmim"] + [f"{k}={v}" for k, v in params.items()])
             for i, (_, _, params) in enumerate(units)]
    path = os.path.join(folder, "model_cs1.sp")
    with open(path, "w") as handle:
        handle.write(CS1_DECK.format(freq=freq, header=header, units="\n".join(lines)))
    log = run_deck(path)
    require_done(log, "model_cs1", "model_cs1.sp")
    cs1 = parse_scalar(log, "cs1", "model_cs1.sp")
    if cs1 <= 0:
        raise ModelError(f"model_cs1.sp: Cs1 reads {cs1:g} F")
    return cs1, [name for name, _, _ in units]


# RUN

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {name: os.environ[name] for name in names}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.isfile(env[name]):
            raise ModelError(f"{name} names no file ({env[name]})")
    env["SIGNOFF_HEADER"] = os.path.abspath(env["SIGNOFF_HEADER"])
    env["SIGNOFF_NETLIST"] = os.path.abspath(env["SIGNOFF_NETLIST"])
    return env


def characterise(env):
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    with open(netlist) as handle:
        netlist_text = handle.read()
    values, notes = {}, []

    def deck(name):
        template = os.path.join(BENCHES, name + ".sp")
        return run_deck(write_deck(template, header, netlist, folder)), name + ".sp"

    # S1 and the switches at vg1
    with open(os.path.join(BENCHES, "model_s1.sp")) as handle:
        check_replicas(handle.read(), netlist_text)
    log, name = deck("model_s1")
    require_done(log, "model_s1", name)
    table = parse_table(log, "model_s1 ron table", name, ["vin", "ron_s1"])
    levels = np.array(table["vin"])
    if len(levels) != 9 or np.any(np.abs(levels - 0.1 * np.arange(1, 10)) > 1e-6):
        raise ModelError(f"{name}: S1 levels {list(levels)} are not 0.1 ... 0.9 V")
    ron = np.array(table["ron_s1"])
    if np.any(ron <= 0):
        raise ModelError(f"{name}: a non-positive on-resistance")
    for k in range(9):
        values[f"ron_s1_{100 * (k + 1)}mv"] = float(ron[k])
    g_s2e, g_r1 = parse_scalar(log, "g_s2e", name), parse_scalar(log, "g_r1", name)
    if g_s2e <= 0 or g_r1 <= 0:
        raise ModelError(f"{name}: off conductance p2e {g_s2e:g} S, reset {g_r1:g} S (must be positive)")
    values["g_off1_s"] = g_s2e + g_r1

    # Cs1
    values["cs1_f"], units = measure_cs1(netlist_text, header, folder)
    notes.append(f"Cs1: {len(units)} cap_cmim units on nb and na ({', '.join(units)})")

    # ota1 as a follower: offset and flicker
    log, name = deck("model_flicker")
    require_done(log, "model_flicker", name)
    values["vos1_v"] = parse_scalar(log, "offset", name)
    band = parse_table(log, "model_flicker band table", name, ["frequency", "inoise_spectrum"])
    floor = min(parse_table(log, "model_flicker floor table", name, ["inoise_spectrum"])["inoise_spectrum"])
    values["vn_flicker_v"] = flicker(band["frequency"], band["inoise_spectrum"], floor)
    notes.append(f"ota1 white floor {floor * 1e9:.1f} nV/rtHz")

    # wideband noise at vg1 in the integrating phase
    log, name = deck("model_noise")
    require_done(log, "model_noise", name)
    values["vn_white_v"] = parse_scalar(log, "onoise_total", name)
    spectrum = parse_table(log, "model_noise table", name, ["frequency", "onoise_spectrum"])
    check = math.sqrt(power_law_integral(spectrum["frequency"], spectrum["onoise_spectrum"], 1e3, 1e7))
    if abs(check / values["vn_white_v"] - 1) > 0.02:
        raise ModelError(f"{name}: the spectrum integrates to {check:g} V against onoise_total {values['vn_white_v']:g}")
    notes.append(f"noise at vg1: reset pair {parse_scalar(log, 'rpair', name) / 1e9:.2f} GOhm, "
                 f"vo - vcm {parse_scalar(log, 'offset', name) * 1e3:.2f} mV at the noise op")

    # comparator
    log, name = deck("model_cmp")
    require_done(log, "model_cmp", name)
    searches = [parse_table(log, f"model_cmp table after {bit}", name, ["dv", "q"]) for bit in (0, 1)]
    vos, hyst, resolution = comparator(*[(s["dv"], s["q"]) for s in searches])
    values["vos_cmp_v"], values["hyst_cmp_v"] = vos, hyst
    notes.append(f"comparator thresholds bracketed to {resolution * 1e6:.2f} uV")

    # int1
    log, name = deck("model_int1")
    require_done(log, "model_int1", name)
    levels_line = parse_words(log, "model_int1 levels", name)
    timing = parse_words(log, "model_int1 timing", name)
    for key in ["vcm", "vrefp", "vrefn"]:
        if key not in levels_line:
            raise ModelError(f"{name}: level {key} missing")
        values[key] = levels_line[key]
    for key in ["period_s", "t_p1_s"]:
        if key not in timing or timing[key] <= 0:
            raise ModelError(f"{name}: timing {key} missing")
        values[key] = timing[key]
    reset = parse_words(log, "model_int1 reset", name)
    rows = parse_table(log, "model_int1 table", name, ["vin", "vdac", "x1"])
    vs = sampled_input(rows["vin"], rows["vdac"], values["t_p1_s"], values["cs1_f"], levels, ron)
    fit1 = fit_int1(vs, rows["vdac"], rows["x1"], values["vcm"])
    for key in ["a1", "k2_1", "k3_1", "leak1"]:
        values[key] = fit1[key]
    leakage = 1 + values["g_off1_s"] * values["period_s"] / values["cs1_f"]
    values["inj1_v"] = fit1["c0"] - values["a1"] * values["vos1_v"] * leakage
    x1 = np.array(rows["x1"])
    notes.append(f"int1 fit: rms residual {fit1['rms']:.3g} V over {fit1['steps']} steps, constant step "
                 f"{fit1['c0']:.4g} V, x1 - vcm from {1e3 * (x1.min() - values['vcm']):.1f} to "
                 f"{1e3 * (x1.max() - values['vcm']):.1f} mV, x1 in reset - vcm {1e3 * (reset['x1'] - values['vcm']):.3f} mV")

    # int2
    log, name = deck("model_int2")
    require_done(log, "model_int2", name)
    rows = parse_table(log, "model_int2 table", name, ["x1", "vdac", "x2"])
    fit2 = fit_int2(rows["x1"], rows["vdac"], rows["x2"], values["vcm"])
    for key in ["a2", "b2", "leak2", "inj2_v"]:
        values[key] = fit2[key]
    x2 = np.array(rows["x2"])
    notes.append(f"int2 fit: rms residual {fit2['rms']:.3g} V over {fit2['steps']} steps, x2 - vcm from "
                 f"{1e3 * (x2.min() - values['vcm']):.1f} to {1e3 * (x2.max() - values['vcm']):.1f} mV")

    values["temp_c"] = parse_number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    for key in PARAMETERS:
        if key not in values:
            raise ModelError(f"parameter {key} was not measured")
        finite(values[key], key)
    return values, notes


def write_params(path, values, notes, corner):
    lines = [f"# loop model parameters at corner {corner}, written by scripts/model_params.py"]
    lines += [f"# {note}" for note in notes]
    lines += [f"{key} = {values[key]:.10g}" for key in PARAMETERS]
    temporary = path + ".partial"
    with open(temporary, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(temporary, path)


def main():
    path = None
    try:
        env = environment()
        path = os.path.join(env["SIGNOFF_DIR"], "model.params")
        if os.path.exists(path):
            os.remove(path)
        values, notes = characterise(env)
    except ModelError as error:
        print(f"model_params: {error}; no parameter file written", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for key in PARAMETERS:
        print(f"{key} = {values[key]:.10g}")
    write_params(path, values, notes, env["SIGNOFF_CORNER"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
