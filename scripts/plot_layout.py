"""Draw the layout of the drawn core as a PNG with the kit's layer colours (run with $PYTHON_EXE).

    $PYTHON_EXE scripts/plot_layout.py build/layout/risa_midscale.gds doc/risa_midscale_layout.png
"""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                                "tech", "sky130A.lyp")
# drawn layers shown: wells, diffusion, poly, local interconnect, metals 1 to 4, MIM top plate
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}
WIDTH, HEIGHT = 1600, 700


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"plot_layout: {source}: no such file")

    view = lay.LayoutView()
    view.load_layout(source, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = f"{properties.source_layer}/{properties.source_datatype}" in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)
    print(f"plot_layout: {target}")


if __name__ == "__main__":
    main()
