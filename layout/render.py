"""Render a GDS cell to PNG with KLayout and the kit's layer properties.

usage: klayout -zz -r layout/render.py -rd gds=FILE -rd out=FILE.png [-rd width=800]
                                       [-rd box=x0,y0,x1,y1]   (a window, in um)
"""
import os
import pya

# gds, out (and optionally width, box) come from -rd
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
w = int(globals().get("width", 800))
if globals().get("box"):
    x0, y0, x1, y1 = (float(v) for v in box.split(","))  # noqa: F821
    win = pya.DBox(x0, y0, x1, y1)
else:
    win = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(win)
# the picture takes the window's aspect ratio (a bank is long and low)
h = max(120, int(round(w * win.height() / win.width()))) if win.width() > 0 else w
view.save_image(out, w, h)  # noqa: F821
print(f"wrote {out}")
