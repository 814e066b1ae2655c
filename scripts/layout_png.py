# ------------------------------------------------------------------------------
# layout_png.py   Layout pictures of the macro and its blocks
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

blocks = ["hf_lna", "hf_match", "hf_cancel", "hf_outbuf", "hf_bias"]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
width_px = 900

for block in blocks:
    gds = os.path.join("build", "gds", block + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no {gds}, run make layout first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # height follows the block's aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    height_px = max(200, round(width_px * box.height() / box.width()))

    picture = os.path.join("doc", "figures", block + "_layout.png")
    view.save_image(picture, width_px, height_px)
    print(f"{picture}: {box.width():.1f} x {box.height():.1f} um")
