#!/usr/bin/env python3
"""Layout picture of the divide-by-two"""
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/div2.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_div2.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
CAPTION = f"div2 layout, generated from {GDS} by doc/layout_div2.py"

# Layers shown: wells, diffusion, poly, li, metal1 to metal3 and their cuts
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (122, 16), (68, 16), (69, 16), (70, 16)}


def add_text_chunks(path, entries):
    """Put tEXt chunks after the PNG header"""
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{path} is not a PNG")
    header_end = 8 + 4 + 4 + 13 + 4
    chunks = b""
    for key, value in entries.items():
        body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body
        chunks += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunks + data[header_end:])


def main():
    if not os.path.exists(GDS):
        sys.exit(f"no layout {GDS}; run make layout first")
    print(f"reading {GDS}")

    # Load the layout with the kit's colours and hide layers not listed
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYER_PROPERTIES)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Add the caption under the cell, in the view only
    cellview = view.cellview(0)
    box = cellview.layout().top_cell().dbbox()
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 3, box.right + 1, box.top + 1))
    annotation = lay.Annotation()
    annotation.p1 = db.DPoint(box.left, box.bottom - 1.5)
    annotation.p2 = db.DPoint(box.left, box.bottom - 1.5)
    annotation.fmt = CAPTION
    annotation.style = lay.Annotation.StyleLine
    annotation.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(annotation)

    view.save_image(PNG, 900, 960)
    add_text_chunks(PNG, {"Title": "Divide-by-two layout", "Description": CAPTION})
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
