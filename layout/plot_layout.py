#!/usr/bin/env python3
"""Draw the channel's layout from its GDS into a small PNG (make layout-plot).

Usage: python3 layout/plot_layout.py GDS PNG

It draws every layer of the flattened top cell with KLayout's default colours, hides the
implant and marker layers that cover whole blocks, and writes a 1000 by 640 pixel image.
"""
import sys

import klayout.lay as lay

# GDS layer/datatype pairs hidden in the plot: implants, wells and markers that would paint over
# the wiring (nSD, pSD, NWell, ThickGateOx, EXTBlock, Recog)
HIDDEN = {"7/0", "14/0", "31/0", "44/0", "111/0", "99/31"}


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if f"{props.source_layer}/{props.source_datatype}" in HIDDEN:
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    view.save_image(png, 1000, 640)


if __name__ == "__main__":
    main()
