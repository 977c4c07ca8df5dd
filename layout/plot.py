"""Layout pictures from GDS."""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, and fill pattern index of each drawn layer
LAYERS = [
    ("64/20", "#c8e6c9", 1, "nwell"),
    ("65/20", "#4caf50", 0, "diff"),
    ("65/44", "#2e7d32", 0, "tap"),
    ("66/20", "#e53935", 0, "poly"),
    ("67/20", "#8e24aa", 5, "li"),
    ("68/20", "#1e88e5", 5, "met1"),
    ("69/20", "#fb8c00", 9, "met2"),
    ("70/20", "#6d4c41", 9, "met3"),
    ("89/44", "#fdd835", 1, "capm"),
    ("71/20", "#00acc1", 9, "met4"),
    ("72/20", "#5e35b1", 1, "met5"),
]


def side_by_side(paths, gap=10.0):
    """One layout holding each GDS's top cell in a row, bottoms aligned, with its name under it."""
    layout = db.Layout()
    layout.dbu = 0.005
    row = layout.create_cell("cells")
    text_layer = layout.layer(83, 44)
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        top = source.top_cell()
        copy = layout.create_cell(top.name)
        copy.copy_tree(top)
        box = copy.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        row.insert(db.DCellInstArray(copy.cell_index(), shift))
        height = max(4.0, box.width() / 8)
        row.shapes(text_layer).insert(db.DText(top.name, db.DTrans(x, -2 * height)))
        print(f"placing {top.name} ({box.width():.1f} x {box.height():.1f} um) at x {x:.1f}")
        x += box.width() + gap
    return layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", help="one GDS, or several to show side by side")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="region in um; the whole cell by default")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("cell-box-visible", "false")
    if len(args.gds) == 1:
        index = view.load_layout(args.gds[0], True)
    else:
        # write the row of cells to a GDS beside the picture, since the view loads files
        combined = args.png.rsplit(".", 1)[0] + ".gds"
        combined = "build/layout/" + combined.rsplit("/", 1)[-1]
        side_by_side(args.gds).write(combined)
        index = view.load_layout(combined, True)
    layers = LAYERS + ([("83/44", "#000000", 0, "names")] if len(args.gds) > 1 else [])
    for spec, colour, pattern, name in layers:
        layer, datatype = (int(part) for part in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    # turn a tall cell on its side, so the picture is wider than high
    cellview = view.cellview(index)
    layout = cellview.layout()
    top = layout.top_cell()
    if args.window is None and len(args.gds) == 1 and top.dbbox().height() > top.dbbox().width():
        turned = layout.create_cell(f"{top.name}_turned")
        turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R270)))
        cellview.cell = turned
        top = turned
    view.max_hier()
    box = top.dbbox() if args.window is None else db.DBox(*args.window)
    box = box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.02))
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box)
    print(f"drawing {' '.join(args.gds)} ({box.width():.1f} x {box.height():.1f} um) to {args.png}")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
