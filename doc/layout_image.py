"""Draws doc/yl_core_layout.png from the GDS that `signoff extract signoff/yanlin_core.toml yl_core` writes."""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# GDS layer and datatype, fill colour, name
LAYERS = [
    ((64, 20), 0x9ccc65, "nwell"),
    ((65, 20), 0x2e7d32, "diff"),
    ((66, 20), 0xd32f2f, "poly"),
    ((67, 20), 0x7b1fa2, "li1"),
    ((68, 20), 0x1565c0, "met1"),
    ((69, 20), 0xef6c00, "met2"),
    ((70, 20), 0x00838f, "met3"),
    ((71, 20), 0x6d4c41, "met4"),
]

WIDTH = 1800


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/extracted/yl_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/yl_core_layout.png"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name == "nwell" else 5
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width()) + 20
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    main()
