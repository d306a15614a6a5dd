# ============================================================================
# plot_flow.py  picture of the routed control logic
# ============================================================================
"""Renders the routed pll_ctrl from the flow's final GDS with KLayout in batch,
metal and vias only, so the routing shows over the cell rows."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]
CAPTION = (63, 63)
WIDTH = 640


def main(gds, png):
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no layout")

    # caption below the block, in memory only
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    margin = 0.04 * box.height()
    caption = layout.layer(*CAPTION)
    text = f"{top.name}: routed by the stock ORFS flow (make flow), not extracted"
    size = 0.025 * box.height()
    top.shapes(caption).insert(db.DText(text, db.DTrans(box.left, box.bottom - 1.5 * size), size, 0))
    scratch = png + ".gds"
    layout.write(scratch)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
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
    view.zoom_box(box.enlarged(margin, 2 * margin).moved(0, -margin))
    height = int(WIDTH * (box.height() + 4 * margin) / (box.width() + 2 * margin))
    view.save_image(png, WIDTH, height)
    os.remove(scratch)
    print(f"{png}: {WIDTH} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_flow.py FINAL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
