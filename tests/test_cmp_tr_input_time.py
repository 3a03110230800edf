"""Known-answer tests of cmp_tr's input time (t_in_ns, benches/cmp_tr.sp).

The deck runs as written except that an ideal copy of the clock source replaces the kit buffer and a stand-in
comparator drives outp and outn from PWL sources, so each cycle's split time is known. Worst picked in the middle
and in the last cycle, outp or outn falling, a cycle that never splits, and a stand-in with no outn.
"""
import os
import re

import pytest

import measure_util

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "benches", "cmp_tr.sp")
VDD = 1.2
CK50 = 0.5e-9  # the ideal clock's 50 % point after its edge starts (1 ns edge)


def stand_in(delays, with_outn=True):
    """delays: ns from ck 50 % until |outp - outn| reaches a tenth of vdd in each of the six cycles; a negative
    value makes outn fall instead of outp, None leaves both high. The falling node moves at 1 V/ns."""
    rows = {"outp": [(0.0, VDD)], "outn": [(0.0, VDD)]}
    for k, d in enumerate(delays):
        if d is None:
            continue
        node = rows["outp" if d > 0 else "outn"]
        start = k * 1e-6 + 0.5e-6 + CK50 + abs(d) * 1e-9 - 0.1 * VDD * 1e-9
        node += [(start, VDD), (start + VDD * 1e-9, 0.0), (k * 1e-6 + 1e-6, 0.0), (k * 1e-6 + 1e-6 + 1e-9, VDD)]
    lines = [".subckt cmp vdd vss inp inm ck q qb"]
    for name, points in rows.items():
        if name == "outn" and not with_outn:
            continue
        lines.append(f"V{name} {name} 0 {measure_util.pwl(points)}")
    lines += ["Rs s 0 1k", "Rr r 0 1k", "Rq q 0 1k", "Rqb qb 0 1k", ".ends cmp"]
    return "\n".join(lines)


def run(tmp_path, delays, with_outn=True):
    text = open(DECK).read()
    buffer = "Xbuf ck ck0 vddb 0 sg13g2_buf_1"
    assert buffer in text, "cmp_tr no longer drives ck from the kit buffer: update this test"
    text = text.replace(buffer, "Eck ck 0 ck0 0 1")
    head, rest = text.split("\n", 1)
    text = "\n".join([head, f".param vdd={VDD}", stand_in(delays, with_outn), rest])
    path = measure_util.write_deck(str(tmp_path), [text], name="cmp_tr_stand_in.sp")
    figures, out = measure_util.run(path)
    return figures.get("t_in_ns"), out


@pytest.mark.parametrize("delays, worst", [
    ([1.5, -2.5, 4.0, 1.0, -3.0, 2.0], 4.0),
    ([3.5, -2.5, 1.0, 1.0, -3.0, 4.5], 4.5),
])
def test_worst_cycle(tmp_path, delays, worst):
    t_in, out = run(tmp_path, delays)
    assert t_in == pytest.approx(worst, abs=0.01), out[-3000:]


def test_cycle_without_split(tmp_path):
    # the split of the next cycle must not be taken for the missing one
    t_in, out = run(tmp_path, [1.5, 2.5, 1.0, None, -3.0, 2.0])
    assert t_in is None
    assert re.search(r"^t_in_ns: outputs did not split in 1 cycles", out, re.M), out[-3000:]


def test_last_cycle_without_split(tmp_path):
    t_in, out = run(tmp_path, [1.5, -2.5, 4.0, 1.0, -3.0, None])
    assert t_in is None
    assert re.search(r"^t_in_ns: outputs did not split in 1 cycles", out, re.M), out[-3000:]


def test_missing_node(tmp_path):
    t_in, out = run(tmp_path, [1.5, -2.5, 4.0, 1.0, -3.0, 2.0], with_outn=False)
    assert t_in is None, out[-3000:]
