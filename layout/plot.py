"""Draws a GDS of the core to a PNG with KLayout's LayoutView, headless."""

import argparse

import klayout.db as db
import klayout.lay as lay

# SG13G2 layer, colour and whether it is filled
LAYERS = [
    ((1, 0), 0x2ca02c, True),     # Activ
    ((5, 0), 0xd62728, True),     # GatPoly
    ((8, 0), 0x1f77b4, True),     # Metal1
    ((10, 0), 0x9467bd, True),    # Metal2
    ((30, 0), 0x17becf, True),    # Metal3
    ((50, 0), 0xbcbd22, True),    # Metal4
    ((67, 0), 0x8c564b, True),    # Metal5
    ((36, 0), 0xff7f0e, False),   # MIM
    ((126, 0), 0xe377c2, True),   # TopMetal1
    ((134, 0), 0x7f7f7f, True),   # TopMetal2
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cells()[0]
    box = top.dbbox()
    height = round(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, filled in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 2 if filled else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
