#!/usr/bin/env python3
"""Soak of the block decks and of the decks that CI runs: every ngspice stop with its site, and the stop rate."""
import argparse
import datetime
import glob
import math
import os
import re
import subprocess
import sys
import threading
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECKS = "signoff/ashmod.toml"
BLOCKS = "benches/blocks.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")


# RUN LIST

def block_jobs():
    jobs = []
    for corner in CORNERS:
        for variant, at in enumerate(({"shift": "0"}, {"shift": "3n"}, {"shift": "7n"})):
            jobs.append(dict(name=f"clkgen_{corner}_{variant}", config=BLOCKS, bench="clkgen_soak", corner=corner,
                             at=at))
        for variant, at in enumerate(({"phase": "0"}, {"phase": "0.33"}, {"phase": "0.67"})):
            jobs.append(dict(name=f"cmp_{corner}_{variant}", config=BLOCKS, bench="cmp_soak", corner=corner, at=at))
    return jobs


def deck_jobs():
    jobs = []
    for copy, at, seed in (("", {}, None), ("_moved", {"shift": "3n"}, 2)):
        for bench in ("mod", "pd"):
            for corner in CORNERS:
                jobs.append(dict(name=f"{bench}_{corner}{copy}", config=DECKS, bench=bench, corner=corner,
                                 at=at, samples=0))
        # signoff runs the nominal tt with the 8 samples: nine runs, all at once on the eight cores the job holds
        # (one wave of runs a ninth slower, in place of a second wave of one run on eight held cores)
        jobs.append(dict(name=f"mod_samples{copy}", config=DECKS, bench="mod", corner="tt", at=at, samples=8,
                         seed=seed, cores=8, runs_at_once=9))
    return jobs


def command(job, out, tmax):
    cmd = ["signoff", "sim", job["config"], job["bench"], "--corner", job["corner"], "--out", out,
           "-j", str(job.get("runs_at_once", job.get("cores", 1)))]
    if "samples" in job:
        cmd += ["--samples", str(job["samples"])]
    if job.get("seed") is not None:
        cmd += ["--seed", str(job["seed"])]
    at = dict(job.get("at", {}))
    if tmax:
        at["tmax"] = tmax
    for key, value in at.items():
        cmd += ["--at", f"{key}={value}"]
    return cmd


# READING A RUN

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnum]?)\w*", text.strip(), re.I)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    unit = m.group(2).lower()
    return float(m.group(1)) * (1e6 if unit == "meg" else SI[unit])


def deck_param(deck_text, name):
    m = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+[a-zA-Z]*)\s*$", deck_text, re.M)
    if not m:
        raise ValueError(f"the deck sets no literal .param {name}")
    return spice_number(m.group(1))


def read_run(log_text):
    """Returns (status, stop time or None, time reached or None): status is 'whole', 'stopped' or 'error'."""
    stop = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log_text)
    if stop:
        t = float(stop.group(1))
        return "stopped", t, t
    reached = re.search(r"^sim_end_us = ([-+0-9.eE]+)\s*$", log_text, re.M)
    if not reached:
        return "error", None, None
    t = float(reached.group(1)) * 1e-6
    if re.search(r"simulation\(s\) aborted|fatal error", log_text, re.I):
        return "error", None, t
    return "whole", None, t


def nearest_edge(t, tclk0, period):
    """The clock edge nearest to t: ('rising' or 'falling', edge time, t - edge); ('before', tclk0, t - tclk0)
    when t lies before the first edge less half a half-period (the supply ramp, with the clock not yet running)."""
    if t < tclk0 - period / 4:
        return "before", tclk0, t - tclk0
    k = round((t - tclk0) / (period / 2))
    edge = tclk0 + k * period / 2
    return ("rising" if k % 2 == 0 else "falling"), edge, t - edge


def poisson_upper(k, confidence=0.95):
    """Upper bound on a Poisson mean having seen k events (one-sided)."""
    def cdf(lam):
        term, total = math.exp(-lam), math.exp(-lam)
        for i in range(1, k + 1):
            term *= lam / i
            total += term
        return total
    lo, hi = 0.0, 10.0 + 10 * k
    for _ in range(200):
        mid = (lo + hi) / 2
        if cdf(mid) > 1 - confidence:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# PROBE OF A STOP

def probe_deck(deck_text, t_from):
    """The run's deck with every node saved from t_from and the data written as an ASCII raw file."""
    lines, out, done = deck_text.splitlines(), [], False
    for line in lines:
        words = line.split()
        if words and words[0] == "save":
            continue
        if words and words[0] == "tran" and not done:
            if len(words) < 3:
                raise ValueError("the deck's tran line has no stop time")
            args = words[1:] + ["0"] * max(0, 3 - len(words[1:]))
            args[2] = f"{t_from:.9e}"
            out += ["save all", "tran " + " ".join(args), "set filetype=ascii", "write probe.raw"]
            done = True
            continue
        out.append(line)
    if not done:
        raise ValueError("the deck has no tran line")
    return "\n".join(out) + "\n"


def read_ascii_raw(path):
    names, values, n_vars, mode = [], [], 0, None
    with open(path) as fh:
        for line in fh:
            if line.startswith("No. Variables:"):
                n_vars = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                mode = "vars"
            elif line.startswith("Values:"):
                mode, point = "values", []
            elif mode == "vars" and line.strip():
                names.append(line.split()[1])
            elif mode == "values" and line.strip():
                words = line.split()
                point.append(float(words[-1].split(",")[0]))
                if len(point) == n_vars:
                    values.append(point)
                    point = []
    if not names or not values:
        raise ValueError(f"{path}: no data")
    return names, values


def fastest_nodes(names, values, window, count=5):
    """Node voltages ranked by their largest |dv/dt| over the last `window` seconds of the data."""
    t_end = values[-1][0]
    pts = [p for p in values if p[0] >= t_end - window]
    rates = {}
    for j, name in enumerate(names):
        if j == 0 or name.startswith("i(") or "#branch" in name:
            continue
        best = 0.0
        for a, b in zip(pts, pts[1:]):
            dt = b[0] - a[0]
            if dt > 0:
                best = max(best, abs(b[j] - a[j]) / dt)
        rates[name] = best
    return sorted(rates.items(), key=lambda kv: -kv[1])[:count]


# RUNNING

class Pool:
    def __init__(self, cores):
        self.free, self.cond = cores, threading.Condition()

    def take(self, n):
        with self.cond:
            while self.free < n:
                self.cond.wait()
            self.free -= n

    def give(self, n):
        with self.cond:
            self.free += n
            self.cond.notify_all()


def run_job(job, base, tmax, pool, results, probe):
    out = os.path.join(base, job["name"])
    cores = job.get("cores", 1)
    pool.take(cores)
    try:
        start = time.time()
        proc = subprocess.run(command(job, out, tmax), cwd=ROOT, capture_output=True, text=True)
        job["wall_s"] = time.time() - start
        job["signoff_tail"] = (proc.stdout + proc.stderr).strip().splitlines()[-3:]
    finally:
        pool.give(cores)
    logs = sorted(glob.glob(os.path.join(out, "spec", job["bench"], "*", "run.log")))
    if not logs:
        results.append(dict(job=job, run="-", status="error", note="no run log"))
        return
    for log in logs:
        folder = os.path.dirname(log)
        text = open(log, errors="replace").read()
        deck = open(os.path.join(folder, "run.sp")).read()
        status, t_stop, reached = read_run(text)
        row = dict(job=job, run=os.path.basename(folder), status=status, reached=reached, t_stop=t_stop,
                   wall_s=os.path.getmtime(log) - os.path.getmtime(os.path.join(folder, "run.sp")))
        if status == "stopped":
            kind, edge, after = nearest_edge(t_stop, deck_param(deck, "tclk0"), deck_param(deck, "T"))
            if kind == "before":
                row["edge"] = f"{-after * 1e6:.3f} us before the first clock edge (at {edge * 1e6:.3f} us)"
            else:
                row["edge"] = f"{after * 1e9:+.1f} ns from the {kind} clock edge at {edge * 1e6:.3f} us"
            if probe:
                pool.take(1)
                try:
                    with open(os.path.join(folder, "probe.sp"), "w") as fh:
                        fh.write(probe_deck(deck, max(0.0, t_stop - 0.3e-6)))
                    # the run's own start-up file (the kit's OSDI models), which signoff wrote under <out>/spice
                    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(out, "spice")))
                    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, env=env)
                    names, values = read_ascii_raw(os.path.join(folder, "probe.raw"))
                    row["fastest"] = fastest_nodes(names, values, 20e-9)
                    os.remove(os.path.join(folder, "probe.raw"))
                except (OSError, ValueError) as err:
                    row["fastest_error"] = str(err)
                finally:
                    pool.give(1)
        results.append(row)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def record(results, parts, tmax, wall_s, path, ran_on, jobs=8):
    rows, stops, sim_s = [], 0, 0.0
    for r in sorted(results, key=lambda r: (r["job"]["name"], r["run"])):
        job = r["job"]
        at = ", ".join(f"{k} {v}" for k, v in job.get("at", {}).items()) or "-"
        seed = job.get("seed") or "-"
        reached = f"{r['reached'] * 1e3:.3f}" if r.get("reached") else "-"
        site = r.get("edge", "")
        if r.get("fastest"):
            site += "; fastest: " + ", ".join(f"{n} {v / 1e9:.2g} V/ns" for n, v in r["fastest"])
        if r.get("fastest_error"):
            site += f"; probe failed: {r['fastest_error']}"
        if r["status"] == "error":
            site = r.get("note", "") or "ngspice error or no sim_end_us line (see the run log)"
        rows.append(f"| {job['name']} | {r['run']} | {at} | {seed} | {reached} | {r['status']} | {site} | "
                    f"{r['wall_s'] / 60:.1f} |" if "wall_s" in r else
                    f"| {job['name']} | {r['run']} | {at} | {seed} | {reached} | {r['status']} | {site} | - |")
        if r["status"] == "stopped":
            stops += 1
        if r.get("reached"):
            sim_s += r["reached"]
    errors = sum(1 for r in results if r["status"] == "error")
    sim_ms = sim_s * 1e3
    rate = stops / sim_ms if sim_ms else float("nan")
    bound = poisson_upper(stops) / sim_ms if sim_ms else float("nan")
    text = [f"## Soak of commit {ran_on} ({', '.join(parts)})", "",
            f"Run by `scripts/soak.py` on {datetime.date.today().isoformat()}, one ngspice thread a run, {jobs} at once, "
            f"step limit {tmax or 'as each deck sets'}; {len(results)} runs, {sim_ms:.2f} simulated ms, "
            f"{stops} stops, {errors} runs that ended in another error. Stop rate {rate:.3f} per simulated ms, "
            f"95 % upper bound {bound:.3f} per ms. Wall time {wall_s / 60:.0f} min.", "",
            "| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |",
            "|---|---|---|---|---|---|---|---|"] + rows + [""]
    old = open(path).read() if os.path.exists(path) else ""
    head = "# Soak record\n\nWritten by scripts/soak.py (`make soak`); the newest soak comes first.\n\n"
    body = old[len(head):] if old.startswith(head) else old
    with open(path, "w") as fh:
        fh.write(head + "\n".join(text) + "\n" + body)
    return stops, errors


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--part", choices=("blocks", "decks", "all"), default="all")
    ap.add_argument("--jobs", type=int, default=8, help="cores (one ngspice thread a run)")
    ap.add_argument("--tmax", default=None, help="step limit for every run (default: each deck's own)")
    ap.add_argument("--only", default=None, help="regular expression on job names")
    ap.add_argument("--out", default=None)
    ap.add_argument("--record", default=os.path.join(ROOT, "doc", "soak.md"))
    ap.add_argument("--no-probe", action="store_true", help="do not rerun a stopped run to find its fastest nodes")
    args = ap.parse_args(argv)

    for tool in ("signoff", "ngspice"):
        if subprocess.run(["which", tool], capture_output=True).returncode:
            sys.exit(f"soak: {tool} is missing")
    parts = ["blocks", "decks"] if args.part == "all" else [args.part]
    jobs = (block_jobs() if "blocks" in parts else []) + (deck_jobs() if "decks" in parts else [])
    if args.only:
        jobs = [j for j in jobs if re.search(args.only, j["name"])]
    if not jobs:
        sys.exit("soak: no job selected")
    for job in jobs:
        job["cores"] = min(job.get("cores", 1), args.jobs)
    base = args.out or os.path.join(ROOT, "runs", "soak", datetime.datetime.now().strftime("%Y%m%d-%H%M%S"))
    os.makedirs(base, exist_ok=True)
    ran_on = commit()
    pool, results, threads, start = Pool(args.jobs), [], [], time.time()
    for job in sorted(jobs, key=lambda j: -j.get("cores", 1)):
        th = threading.Thread(target=run_job, args=(job, base, args.tmax, pool, results, not args.no_probe))
        th.start()
        threads.append(th)
        time.sleep(0.2)
    for th in threads:
        th.join()
    stops, errors = record(results, parts, args.tmax, time.time() - start, args.record, ran_on, args.jobs)
    print(f"soak: {len(results)} runs, {stops} stops, {errors} errors; record in {args.record}")
    return 1 if stops or errors else 0


if __name__ == "__main__":
    sys.exit(main())
