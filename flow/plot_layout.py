# ----------------------------------------------------------------------------
# plot_layout.py  PNG of the routed logic from its GDS
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 640

# routing layers and vias
LAYER_COLOURS = {
    "M2": 0x3f7fff,
    "M3": 0xff4040,
    "M4": 0x40c040,
    "M5": 0xffb000,
    "M6": 0xc060ff,
    "M7": 0x40e0e0,
    "V1": 0xffffff,
    "V2": 0xffffff,
    "V3": 0xffffff,
    "V4": 0xffffff,
    "V5": 0xffffff,
    "V6": 0xffffff,
}


def main(argv):
    if len(argv) != 4:
        print("usage: plot_layout.py GDS LAYER_PROPERTIES PNG", file=sys.stderr)
        return 2
    gds, properties, png = (Path(name) for name in argv[1:])
    for path in (gds, properties):
        if not path.is_file():
            print(f"plot_layout: no file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # The cells' own layers hide the routing, so only the routing layers are
    # drawn, each in a colour of its own.
    for layer in view.each_layer():
        words = layer.name.split()
        colour = LAYER_COLOURS.get(words[3]) if len(words) == 5 and words[4] == "drawing" else None
        layer.visible = colour is not None
        if colour is not None:
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = 0
            layer.transparent = True

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), PIXELS, PIXELS)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
