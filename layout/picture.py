# ---------------------------------------------------------------------------
# picture.py    PNG of a drawn layout with the kit's colours
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = (1600, 330)


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
