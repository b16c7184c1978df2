"""Writes doc/plots/gm_cell_layout.png from build/layout/gm_cell.gds (`make layout` first)."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "gm_cell.gds")
OUT = os.path.join(ROOT, "doc", "plots", "gm_cell_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
# drawn layers only: wells, diffusion, poly, metals, the MIM's plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"layout_png: {GDS} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(GDS, 0)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(OUT, 900, 900)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
