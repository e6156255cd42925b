# Generates doc/error_amp_layout.png from the built GDS; run with $PYTHON_EXE, which has klayout.
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/error_amp.gds"
PNG = "doc/error_amp_layout.png"
WIDTH = 1400

# Layers shown, as (layer, datatype, colour)
LAYERS = [
    (31, 0, 0x2E7D32),   # NWell
    (1, 0, 0x9E9D24),    # Activ
    (5, 0, 0xC62828),    # GatPoly
    (8, 0, 0x1565C0),    # Metal1
    (10, 0, 0xAD1457),   # Metal2
    (30, 0, 0x00838F),   # Metal3
    (50, 0, 0x6A1B9A),   # Metal4
    (67, 0, 0xEF6C00),   # Metal5
    (36, 0, 0x5D4037),   # MIM
    (126, 0, 0x455A64),  # TopMetal1
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (30, 50) else 2
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    bbox = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(WIDTH * bbox.height() / bbox.width()))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png}: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main()
