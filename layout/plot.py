#!/usr/bin/env python3
"""Render a GDS file to a small PNG for the documentation."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="pixels along the longer side")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)

    # kit colours where the layer file is found, default ones otherwise
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in SHOWN

    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    scale = args.size / max(box.width(), box.height())
    width, height = max(1, round(scale * box.width())), max(1, round(scale * box.height()))
    view.resize(width, height)
    view.zoom_box(box)
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, width, height)


if __name__ == "__main__":
    main()
