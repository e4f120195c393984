#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_core.py  PNG of the drawn core from its GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers shown, bottom to top
SHOWN = ["64/18", "64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]


def plot(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(TECH):
        view.load_layer_props(TECH)
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rivclamp_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")
