"""Renders the counter's routed layout from the OpenROAD flow (build/flow, `make flow`) to
doc/counter_layout.png with KLayout (run it with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/sky130hd/osc_counter/base/6_final.gds"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# poly, li1 and met1 to met5 with their contacts and vias
SHOWN = {(layer, datatype) for layer in range(66, 73) for datatype in (20, 44)}


def main(gds=GDS, png=ROOT / "doc/counter_layout.png", width=440):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    main(*[Path(argument) for argument in sys.argv[1:3]])
