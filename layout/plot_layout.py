#!/usr/bin/env python3
"""Renders build/gds/bq_ota1.gds to doc/bq_ota1_layout.png (KLayout's Python module)."""
import sys

import klayout.lay as lay

# shown layers, bottom to top: (layer, datatype, colour, dither pattern)
SHOWN = [
    (64, 20, 0xc8c8ff, 2),   # nwell
    (65, 20, 0x00c000, 0),   # diff
    (125, 44, 0xff8080, 5),  # lvtn (input pair)
    (65, 44, 0x008080, 0),   # tap
    (66, 20, 0xff0000, 0),   # poly
    (67, 20, 0xffa040, 2),   # li1
    (68, 20, 0x4060ff, 2),   # met1
    (69, 20, 0xe040e0, 2),   # met2
    (70, 20, 0x40c0c0, 2),   # met3
    (89, 44, 0x805000, 0),   # capm
    (71, 20, 0x808000, 3),   # met4
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, dt, colour, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dt}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1240)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bq_ota1.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/bq_ota1_layout.png")
