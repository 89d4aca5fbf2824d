"""Renders a GDS to a small PNG with the kit's layer colours.

    python layout/plot_layout.py build/gds/front_end.gds doc/plots/front_end_layout.png [WIDTH]

The PNG is committed; this script and `make layout_png` made it from the GDS of `make layout`.
"""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: plot_layout.py IN.gds OUT.png [WIDTH]")
    gds, png = argv[1], argv[2]
    try:
        width = int(argv[3]) if len(argv) == 4 else 1200
    except ValueError:
        sys.exit("error: WIDTH must be a whole number of pixels, not %r" % argv[3])
    if not os.path.isfile(gds):
        sys.exit("error: no GDS at %s (run make layout)" % gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                       "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit("error: PDK_ROOT must hold ihp-sg13g2 (no layer colours at %s)" % lyp)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    cv = view.cellview(0)
    box = cv.layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)
    print("wrote %s (%d x %d)" % (png, width, height))


if __name__ == "__main__":
    main(sys.argv)
