"""Plot the drawn Gilbert core for the datasheet.

    $PYTHON_EXE layout/plot_core.py build/layout/gilbert_core.gds doc/gilbert_core_layout.png

Renders the GDS with KLayout's layout view and the kit's layer colours (sky130A.lyp),
all hierarchy levels shown, and writes a small PNG.
"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=860):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
