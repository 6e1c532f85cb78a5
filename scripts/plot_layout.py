import sys

import klayout.db as db
import klayout.lay as lay

USAGE = "usage: plot_layout.py GDS CELL PNG [WIDTH]"

# layer, purpose, fill colour, frame colour, dither pattern
LAYERS = [
    (69, 20, 0xc8a000, 0x8c7000, 5),
    (70, 20, 0x3c78d8, 0x1f4f9c, 9),
    (89, 44, 0xd0d0d0, 0x707070, 1),
    (71, 20, 0xcc3333, 0x8c1f1f, 3),
    (70, 44, 0x202020, 0x202020, 0),
    (69, 44, 0x604000, 0x604000, 0),
]


def main(gds, cell, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.clear_layers()
    for layer, purpose, fill, frame, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{purpose}@{index + 1}"
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit(USAGE)
    main(*sys.argv[1:4], *map(int, sys.argv[4:]))
