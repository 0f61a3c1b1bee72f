"""PNG of the drawn core, rendered by KLayout from the built GDS with the kit's layer colours.

    python3 doc/layout_png.py build/gds/vco_core.gds doc/vco_core.png
"""

import os
import pathlib
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 560, 1100
# layers shown, so that the devices and the spine both read at this size
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44",
         "72/13", "86/20"}


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    if not gds.exists():
        print(f"{gds} does not exist: run make layout", file=sys.stderr)
        return 1
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
