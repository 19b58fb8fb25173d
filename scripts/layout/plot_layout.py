import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# Implants, markers and cuts only clutter a picture of the whole core
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (235, 4), (66, 44), (67, 44), (68, 44),
          (69, 44), (70, 44), (86, 20), (66, 13), (81, 4)}

# Drawing layers, front to back
COLOURS = {
    (64, 20): 0xc8c8a0,  # nwell
    (65, 20): 0x40b040,  # diff
    (65, 44): 0x80c080,  # tap
    (66, 20): 0xe03030,  # poly
    (67, 20): 0xa060c0,  # li
    (68, 20): 0x3070e0,  # met1
    (69, 20): 0xe0a020,  # met2
    (70, 20): 0x30b0b0,  # met3
    (71, 20): 0xb03080,  # met4
    (89, 44): 0x606060,  # capm
}


# Several cells side by side, bottoms aligned, with a gap of a tenth of the tallest
def side_by_side(files, out):
    layout = db.Layout()
    top = layout.create_cell("leaves")
    x = 0.0
    cells = []
    for path in files:
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        cells.append(cell)
    gap = 0.1 * max(cell.dbbox().height() for cell in cells)
    for cell in cells:
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + gap
    layout.write(out)


def main(gds, png, width=1100):
    files = gds.split(",")
    if len(files) > 1:
        handle, gds = tempfile.mkstemp(suffix=".gds")
        os.close(handle)
        side_by_side(files, gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS and key not in HIDDEN
        if key in COLOURS:
            props.fill_color = COLOURS[key]
            props.frame_color = COLOURS[key]
            props.dither_pattern = 5 if key[0] in (64, 70, 71) else 1
        view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width()) + 20
    view.save_image(png, width, height)
    if len(files) > 1:
        os.remove(gds)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
