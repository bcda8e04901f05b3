"""PNG of a drawn cell with the kit's layer colours (make layout-plot)."""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=700):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"plot: missing {path}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
