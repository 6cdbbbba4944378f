"""Renders a layout to a PNG in doc/ with KLayout (run it with $PYTHON_EXE): integ2 from
build/gds/integ2.gds (make layout), or the counter as routed by the OpenROAD flow (make flow)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# the counter shows poly, li1 and met1 to met5 with their contacts and vias
ROUTING = {(layer, datatype) for layer in range(66, 73) for datatype in (20, 44)}
PICTURES = {
    "integ2": (ROOT / "build/gds/integ2.gds", ROOT / "doc/integ2_layout.png", 520, 2.0, True, None),
    "counter": (ROOT / "build/flow/results/sky130hd/osc_counter/base/6_final.gds", ROOT / "doc/counter_layout.png",
                440, 1.0, False, ROUTING),
}


def render(gds, png, width, margin, texts, shown):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    if shown is not None:
        layers = view.begin_layers()
        while not layers.at_end():
            properties = layers.current().dup()
            properties.visible = (properties.source_layer, properties.source_datatype) in shown
            view.set_layer_properties(layers, properties)
            layers.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in PICTURES:
        raise SystemExit(f"usage: layout_picture.py {'|'.join(PICTURES)}")
    render(*PICTURES[sys.argv[1]])
