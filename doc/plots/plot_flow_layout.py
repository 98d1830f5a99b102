"""Plot the routed slice logic, the flow's 6_final.gds (bench `flow`, or `sh flow/run.sh
build/flow`), to doc/plots/flow_layout.png through KLayout's layout view, with the kit's layer
colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "flow" / "orfs" / "results" / "sky130hd" / "dqslice_logic" / "base" \
    / "6_final.gds"
OUTPUT = ROOT / "doc" / "plots" / "flow_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
    / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 700
# the routing alone: met1 to met4 drawn (GDS layer, datatype 20); cells, fill and the met5 straps
# would hide it
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20)}


def main(gds=GDS, output=OUTPUT):
    if not Path(gds).exists():
        sys.exit(f"{gds} is missing: run the flow first (sh flow/run.sh build/flow)")
    if not LAYER_PROPERTIES.exists():
        sys.exit(f"{LAYER_PROPERTIES} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(output), WIDTH, min(height, 700))
    print(f"wrote {output}")


if __name__ == "__main__":
    main(*sys.argv[1:])
