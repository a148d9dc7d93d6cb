import sys

import klayout.lay as lay

# metal and via layers of the routed block; the implant, well and boundary layers would hide them
COLOURS = {"M1": 0x9e9e9e, "M2": 0x1f5fbf, "M3": 0x2e9e3e, "M4": 0xd08020, "M5": 0xc02040, "M6": 0x7030a0,
           "M7": 0x207070}


def main(gds, layers, png, pixels=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        # names read "19   / 0     M1 drawing"
        words = node.name.split()
        name = words[3] if len(words) > 4 and words[4] == "drawing" else ""
        node.visible = name in COLOURS
        if name in COLOURS:
            node.fill_color = node.frame_color = COLOURS[name]
            node.dither_pattern = 0
        properties.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], *(int(a) for a in sys.argv[4:5]))
