# ----------------------------------------------------------------------------
# plot.py  generates the PNG of the generator array layout
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
GDS = os.path.join(ROOT, "build", "layout", "gen_array.gds")
PNG = os.path.join(ROOT, "doc", "gen_array_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# drawn layers shown, by GDS layer/datatype
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diffusion
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # metal1
    (69, 20),  # metal2
    (70, 20),  # metal3
    (68, 44),  # via1
    (69, 44),  # via2
}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot: {GDS} is missing, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # Hide everything but the drawing layers of the array.
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    view.zoom_fit()
    view.save_image(PNG, 1400, 640)
    print(f"wrote {os.path.relpath(PNG, ROOT)}")


if __name__ == "__main__":
    main()
