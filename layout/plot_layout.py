#!/usr/bin/env python3
"""Layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "vco_core.gds"
# Generated picture, rewritten by make layout-png and never edited by hand
PNG = ROOT / "doc" / "vco_core_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Layers shown; the implants and markers only hide the wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0)}


def main():
    if not GDS.is_file():
        sys.exit(f"plot_layout: {GDS.relative_to(ROOT)} not found, run make layout first")
    print(f"plot_layout: reading {GDS.relative_to(ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # Hide all but the main drawing layers
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.zoom_fit()

    # Write a small picture, tall like the block
    view.save_image(str(PNG), 300, 1450)
    print(f"plot_layout: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} KB)", flush=True)


if __name__ == "__main__":
    main()
