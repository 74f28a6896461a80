import re
import sys

import klayout.lay as lay

# the routing metals alone, in colours of their own; the kit's front-end layers would cover the cells in one pale field
COLOURS = {"M2": 0x3070ff, "M3": 0xff4040, "M4": 0x40d040, "M5": 0xffa020, "M6": 0x30e0e0, "M7": 0xe040e0}


def main():
    gds, properties, png = sys.argv[1:4]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        name = re.sub(r"^\d+\s*/\s*\d+\s+", "", layer.name)
        metal = (name.split() or [""])[0]
        layer.visible = name.endswith(" drawing") and metal in COLOURS
        if layer.visible:
            layer.fill_color = layer.frame_color = COLOURS[metal]
            layer.dither_pattern = 1
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main()
