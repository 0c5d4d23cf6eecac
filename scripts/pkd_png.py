"""Picture of the drawn peak detector for the datasheet: python scripts/pkd_png.py GDS PNG.

Run with a Python that has the klayout module ($PYTHON_EXE). Shows wells, diffusion, poly, metal 1
to 4 and the MIM capacitor from above, the whole hierarchy, in a small PNG.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, colour, dither pattern index) from the bottom up; sky130 GDS numbers
LAYERS = [
    (64, 20, 0x8FBC8F, 1),   # nwell
    (65, 20, 0x2E8B57, 0),   # diffusion
    (65, 44, 0x006400, 0),   # tap
    (66, 20, 0xC0392B, 0),   # poly
    (68, 20, 0x1F5FBF, 2),   # metal 1
    (69, 20, 0xC71585, 2),   # metal 2
    (70, 20, 0x17A589, 3),   # metal 3
    (89, 44, 0x7D3C98, 5),   # MIM top plate (capm)
    (71, 20, 0xD4AC0D, 4),   # metal 4
]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, False)
    view.clear_layers()
    for layer, dt, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dt}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(idx).layout()
    box = layout.top_cell().dbbox()
    width = 1400
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
