"""Renders the drawn core (make layout) to a small PNG for the notes."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/core.gds")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--out", default="doc/core-layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(KIT))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # metals, wells and MIM only: diffusion and implants turn a full view to grey
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in SHOWN
        layer.dither_pattern = 1 if source == "89/44" else layer.dither_pattern

    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), 0)
    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.cell} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
