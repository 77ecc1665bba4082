# The routed logic as a small PNG: klayout -zz -rd gds=GDS -rd png=PNG -r flow/layout_png.py
# (run by flow/run_flow.py). Layer colours from the flow's ihp-sg13g2 layer properties; fillers' and
# cells' insides shown, as the GDS holds them.
import os

import klayout.db as db  # noqa: F401  (klayout's own modules inside klayout -zz)
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, False)  # noqa: F821  (gds and png come from -rd)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(png, 480, 480, 0, 0, 0, db.DBox(), False)  # noqa: F821
print(f"wrote {png}")  # noqa: F821
