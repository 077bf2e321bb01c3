#!/usr/bin/env python3
"""Picture of the drawn core for the documents: each GDS given, side by side, as one PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers and their colours, bottom to top
SHOWN = [((64, 18), 0x8080ff, 8), ((64, 20), 0xc0c0ff, 8), ((65, 20), 0x00cc66, 0), ((65, 44), 0x009944, 0),
         ((66, 20), 0xff3333, 0), ((67, 20), 0xb080ff, 5), ((68, 20), 0x3080ff, 3), ((69, 20), 0xff60ff, 4),
         ((70, 20), 0x40e0e0, 6), ((89, 44), 0xffa000, 2), ((71, 20), 0x90b000, 7)]


def main():
    *sources, target = sys.argv[1:]
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0
    for path in sources:
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.bbox()
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 10000
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, pattern in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    view.save_image(target, 1400, 900)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
