"""Renders a drawn block's GDS to a small PNG for the docs: python doc/plot_layout.py CELL."""

import os
import sys

import klayout.lay as lay

WIDTH = 800


def main(cell):
    gds = os.path.join("build", "layout", f"{cell}.gds")
    if not os.path.exists(gds):
        print(f"plot_layout: {gds} is missing, run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                                       "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(int(WIDTH * box.height() / box.width()), 100)
    view.save_image(os.path.join("doc", f"{cell}_layout.png"), WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
