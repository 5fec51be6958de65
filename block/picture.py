"""Command line: a PNG of the routed block, drawn by KLayout with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(gds="build/block/eq4.gds", png="doc/eq4.png", width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # Wells, diffusion, poly and the metals only
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(png)


if __name__ == "__main__":
    main(*sys.argv[1:3], *map(int, sys.argv[3:5]))
