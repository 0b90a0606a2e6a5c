# ============================================================================
# render.py   Picture of the linearizer layout for the datasheet
# ============================================================================
# Generated picture: 'make layout' runs klayout -zz -r layout/render.py,
# which writes doc/layout.png from build/layout/linearizer.gds.

import os

import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(os.path.join(root, "build", "layout", "linearizer.gds"))
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "layout.png"), 1000, 720)
