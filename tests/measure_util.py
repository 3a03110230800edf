import os
import re
import shutil
import subprocess


def pwl(points):
    """points: list of (t, v) with increasing t."""
    return "PWL(" + " ".join(f"{t:.9e} {v:.9e}" for t, v in points) + ")"


def steps(levels, end, edge=1e-9):
    """levels: list of (t_start, value), each held until the next start and the last until `end`."""
    points = []
    for i, (t, v) in enumerate(levels):
        if i == 0:
            points.append((0.0, v))
            continue
        points.append((t, levels[i - 1][1]))
        points.append((t + edge, v))
    points.append((end, levels[-1][1]))
    return pwl(points)


def phase_edges(first_edge, period, vdd, end, start=None):
    """p1 high in the clock's high half and p2 in its low half, with 100 ns gaps, in the periods from `start` (the
    first clock edge when None) on; returns the (p1, p2) levels for steps()."""
    start = first_edge if start is None else start
    p1, p2 = [(0.0, 0.0)], [(0.0, 0.0)]
    n = 0
    while first_edge + (n + 1) * period < end:
        edge = first_edge + n * period
        if edge >= start - 1e-9:
            p1 += [(edge + 100e-9, vdd), (edge + period / 2 - 100e-9, 0.0)]
            p2 += [(edge + period / 2 + 100e-9, vdd), (edge + period - 100e-9, 0.0)]
        n += 1
    return p1, p2


def control_tail(tran_end, lets, measure):
    """The deck's end: a transient to tran_end, the vectors the measurement reads, then the measurement itself."""
    return [".control", f"tran 20n {tran_end:.9e} 0 100n", *lets, ".endc", f".include {measure}", ".end"]


def write_deck(folder, lines, name="case.sp"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [""]))
    return path


def run(path):
    """Runs the deck in ngspice and returns ({name: value} of its 'name = number' lines, the whole log)."""
    assert shutil.which("ngspice"), "ngspice is missing: the measurement cannot be tested"
    result = subprocess.run(["ngspice", "-b", path], cwd=os.path.dirname(path), capture_output=True, text=True,
                            timeout=300)
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr
