import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top: GDS layer and datatype, colour, KLayout
# dither pattern (0 solid, 1 hollow, others hatched)
LAYERS = [
    ((65, 20), "#30a030", 0),    # diffusion
    ((66, 20), "#d03030", 0),    # poly
    ((68, 20), "#3050e0", 0),    # metal1
    ((69, 20), "#d050c0", 5),    # metal2
    ((70, 20), "#20b0b0", 9),    # metal3
    ((89, 44), "#e09020", 1),    # MIM
    ((71, 20), "#909000", 13),   # metal4
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/lna_core.gds")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--out", default="doc/lna_core_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell)
    if top is None:
        print(f"layout_png: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (number, datatype), colour, pattern in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {box.width():.1f} x {box.height():.1f} um, "
          f"{os.path.getsize(args.out) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
