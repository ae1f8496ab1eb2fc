"""Small PNG of one or more GDS layouts with the IHP SG13G2 layers coloured.

Usage: $PYTHON_EXE scripts/layout_png.py [--width PX] CELL.gds[:ANGLE] [CELL.gds[:ANGLE] ...] OUT.png

Several layouts are placed left to right, centred on one horizontal line. ANGLE turns
a layout counter-clockwise by 90, 180 or 270 degrees before it is placed.
"""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, name, colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
LAYERS = [
    ((1, 0), "Activ", 0x00a000, 5),
    ((14, 0), "pSD", 0xc0c000, 1),
    ((5, 0), "GatPoly", 0xd02020, 0),
    ((128, 0), "PolyRes", 0xff8000, 0),
    ((6, 0), "Cont", 0x000000, 0),
    ((8, 0), "Metal1", 0x2050ff, 5),
    ((10, 0), "Metal2", 0x909090, 5),
    ((30, 0), "Metal3", 0x40c0c0, 5),
    ((50, 0), "Metal4", 0xa050e0, 5),
    ((67, 0), "Metal5", 0xe0a000, 5),
    ((36, 0), "MIM", 0xff40a0, 1),
    ((126, 0), "TopMetal1", 0x806040, 1),
    ((134, 0), "TopMetal2", 0x20a060, 1),
]

# pin texts, datatype 25 on the metals
TEXT_LAYERS = [8, 10, 30, 50, 67, 126, 134]

GAP_UM = 5.0


def parse_input(argument):
    path, _, angle = argument.partition(":")
    angle = int(angle) if angle else 0
    if angle not in (0, 90, 180, 270):
        raise argparse.ArgumentTypeError(f"{argument}: the angle must be 0, 90, 180 or 270")
    return path, angle // 90


def read_top(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    # Pin texts are kept in the top cell only. The device cells carry their own
    # terminal names, which would hide the wiring.
    texts = [layout.find_layer(number, 25) for number in TEXT_LAYERS]
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in texts:
                if index is not None:
                    cell.shapes(index).clear()
    return layout, top


def arrange(inputs):
    """One layout with every input placed in a row under a new top cell."""
    if len(inputs) == 1 and inputs[0][1] == 0:
        return read_top(inputs[0][0])

    result = db.Layout()
    result.dbu = 0.001
    row = result.create_cell("row")
    x = 0.0
    for path, turns in inputs:
        source, source_top = read_top(path)
        if abs(source.dbu - result.dbu) > 1e-9:
            source.dbu = result.dbu
        leaf = result.create_cell(source_top.name)
        leaf.copy_tree(source_top)

        # left edge at x, box centre on y = 0
        rotation = db.DCplxTrans(1.0, 90.0 * turns, False, 0.0, 0.0)
        box = rotation * leaf.dbbox()
        shift = db.DCplxTrans(x - box.left, -box.center().y)
        row.insert(db.DCellInstArray(leaf.cell_index(), shift * rotation))
        x += box.width() + GAP_UM
    return result, row


def main():
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    parser.add_argument("layouts", nargs="+", type=parse_input, metavar="CELL.gds[:ANGLE]")
    parser.add_argument("png", metavar="OUT.png")
    args = parser.parse_args()

    layout, top = arrange(args.layouts)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1")
    view.set_config("apply-text-trans", "false")
    view.show_layout(layout, False)

    # Layers not in the table are left out, so fill and markers do not hide the wiring.
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for key, name, colour, dither in LAYERS:
        if key not in present:
            continue
        props = lay.LayerProperties()
        props.source = f"{key[0]}/{key[1]}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    for number in TEXT_LAYERS:
        if (number, 25) in present:
            props = lay.LayerProperties()
            props.source = f"{number}/25@1"
            props.frame_color = 0x000000
            view.insert_layer(view.end_layers(), props)

    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
