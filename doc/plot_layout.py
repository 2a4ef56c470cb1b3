"""Draw build/layout/CELL.gds into doc/CELL_layout.png with the PDK's layer colours.

Run from the project root with the Python that has the klayout module:
    $PYTHON_EXE doc/plot_layout.py rfb
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 720


def fail(message):
    sys.exit("plot_layout: " + message)


def main(argv):
    if len(argv) != 2:
        fail("usage: plot_layout.py CELL")
    cell_name = argv[1]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build", "layout", cell_name + ".gds")
    png = os.path.join(root, "doc", cell_name + "_layout.png")
    layer_properties = os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        fail(f"no layout at {gds}; build it first")
    if not os.path.isfile(layer_properties):
        fail(f"no layer properties at {layer_properties}")

    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"{gds} holds no cell {cell_name}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {cell_name} in {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(cell_name)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect ratio, with a little margin
    height = max(60, int(round(WIDTH * box.height() / box.width())) + 20)
    margin = 0.02 * box.width()
    target = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, target, False)

    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"no image written to {png}")
    print(f"wrote {os.path.relpath(png, root)} ({os.path.getsize(png)} bytes, {WIDTH} x {height})")


if __name__ == "__main__":
    main(sys.argv)
