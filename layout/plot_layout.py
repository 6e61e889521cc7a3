"""Draw a drawn block's GDS as a PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 1000


def plot(gds, png, width=WIDTH, height=HEIGHT):
    print(f"plot_layout: {gds} -> {png}")
    view = lay.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # Hide the MIM contact array, whose thousands of cuts turn into noise at this scale
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in ((129, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0)):
            layer.visible = False
    view.zoom_fit()
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"plot_layout: {size} bytes")
    if size > 200_000:
        sys.exit(f"{png} is {size} bytes, over 200 kB")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: plot_layout.py GDS PNG [WIDTH HEIGHT]")
    plot(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
