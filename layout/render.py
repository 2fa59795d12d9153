"""Render a GDS cell to PNG with KLayout and the kit's layer properties.

usage: $PYTHON_EXE layout/render.py FILE OUT.png [WIDTH [x0,y0,x1,y1]]   (a Python with the klayout module)
   or: klayout -zz -r layout/render.py -rd gds=FILE -rd out=FILE.png [-rd width=800]
                                       [-rd box=x0,y0,x1,y1]   (a window, in um)
"""
import os

try:
    import pya  # inside KLayout: gds, out (and optionally width, box) come from -rd
    lay = pya
    opts = {"gds": gds, "out": out, "width": globals().get("width", 800), "box": globals().get("box")}  # noqa: F821
except ImportError:
    import sys
    import klayout.db as pya
    import klayout.lay as lay
    a = sys.argv[1:] + [800, None][len(sys.argv) - 3:]
    opts = {"gds": a[0], "out": a[1], "width": a[2], "box": a[3]}

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = lay.LayoutView()
view.load_layout(opts["gds"], True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
w = int(opts["width"])
if opts["box"]:
    x0, y0, x1, y1 = (float(v) for v in opts["box"].split(","))
    win = pya.DBox(x0, y0, x1, y1)
else:
    win = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(win)
# the picture takes the window's aspect ratio (a bank is long and low)
h = max(120, int(round(w * win.height() / win.width()))) if win.width() > 0 else w
view.save_image(opts["out"], w, h)
print(f"wrote {opts['out']}")
