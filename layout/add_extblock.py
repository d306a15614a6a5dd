# ============================================================================
# add_extblock.py  add EXTBlock over every rppd body in a GDS
# ============================================================================
"""Magic writes rppd without the EXTBlock layer (111/0) that the kit's LVS
deck needs to find the resistor. The pSD of each cell that holds a PolyRes
body is copied to EXTBlock. The file is rewritten in place."""

import sys

import klayout.db as db

PSD      = (14, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        cover = db.Region(cell.shapes(psd)).interacting(bodies)
        if cover.is_empty():
            sys.exit(f"{path}: cell {cell.name} has a PolyRes body without pSD")
        cell.shapes(extblock).insert(cover)
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd body found")
    layout.write(path)
    print(f"{path}: EXTBlock added in {count} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: add_extblock.py LAYOUT.gds")
    main(sys.argv[1])
