# ------------------------------------------------------------------------------------------
# layout_png.py  small PNG of the routed cal_ctrl, drawn by KLayout
# ------------------------------------------------------------------------------------------
"""$PYTHON_EXE flow/layout_png.py GDS PNG: the top cell with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 560


def main(gds, png):
    layer_props = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    if not os.path.getsize(png):
        sys.exit(f"layout_png: empty {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
