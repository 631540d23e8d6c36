"""A PNG of a drawn cell in the kit's colours, with the capacitor plates drawn as outlines so that the
circuits under them show.

    python3 scripts/layout_png.py LAYOUT.gds CELL OUT.png [WIDTH_PX]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# TopMetal1, MIM, Metal5, TopVia1: hollow
OUTLINED = {(126, 0), (36, 0), (67, 0), (125, 0)}
# marking layers that would hide the devices, and the MIM vias
HIDDEN = {(189, 4), (189, 0), (63, 0), (99, 31), (44, 0), (111, 0), (28, 0), (14, 0), (7, 0), (129, 0)}


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds CELL OUT.png [WIDTH_PX]")
    gds, cell, out = argv[:3]
    width = int(argv[3]) if len(argv) == 4 else 2400
    if not Path(gds).is_file():
        sys.exit(f"layout_png.py: error: {gds} not found")
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    if layout.cell(cell) is None:
        sys.exit(f"layout_png.py: error: {gds} holds no cell {cell}")
    view.cellview(0).cell = layout.cell(cell)
    if colours.is_file():
        view.load_layer_props(str(colours))
    view.max_hier()
    for node in view.each_layer():
        pair = (node.source_layer, node.source_datatype)
        if pair in HIDDEN:
            node.visible = False
        elif pair in OUTLINED:
            node.dither_pattern = 1
            node.width = 2
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image_with_options(out, width, height, 0, 0, 0, box.enlarged(2, 2), False)
    print(f"layout_png.py: {out} ({Path(out).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])
