"""Writes doc/plots/core_layout.png, the drawn quad and trim ladder side by side.

Generated file: doc/plots/core_layout.png, by `make layout_plot` after `make layout`, which runs
klayout -zz -r scripts/layout_plot.py.
"""

import pya

CELLS = ("efp_quad", "trim_dac")
GAP_UM = 30.0

layout = pya.Layout()
top = layout.create_cell("core")
x = 0.0
for name in CELLS:
    source = pya.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = top
view.max_hier()
view.zoom_fit()
view.save_image("doc/plots/core_layout.png", 900, 620)
