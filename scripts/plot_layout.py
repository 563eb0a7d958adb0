"""Renders the drawn core from its GDS into a small PNG for the documents.

usage: $PYTHON_EXE scripts/plot_layout.py build/layout/bight_vref_core.gds doc/layout.png
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = (900, 900)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = map(Path, arguments)
    if not gds.is_file():
        print(f"plot_layout: {gds} does not exist", file=sys.stderr)
        return 1
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), *SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
