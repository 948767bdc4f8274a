# png.py: renders build/layout/ota1.gds to doc/layout_ota1.png (this script generated that file).
# klayout -zz -r layout/png.py   [-rd gds=... -rd png=... -rd w=... -rd box=x1,y1,x2,y2]
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = globals().get("gds") or os.path.join(root, "build", "layout", "ota1.gds")
png = globals().get("png") or os.path.join(root, "doc", "layout_ota1.png")
width = int(globals().get("w") or 1400)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# SKY130 GDS layers shown, the others hidden: (layer, datatype, colour)
shown = {
    (64, 20): "#2f8f2f",   # nwell
    (65, 20): "#c8b400",   # diff
    (66, 20): "#d02020",   # poly
    (67, 20): "#7a4fa0",   # li1
    (68, 20): "#1f5fbf",   # met1
    (69, 20): "#bf1fbf",   # met2
    (70, 20): "#1fa0a0",   # met3
    (71, 20): "#8a5a2a",   # met4
    (89, 44): "#ff8c00",   # capm
}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in shown:
        lp.visible = True
        lp.fill_color = int(shown[key][1:], 16)
        lp.frame_color = int(shown[key][1:], 16)
        lp.dither_pattern = 5
    else:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
cell = view.active_cellview().cell
bb = cell.dbbox()
# caption, drawn on a scratch layer of the view's copy (the GDS file is not touched)
layout = view.active_cellview().layout()
cap = layout.layer(255, 0)
text = pya.DText("ota1: layout/ota1.tcl (make layout-ota1), rendered by layout/png.py", bb.left, bb.bottom - 7.5)
text.size = 5.0
cell.shapes(cap).insert(text)
view.add_missing_layers()
view.set_config("default-text-size", "5")
view.set_config("text-font", "1")
if globals().get("box"):
    x1, y1, x2, y2 = [float(v) for v in box.split(",")]
    bb = pya.DBox(x1, y1, x2, y2)
view.zoom_box(bb.enlarged(2.0, 2.0).enlarge(0.0, 10.0))
height = int(width * (bb.height() + 24.0) / (bb.width() + 4.0))
view.save_image(png, width, height)
print("wrote", png)
