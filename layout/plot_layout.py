# ============================================================================
# plot_layout.py  picture of a drawn layout in the kit's colours
# ============================================================================
"""Renders the top cell of a GDS with KLayout in batch. The caption names the
layout file, so the figure says that it shows the drawn layout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]
CAPTION = (63, 63)
WIDTH = 800


def main(gds, png):
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no layout")

    # caption below the cell, in memory only
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    caption = layout.layer(*CAPTION)
    text = f"{top.name}: drawn layout from layout/{top.name}.tcl, not extracted"
    top.shapes(caption).insert(db.DText(text, db.DTrans(box.left, box.bottom - 1.5), 0.8, 0))
    scratch = png + ".gds"
    layout.write(scratch)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.load_layout(scratch, True)
    view.load_layer_props(layer_properties)
    shown = set(SHOWN)
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
        node.next()
    note = lay.LayerProperties()
    note.source = f"{CAPTION[0]}/{CAPTION[1]}@1"
    note.fill_color = 0x000000
    note.frame_color = 0x000000
    view.insert_layer(view.end_layers(), note)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 3.0).moved(0, -1.0))
    height = int(WIDTH * (box.height() + 6.0) / (box.width() + 2.0))
    view.save_image(png, WIDTH, height)
    os.remove(scratch)
    print(f"{png}: {WIDTH} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
