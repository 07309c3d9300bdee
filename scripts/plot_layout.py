#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py    PNG picture of a drawn cell
# ---------------------------------------------------------------------------
"""Render a GDS cell to a small PNG with the kit's layer colours.

Run with the Python that carries the klayout module ($PYTHON_EXE):
    $PYTHON_EXE scripts/plot_layout.py build/ea_core.gds doc/img/ea_core_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 900
HEIGHT = 640

# hidden so that the devices stay visible under the MIM plates
HIDDEN = {(89, 44), (36, 20), (41, 20), (71, 20), (81, 4), (235, 4)}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: file is missing")
    layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                               "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_props):
        sys.exit(f"{layer_props}: file is missing")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_props)
    view.max_hier()

    # hide the layers that cover the devices
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
            view.set_layer_properties(iterator, node)
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
