#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  PNG of a built GDS layout for the datasheet
# ============================================================================
"""Usage: plot_layout.py LAYOUT.gds OUT.png [width_px]"""

import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# SKY130 layers shown, GDS layer/datatype and colour
# ----------------------------------------------------------------------------
LAYERS = [
    ("nwell",  64, 20, 0x8080ff),
    ("diff",   65, 20, 0x00c000),
    ("tap",    65, 44, 0x008000),
    ("poly",   66, 20, 0xff0000),
    ("li1",    67, 20, 0xa0a0ff),
    ("met1",   68, 20, 0x4040ff),
    ("met2",   69, 20, 0xff40ff),
    ("met3",   70, 20, 0x00c0c0),
    ("capm",   89, 44, 0xffc000),
    ("met4",   71, 20, 0x808000),
]


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    source, target = arguments[:2]
    width = int(arguments[2]) if len(arguments) == 3 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(source, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        print(f"plot_layout.py: {source} has no top cell", file=sys.stderr)
        return 1

    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)

    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
