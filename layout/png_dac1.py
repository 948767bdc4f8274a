"""Writes doc/layout_dac1.png, the plot of build/layout/dac1.gds (make layout-dac1 first).

Run: $PYTHON_EXE layout/png_dac1.py (the klayout module, the kit's layer colours); a 50 um scale
bar under the block names the GDS and the script that drew it.
"""
import os
import klayout.db as db
import klayout.lay as lay

PDK = os.environ["PDK_ROOT"]
view = lay.LayoutView()
view.load_layout("build/layout/dac1.gds", True)
view.load_layer_props(os.path.join(PDK, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
cell = view.cellview(0).layout().top_cell().dbbox()
bar = lay.Annotation()
bar.style = lay.Annotation.StyleRuler
bar.p1 = db.DPoint(cell.left + 60, cell.bottom - 3)
bar.p2 = db.DPoint(cell.left + 110, cell.bottom - 3)
bar.fmt = "50 um   (build/layout/dac1.gds from layout/dac1.tcl, make layout-dac1)"
view.insert_annotation(bar)
box = cell.enlarged(2, 2) + db.DBox(cell.left, cell.bottom - 6, cell.left + 1, cell.bottom)
width = 1600
height = int(width * box.height() / box.width())
view.save_image_with_options("doc/layout_dac1.png", width, height, 0, 0, 0, box, False)
print("wrote doc/layout_dac1.png")
