#!/usr/bin/env python3
"""The command bench ctrl_tb: the sequencer's self-checking bench (benches/ctrl_tb.sv) and its reset test
(benches/ctrl_reset.sv) in Icarus, each on the RTL, on the synthesised netlist of kit cells and on the stock flow's
final netlist. Prints failures and unknown_outputs, each the sum over the three views, and the figure of each view
beside them."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "ashmod_ctrl.sv")
NETLIST = os.path.join(ROOT, "build", "ctrl", "ashmod_ctrl.v")
ROUTED = os.path.join(ROOT, "build", "ctrl_flow", "ashmod_ctrl.v")
KIT_MODELS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
RUN_SECONDS = 300
LISTED = 20

# top: bench file, what the final line counts, what it counts as bad, the prefix of each bad line
BENCHES = {
    "ctrl_tb": ("ctrl_tb.sv", "checks", "failures", "FAIL "),
    "ctrl_reset": ("ctrl_reset.sv", "samples", "unknown", "UNKNOWN "),
}
FIGURES = {"ctrl_tb": "failures", "ctrl_reset": "unknown_outputs"}
EDGE_PATH = re.compile(r"^\s*\(\s*(posedge|negedge)\s.*=.*;\s*$")


class BenchError(Exception):
    pass


# BENCH OUTPUT
def read_counts(text, top):
    _, total_name, bad_name, prefix = BENCHES[top]
    lines = text.splitlines()
    ends = [line for line in lines if line.startswith(f"{top} end:")]
    if not ends:
        raise BenchError(f"{top} ended without its final count line")
    if len(ends) > 1:
        raise BenchError(f"{top} printed {len(ends)} final count lines")
    match = re.fullmatch(rf"{top} end: (\d+) {total_name}, (\d+) {bad_name}", ends[0].strip())
    if not match:
        raise BenchError(f"unparsed count line from {top}: {ends[0].strip()!r}")
    total, bad = int(match.group(1)), int(match.group(2))
    if total == 0:
        raise BenchError(f"{top} made no {total_name}")
    listed = sum(1 for line in lines if line.startswith(prefix))
    if listed != bad:
        raise BenchError(f"{top} counted {bad} {bad_name} but listed {listed}")
    return total, bad


# KIT CELL MODELS
def cell_models(kit, out):
    # Icarus 13 stops on `ifnone` before an edge-sensitive path ('sorry: ... not supported') although it ignores
    # specify paths without -gspecify. The copy leaves each such statement out and keeps every other line.
    source = os.path.join(kit, "sg13g2_stdcell.v")
    primitives = os.path.join(kit, "sg13g2_udp.v")
    for path in (source, primitives):
        if not os.path.isfile(path):
            raise BenchError(f"the kit's cell models are missing: {path}")
    with open(source) as models:
        lines = models.read().splitlines()
    kept, dropped, i = [], 0, 0
    while i < len(lines):
        if lines[i].strip() == "ifnone" and i + 1 < len(lines) and EDGE_PATH.match(lines[i + 1]):
            dropped += 1
            i += 2
            continue
        kept.append(lines[i])
        i += 1
    copy = os.path.join(out, "sg13g2_stdcell_icarus.v")
    with open(copy, "w") as models:
        models.write(f"// {source} without its {dropped} ifnone edge-sensitive paths, written by scripts/ctrl_tb.py\n")
        models.write("\n".join(kept) + "\n")
    return [copy, primitives]


# ICARUS
def compile_bench(top, design, out, view):
    program = os.path.join(out, f"{top}_{view}.vvp")
    log = os.path.join(out, f"{top}_{view}.compile.log")
    # the bench comes first, so that its timescale also holds for the RTL, which has none
    command = ["iverilog", "-g2012", "-s", top, "-o", program, os.path.join(ROOT, "benches", BENCHES[top][0]), *design]
    with open(log, "w") as text:
        result = subprocess.run(command, stdout=text, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.isfile(program):
        with open(log) as text:
            first = text.read().strip().splitlines()[:3]
        raise BenchError(f"iverilog failed on {top} ({view}): {' | '.join(first) or 'no message'}; see {log}")
    return program


def run_bench(top, program, out, view):
    log = os.path.join(out, f"{top}_{view}.log")
    try:
        with open(log, "w") as text:
            result = subprocess.run(["vvp", "-n", program], cwd=out, stdout=text, stderr=subprocess.STDOUT,
                                    text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ({view}) ran past {RUN_SECONDS} s; see {log}")
    with open(log) as text:
        output = text.read()
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} on {top} ({view}); see {log}")
    try:
        total, bad = read_counts(output, top)
    except BenchError as error:
        raise BenchError(f"{error} ({view}); see {log}")
    _, total_name, bad_name, prefix = BENCHES[top]
    print(f"{top} {view}: {total} {total_name}, {bad} {bad_name} ({log})", file=sys.stderr)
    for line in [line for line in output.splitlines() if line.startswith(prefix)][:LISTED]:
        print(f"  {line}", file=sys.stderr)
    if bad > LISTED:
        print(f"  and {bad - LISTED} more", file=sys.stderr)
    return bad


def bench(out, rtl, netlist, routed):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} (Icarus Verilog) is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set (the kit's cell models are under it)")
    if not os.path.isfile(rtl):
        raise BenchError(f"the RTL is missing: {rtl}")
    if not os.path.isfile(netlist):
        raise BenchError(f"the synthesised netlist is missing: {netlist} (make ctrl writes it)")
    if not os.path.isfile(routed):
        raise BenchError(f"the flow's final netlist is missing: {routed} (make ctrl-flow writes it)")
    os.makedirs(out, exist_ok=True)
    models = cell_models(os.path.join(os.environ["PDK_ROOT"], KIT_MODELS), out)
    views = {"rtl": [rtl], "gates": [netlist, *models], "routed": [routed, *models]}

    programs = {(top, view): compile_bench(top, design, out, view) for top in BENCHES for view, design in views.items()}
    counts = {(top, view): run_bench(top, program, out, view) for (top, view), program in programs.items()}

    lines = []
    for top, figure in FIGURES.items():
        for view in views:
            lines.append(f"{figure}_{view} = {counts[(top, view)]}")
    for top, figure in FIGURES.items():
        lines.append(f"{figure} = {sum(counts[(top, view)] for view in views)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=RTL, help="the sequencer's RTL (default: rtl/ashmod_ctrl.sv)")
    parser.add_argument("--netlist", default=NETLIST, help="its gate netlist (default: build/ctrl/ashmod_ctrl.v)")
    parser.add_argument("--routed", default=ROUTED,
                        help="the stock flow's final netlist (default: build/ctrl_flow/ashmod_ctrl.v)")
    arguments = parser.parse_args(argv)
    out = arguments.out or os.environ.get("SIGNOFF_DIR")
    try:
        if not out:
            raise BenchError("no run folder: give one, or run under signoff ($SIGNOFF_DIR)")
        lines = bench(os.path.abspath(out), os.path.abspath(arguments.rtl), os.path.abspath(arguments.netlist),
                      os.path.abspath(arguments.routed))
    except BenchError as error:
        print(f"ctrl_tb: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
