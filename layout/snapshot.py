"""Picture of the drawn core cells, side by side, for the documentation."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# pick the layers worth seeing and place both cells in one layout
out = sys.argv[1]
layers = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}
combined = db.Layout()
top = combined.create_cell("dipsha_core")
x = 0.0
for name in ("dipsha_amp", "dipsha_cmfb"):
    print(f"snapshot: reading {name}")
    source = db.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = combined.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0
for index in list(combined.layer_indexes()):
    info = combined.get_info(index)
    if (info.layer, info.datatype) not in layers:
        combined.clear_layer(index)

# render with the kit's layer colours
view = lay.LayoutView()
combined.write("build/layout/dipsha_core_view.gds")
view.load_layout("build/layout/dipsha_core_view.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(out, 1200, 700)
print(f"snapshot: wrote {out}, {os.path.getsize(out)} bytes")
