#-------------------------------------------------------------------------------
# plot.py  Draws the DCO core layout to a PNG
#-------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds", "dco_core.gds")
PNG  = os.path.join(ROOT, "doc", "plots", "dco_core_layout.png")


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(PNG, 1200, 740)


if __name__ == "__main__":
    sys.exit(main())
