# -----------------------------------------------------------------------------------------------------
# layout_png.py   Picture of a drawn block for the datasheet
# -----------------------------------------------------------------------------------------------------
"""layout_png.py CELL.gds OUT.png: draws the GDS with the PDK's layer colours, 800 pixels wide."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        print(f"layout_png: no such file {source}", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(source)
    if not layout.top_cells():
        print(f"layout_png: {source} has no cell", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
