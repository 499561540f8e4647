#!/usr/bin/env python3
# Column layout plot
#
# Draws doc/column_layout.png from build/layout/sram_column.gds with the kit's layer
# colours, the column turned on its side so that the array is at the left.
# Run with $PYTHON_EXE (the klayout module) after `make layout`.
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/sram_column.gds"
PNG = "doc/column_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot_column_layout: {GDS} is missing, run make layout first")

    # turn the column on its side in a copy of the layout
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    top.flatten(True)
    top.transform(db.Trans(db.Trans.R90))
    turned = "build/layout/sram_column_turned.gds"
    layout.write(turned)

    # render with the kit's colours
    view = lay.LayoutView()
    view.load_layout(turned, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, 1800, 90)
    print(f"plot_column_layout: wrote {PNG}")


if __name__ == "__main__":
    main()
