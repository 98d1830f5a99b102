"""Plot the drawn strobe delay line, build/gds/sdl.gds (written by `make layout`), to
doc/plots/sdl_layout.png through KLayout's layout view, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "sdl.gds"
OUTPUT = ROOT / "doc" / "plots" / "sdl_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
    / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 1600


def main(gds=GDS, output=OUTPUT):
    if not Path(gds).exists():
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    else:
        sys.exit(f"{LAYER_PROPERTIES} is missing")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(output), WIDTH, min(height, 1600))
    print(f"wrote {output}")


if __name__ == "__main__":
    main(*sys.argv[1:])
