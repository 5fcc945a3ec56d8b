# out_stage drawn as a PNG by KLayout's layout view (run with $PYTHON_EXE)
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour, name
LAYERS = [
    (64, 20, 0xb0b0b0, "nwell"),
    (65, 20, 0x40c040, "diff"),
    (66, 20, 0xe04040, "poly"),
    (67, 20, 0xa060e0, "li1"),
    (68, 20, 0x4080ff, "met1"),
    (69, 20, 0xff80c0, "met2"),
    (70, 20, 0x40d0d0, "met3"),
    (71, 20, 0xe0c040, "met4"),
    (72, 20, 0xff8040, "met5"),
    (70, 44, 0x206060, "via3"),
    (71, 44, 0x805000, "via4"),
]
WIDTH_PX = 1600
HEIGHT_PX = 700


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_stage.py STAGE.gds OUT.png")
    gds, png = sys.argv[1:]

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # layers, solid fill with transparency so that stacked metals stay visible
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    view.save_image_with_options(png, WIDTH_PX, HEIGHT_PX, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
