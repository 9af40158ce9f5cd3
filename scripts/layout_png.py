#!/usr/bin/env python3
"""doc/CELL_layout.png from build/extracted/CELL.gds.

Usage: python3 scripts/layout_png.py CELL [CELL ...]
"""
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

SCRIPT = "scripts/layout_png.py"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# drawn layers only: markers, implants and wells would hide the devices; poly resistor bodies
# (128/0) and MIM plates (36/0) are drawn layers too
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (128, 0), (36, 0)}
# the macro: its rails, logic wires and rf_in are on Metal5 too, and it needs more pixels
MORE = {"auburn_demod": ({(67, 0)}, 1200)}


def tag_png(path, text):
    """Insert a tEXt chunk 'Software' after the header chunk."""
    data = open(path, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{path} is not a PNG")
    body = b"Software\x00" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    ihdr_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    open(path, "wb").write(data[:ihdr_end] + chunk + data[ihdr_end:])


def render(cell, width=600):
    shown, width = (SHOWN | MORE[cell][0], MORE[cell][1]) if cell in MORE else (SHOWN, width)
    gds = f"build/extracted/{cell}.gds"
    if not os.path.exists(gds):
        raise FileNotFoundError(f"{gds} missing: run make layout")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    label = layout.layer(63, 0)
    top.shapes(label).insert(db.DText(f"{cell}: {SCRIPT}", db.DTrans(box.left, box.top + 2.0)))
    tmp = f"build/{cell}_render.gds"
    layout.write(tmp)

    view = lay.LayoutView()
    view.load_layout(tmp, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    text = lay.LayerPropertiesNode()
    text.source = "63/0"
    text.frame_color = text.fill_color = 0x000000
    view.insert_layer(view.end_layers(), text)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.max_hier()
    view.zoom_fit()
    height = int(width * (box.height() + 4.0) / box.width()) + 20
    png = f"doc/{cell}_layout.png"
    view.save_image(png, width, height)
    tag_png(png, SCRIPT)
    return png


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    for name in sys.argv[1:]:
        print(render(name))
