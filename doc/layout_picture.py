"""Renders a layout to a PNG in doc/ with KLayout (run it with $PYTHON_EXE): the three integrators side
by side, from the GDS that layout/integrator.py writes in build/gds (make layout), or the counter as
routed by the OpenROAD flow (make flow)."""

import os
import struct
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
GDS = ROOT / "build/gds"
INTEGRATORS = ["integ1", "integ2", "integ3"]
# the counter shows poly, li1 and met1 to met5 with their contacts and vias
ROUTING = {(layer, datatype) for layer in range(66, 73) for datatype in (20, 44)}
GENERATOR = "doc/layout_picture.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
PICTURES = {
    "integrators": (GDS / "integrators.gds", ROOT / "doc/integrators_layout.png", 900, 4.0, False, None),
    "counter": (ROOT / "build/flow/results/sky130hd/osc_counter/base/6_final.gds", ROOT / "doc/counter_layout.png",
                440, 1.0, False, ROUTING),
}
GAP_UM = 20.0


def side_by_side(names, path):
    """The named cells from build/gds in one layout, left to right with their bottoms aligned."""
    import klayout.db as db

    merged = db.Layout()
    top = merged.create_cell(path.stem)
    x = 0.0
    for name in names:
        source = db.Layout()
        source.read(str(GDS / f"{name}.gds"))
        cell = merged.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    merged.write(str(path))


def text_chunk(keyword, text):
    data = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))


def label(png, entries):
    """Adds tEXt chunks to a PNG, right after its header chunk."""
    image = Path(png).read_bytes()
    if image[:8] != PNG_SIGNATURE or image[12:16] != b"IHDR":
        raise SystemExit(f"{png} is not a PNG")
    end = 8 + 12 + struct.unpack(">I", image[8:12])[0]
    chunks = b"".join(text_chunk(keyword, text) for keyword, text in entries.items())
    Path(png).write_bytes(image[:end] + chunks + image[end:])


def render(gds, png, width, margin, texts, shown):
    # the klayout module is only in $PYTHON_EXE
    import klayout.lay as lay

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
    label(png, {"Software": GENERATOR, "Source": str(Path(gds).relative_to(ROOT))})


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in PICTURES:
        raise SystemExit(f"usage: layout_picture.py {'|'.join(PICTURES)}")
    if sys.argv[1] == "integrators":
        side_by_side(INTEGRATORS, PICTURES["integrators"][0])
    render(*PICTURES[sys.argv[1]])
