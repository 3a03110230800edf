#!/usr/bin/env python3
"""Writes a PNG of a drawn GDS (default build/int1.gds to doc/layout_int1.png) with KLayout's Python."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, colour, stipple: wells and diffusion under the metals, top plates last
STYLE = [
    ((31, 0), 0x80c080, 2), ((1, 0), 0x40a040, 0), ((5, 0), 0xd04040, 0), ((8, 0), 0x4060ff, 0),
    ((10, 0), 0xc0a000, 0), ((30, 0), 0x00b0b0, 0), ((50, 0), 0xa000c0, 0), ((67, 0), 0x808080, 5),
    ((36, 0), 0xff8000, 5), ((126, 0), 0xe0c080, 3),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/int1.gds")
    parser.add_argument("--out", default="doc/layout_int1.png")
    parser.add_argument("--top", default="int1")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)
    if not Path(args.gds).exists():
        print(f"layout_png: {args.gds} is missing (make layout writes it)", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.top):
        print(f"layout_png: {args.gds} has no cell {args.top}", file=sys.stderr)
        return 1
    view.cellview(index).cell = layout.cell(args.top)
    for (number, datatype), colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(args.top).dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"layout_png: wrote {args.out} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
