"""Writes doc/CELL_layout.png of every drawn cell from the GDS that make layout writes."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# every layout/CELL.tcl but the shared procs draws a cell
SHARED = {"common", "core"}

# layer, colour; everything else stays hidden
LAYERS = [
    ("64/20", 0xe8f0d8),   # n-well
    ("65/20", 0x9a9a9a),   # diffusion
    ("66/20", 0xf0c0c0),   # poly
    ("67/20", 0x8a5a9a),   # li1
    ("68/20", 0x3a6ad0),   # metal1
    ("69/20", 0xd09a2a),   # metal2
    ("70/20", 0x3aa060),   # metal3
    ("71/20", 0xb0b070),   # metal4
    ("89/44", 0xc04040),   # MIM capacitor top plate, hatched
]
HATCHED = {"89/44"}


def draw(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for source, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{source}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if source in HATCHED else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)
    cells = sorted(path.stem for path in Path("layout").glob("*.tcl") if path.stem not in SHARED)
    if not cells:
        raise SystemExit("no cell scripts under layout/")
    for cell in cells:
        gds = Path(args.gds) / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds} is missing: run make layout first")
        png = Path(args.out) / f"{cell}_layout.png"
        draw(gds, png, args.width)
        print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
