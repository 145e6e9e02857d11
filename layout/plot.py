"""Generates doc/BLOCK_layout.png from build/layout/BLOCK.gds."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Image size in pixels, by block
SIZES = {"sampler": (900, 620), "pfd": (900, 570), "pump": (900, 620)}

# Layers shown, by GDS layer and datatype: wells, diffusion, poly, li and metal1 to 4, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(argv):
    block = argv[1] if len(argv) > 1 else "sampler"
    if block not in SIZES:
        sys.exit(f"unknown block {block}: one of {', '.join(sorted(SIZES))}")
    gds = f"build/layout/{block}.gds"
    png = f"doc/{block}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds)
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
    width, height = SIZES[block]
    view.save_image(png, width, height)
    print(f"wrote {png}, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(sys.argv)
