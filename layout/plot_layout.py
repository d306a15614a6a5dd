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


def render(gds, png, shown, caption, width, margin, below, size, drop, text_size=None):
    """Draws the layers in shown with a caption of size µm, drop µm under the cell. The view
    keeps margin µm at the sides and below times margin at top and bottom."""
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no layout")

    # caption below the cell, in memory only
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    label = layout.layer(*CAPTION)
    top.shapes(label).insert(db.DText(caption.format(name=top.name), db.DTrans(box.left, box.bottom - drop), size, 0))
    scratch = png + ".gds"
    layout.write(scratch)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if text_size is not None:
        view.set_config("default-text-size", text_size)
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.load_layout(scratch, True)
    view.load_layer_props(layer_properties)
    visible = set(shown)
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        layer.visible = (layer.source_layer, layer.source_datatype) in visible
        node.next()
    note = lay.LayerProperties()
    note.source = f"{CAPTION[0]}/{CAPTION[1]}@1"
    note.fill_color = 0x000000
    note.frame_color = 0x000000
    view.insert_layer(view.end_layers(), note)
    view.max_hier()
    view.zoom_box(box.enlarged(margin, below * margin).moved(0, -margin))
    height = int(width * (box.height() + 2 * below * margin) / (box.width() + 2 * margin))
    view.save_image(png, width, height)
    os.remove(scratch)
    print(f"{png}: {width} x {height} px")


def main(gds, png):
    render(gds, png, SHOWN, "{name}: drawn layout from layout/{name}.tcl, not extracted", WIDTH,
           margin=1.0, below=3.0, size=0.8, drop=1.5, text_size="1.2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
