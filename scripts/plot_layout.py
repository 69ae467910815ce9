"""PNG of a GDS with the kit's layer colours.

Usage: $PYTHON_EXE scripts/plot_layout.py IN.gds OUT.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py IN.gds OUT.png [WIDTH]")
    source, target = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1200
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width()) + 1
    view.set_config("background-color", "#ffffff")
    view.zoom_box(box)
    view.save_image(target, width, height)


if __name__ == "__main__":
    main()
