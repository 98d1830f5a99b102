"""Plot the drawn strobe delay line, build/gds/sdl.gds (written by `make layout`), through
KLayout's layout view with the kit's layer colours: doc/plots/sdl_layout.png shows the left end
(taps block, channel, the first stage columns of the three stacked sections) and
doc/plots/sdl_layout_full.png the whole line, which is about 14 times as wide as it is tall."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "sdl.gds"
OUTPUTS = {"left": ROOT / "doc" / "plots" / "sdl_layout.png",
           "full": ROOT / "doc" / "plots" / "sdl_layout_full.png"}
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
    / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 1600
LEFT_UM = 150.0          # the left end's width in the first plot


def save(view, box, output):
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(output), WIDTH, max(height, 60))
    print(f"wrote {output}")


def main(gds=GDS):
    if not Path(gds).exists():
        sys.exit(f"{gds} is missing: run make layout first")
    if not LAYER_PROPERTIES.exists():
        sys.exit(f"{LAYER_PROPERTIES} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    bbox = view.cellview(0).cell.dbbox()
    save(view, db.DBox(bbox.left, bbox.bottom, bbox.left + LEFT_UM, bbox.top), OUTPUTS["left"])
    save(view, bbox, OUTPUTS["full"])


if __name__ == "__main__":
    main(*sys.argv[1:])
