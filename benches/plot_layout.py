#!/usr/bin/env python3
"""Picture of the routed rx_logic from the flow's 6_final.gds, with its run and layers: doc/routed_logic.png.

Usage: plot_layout.py [--klayout PYTHON] FOLDER
FOLDER is a flow run by hand (build/flow) or a whole sign-off run (build/signoff/rx). The layout is
drawn by PYTHON (default $PYTHON_EXE), which has the klayout module, and framed here with matplotlib.
"""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = Path("results") / "asap7" / "rx_logic" / "base" / "6_final.gds"
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
OUT = ROOT / "doc" / "routed_logic.png"
DRAWN = ROOT / "build" / "layout"
PIXELS = 900
# M1 and M2 fill the rows at this scale, so only the routing layers above them are drawn
COLOURS = {"M3 drawing": 0x4f8fe6, "M4 drawing": 0xe0504a, "M5 drawing": 0x4cb050,
           "M6 drawing": 0xe6a23c, "M7 drawing": 0xa070d0, "Die Area": 0x909090}


class LayoutError(RuntimeError):
    pass


def find_gds(folder):
    """The routed GDS of a flow work folder, or of the flow bench of a sign-off run."""
    folder = Path(folder)
    if (folder / GDS).is_file():
        return folder / GDS
    found = sorted((folder / "spec" / "flow").glob(f"*/flow/{GDS}"))
    if len(found) != 1:
        raise LayoutError(f"{folder}: {len(found)} routed layouts of the flow bench, not one, "
                          f"and no {GDS}")
    return found[0]


# drawing, under the interpreter with klayout

def draw(gds, picture, box_file):
    import klayout.lay as lay

    if not LAYERS.is_file():
        raise LayoutError(f"no layer properties at {LAYERS}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")

    # wires only, since wells, fins and cell layers wash the picture out
    view.set_config("background-color", "#ffffff")
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    found, drawn = set(), []
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        name = next((name for name in COLOURS if props.name.endswith(name)), None)
        props.visible = name is not None
        if name is not None:
            props.fill_color = props.frame_color = COLOURS[name]
            props.dither_pattern = 1 if name == "Die Area" else 0
            found.add(name)
            index = layout.find_layer(props.source_layer, props.source_datatype)
            if index is not None and not top.bbox_per_layer(index).empty():
                drawn.append(name)
        view.set_layer_properties(layer, props)
        layer.next()
    if found != set(COLOURS):
        raise LayoutError(f"the layer properties lack {sorted(set(COLOURS) - found)}")
    if not set(drawn) - {"Die Area"}:
        raise LayoutError(f"{gds} holds no shapes on M3 to M7")
    view.zoom_fit()
    box = view.box()
    view.save_image(str(picture), PIXELS, PIXELS)
    Path(box_file).write_text(json.dumps({"box_um": [box.left, box.bottom, box.right, box.top],
                                          "layers": drawn, "gds": str(gds)}))


# framing, under the interpreter with matplotlib

def legend_entries(drawn=tuple(COLOURS)):
    """(label, colour) of each layer that holds shapes, in the order of COLOURS."""
    return [(name.replace(" drawing", "").replace("Die Area", "die area"), f"#{colour:06x}")
            for name, colour in COLOURS.items() if name in drawn]


def frame(picture, box_file, run, out=OUT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    image = matplotlib.image.imread(str(picture))
    drawing = json.loads(Path(box_file).read_text())
    left, bottom, right, top = drawing["box_um"]
    figure, axes = plt.subplots(figsize=(7.2, 6.4), dpi=125)
    axes.imshow(image, extent=(left, right, bottom, top), interpolation="lanczos")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"rx_logic routed by the stock OpenROAD flow on asap7, M1 and M2 not drawn\n"
                   f"{run.name()}", fontsize=9)
    handles = [Patch(facecolor="none" if label == "die area" else colour, edgecolor=colour, label=label)
               for label, colour in legend_entries(drawing["layers"])]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder")
    parser.add_argument("--klayout", default=os.environ.get("PYTHON_EXE", sys.executable),
                        help="an interpreter with the klayout module")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--draw", nargs=2, metavar=("PICTURE", "BOX"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        gds = find_gds(args.folder)
        if args.draw:
            draw(gds, *args.draw)
            return 0

        from benches.results_table import Run, TableError
        try:
            run = Run(args.folder)
        except TableError as problem:
            raise LayoutError(str(problem)) from None
        DRAWN.mkdir(parents=True, exist_ok=True)
        picture, box = DRAWN / "routed.png", DRAWN / "routed_box.json"
        picture.unlink(missing_ok=True)
        drawing = subprocess.run([args.klayout, str(Path(__file__).resolve()),
                                  str(Path(args.folder).resolve()), "--draw", str(picture), str(box)],
                                 cwd=ROOT)
        if drawing.returncode or not picture.is_file():
            raise LayoutError(f"{args.klayout} could not draw {gds}")
        out = frame(picture, box, run, args.out)
    except (LayoutError, ImportError, OSError, ValueError) as problem:
        print(f"plot_layout: failed: {problem}", file=sys.stderr)
        return 1
    print(f"wrote {out} from the {run.name()}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.exit(main())
