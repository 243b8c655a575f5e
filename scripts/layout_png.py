# ZCD layout picture
#
# Writes doc/zcd_layout.png from the GDS that make layout builds. Run it with
# the Python that carries the klayout module ($PYTHON_EXE).

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/sliph_zcd.gds"
PNG = "doc/zcd_layout.png"

# Layers drawn, as (layer, datatype, colour, dither, name); later ones sit on top
LAYERS = [
    (64, 20, 0x6080ff, 9, "nwell"),
    (65, 20, 0x40c040, 0, "diff"),
    (66, 20, 0xe04040, 0, "poly"),
    (67, 20, 0xa040c0, 9, "li1"),
    (68, 20, 0x3070ff, 9, "met1"),
    (69, 20, 0xe0a020, 9, "met2"),
    (70, 20, 0x20b0b0, 9, "met3"),
    (89, 44, 0xff60a0, 1, "capm"),
    (71, 20, 0x806040, 9, "met4"),
]


def main():
    print(f"layout_png: reading {GDS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(PNG, 1000, 1000)
    print(f"layout_png: wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
