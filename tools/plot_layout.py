#!/opt/eda/bin/python3
# =============================================================================
# plot_layout.py  generates doc/csa_layout.png from the csa GDS
# =============================================================================
"""Render the drawn csa with the kit's layer colours (run with /opt/eda/bin/python3)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="?", default=Path("build/gds/csa.gds"))
    parser.add_argument("output", type=Path, nargs="?", default=Path("doc/csa_layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(kit))
    view.max_hier()

    # drawing layers only, labels and markers off
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(str(args.output), args.width, height)


if __name__ == "__main__":
    main()
