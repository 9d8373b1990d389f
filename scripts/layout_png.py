#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  draws a small PNG of a GDS layout
# ---------------------------------------------------------------------------
"""layout_png.py LAYOUT.gds OUT.png: the top cell with the kit's layer colours,
drawn by KLayout in batch (run with the Python that has the klayout module)."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1400, 420  # pixels; the pump core is about 4:1


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
