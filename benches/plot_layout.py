"""Writes doc/routed_logic.png, a picture of the routed rx_logic, from the flow's 6_final.gds.

Usage: /opt/eda/bin/python3 benches/plot_layout.py [WORK]   (WORK defaults to build/flow)
Needs the klayout module, which $PYTHON_EXE has.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = Path("results") / "asap7" / "rx_logic" / "base" / "6_final.gds"
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
OUT = ROOT / "doc" / "routed_logic.png"
PIXELS = 900
# M1 and M2 fill the rows at this scale, so only the routing layers above them are drawn
COLOURS = {"M3 drawing": 0x4f8fe6, "M4 drawing": 0xe0504a, "M5 drawing": 0x4cb050,
           "M6 drawing": 0xe6a23c, "M7 drawing": 0xa070d0, "Die Area": 0x909090}


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flow"
    gds = work / GDS
    if not gds.is_file() or not LAYERS.is_file():
        print(f"plot_layout: needs {gds} and {LAYERS}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("text-visible", "false")

    # wires only, since wells, fins and cell layers wash the picture out
    view.set_config("background-color", "#ffffff")
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        colour = next((value for name, value in COLOURS.items() if props.name.endswith(name)), None)
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 0
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(str(OUT), PIXELS, PIXELS)
    print(f"wrote {OUT.relative_to(ROOT)} ({OUT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
