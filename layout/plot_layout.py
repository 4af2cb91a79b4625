# ------------------------------------------------------------------------
# plot_layout.py   PNG of the s1_core layout, run by KLayout
# ------------------------------------------------------------------------
import os
import pya

gds = os.environ.get("LAYOUT_GDS", "build/layout/s1_core.gds")
png = os.environ.get("LAYOUT_PNG", "doc/plots/s1_core_layout.png")
width = int(os.environ.get("LAYOUT_PIXELS", "900"))
window = os.environ.get("LAYOUT_WINDOW", "")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Window in um as x1,y1,x2,y2, for a close look while drawing
if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width()) if not window else width
view.save_image(png, width, height)
print(f"s1_core {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
