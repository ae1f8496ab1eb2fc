"""Writes a copy of a leaf's GDS with the kit's fill-exclusion layers added.

Usage: $PYTHON_EXE scripts/nofill.py CELL.gds CELL.nofill OUT.gds

CELL.nofill is written by the leaf's Magic script, one box a line as x1 y1 x2 y2 in um. Each box
is drawn on every metal nofill layer in the top cell, because Magic's GDS output has no such layers.
The copy is the view for the chip. The GDS without them is the one that is extracted: Magic reads
the nofill layers as obstruction layers, which take most of the wiring capacitance to themselves.
"""

import sys

import klayout.db as db

# Metal1 to Metal5, TopMetal1 and TopMetal2, datatype 23. Activ.nofill (1/23) and GatPoly.nofill
# (5/23) are left out: Magic reads them as obstructions around the devices, and the extraction
# then loses the resistors and splits the transistors, so LVS fails.
NOFILL_LAYERS = [8, 10, 30, 50, 67, 126, 134]


def read_boxes(path):
    boxes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise SystemExit(f"{path}:{number}: expected x1 y1 x2 y2, found '{line.strip()}'")
            try:
                x1, y1, x2, y2 = (float(field) for field in fields)
            except ValueError:
                raise SystemExit(f"{path}:{number}: '{line.strip()}' is not four numbers")
            if x2 <= x1 or y2 <= y1:
                raise SystemExit(f"{path}:{number}: empty box")
            boxes.append(db.DBox(x1, y1, x2, y2))
    if not boxes:
        raise SystemExit(f"{path}: no boxes")
    return boxes


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip())
    gds, listing, output = sys.argv[1:]
    boxes = read_boxes(listing)

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    for number in NOFILL_LAYERS:
        shapes = top.shapes(layout.layer(number, 23))
        for box in boxes:
            shapes.insert(box)
    layout.write(output)
    print(f"{output}: {len(boxes)} nofill boxes on {len(NOFILL_LAYERS)} layers")


if __name__ == "__main__":
    main()
