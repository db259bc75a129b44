# Comparator slice and flash column figure
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
layers = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Place the slice five times enlarged above the column, which lies on its side
layout = db.Layout()
layout.read(gds)
slice_cell = layout.cell("comparator")
column = layout.cell("comparator_array")
figure = layout.create_cell("figure")
column_box = column.dbbox()
turn = db.DCplxTrans(1, 90, False, 0, 0)
turned = column_box.transformed(turn)
figure.insert(db.DCellInstArray(column.cell_index(), db.DCplxTrans(1, 90, False, -turned.left, -turned.bottom)))
slice_box = slice_cell.dbbox()
gap = 8
figure.insert(db.DCellInstArray(slice_cell.cell_index(),
                                db.DCplxTrans(5, 0, False, -5 * slice_box.left, turned.height() + gap - 5 * slice_box.bottom)))

# Draw every layer of the hierarchy on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.load_layer_props(layers)
shown = view.cellview(index).layout().cell("figure")
view.select_cell(shown.cell_index(), index)
view.max_hier()
view.zoom_fit()
box = shown.dbbox()
width = 1400
view.save_image(png, width, int(width * box.height() / box.width()) + 1)
