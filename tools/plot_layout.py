#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py   PNG view of a drawn core's GDS
# ----------------------------------------------------------------------------
# Run with the klayout-enabled Python: plot_layout.py CELL.gds OUT.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 480


def main(gds, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"plot_layout: {LAYER_PROPERTIES} is missing")
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(out, WIDTH, height)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
