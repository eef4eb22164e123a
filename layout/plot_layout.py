# plot_layout.py ---------------------------------------------------------
# Datasheet picture, made by: python3 layout/plot_layout.py CELL
# ------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

WIDTH = 800
HEIGHT = 1000

# Drawn layers only; implants, markers and pins would hide the devices
SHOWN = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126}

# The kit's TopMetal1 colour is too pale to show on white
TOP_METAL = 126
TOP_METAL_COLOUR = 0xC08020


def main(argv):
    if len(argv) != 1:
        print("usage: python3 layout/plot_layout.py CELL", file=sys.stderr)
        return 2
    cell = argv[0]
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    if not os.path.isfile(gds):
        print(f"plot_layout: no {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype in (0, 25)
        if layer.source_layer == TOP_METAL:
            layer.fill_color = TOP_METAL_COLOUR
            layer.frame_color = TOP_METAL_COLOUR

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {os.path.relpath(png, ROOT)}, {os.path.getsize(png) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
