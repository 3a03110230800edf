"""Known-answer tests of the layout-rule measurements (scripts/layout_rules.py) on small drawn GDS files."""
import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import layout_rules  # noqa: E402

# the kit's GDS layers, typed in so that a wrong reading of the layer map shows
KIT_LAYERS = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0), "pwell_block": (46, 21),
              "ind": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
              "Metal5": (67, 0), "TopMetal2": (134, 0)}
SPACING_NAMES = [rule[0] for rule in layout_rules.SPACING_RULES]


def write_gds(path, boxes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, shape in boxes:
        if isinstance(shape[0], tuple):
            shape = db.DPolygon([db.DPoint(*point) for point in shape])
        else:
            shape = db.DBox(*shape)
        cell.shapes(layout.layer(*KIT_LAYERS[layer])).insert(shape)
    layout.write(str(path))
    return str(path)


def measure(tmp_path, boxes):
    name, results = layout_rules.measure(write_gds(tmp_path / "case.gds", boxes))
    assert name == "top"
    return {result.rule: result for result in results}


def tie(x1, y1, x2, y2):
    return [("activ", (x1, y1, x2, y2)), ("psd", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def nplus(x1, y1, x2, y2):
    return [("activ", (x1, y1, x2, y2))]


def metal(layer, *boxes):
    return [(layer, box) for box in boxes]


def run_main(capsys, argv):
    code = layout_rules.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# LU.B

def turned(point, quarters):
    x, y = point
    for _ in range(quarters):
        x, y = -y, x
    return x, y


def turned_boxes(boxes, quarters):
    out = []
    for layer, (x1, y1, x2, y2) in boxes:
        (a, b), (c, d) = turned((x1, y1), quarters), turned((x2, y2), quarters)
        out.append((layer, (min(a, c), min(b, d), max(a, c), max(b, d))))
    return out


@pytest.mark.parametrize("quarters", [0, 1, 2, 3])
@pytest.mark.parametrize("far, passed", [(19.9, True), (20.1, False)])
def test_lu_b_straight(tmp_path, far, passed, quarters):
    # Measured from the tie to the N+ it would read 1.5 um, and a factor of 2 would give 10 or 40 um. The case is
    # drawn in four directions.
    results = measure(tmp_path, turned_boxes(tie(-1, 0, 0, 1) + nplus(0.5, 0, far, 1), quarters))
    lu_b = results["LU.b"]
    assert lu_b.figure == pytest.approx(far, abs=0.002)
    assert lu_b.where == pytest.approx(turned((far, 0.5), quarters), abs=0.002)
    assert lu_b.passed is passed
    assert all(results[rule].passed and results[rule].figure is None for rule in SPACING_NAMES)


@pytest.mark.parametrize("corner, passed", [((11.94, 15.92), True), ((12.06, 16.08), False)])
def test_lu_b_diagonal(tmp_path, corner, passed):
    # 3-4-5 triangles: 19.9 and 20.1 um on the diagonal, about 27.9 um Manhattan, 15.9 um along y alone
    results = measure(tmp_path, tie(-1, -1, 0, 0) + nplus(10, 10, *corner))
    assert results["LU.b"].figure == pytest.approx(math.hypot(*corner), abs=0.002)
    assert results["LU.b"].passed is passed


@pytest.mark.parametrize("corner, passed", [(14.571, True), (14.713, False)])
def test_lu_b_slanted_tie(tmp_path, corner, passed):
    # a diamond tie: the nearest point lies on its 45-degree edge x + y = 1, at (2 a - 1) / sqrt 2 from (a, a)
    diamond = [("activ", ((0, -1), (1, 0), (0, 1), (-1, 0))), ("psd", (-1.2, -1.2, 1.2, 1.2))]
    results = measure(tmp_path, diamond + nplus(corner - 0.5, corner - 0.5, corner, corner))
    assert results["LU.b"].figure == pytest.approx((2 * corner - 1) / math.sqrt(2), abs=0.002)
    assert results["LU.b"].passed is passed


@pytest.mark.parametrize("gap, passed", [(39.8, True), (40.2, False)])
def test_lu_b_between_two_ties(tmp_path, gap, passed):
    # the farthest point lies inside the N+ area, halfway between the ties, at no corner of either
    results = measure(tmp_path, tie(-1, 0, 0, 1) + tie(gap, 0, gap + 1, 1) + nplus(0.5, 0, gap - 0.5, 1))
    assert results["LU.b"].figure == pytest.approx(gap / 2, abs=0.002)
    assert results["LU.b"].where[0] == pytest.approx(gap / 2, abs=0.002)
    assert results["LU.b"].passed is passed


@pytest.mark.parametrize("hole, passed", [(39.8, True), (40.2, False)])
def test_lu_b_inside_a_guard_ring(tmp_path, hole, passed):
    # a ring tie drawn as one polygon with a hole: the farthest point is the centre, half the hole from every side
    def ring(outer, inner):
        return ((inner, inner), (inner, outer - inner), (outer - inner, outer - inner), (outer - inner, inner),
                (inner, inner), (0, 0), (outer, 0), (outer, outer), (0, outer), (0, 0))

    boxes = [("activ", ring(4 + hole, 2)), ("psd", ring(4 + hole, 2.2))] + nplus(2.3, 2.3, 1.7 + hole, 1.7 + hole)
    results = measure(tmp_path, boxes)
    assert results["LU.b"].figure == pytest.approx(hole / 2, abs=0.002)
    assert results["LU.b"].where == pytest.approx((2 + hole / 2, 2 + hole / 2), abs=0.002)
    assert results["LU.b"].passed is passed


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("near, far", [(15.0, 19.5), (15.0, 20.1)])
def test_lu_b_worst_of_two(tmp_path, side, near, far):
    def span(sign, reach):
        x1, x2 = sorted((sign * 1.5, sign * (0.5 + reach)))
        return nplus(x1, 0, x2, 1)

    # side 1 has the nearer area on the right and drawn first, side -1 the farther one
    near_area, far_area = span(side, near), span(-side, far)
    middle = tie(-0.5, 0, 0.5, 1)
    results = measure(tmp_path, near_area + middle + far_area if side > 0 else far_area + middle + near_area)
    assert results["LU.b"].figure == pytest.approx(far, abs=0.002)
    assert results["LU.b"].where[0] == pytest.approx(-side * (0.5 + far), abs=0.002)
    assert results["LU.b"].passed is (far <= 20)


def test_lu_b_tie_inside_nwell_does_not_count(tmp_path):
    boxes = tie(-1, 0, 0, 1) + tie(30, 0, 31, 1) + nplus(2, 0, 5, 1)
    assert measure(tmp_path, boxes)["LU.b"].figure == pytest.approx(5.0, abs=0.002)
    results = measure(tmp_path, boxes + [("nwell", (-2, -1, 1, 2))])
    assert results["LU.b"].figure == pytest.approx(28.0, abs=0.002)
    assert not results["LU.b"].passed


@pytest.mark.parametrize("cover", ["nwell", "pwell_block", "nsd_block"])
def test_lu_b_area_that_is_not_nplus_outside_a_well(tmp_path, cover):
    boxes = tie(-1, 0, 0, 1) + nplus(0.5, 0, 10, 1) + nplus(50, 0, 51, 1)
    assert measure(tmp_path, boxes)["LU.b"].figure == pytest.approx(51.0, abs=0.002)
    results = measure(tmp_path, boxes + [(cover, (49, -1, 52, 2))])
    assert results["LU.b"].figure == pytest.approx(10.0, abs=0.002)
    assert results["LU.b"].passed


def test_lu_b_no_tie_fails(tmp_path):
    results = measure(tmp_path, nplus(0, 0, 1, 1))
    assert results["LU.b"].figure == math.inf
    assert not results["LU.b"].passed
    assert "no substrate tie" in results["LU.b"].text


def test_lu_b_no_nplus_is_none(tmp_path):
    results = measure(tmp_path, tie(0, 0, 1, 1) + metal("Metal1", (0, 0, 0.16, 1)))
    assert results["LU.b"].figure is None
    assert results["LU.b"].passed
    assert results["LU.b"].text == "LU.b: none, no N+ active outside an n-well: pass"


# WIDE-LINE SPACING

def beside(layer, width, run, space, neighbour=0.16, length=None):
    length = length or run + 4
    return metal(layer, (0, 0, width, run), (width + space, run / 2 - length / 2, width + space + neighbour,
                                              run / 2 + length / 2))


def only_failure(results):
    return [rule for rule, result in results.items() if not result.passed]


@pytest.mark.parametrize("space, passed", [(0.21, False), (0.23, True)])
def test_metal1_wide_line(tmp_path, space, passed):
    results = measure(tmp_path, beside("Metal1", 0.31, 1.1, space))
    assert results["M1.e"].figure == pytest.approx(space, abs=1e-9)
    assert results["M1.e"].where == pytest.approx((0.31 + space / 2, 0.55), abs=1e-9)
    assert results["M1.e"].passed is passed
    assert results["M1.f"].figure is None and results["M1.f"].passed
    assert only_failure(results) == ([] if passed else ["M1.e"])


def test_metal1_short_run_does_not_count(tmp_path):
    results = measure(tmp_path, beside("Metal1", 0.31, 0.9, 0.21))
    assert results["M1.e"].figure is None and results["M1.e"].passed
    assert results["M1.e"].text.startswith("M1.e: no space below 0.44 um beside a Metal1 line wider than 0.3 um")


def test_metal1_line_of_the_width_itself_is_not_wide(tmp_path):
    results = measure(tmp_path, beside("Metal1", 0.30, 1.1, 0.21))
    assert results["M1.e"].text == "M1.e: none, no Metal1 line wider than 0.3 um: pass"


def test_metal1_notch_inside_one_polygon(tmp_path):
    results = measure(tmp_path, metal("Metal1", (0, 0, 0.31, 3), (0.31, 0, 0.8, 0.31), (0.52, 0, 0.8, 3)))
    assert results["M1.e"].figure == pytest.approx(0.21, abs=1e-9)
    assert not results["M1.e"].passed


@pytest.mark.parametrize("side", [1, -1])
def test_metal1_worst_of_two(tmp_path, side):
    # 0.25 um on one side of the wide line and 0.23 um on the other, then mirrored
    left, right = (0.25, 0.23) if side > 0 else (0.23, 0.25)
    boxes = metal("Metal1", (-left - 0.16, -2, -left, 3), (0, 0, 0.31, 1.1), (0.31 + right, -2, 0.47 + right, 3))
    results = measure(tmp_path, boxes)
    assert results["M1.e"].figure == pytest.approx(0.23, abs=1e-9)
    assert results["M1.e"].where[0] == pytest.approx(0.425 if side > 0 else -0.115, abs=1e-9)
    assert results["M1.e"].passed


@pytest.mark.parametrize("side", [1, -1])
def test_metal1_worst_of_two_failing(tmp_path, side):
    # two wide lines, 0.215 and 0.205 um from their neighbours
    first = beside("Metal1", 0.31, 1.1, 0.215)
    second = [(layer, (box[0] + 5, box[1], box[2] + 5, box[3])) for layer, box in beside("Metal1", 0.31, 1.1, 0.205)]
    results = measure(tmp_path, first + second if side > 0 else second + first)
    assert results["M1.e"].figure == pytest.approx(0.205, abs=1e-9)
    assert results["M1.e"].where[0] == pytest.approx(5.4125, abs=0.001)
    assert not results["M1.e"].passed


@pytest.mark.parametrize("space, passed", [(0.59, False), (0.61, True)])
def test_metal1_ten_micron_line(tmp_path, space, passed):
    results = measure(tmp_path, beside("Metal1", 10.1, 10.1, space, neighbour=0.5))
    assert results["M1.f"].figure == pytest.approx(space, abs=1e-9)
    assert results["M1.f"].passed is passed
    assert results["M1.e"].text.startswith("M1.e: no space below 0.44 um") and results["M1.e"].passed


def test_metal1_ten_micron_rule_needs_both(tmp_path):
    narrow = measure(tmp_path, beside("Metal1", 9.9, 30, 0.5, neighbour=0.5))
    assert narrow["M1.f"].text == "M1.f: none, no Metal1 line wider than 10 um: pass"
    short = measure(tmp_path, metal("Metal1", (0, 0, 10.1, 30), (10.6, 10, 11.1, 19.9)))
    assert short["M1.f"].figure is None and short["M1.f"].passed
    assert short["M1.f"].text.startswith("M1.f: no space below 1.2 um")
    assert short["M1.e"].passed


@pytest.mark.parametrize("layer, rule, passed", [("Metal1", "M1.e", True), ("Metal2", "M2.e", False),
                                                 ("Metal3", "M3.e", False), ("Metal4", "M4.e", False),
                                                 ("Metal5", "M5.e", False)])
def test_metal_layers_apart(tmp_path, layer, rule, passed):
    # 0.23 um beside a 0.4 um line meets Metal1's 0.22 um and misses the 0.24 um of Metal2 to Metal5
    results = measure(tmp_path, beside(layer, 0.4, 1.1, 0.23, neighbour=0.2))
    assert results[rule].figure == pytest.approx(0.23, abs=1e-9)
    assert results[rule].passed is passed
    others = [name for name in SPACING_NAMES if name != rule]
    assert all(results[name].figure is None for name in others)
    assert only_failure(results) == ([] if passed else [rule])


def test_metal2_line_below_its_width(tmp_path):
    results = measure(tmp_path, beside("Metal2", 0.39, 1.1, 0.22, neighbour=0.2))
    assert results["M2.e"].text == "M2.e: none, no Metal2 line wider than 0.39 um: pass"


@pytest.mark.parametrize("space, passed", [(4.9, False), (5.1, True)])
def test_topmetal2(tmp_path, space, passed):
    results = measure(tmp_path, beside("TopMetal2", 5.1, 51, space, neighbour=2.0))
    assert results["TM2.bR"].figure == pytest.approx(space, abs=1e-9)
    assert results["TM2.bR"].passed is passed
    assert only_failure(results) == ([] if passed else ["TM2.bR"])


def test_topmetal2_short_run_and_inductor(tmp_path):
    short = measure(tmp_path, beside("TopMetal2", 5.1, 49, 4.9, neighbour=2.0))
    assert short["TM2.bR"].figure is None and short["TM2.bR"].passed
    inductor = measure(tmp_path, beside("TopMetal2", 5.1, 51, 4.9, neighbour=2.0) + [("ind", (-1, -10, 6, 61))])
    assert inductor["TM2.bR"].text == "TM2.bR: none, no TopMetal2 line wider than 5 um: pass"


# COMMAND LINE

def test_main_pass_and_fail(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds",
                     tie(-1, 0, 0, 1) + nplus(0.5, 0, 19.9, 1) + beside("Metal1", 0.31, 1.1, 0.23))
    code, out, _ = run_main(capsys, [good])
    lines = out.splitlines()
    assert code == 0
    assert len(lines) == 1 + len(SPACING_NAMES) + 1
    assert lines[0].startswith("LU.b: farthest N+ point 19.900 um")
    assert lines[-1] == f"layout_rules top ({good}): pass"

    bad = write_gds(tmp_path / "bad.gds",
                    tie(-1, 0, 0, 1) + nplus(0.5, 0, 20.1, 1) + beside("Metal1", 0.31, 1.1, 0.21))
    code, out, _ = run_main(capsys, [bad])
    assert code == 1
    assert out.splitlines()[-1] == f"layout_rules top ({bad}): fail (LU.b, M1.e)"


def test_main_top_cell(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("int1", "spare"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    code, out, err = run_main(capsys, [path])
    assert code == 2 and "2 top cells" in err and "pass" not in out
    code, out, err = run_main(capsys, [path, "--top", "int1"])
    assert code == 0 and out.splitlines()[-1] == f"layout_rules int1 ({path}): pass"
    code, out, err = run_main(capsys, [path, "--top", "ota1"])
    assert code == 2 and "no cell ota1" in err and out == ""


def garbled(path):
    path.write_bytes(bytes(range(256)) * 4)


def truncated(path):
    write_gds(path, beside("Metal1", 0.31, 1.1, 0.23))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def no_shapes(path):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(path))


@pytest.mark.parametrize("make, message", [(None, "is missing"), (lambda path: path.write_bytes(b""), "is empty"),
                                           (garbled, "cannot be read"), (truncated, "cannot be read"),
                                           (no_shapes, "has no shapes")])
def test_main_bad_gds(tmp_path, capsys, make, message):
    path = tmp_path / "int1.gds"
    if make:
        make(path)
    code, out, err = run_main(capsys, [str(path)])
    assert code == 2
    assert message in err and err.rstrip().endswith(": fail")
    assert out == ""


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("<layer-properties><properties>", "cannot be read"),
                                           ("<layer-properties><properties><name>Activ.drawing</name><source>1/0"
                                            "</source></properties></layer-properties>", "has no pSD.drawing")])
def test_main_bad_layer_map(tmp_path, capsys, text, message):
    gds = write_gds(tmp_path / "case.gds", beside("Metal1", 0.31, 1.1, 0.23))
    layer_map = tmp_path / "nokit.lyp"
    if text is not None:
        layer_map.write_text(text)
    code, out, err = run_main(capsys, [gds, "--layer-map", str(layer_map)])
    assert code == 2 and message in err and out == ""


def test_script_runs_as_a_command(tmp_path):
    gds = write_gds(tmp_path / "case.gds", beside("Metal1", 0.31, 1.1, 0.23))
    script = os.path.join(SCRIPTS, "layout_rules.py")
    done = subprocess.run([sys.executable, script, gds], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and done.stdout.splitlines()[-1].endswith(": pass")
    # a kit root without the kit: the layer map is missing
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    done = subprocess.run([sys.executable, script, gds], capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 2 and "layer map" in done.stderr and "pass" not in done.stdout
    done = subprocess.run([sys.executable, script, str(tmp_path / "absent.gds")], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 2 and "absent.gds is missing" in done.stderr
