#!/usr/bin/env python3
"""Routed logic from the flow's final GDS, metals and vias only, as a small PNG.

Run with KLayout's Python: `$PYTHON_EXE doc/plot_layout.py RUN_DIR doc/logic_layout.png`, where
RUN_DIR is a folder that flow/run.sh wrote (make flow leaves one in build/flow).
"""
import os
import re
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 900
LAYER = re.compile(r"\b([MV][1-7]) drawing\b")

# fill colours: the cells' M1 pale, routing layers darker upwards, vias black
COLOURS = {
    "M1": 0xd0d0d0, "M2": 0x4a7fd4, "M3": 0x3fa34d, "M4": 0xd9822b,
    "M5": 0x9b4fc2, "M6": 0x2aa6a6, "M7": 0xc9b02a,
}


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
    print(f"wrote {argv[2]} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
