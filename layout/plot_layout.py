#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   PNG of a drawn block from its GDS
# ============================================================================
"""Renders a GDS with the kit's KLayout layer colours.

Usage: $PYTHON_EXE layout/plot_layout.py build/gds/lasquen_bank.gds doc/plots/lasquen_bank.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HEIGHT = 1400


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"plot_layout: no such file {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # fix the width from the cell's aspect so the plot has no side margins
    box = view.active_cellview().cell.dbbox()
    width = max(200, int(HEIGHT * box.width() / box.height()))
    view.save_image(png, width, HEIGHT)
    print(f"wrote {png} ({width} x {HEIGHT})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
