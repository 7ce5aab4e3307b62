# This script made doc/core_layout.png from build/gds/core.gds (make layout-png).
# ============================================================================
# core_layout.py  Picture of the drawn attenuator core
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# ---- Layers shown, bottom to top -----------------------------------------------
LAYERS = [
    # layer,    colour,     dither pattern
    ((31, 0),  0x8fbc8f, 2),    # NWell
    ((32, 0),  0x2e8b57, 5),    # nBuLay
    ((1, 0),   0x3cb371, 0),    # Activ
    ((5, 0),   0xd2322d, 0),    # GatPoly
    ((128, 0), 0xff8c00, 0),    # PolyRes
    ((8, 0),   0x4169e1, 5),    # Metal1
    ((10, 0),  0x9370db, 5),    # Metal2
    ((30, 0),  0xdaa520, 5),    # Metal3
    ((50, 0),  0x20b2aa, 9),    # Metal4
    ((67, 0),  0xc71585, 9),    # Metal5
    ((126, 0), 0x808080, 9),    # TopMetal1
    ((134, 0), 0xb8860b, 13),   # TopMetal2
]
WIDTH = 1800


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    for (layer, datatype), colour, dither in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(index).cell.dbbox().enlarged(5.0, 5.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: core_layout.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
