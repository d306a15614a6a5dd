# ============================================================================
# plot_flow.py  picture of the routed control logic
# ============================================================================
"""Renders the routed pll_ctrl from the flow's final GDS, metal and vias only,
so the routing shows over the cell rows."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_layout import render  # noqa: E402

SHOWN = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]
WIDTH = 640


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no layout")
    layout = db.Layout()
    layout.read(gds)
    height = layout.top_cell().dbbox().height()

    # margin and caption scale with the block
    size = 0.025 * height
    render(gds, png, SHOWN, "{name}: routed by the stock ORFS flow (make flow), not extracted", WIDTH,
           margin=0.04 * height, below=2.0, size=size, drop=1.5 * size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_flow.py FINAL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
