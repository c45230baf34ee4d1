# ==============================================================================
# extblock.py   Adds the rppd EXTBlock layer that Magic leaves out
# ==============================================================================
#
# Usage: $PYTHON_EXE spaq/extblock.py FILE.gds
# EXTBlock (111/0) is drawn as every PolyRes body (128/0) grown by 0.2 um, in
# the cell that holds the body. The file is rewritten in place.

import sys

import klayout.db as db

POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.2


def main(path):
    layout = db.Layout()
    layout.read(path)
    body  = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow  = int(round(GROW_UM / layout.dbu))
    bodies = 0
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(body))
        if region.is_empty():
            continue
        bodies += region.count()
        cell.shapes(block).insert(region.sized(grow))
    layout.write(path)
    print(f"extblock: {bodies} rppd bodies in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    main(sys.argv[1])
