"""Draws doc/plots/core_layout.png, the converter core's layout, from build/gds/rajvga_core.gds.

Run with the Python that has the klayout module ($PYTHON_EXE), after make gds.
"""

import os
import sys

import klayout.lay as lay

# only the layers that show the floorplan: diffusion, tap, poly, lvtn, met1 to met3
SHOWN = {(65, 20), (65, 44), (66, 20), (125, 44), (68, 20), (69, 20), (70, 20)}


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/gds/rajvga_core.gds"
    png = argv[2] if len(argv) > 2 else "doc/plots/core_layout.png"
    if not os.path.isfile(gds):
        print(f"core_layout.py: {gds} not found; run make gds first", file=sys.stderr)
        return 1

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # hide everything but the floorplan's layers
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        layer.next()

    view.zoom_fit()
    view.save_image(png, 1400, 780)
    print(f"core_layout.py: wrote {png} ({os.path.getsize(png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
