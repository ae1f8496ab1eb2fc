"""Small PNG of a GDS layout with the IHP SG13G2 layers coloured.

Usage: $PYTHON_EXE scripts/layout_png.py CELL.gds CELL.png [width_px]
"""

import sys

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


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip())
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 800

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1")
    view.load_layout(gds, False)

    # layers not in the table are left out, so fill and markers do not hide the wiring
    layout = view.cellview(0).layout()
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

    # Pin texts come from the top cell only. The device cells carry their own
    # terminal names, which are removed from the copy in memory.
    top = layout.top_cell()
    texts = [layout.layer(number, 25) for number in (8, 10, 30, 50, 67, 126, 134)
             if (number, 25) in present]
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in texts:
                cell.shapes(index).clear()
    for index in texts:
        info = layout.get_info(index)
        props = lay.LayerProperties()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
