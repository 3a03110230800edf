#!/usr/bin/env python3
"""The command benches model and agree: block simulations give the model's parameters at the corner; model prints
the SNDR, agree adds one whole-circuit run from enable on the DC input and prints both ones densities."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WHOLE_DECK = os.path.join(ROOT, "benches", "mod.sp")
VIN_DC = 0.6
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NGSPICE_FAILURE = re.compile(r"error|timestep too small|aborted|doAnalyses", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def run(command, log, cwd=ROOT):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, text=True)
    with open(log) as text:
        output = text.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}; see {log}")
    return output


# PARAMETERS
def parameters(env):
    log = os.path.join(env["SIGNOFF_DIR"], "model_params.log")
    run([sys.executable, os.path.join(ROOT, "scripts", "model_params.py")], log)
    path = os.path.join(env["SIGNOFF_DIR"], "model.params")
    if not os.path.isfile(path):
        raise BenchError(f"the parameter run wrote no {path}; see {log}")
    return path


def model(arguments, log):
    output = run([sys.executable, "-m", "model", *arguments], log)
    return output, figures(output)


# WHOLE CIRCUIT
# ngspice lowercases the deck, d_cosim's path to the compiled logic with it, so $ROOT becomes a lowercase link in
# the run folder (as signoff links mod's): a clone under /tmp/tmp.Z7Ks... gave 'Unable to open input file'
ROOT_LINK = "project_root"


def link_root(folder):
    link = os.path.join(folder, ROOT_LINK)
    if os.path.islink(link):
        os.remove(link)
    os.symlink(ROOT, link)


def inlined(path):
    # the project's own includes are inlined, so that $ROOT is replaced in them too (by the link that link_root
    # makes in the folder the deck runs in); the kit's and signoff's files are left to ngspice
    lines = []
    with open(path) as deck:
        for line in deck.read().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and os.path.isfile(os.path.join(ROOT, words[1])):
                lines.extend(inlined(os.path.join(ROOT, words[1])))
            else:
                lines.append(line.replace("$ROOT", "./" + ROOT_LINK))
    return lines


def whole_deck(env):
    lines = inlined(WHOLE_DECK)
    body = "\n".join(lines[1:])
    return "\n".join([
        "agree: the whole circuit from enable at vcm + 100 mV, as mod",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        body,
    ]) + "\n"


def whole_circuit(env):
    folder = os.path.join(env["SIGNOFF_DIR"], "whole")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "whole.sp")
    with open(deck, "w") as out:
        out.write(whole_deck(env))
    link_root(folder)
    log = os.path.join(folder, "whole.log")
    output = run(["ngspice", "-b", deck], log, cwd=folder)
    failures = [line for line in output.splitlines() if NGSPICE_FAILURE.search(line)]
    if failures:
        raise BenchError(f"the whole-circuit run failed: {failures[0].strip()}; see {log}")
    found = figures(output)
    if "ones_density" not in found:
        raise BenchError(f"the whole-circuit run printed no ones_density; see {log}")
    return found


# BENCHES
def bench_model(env):
    path = parameters(env)
    output, _ = model(["sndr", "--params", path], os.path.join(env["SIGNOFF_DIR"], "model_sndr.log"))
    sys.stdout.write(output)


def bench_agree(env):
    # the whole-circuit run (about nine minutes) and the parameter decks (about two) run side by side, one ngspice
    # thread each, so that agree's last corner does not hold the sign-off for the parameters' two minutes
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(whole_circuit, env)
        params = pool.submit(parameters, env)
        path = params.result()
        transistors = whole.result()
    _, found = model(["density", "--params", path, "--vin", str(VIN_DC)],
                     os.path.join(env["SIGNOFF_DIR"], "model_density.log"))
    if "ones_density" not in found:
        raise BenchError("the model printed no ones_density")
    error = abs(found["ones_density"] - transistors["ones_density"])
    print(f"density_transistors = {transistors['ones_density']:.6g}")
    print(f"density_model = {found['ones_density']:.6g}")
    print(f"density_err = {error:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "agree"))
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        (bench_model if arguments.bench == "model" else bench_agree)(env)
    except BenchError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
