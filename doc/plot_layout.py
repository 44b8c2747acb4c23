#!/usr/bin/env python3
"""Routed logic from the flow's final GDS, metals and vias only, as a small PNG.

Run with KLayout's Python: `$PYTHON_EXE doc/plot_layout.py RUN_DIR doc/logic_layout.png`, where
RUN_DIR is a folder that flow/run.sh wrote (make flow leaves one in build/flow).
"""
import os
import re
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

PIXELS = 900
LAYER = re.compile(r"\b([MV][1-7]) drawing\b")

# fill colours: the cells' M1 pale, routing layers darker upwards, vias black
COLOURS = {
    "M1": 0xd0d0d0, "M2": 0x4a7fd4, "M3": 0x3fa34d, "M4": 0xd9822b,
    "M5": 0x9b4fc2, "M6": 0x2aa6a6, "M7": 0xc9b02a,
}


def add_text(png, key, text):
    """Put a tEXt chunk right after the PNG's header chunk."""
    data = Path(png).read_bytes()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 8 + 13 + 4
    Path(png).write_bytes(data[:header_end] + chunk + data[header_end:])


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py RUN_DIR OUT.png", file=sys.stderr)
        return 2
    gds = Path(argv[1]) / "results" / "asap7" / "quadclk_ctl" / "base" / "6_final.gds"
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, layers):
        if not path.is_file():
            print(f"missing {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    # metals and vias only: the cells' own layers hide the wires at this size
    shown = 0
    for node in view.each_layer():
        match = LAYER.search(node.name)
        name = match.group(1) if match else None
        node.visible = name in COLOURS or (name is not None and name[0] == "V" and name != "V7")
        if not node.visible:
            continue
        colour = COLOURS.get(name, 0x000000)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = False
        shown += 1
    if not shown:
        print(f"no metal or via layer named in {layers}", file=sys.stderr)
        return 1

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(argv[2], PIXELS, PIXELS)
    add_text(argv[2], "Description",
             f"Routed quadclk_ctl (layout, metals M1 to M7 and vias) drawn by doc/plot_layout.py "
             f"from {gds} on commit {commit()}")
    print(f"wrote {argv[2]} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
