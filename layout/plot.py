# ============================================================================
# plot.py    KLayout batch plot of a drawn block
# ============================================================================
# klayout -b -r layout/plot.py -rd gds=build/layout/delay_line.gds \
#         -rd png=doc/layout.png [-rd width=1600] [-rd window=x0,y0,x1,y1]
import os

import pya

width = int(globals().get("width", "1600"))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
if globals().get("window"):
    x0, y0, x1, y1 = (float(v) for v in window.split(","))
    box = pya.DBox(x0, y0, x1, y1)
else:
    box = view.active_cellview().cell.dbbox()
height = max(120, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
