#!/usr/bin/env python3
"""PNG of the drawn core for the datasheet: python3 layout/picture.py GDS PNG."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) != 3 or not os.path.isfile(argv[1]):
        print("usage: picture.py GDS PNG (the GDS must exist)", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 560, 800)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
