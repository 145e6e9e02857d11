"""Generates doc/CELL_layout.png from build/layout/CELL.gds, for the cell named (the sampler by default)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELL = sys.argv[1] if len(sys.argv) > 1 else "sampler"
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/{CELL}_layout.png"
WIDTH, HEIGHT = 900, 620

# Layers shown, by GDS layer and datatype: wells, diffusion, poly, li and metal1 to 4, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)

    # Hide everything but the drawing layers above.
    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        iterator.next()

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes")


if __name__ == "__main__":
    main()
