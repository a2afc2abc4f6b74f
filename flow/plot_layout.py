# ==============================================================================
# plot_layout.py    picture of the routed logic from its GDS
# ==============================================================================
# Run with $PYTHON_EXE, which carries KLayout's module:
#   $PYTHON_EXE flow/plot_layout.py GDS PNG

import os
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 640


def main():
    if len(sys.argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"plot_layout: {gds} is missing", file=sys.stderr)
        return 1
    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
