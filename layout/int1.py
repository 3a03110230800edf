#!/usr/bin/env python3
"""int1, the first integrator (ip/int1.spice, ota1 of ip/ota1.spice), drawn with gdstk around the kit's PCells."""

import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_PYTHON = "ihp-sg13g2/libs.tech/klayout/python"

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
MIM, VMIM = (36, 0), (129, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
TEXT = 25

# cap_cmim unit 18.2 um square: 496.9 fF of area and 2.9 fF of edge, 0.4998 pF
UNIT = 18.2
PITCH_X = 20.5
ROW_Y = [0.0, 23.0, 43.5, 64.0, 84.5, 105.0]  # the wider gap above the dummy row holds the landings
CC = 36.5
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.6
GAP = 1.4  # Activ to Activ in a row: 0.4 um between the widened pads, 0.55 um between stubs

PORTS = "vdd vss vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vof".split()


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# PCELLS (KLayout's Python, one at a time)

def make_pcells(request, folder):
    base = os.path.join(os.environ["PDK_ROOT"], KIT_PYTHON)
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    # The kit's library writes a preprocessed module to a fixed name in the temp folder and removes it again: two
    # builds at once (the sign-off's faults) raced on /tmp/bondpad_code_pre.py, so each build takes its own folder.
    import tempfile
    tempfile.tempdir = tempfile.mkdtemp(prefix="int1_pcells_", dir=folder)
    try:
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    except ImportError as error:
        sys.exit(f"layout: the kit's PCells need KLayout's Python module (PYTHON_EXE names a Python that has it): {error}")

    library = pya.Library.library_by_name("SG13_dev")
    for key, (name, values) in json.loads(Path(request).read_text()).items():
        declaration = library.layout().pcell_declaration(name)
        if declaration is None:
            sys.exit(f"layout: the kit has no PCell {name}")
        params = {one.name: one.default for one in declaration.get_parameters()} | values
        work = pya.Layout()
        work.dbu = 0.001
        variant = work.create_cell(name, "SG13_dev", params)
        if variant is None or variant.bbox().empty():
            sys.exit(f"layout: PCell {name} {values} generated nothing")
        out = pya.Layout()
        out.dbu = 0.001
        cell = out.create_cell(key)
        cell.copy_tree(variant)
        cell.flatten(True)
        out.write(str(Path(folder) / f"{key}.gds"))


class Kit:
    """The PCells that the drawing asks for, generated in one KLayout run and read back into gdstk."""

    def __init__(self, folder):
        self.folder, self.wanted, self.cells = folder, {}, {}

    def ask(self, name, **values):
        key = name + "_" + "_".join(f"{k}{v}".replace(".", "p").replace("u", "") for k, v in sorted(values.items()))
        self.wanted[key] = (name, values)
        return key

    def generate(self, library):
        import gdstk
        self.folder.mkdir(parents=True, exist_ok=True)
        request = self.folder / "request.json"
        request.write_text(json.dumps(self.wanted, indent=1))
        python = os.environ.get("PYTHON_EXE", "python3")
        done = subprocess.run([python, __file__, "--pcells", str(request), str(self.folder)], capture_output=True, text=True)
        if done.returncode:
            sys.exit(f"layout: the kit's PCells did not generate ({python}):\n{done.stdout}{done.stderr}")
        for key, (name, values) in self.wanted.items():
            path = self.folder / f"{key}.gds"
            if not path.exists():
                sys.exit(f"layout: PCell {name} {values} wrote no {path}")
            cell = next(one for one in gdstk.read_gds(str(path)).cells if one.name == key)
            check_pcell(cell, name, values)
            library.add(cell)
            self.cells[key] = cell

    def __getitem__(self, key):
        return self.cells[key]


def layer_boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def check_pcell(cell, name, values):
    """The kit's PCells can draw a broken device and carry on: stop the build instead."""
    contacts = layer_boxes(cell, CONT)
    if name in ("nmos", "pmos"):
        active = max(layer_boxes(cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        left = [box for box in contacts if box[2] <= active[0] + 0.3]
        right = [box for box in contacts if box[0] >= active[2] - 0.3]
        if not left or not right:
            sys.exit(f"layout: PCell {name} {values} drew a device without source or drain contacts")
    elif name == "cmim":
        if not layer_boxes(cell, VMIM) or not layer_boxes(cell, MIM):
            sys.exit(f"layout: PCell cmim {values} drew no MIM or no Vmim")
    elif not contacts:
        sys.exit(f"layout: PCell {name} {values} drew no contacts")


# DRAWING

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        import gdstk
        (x0, x1), (y0, y1) = sorted((snap(x0), snap(x1))), sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, pcell, x, y):
        import gdstk
        self.cell.add(gdstk.Reference(pcell, (snap(x), snap(y))))

    def via(self, level, x, y):
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, level, text, x, y):
        import gdstk
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=TEXT))


class Pin:
    """A via landing that a vertical stub takes to its net's track: Metal2 up from a device, Metal4 down from a capacitor."""

    def __init__(self, net, x, y, level):
        self.net, self.x, self.y, self.level = net, snap(x), snap(y), level


class Mos:
    """One finger of sg13_lv_nmos or sg13_lv_pmos with widened source and drain pads and a gate contact above."""

    def __init__(self, kit, kind, w, l, drain, gate, source):
        self.kind, self.w, self.l = kind, w, l
        self.nets = {"d": drain, "g": gate, "s": source}
        self.key = kit.ask(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        self.width = snap(0.68 + l)
        self.top = w + 0.62

    def draw(self, drawing, kit, x, y):
        w, l, width = self.w, self.l, self.width
        drawing.place(kit[self.key], x, y)
        gate = x + 0.34 + l / 2
        # gate poly up to a contact head
        if l >= 0.3:
            drawing.box(POLY, x + 0.34, y + w, x + 0.34 + l, y + w + 0.6)
        else:
            drawing.box(POLY, x + 0.34, y + w, x + 0.34 + l, y + w + 0.3)
            drawing.box(POLY, gate - 0.15, y + w + 0.3, gate + 0.15, y + w + 0.6)
        drawing.box(CONT, gate - 0.08, y + w + 0.37, gate + 0.08, y + w + 0.53)
        drawing.box(METAL[1], gate - 0.16, y + w + 0.3, gate + 0.16, y + w + 0.62)
        # source and drain strips widened outward, where their vias land
        drawing.box(METAL[1], x - 0.5, y, x + 0.23, y + w)
        drawing.box(METAL[1], x + width - 0.23, y, x + width + 0.5, y + w)
        source = Pin(self.nets["s"], x - 0.305, y + w - 0.15, 2)
        drawing.via(1, source.x, source.y)
        if len(set(self.nets.values())) == 1:
            # dummy: gate, source and drain joined on Metal1
            drawing.box(METAL[1], x - 0.5, y + w - 0.01, x + width + 0.5, y + w + 0.62)
            return [source]
        pins = [source, Pin(self.nets["g"], gate, y + w + 0.45, 2), Pin(self.nets["d"], x + width + 0.305, y + w - 0.15, 2)]
        for pin in pins[1:]:
            drawing.via(1, pin.x, pin.y)
        return pins


class Row:
    """Devices side by side from x with their Activ bottoms at y, a tap strip above them, then a channel of Metal3 tracks."""

    def __init__(self, kit, kind, tap_net, items, first=()):
        self.kind, self.tap_net, self.items, self.first = kind, tap_net, items, list(first)
        self.tap_key = kit.ask("ptap1" if kind == "nmos" else "ntap1", w=f"{self.tap_length:g}u", l="1u")

    @property
    def width(self):
        return snap(sum(item.width for item in self.items) + GAP * (len(self.items) - 1))

    @property
    def tap_length(self):
        return snap(self.width + 1.0)

    def draw(self, drawing, kit, x, y):
        pins, cursor = [], x
        for item in self.items:
            pins += item.draw(drawing, kit, cursor, y)
            cursor += item.width + GAP
        right = x + self.width
        tap_y = y + max(item.top for item in self.items) + 0.5
        drawing.place(kit[self.tap_key], x - 0.5, tap_y)
        # tap vias wherever no device stub passes, about every 10 um
        taken, spot, last = [pin.x for pin in pins], x, None
        while spot < right:
            if (last is None or spot - last >= 10.0) and all(abs(spot - one) > 0.7 for one in taken):
                drawing.via(1, spot, tap_y + 0.5)
                pins.append(Pin(self.tap_net, spot, tap_y + 0.5, 2))
                last = spot
            spot = snap(spot + 0.1)
        if self.kind == "pmos":
            drawing.box(NWELL, x - 1.0, y - 0.8, right + 1.0, tap_y + 1.5)
        nets = sorted({pin.net for pin in pins})
        self.order = [net for net in self.first if net in nets] + [net for net in nets if net not in self.first]
        self.channel = tap_y + 1.6
        self.right = right
        return pins


def strap(drawing, level, a, b, width):
    (xa, ya), (xb, yb) = a, b
    if ya == yb:
        drawing.box(METAL[level], xa, ya - width / 2, xb, ya + width / 2)
    else:
        drawing.box(METAL[level], xa - width / 2, ya, xa + width / 2, yb)


def top_landing(drawing, net, x, island_y, plate_bottom):
    """A top plate down to Metal4: a TopMetal1 tab to an island of Metal5 below the plate, TopVia1, Via4."""
    drawing.box(METAL[6], x - 1.0, island_y - 0.9, x + 1.0, plate_bottom + 1.0)
    drawing.box(METAL[5], x - 0.8, island_y - 0.8, x + 0.8, island_y + 0.8)
    drawing.box(TOPVIA1, x - 0.21, island_y - 0.21, x + 0.21, island_y + 0.21)
    drawing.via(4, x, island_y - 0.5)
    return Pin(net, x, island_y - 0.5, 4)


def bottom_landing(drawing, net, x, mim_bottom):
    """A bottom plate down to Metal4: Via4 in the Metal5 border below the MIM."""
    drawing.via(4, x, mim_bottom - 0.3)
    return Pin(net, x, mim_bottom - 0.3, 4)


def draw_array(drawing, kit, x0, y0, roles, nets):
    """roles[r][c] is 'i' (Ci1), 's' (Cs1) or 'd' (dummy), row 0 at the bottom. nets: {(role, plate): net}."""
    cell = kit[kit.ask("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")]
    rows, columns = len(roles), len(roles[0])

    def corner(r, c):
        return x0 + c * PITCH_X, y0 + ROW_Y[r]

    def centre(r, c):
        return x0 + c * PITCH_X + UNIT / 2, y0 + ROW_Y[r] + UNIT / 2

    for r in range(rows):
        for c in range(columns):
            drawing.place(cell, *corner(r, c))
            for dr, dc in ((0, 1), (1, 0)):
                if r + dr < rows and c + dc < columns and roles[r][c] == roles[r + dr][c + dc]:
                    for level in (5, 6):
                        strap(drawing, level, centre(r, c), centre(r + dr, c + dc), 2.0)
    pins = []
    # row 1 lands in the gap above the dummy row, and its Metal4 stubs pass under the dummies
    island_y = y0 + ROW_Y[1] - 2.4
    for role, plate, column in (("i", "bottom", 1), ("i", "top", 2), ("s", "top", 3), ("s", "bottom", 4)):
        x = centre(1, column)[0]
        if plate == "top":
            pins.append(top_landing(drawing, nets[role, plate], x, island_y, corner(1, column)[1]))
        else:
            pins.append(bottom_landing(drawing, nets[role, plate], x, corner(1, column)[1]))
    # the dummies' plates joined beside the corner unit (0, 0), and taken to their net
    x, y = x0, centre(0, 0)[1]
    drawing.box(METAL[6], x - 3.5, y - 1.0, x + 1.0, y + 1.0)
    drawing.box(METAL[5], x - 3.5, y - 1.0, x, y + 1.0)
    drawing.box(TOPVIA1, x - 2.21, y - 0.21, x - 1.79, y + 0.21)
    drawing.via(4, x - 3.0, y)
    pins.append(Pin(nets["d", "top"], x - 3.0, y, 4))
    return pins, (x0 - 3.5, y0 - 0.6, x0 + (columns - 1) * PITCH_X + UNIT + 0.6, y0 + ROW_Y[rows - 1] + UNIT + 0.6)


# INT1

def build(kit_folder):
    import gdstk

    library = gdstk.Library("int1")
    top = library.new_cell("int1")
    drawing = Drawing(top)
    kit = Kit(kit_folder)

    def n(w, l, d, g, s):
        return Mos(kit, "nmos", w, l, d, g, s)

    def p(w, l, d, g, s):
        return Mos(kit, "pmos", w, l, d, g, s)

    # ota1's inner nets, named as the flattened schematic names them
    o = {net: f"xota_{net}" for net in ("n1", "n4", "ntail", "stail", "s5", "nf", "sk", "sb", "nb", "enb")}

    # ROWS, bottom up
    # NMOS mirror load M3 (a) and M4 (b) in 2.5 um halves, ABBA between dummies; M2
    halves = [n(2.5, 15, o["n4"] if one == "a" else o["n1"], o["n4"], "vss") for one in "abba"]
    row_load = Row(kit, "nmos", "vss", [n(2.5, 15, "vss", "vss", "vss"), *halves, n(2.5, 15, "vss", "vss", "vss"),
                                         n(2.5, 3, "vo", o["n1"], "vss")], first=[o["n1"], "vss", o["n4"]])
    # follower in four 5 um fingers; its sink Msk in six 2 um units around the diode Mnd, between dummies;
    # ota1's short NMOS switches
    sink = [n(2, 5, o["nf"], o["nb"], o["sk"]) for _ in range(3)]
    row_follower = Row(kit, "nmos", "vss", [
        *[n(5, 4, "vdd", "vo", o["nf"]) for _ in range(4)],
        n(2, 5, "vss", "vss", "vss"), *sink, n(2, 5, o["nb"], o["nb"], "vss"), *sink, n(2, 5, "vss", "vss", "vss"),
        n(2, 0.13, o["sk"], "en", "vss"), n(0.3, 0.13, o["n4"], o["enb"], "vss"), n(0.3, 0.13, o["n1"], o["enb"], "vss"),
        n(0.3, 0.13, o["enb"], "en", "vss"), n(0.3, 0.13, o["nb"], o["enb"], "vss")])
    # PMOS mirror of 4/5 units: Mpd (2), Mt (5), M5 (6) and Mb (1) interdigitated between dummies; ota1's short
    # PMOS switches; S1p and Sdp of int1
    unit = {"d": ("ib", "vdd"), "t": (o["ntail"], o["stail"]), "5": ("vo", o["s5"]), "b": (o["nb"], o["sb"])}
    row_mirror = Row(kit, "pmos", "vdd", [
        p(4, 5, "vdd", "vdd", "vdd"), *[p(4, 5, unit[one][0], "ib", unit[one][1]) for one in "5t5dt5bt5td5t5"], p(4, 5, "vdd", "vdd", "vdd"),
        p(2, 0.13, o["stail"], o["enb"], "vdd"), p(2, 0.13, o["s5"], o["enb"], "vdd"), p(1, 0.13, o["sb"], o["enb"], "vdd"),
        p(0.3, 0.13, "ib", "en", "vdd"), p(0.6, 0.13, o["enb"], "en", "vdd"),
        p(4, 0.5, "na", "p1b", "vin"), p(1, 0.13, "na", "dpb", "vrefp")])
    # input pair M1a (a, on vg1) and M1b (b, on vcm) in 5.5 um units in their own well on ntail: ABBA over BAAB
    pair = {"a": (o["n4"], "vg1"), "b": (o["n1"], "vcm")}

    def pair_row(pattern):
        dummy = p(5.5, 5, o["ntail"], o["ntail"], o["ntail"])
        return Row(kit, "pmos", o["ntail"], [dummy, *[p(5.5, 5, pair[one][0], pair[one][1], o["ntail"]) for one in pattern], dummy],
                   first=["vg1", "vcm", o["n1"], o["ntail"], o["n4"]])

    row_pair_low, row_pair_high = pair_row("abba"), pair_row("baab")
    # int1's NMOS switches, the two on vg1 first; vg1's track lies nearest the devices, vss's next to it
    row_switch = Row(kit, "nmos", "vss", [
        n(0.45, 0.15, "nm", "rst", "vg1"), n(0.39, 0.13, "nb", "p2e", "vg1"), n(0.45, 0.15, "vof", "rst", "nm"),
        n(0.45, 0.15, "vcm", "rsh", "nm"), n(0.45, 0.15, "vcm", "p1e", "nb"), n(0.5, 0.13, "na", "dn", "vrefn"),
        n(2, 0.5, "na", "p1", "vin")], first=["vg1", "vss"])

    rows = [row_load, row_follower, row_mirror, row_pair_low, row_pair_high, row_switch]
    # capacitors: Cs1 (s) in the bottom core row's middle, Ci1 (i) around it, a ring of dummies (d)
    roles = [list(line) for line in ("dddddddd", "diissiid", "diiiiiid", "diiiiiid", "diiddiid", "dddddddd")]
    plates = {("i", "top"): "vg1", ("i", "bottom"): "vof",
              ("s", "top"): "nb", ("s", "bottom"): "na",
              ("d", "top"): "vss", ("d", "bottom"): "vss"}
    kit.ask("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
    cc_key = kit.ask("cmim", w=f"{CC:g}u", l=f"{CC:g}u")
    kit.generate(library)

    # PLACEMENT: the array lies over the rows above the mirror load (the rows use Metal1 to Metal4 only), its landings
    # come down to a channel of their own; the pair and the switches sit under Ci1's top plate landing, so that vg1 is
    # one Metal4 line
    array_x = 2.0
    vg1_x = snap(array_x + 2 * PITCH_X + UNIT / 2)
    offsets = {id(row_pair_low): snap(vg1_x - row_pair_low.width / 2), id(row_pair_high): snap(vg1_x - row_pair_high.width / 2),
               id(row_switch): snap(vg1_x - 6.0)}
    array_nets = ["vss", "vof", "nb", "na", o["n1"], o["nf"]]
    channels, y = [], 0.0
    for row in rows:
        pins_of_row = row.draw(drawing, kit, offsets.get(id(row), 0.0), y)
        channels.append((row.channel, row.order, pins_of_row))
        y = row.channel + TRACK_PITCH * len(row.order) + 2.0
        if row.kind == "pmos" and row is not rows[-1] and row.tap_net != rows[rows.index(row) + 1].tap_net:
            y += 1.5  # wells on other nets (NW.b1), or NMOS beside a well
        if row is row_load:
            array_channel = y
            y = snap(y + TRACK_PITCH * len(array_nets) + 2.0)
    array_y = snap(array_channel + TRACK_PITCH * len(array_nets) + 1.5)
    array_pins, array_box = draw_array(drawing, kit, array_x, array_y, roles, plates)
    # Cc beside the array: top plate on n1, bottom plate on nf
    cc_x = snap(array_box[2] + 4.0)
    drawing.place(kit[cc_key], cc_x, array_y)
    array_pins.append(top_landing(drawing, o["n1"], cc_x + 8.0, array_y - 2.0, array_y))
    array_pins.append(bottom_landing(drawing, o["nf"], cc_x + 20.0, array_y))
    vg1_landing = next(pin for pin in array_pins if pin.net == "vg1")
    array_pins.remove(vg1_landing)
    channels.append((array_channel, [net for net in array_nets if any(pin.net == net for pin in array_pins)], array_pins))

    # WIRING: stubs to tracks, tracks to trunks (Metal4, one a net), ports labelled on their trunks
    track_y = {}
    for base, order, _ in channels:
        for index, net in enumerate(order):
            track_y.setdefault(net, []).append(snap(base + 0.15 + index * TRACK_PITCH))
    right = max(row.right for row in rows)
    # ports on trunks in a column right of the rows; vg1 on Ci1's landing; every other net that spans channels on
    # a trunk of its own near the middle of its pins, which keeps the tracks of n1, n4 and ntail short
    floor = -3.0
    trunk_x = {net: snap(right + 3.0 + k * TRUNK_PITCH) for k, net in enumerate(PORTS)}
    track_y["vg1"].append(vg1_landing.y)
    taken = [(x, floor, max(track_y.get(net, [floor + 2.0]))) for net, x in trunk_x.items()]
    taken += [(vg1_landing.x, min(track_y["vg1"]), max(track_y["vg1"]))]
    taken += [(pin.x, array_channel - 0.5, pin.y + 0.5) for pin in array_pins]
    trunk_x["vg1"] = vg1_landing.x
    spanning = [net for net, ys in track_y.items() if len(ys) > 1 and net not in trunk_x]
    for net in sorted(spanning, key=lambda net: min(track_y[net]) - max(track_y[net])):
        low, high = min(track_y[net]) - 0.5, max(track_y[net]) + 0.5
        xs = sorted(pin.x for _, _, channel_pins in channels for pin in channel_pins if pin.net == net)
        middle = xs[len(xs) // 2]
        spot = next(snap(middle + sign * step * TRUNK_PITCH) for step in range(400) for sign in (1, -1)
                    if all(abs(middle + sign * step * TRUNK_PITCH - x) >= TRUNK_PITCH or high < bottom or low > top
                           for x, bottom, top in taken))
        trunk_x[net] = spot
        taken.append((spot, low, high))
    if max(pin.x for pin in array_pins if pin.net in ("vg1", "vof", "nb", "na", "vss")) > right + 2.0:
        sys.exit("layout: a capacitor landing lies over the trunks")
    for base, order, channel_pins in channels:
        for index, net in enumerate(order):
            ty = snap(base + 0.15 + index * TRACK_PITCH)
            xs = [pin.x for pin in channel_pins if pin.net == net] + ([trunk_x[net]] if net in trunk_x else [])
            drawing.box(METAL[3], min(xs) - 0.4, ty - 0.15, max(xs) + 0.4, ty + 0.15)
            for pin in channel_pins:
                if pin.net != net:
                    continue
                if pin.level == 2:
                    drawing.box(METAL[2], pin.x - 0.12, pin.y - 0.145, pin.x + 0.12, ty + 0.145)
                    drawing.via(2, pin.x, ty)
                else:
                    low, high = sorted((ty, pin.y))
                    drawing.box(METAL[4], pin.x - 0.15, min(low - 0.145, high - 0.5), pin.x + 0.15, high + 0.145)
                    drawing.via(3, pin.x, ty)
            if net in trunk_x and trunk_x[net] not in [pin.x for pin in channel_pins if pin.net == net and pin.level == 4]:
                drawing.via(3, trunk_x[net], ty)
    for net, x in trunk_x.items():
        ys = track_y.get(net, [])
        low = floor if net in PORTS else min(ys)
        high = max(ys) if ys else floor + 2.0
        drawing.box(METAL[4], x - 0.15, low - 0.145, x + 0.15, high + 0.145)
        if net in PORTS:
            drawing.label(4, net, x, floor)
    return library


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--pcells":
        make_pcells(sys.argv[2], sys.argv[3])
        return
    try:
        import gdstk  # noqa: F401
    except ImportError:
        sys.exit("layout: the Python package gdstk is missing (make layout installs it)")
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "int1.gds"
    library = build(out.parent / "layout" / "pcells")
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))  # the same file from the same script
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
