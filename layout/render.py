# Makes the layout pictures doc/layout_lna_core.png and doc/layout_replica_pair.png
# Run with: klayout -zz -r layout/render.py (from the project root, after make layout)
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PICTURES = [
    ("build/gds/lna_core.gds", "doc/layout_lna_core.png"),
    ("build/gds/replica_pair.gds", "doc/layout_replica_pair.png"),
]
WIDTH = 1000

# Override the pictures from the environment for a single file
if os.environ.get("RENDER_GDS"):
    PICTURES = [(os.environ["RENDER_GDS"], os.environ["RENDER_PNG"])]

for gds, png in PICTURES:
    print(f"drawing {gds} into {png}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)
