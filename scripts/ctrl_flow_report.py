#!/usr/bin/env python3
"""The command bench ctrl_flow: figures of the sequencer's run through the stock OpenROAD flow (scripts/ctrl_flow.sh).

Usage: ctrl_flow_report.py FOLDER   (the flow's WORK_HOME, build/ctrl_flow)

violations adds the detailed router's DRC count, the antenna nets left after routing, the KLayout DRC errors of the
final GDS (density rules off) and the flow's final setup, hold, slew, capacitance and fanout violation counts.
slack_slow_ns and slack_fast_ns are the worse of setup and hold at that Liberty corner, timed alone by
scripts/ctrl_sta.tcl on the final SPEF and SDC, whose 5% derate is checked here. A missing report, a line that
cannot be read or a missing corner exits non-zero before any figure is printed.
"""
import math
import os
import re
import sys

PLATFORM_PATH = os.path.join("ihp-sg13g2", "ashmod_ctrl", "base")
FINISH_COUNTS = {
    "setup": "setup violation count",
    "hold": "hold violation count",
    "slew": "max slew violation count",
    "cap": "max cap violation count",
    "fanout": "max fanout violation count",
}
CORNER_LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DERATE = {"early": 0.95, "late": 1.05}


class ReportError(Exception):
    pass


def paths(folder):
    reports = os.path.join(folder, "reports", PLATFORM_PATH)
    return {
        "finish": os.path.join(reports, "6_finish.rpt"),
        "route_drc": os.path.join(reports, "5_route_drc.rpt"),
        "route_log": os.path.join(folder, "logs", PLATFORM_PATH, "5_2_route.log"),
        "sdc": os.path.join(folder, "results", PLATFORM_PATH, "6_final.sdc"),
        "klayout": os.path.join(folder, "drc.log"),
        "slow": os.path.join(folder, "sta_slow.rpt"),
        "fast": os.path.join(folder, "sta_fast.rpt"),
    }


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as f:
        return f.read()


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: cannot read {what} from '{text}'")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}")
    return value


def count(text, path, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{path}: cannot read {what} from '{text}'")
    return int(text)


def one(pattern, text, path, what):
    """The single match of PATTERN (one group) among the lines of TEXT; none or several fail."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} lines of {what}, expected one")
    return found[0]


# FLOW COUNTS
def finish_counts(path):
    text = read(path)
    counts = {}
    for key, label in FINISH_COUNTS.items():
        counts[key] = count(one(rf"^{label}\b(.*)$", text, path, label).strip(), path, label)
    return counts


def route_drc(report_path, log_path):
    """The router's last violation count from its log; its report must list as many."""
    log = read(log_path)
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, flags=re.M)
    if not found:
        raise ReportError(f"{log_path}: no 'Number of violations' line from the detailed router")
    violations = count(found[-1], log_path, "the router's violations")
    listed = 0
    for line in read(report_path).splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            listed += 1
        elif not re.match(r"(srcs:|bbox\s*=|comment:)", stripped):
            raise ReportError(f"{report_path}: cannot read '{stripped[:60]}'")
    if listed != violations:
        raise ReportError(f"{report_path} lists {listed} violations, the router's log {violations}")
    return violations


def antenna_nets(log_path):
    """Nets that break the antenna rule at the last check after detailed routing."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", read(log_path), flags=re.M)
    if not found:
        raise ReportError(f"{log_path}: no antenna check")
    return count(found[-1], log_path, "antenna net violations")


def klayout_drc(path):
    text = read(path)
    errors = count(one(r"^Number of DRC errors: (.*)$", text, path, "KLayout DRC errors").strip(), path, "DRC errors")
    rules = re.findall(r"^[A-Za-z][\w.+/-]*: (\d+)$", text, flags=re.M)
    if not rules:
        raise ReportError(f"{path}: no rule reported")
    if sum(int(r) for r in rules) != errors:
        raise ReportError(f"{path}: the rules add up to {sum(int(r) for r in rules)}, the total says {errors}")
    return errors


# TIMING
def derate(path):
    text = read(path)
    lines = re.findall(r"^set_timing_derate\b.*$", text, flags=re.M)
    found = {}
    for line in lines:
        m = re.fullmatch(r"set_timing_derate\s+-(early|late)\s+(\S+)", line.strip())
        if not m or m.group(1) in found:
            raise ReportError(f"{path}: unexpected derate '{line.strip()}'")
        found[m.group(1)] = number(m.group(2), path, f"the {m.group(1)} derate")
    for edge, value in DERATE.items():
        if edge not in found:
            raise ReportError(f"{path}: no {edge} derate")
        if abs(found[edge] - value) > 1e-6:
            raise ReportError(f"{path}: {edge} derate {found[edge]}, expected {value}")
    return found


def corner_slack(path, corner):
    """(setup, hold) worst slacks in ns from one corner's OpenSTA report."""
    text = read(path)
    named = one(r"^corner (.*)$", text, path, "corner").strip()
    if named != corner:
        raise ReportError(f"{path}: corner '{named}', expected '{corner}'")
    liberty = os.path.basename(one(r"^liberty (.*)$", text, path, "liberty").strip())
    if liberty != CORNER_LIBERTY[corner]:
        raise ReportError(f"{path}: {corner} corner timed with {liberty}, expected {CORNER_LIBERTY[corner]}")
    setup = number(one(r"^worst slack max (.*)$", text, path, "setup slack").strip(), path, "setup slack")
    hold = number(one(r"^worst slack min (.*)$", text, path, "hold slack").strip(), path, "hold slack")
    return setup, hold


def figures(folder):
    p = paths(folder)
    parts = {"route DRC": route_drc(p["route_drc"], p["route_log"]), "antenna nets": antenna_nets(p["route_log"]),
             "KLayout DRC": klayout_drc(p["klayout"])}
    parts.update(finish_counts(p["finish"]))
    derate(p["sdc"])
    slacks = {corner: corner_slack(p[corner], corner) for corner in CORNER_LIBERTY}
    return parts, slacks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: ctrl_flow_report.py FOLDER", file=sys.stderr)
        return 2
    try:
        parts, slacks = figures(argv[0])
    except ReportError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    print("ctrl_flow: " + ", ".join(f"{name} {value}" for name, value in parts.items()))
    for corner, (setup, hold) in slacks.items():
        print(f"ctrl_flow: {corner} corner, setup {setup:.4f} ns, hold {hold:.4f} ns")
    print(f"violations = {sum(parts.values())}")
    for corner, (setup, hold) in slacks.items():
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
