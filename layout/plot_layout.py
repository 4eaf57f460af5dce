"""Draw a drawn cell as a PNG with the kit's layer colours (run with $PYTHON_EXE).

    $PYTHON_EXE layout/plot_layout.py build/layout/risa_midscale.gds doc/risa_midscale_layout.png
    $PYTHON_EXE layout/plot_layout.py build/layout/risa_array.gds doc/risa_array_end.png -30 -2 130 71
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                                "tech", "sky130A.lyp")
# drawn layers shown: wells, diffusion, poly, local interconnect, metals 1 to 4, MIM top plate
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}
WIDTH, HEIGHT = 1600, 700


def main():
    if len(sys.argv) not in (3, 7):
        sys.exit(__doc__)
    source, target = sys.argv[1:3]
    try:
        window = [float(value) for value in sys.argv[3:]]
    except ValueError:
        sys.exit(f"plot_layout: the window {' '.join(sys.argv[3:])} is not four numbers in um")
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
    if window:
        view.zoom_box(db.DBox(*window))
        width, height = WIDTH, round(WIDTH * (window[3] - window[1]) / (window[2] - window[0]))
    else:
        view.zoom_fit()
        width, height = WIDTH, HEIGHT
    view.save_image(target, width, height)
    print(f"plot_layout: {target}")


if __name__ == "__main__":
    main()
