"""Render the drawn pixel core to a PNG."""

import os
import sys

import klayout.lay as lay

# GDS layers shown: well, active, poly, metals and vias, MIM, TopMetal1
SHOWN = {1, 5, 31, 8, 10, 30, 29, 36, 50, 67, 126, 19, 125, 49, 66}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 400)
    print(f"rendering {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                       "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()

    # hide markers and implants, so the devices and wiring stay readable
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if props.source_layer not in SHOWN:
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
