#!/usr/bin/env python3
"""SNDR against input level from the model at each corner, on the parameters that the model bench measures there;
writes the record doc/model_sweep.md (make model-sweep, outside CI)."""
import argparse
import datetime
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "signoff/ashmod.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = (-80, -60, -40, -30, -20, -12, -6, -3, -2, -1)
FIGURE = re.compile(r"^sndr_db_at_(m?)(\d+(?:p\d+)?)\s*=\s*(\S+)\s*$")


def level_of(sign, digits):
    value = float(digits.replace("p", "."))
    return -value if sign else value


def read_sweep(text, levels):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[level_of(match.group(1), match.group(2))] = float(match.group(3))
    missing = [level for level in levels if level not in found]
    if missing:
        raise ValueError("the sweep printed no SNDR at " + ", ".join(f"{level:g}" for level in missing) + " dBFS")
    return [found[level] for level in levels]


def parameters(corner, out):
    proc = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", out, "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    found = glob.glob(os.path.join(out, "spec", "model", corner, "model.params"))
    if proc.returncode != 0 or not found:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-2:]
        raise RuntimeError(f"the model bench at {corner} gave no parameters: " + " / ".join(tail))
    return found[0]


def sweep(params):
    levels = ",".join(f"{level:g}" for level in LEVELS)
    proc = subprocess.run([sys.executable, "-m", "model", "sweep", "--params", params, "--levels", levels],
                          cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"the model sweep failed: {proc.stderr.strip()}")
    return read_sweep(proc.stdout, LEVELS)


def commit():
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return proc.stdout.strip() + (" with uncommitted changes" if dirty else "")


def record(results, run_name):
    lines = ["# SNDR against input level (model)", "",
             f"Written by scripts/model_sweep.py (`make model-sweep`) on {run_name}. Each corner's parameters come",
             "from the model bench at that corner (block simulations with int1 extracted), the SNDR from",
             "`python3 -m model sweep` over 65,536 periods, seed 1. A corner whose parameters failed shows its reason.",
             "", "| level (dBFS) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for i, level in enumerate(LEVELS):
        cells = []
        for corner in CORNERS:
            value = results[corner]
            cells.append(f"{value[i]:.1f} dB" if isinstance(value, list) else "-")
        lines.append(f"| {level:g} | " + " | ".join(cells) + " |")
    failures = [f"- {corner}: {value}" for corner, value in results.items() if isinstance(value, str)]
    if failures:
        lines += ["", "Failures:", ""] + failures
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_sweep"))
    parser.add_argument("--record", default=os.path.join(ROOT, "doc", "model_sweep.md"))
    arguments = parser.parse_args(argv)
    run_name = f"commit {commit()}, {datetime.date.today().isoformat()}"
    results = {}
    for corner in CORNERS:
        try:
            results[corner] = sweep(parameters(corner, os.path.join(arguments.out, corner)))
        except (RuntimeError, ValueError) as error:
            results[corner] = str(error)
    with open(arguments.record, "w") as out:
        out.write(record(results, run_name))
    failed = [corner for corner, value in results.items() if isinstance(value, str)]
    print(f"model-sweep: wrote {arguments.record}" + (f"; failed at {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
