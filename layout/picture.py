"""A PNG of a layout in the kit's layer colours, for the datasheet.

Run: klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png [-rd width=900]
"""
import os

import pya

g = globals()
view = pya.LayoutView()
view.load_layout(g["gds"], 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
w = int(g.get("width") or 900)
bb = view.active_cellview().layout().top_cell().dbbox()
view.save_image(g["png"], w, int(w * 1.05 * bb.height() / bb.width()))
