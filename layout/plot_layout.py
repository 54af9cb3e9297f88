#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# Generated pictures doc/CELL_layout.png, rewritten by make layout-png and never edited by hand
BLOCKS = ("vco_core", "vco_buffer", "vco_detector", "vco_prescaler")
# The core's tall picture keeps its size, and the smaller blocks are drawn 600 pixels along their longer side
SIZES = {"vco_core": (300, 1450)}
LONGEST_SIDE = 600
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Layers shown; the implants and markers only hide the wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0)}


def draw(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds.relative_to(ROOT)} not found, run make layout first")
    print(f"plot_layout: reading {gds.relative_to(ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # Hide all but the main drawing layers
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.zoom_fit()

    # Write a small picture in the block's own proportions
    box = view.active_cellview().cell.dbbox()
    scale = LONGEST_SIDE / max(box.width(), box.height())
    width, height = SIZES.get(cell, (max(100, round(box.width() * scale)), max(100, round(box.height() * scale))))
    view.save_image(str(png), width, height)
    print(f"plot_layout: wrote {png.relative_to(ROOT)} ({png.stat().st_size // 1024} KB)", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(BLOCKS), help="blocks to draw (default: every drawn block)")
    for cell in parser.parse_args().cells:
        draw(cell)


if __name__ == "__main__":
    main()
