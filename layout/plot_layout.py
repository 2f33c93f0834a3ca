"""Render a drawn block to a PNG for the documents."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour and KLayout stipple (0 solid, 5 and 9 light hatches, 3 dots),
# drawn bottom first
LAYERS = [
    (64, 20, "#d8ecc8", 0),  # nwell
    (65, 20, "#50b050", 0),  # diffusion and taps
    (66, 20, "#e03030", 0),  # poly
    (68, 20, "#3050f0", 5),  # metal1
    (69, 20, "#d020d0", 9),  # metal2
    (70, 20, "#20a0a0", 5),  # metal3
    (89, 44, "#404040", 3),  # mim top plate
    (71, 20, "#e0a020", 9),  # metal4
]


def main(gds="build/layout/ninob_amp.gds", png="doc/ninob_amp_layout.png", width="800"):
    width = int(width)
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:])
