#!/usr/bin/env python3
# ==========================================================================================
# plot_layout.py   Picture of the drawn rx_core
# ==========================================================================================

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {"Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "TopMetal1", "MIM", "PolyRes"}
SIZE = 800


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)

    # Drawing layers only, so the picture stays readable
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        name = node.source_name or node.name or ""
        node.visible = any(name.startswith(shown + ".drawing") or name == shown for shown in SHOWN) \
            or (node.source_layer, node.source_datatype) in {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0),
                                                             (30, 0), (50, 0), (126, 0), (36, 0)}
        view.set_layer_properties(layers, node)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    main(*sys.argv[1:3])
