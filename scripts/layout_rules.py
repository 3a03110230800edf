#!/usr/bin/env python3
"""Two of the kit's layout rules measured on a GDS: the substrate-tie distance (LU.b) and the wide-line spacings."""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import klayout.db as db

LU_B_LIMIT = 20.0  # um
SEARCH_FACTOR = 2  # spaces are sought up to twice the limit, so a passing layout still shows its closest space

# names in the kit's layer properties
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "ind": "IND.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

# rule, layer, least space, line wider than, parallel run above (um)
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                      (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


@dataclass
class Result:
    rule: str
    passed: bool
    figure: float  # um; None where nothing was there to measure, math.inf where no tie exists
    where: tuple  # um
    text: str


def default_layer_map():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# INPUTS

def read_layer_map(path):
    if not os.path.isfile(path):
        raise LayoutError(f"layer map {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise LayoutError(f"layer map {path} cannot be read: {error}")
    sources = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, _, rest = source.strip().partition("/")
            datatype = rest.split("@")[0]
            if layer.isdigit() and datatype.isdigit():
                sources[name.strip()] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES.values() if name not in sources]
    if missing:
        raise LayoutError(f"layer map {path} has no {', '.join(missing)}")
    return {key: sources[name] for key, name in LAYER_NAMES.items()}


def open_layout(path, top):
    if not os.path.isfile(path):
        raise LayoutError(f"{path} is missing")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {str(error).splitlines()[0]}")
    tops = [cell.name for cell in layout.top_cells()]
    if top is None:
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}); name one with --top")
        top = tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path} has no cell {top} (top cells: {', '.join(tops) or 'none'})")
    if cell.bbox().empty():
        raise LayoutError(f"cell {top} in {path} has no shapes")
    return layout, cell


def shapes(layout, cell, source):
    index = layout.find_layer(db.LayerInfo(*source))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.B

def disk(radius):
    # inscribed polygon at most half a database unit short of the circle, with a multiple of 8 vertices
    vertices = 8 * math.ceil(math.pi / math.acos(1 - 0.5 / radius) / 8) if radius > 1 else 8
    step = 2 * math.pi / vertices
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(vertices)])


def beyond(targets, sources, radius):
    """The parts of targets farther than radius from every source."""
    if radius == 0:
        return targets - sources

    # sweeps across the edges
    left = targets - sources.minkowski_sum(db.Edge(-radius, 0, radius, 0)) \
        - sources.minkowski_sum(db.Edge(0, -radius, 0, radius))
    slanted = sources.non_rectilinear()
    if not slanted.is_empty():
        left -= slanted.edges().extended(0, 0, radius, radius, False)
    if left.is_empty():
        return left

    # disks on the vertices that can reach what is left
    reaches = db.Region()
    reaches.merged_semantics = False
    for polygon in sources.each():
        contours = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
        for contour in contours:
            for point in contour:
                reaches.insert(db.Box(point.x - radius, point.y - radius, point.x + radius, point.y + radius))
    corner = disk(radius)
    corners = db.Region()
    for box in reaches.interacting(left).each():
        corners.insert(corner.moved(box.bbox().center().x, box.bbox().center().y))
    return left - corners


def farthest_point(targets, sources, start):
    """Largest distance in dbu from a point of targets to the nearest source, and a place where it is reached."""
    # Each step keeps only the targets still beyond the lower bound, and the sources that can reach them, so that
    # the steps near the figure take little time.
    far = beyond(targets, sources, 0)
    if far.is_empty():
        return 0, targets.bbox().center()
    low, high = 0, start
    while True:
        further = beyond(far, sources, high)
        if further.is_empty():
            break
        far, low, high = further, high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        local = sources.interacting(far.sized(high))
        further = beyond(far, local, middle)
        if further.is_empty():
            high = middle
        else:
            far, low = further, middle
    return high, far.bbox().center()


def lu_b(layout, cell, layers):
    # derivations of the kit's DRC deck
    dbu = layout.dbu
    region = {key: shapes(layout, cell, layers[key]) for key in ("activ", "psd", "nsd_block", "nwell", "pwell_block",
                                                                 "digisub")}
    chip = db.Region(cell.bbox())
    digisub_gap = region["digisub"] - region["digisub"].sized(-max(1, round(0.001 / dbu)))
    pwell = chip - region["pwell_block"] - region["nwell"] - digisub_gap
    nactiv = region["activ"] - (region["psd"] + region["nsd_block"])
    pactiv = region["activ"] & region["psd"]
    ptap = pactiv & pwell
    nact_fet = nactiv & pwell

    # Rule text followed: "7.2. LU.b : Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is
    # 20.00 um". The deck flags an N+ area only where no sized tie touches it; every portion is measured here.
    if nact_fet.is_empty():
        return Result("LU.b", True, None, None, "LU.b: none, no N+ active outside an n-well: pass")
    if ptap.is_empty():
        where = nact_fet.bbox().center()
        return Result("LU.b", False, math.inf, (where.x * dbu, where.y * dbu),
                      f"LU.b: no substrate tie for the N+ active at {place(where, dbu)}: fail")
    distance, where = farthest_point(nact_fet, ptap, round(1.0 / dbu))
    passed = distance <= round(LU_B_LIMIT / dbu)
    text = (f"LU.b: farthest N+ point {um(distance, dbu)} um from a substrate tie at {place(where, dbu)}, "
            f"at most {LU_B_LIMIT:g} um: {'pass' if passed else 'fail'}")
    return Result("LU.b", passed, distance * dbu, (where.x * dbu, where.y * dbu), text)


# WIDE-LINE SPACING

def wide_spacing(layout, cell, layers, rule, layer, space, width, run):
    # The wide part is found as the deck finds it (metal.sized(-w/2).sized(w/2), TopMetal2 without IND), and the
    # parallel run is its projection limit (run + 1 nm). Edges are checked in place of the deck's polygon
    # separation because that skips a notch inside one polygon.
    dbu = layout.dbu
    metal = shapes(layout, cell, layers[layer])
    source = metal - shapes(layout, cell, layers["ind"]) if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    label = f"{layer} line wider than {width:g} um"
    if wide.is_empty():
        return Result(rule, True, None, None, f"{rule}: none, no {label}: pass")
    window = round(SEARCH_FACTOR * space / dbu)
    pairs = metal.edges().separation_check(wide.edges(), window, False, db.Edges.Euclidian, None,
                                           round(run / dbu) + max(1, round(0.001 / dbu)), None)
    if pairs.is_empty():
        return Result(rule, True, None, None,
                      f"{rule}: no space below {SEARCH_FACTOR * space:g} um beside a {label} over a run above "
                      f"{run:g} um: pass")
    closest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
    distance, where = closest.distance(), closest.bbox().center()
    passed = distance >= round(space / dbu)
    text = (f"{rule}: smallest space {um(distance, dbu)} um at {place(where, dbu)} beside a {label} over a run above "
            f"{run:g} um, at least {space:g} um: {'pass' if passed else 'fail'}")
    return Result(rule, passed, distance * dbu, (where.x * dbu, where.y * dbu), text)


# MAIN

def measure(path, top=None, layer_map=None):
    layers = read_layer_map(layer_map or default_layer_map())
    layout, cell = open_layout(path, top)
    results = [lu_b(layout, cell, layers)]
    results += [wide_spacing(layout, cell, layers, *rule) for rule in SPACING_RULES]
    return cell.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacings of the kit, measured on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--layer-map", help="the kit's layer properties (default: sg13g2.lyp under PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        name, results = measure(args.gds, args.top, args.layer_map)
    except LayoutError as error:
        print(f"layout_rules: {error}: fail", file=sys.stderr)
        return 2
    for result in results:
        print(result.text)
    failed = [result.rule for result in results if not result.passed]
    print(f"layout_rules {name} ({args.gds}): " + (f"fail ({', '.join(failed)})" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
