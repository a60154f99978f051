#!/usr/bin/env python3
# Layout picture of the first integrator
#
# Writes doc/int1_layout.png, which is generated: run `make doc/int1_layout.png`
# after `make layout`. It needs the klayout module ($PYTHON_EXE has it).

import sys

import klayout.db as db
import klayout.lay as lay

cells = ["int1_cap", "int_ota", "int1_sw"]
gds = "build/layout/{}.gds"
png = sys.argv[1] if len(sys.argv) > 1 else "doc/int1_layout.png"

# Place the three cells side by side in one picture
layout = db.Layout()
top = layout.create_cell("int1")
x = 0.0
for name in cells:
    print(f"layout_png: reading {gds.format(name)}")
    part = db.Layout()
    part.read(gds.format(name))
    source = part.top_cell()
    target = layout.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

# Draw it
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, True)
view.active_cellview().cell = top
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, 1200, 420)
print(f"layout_png: wrote {png}")
