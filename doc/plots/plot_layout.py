#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900
HEIGHT = 710


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/cfoa.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/cfoa_layout.png"
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout at {gds}, run make layout first")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
