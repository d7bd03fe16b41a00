import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds="build/gds/core.gds", png="doc/core_layout.png"):
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)


if __name__ == "__main__":
    main(*sys.argv[1:])
