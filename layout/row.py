# Three slices side by side, as the bank places them, for the abutment check.
# The ports of the row are labelled again in its own top cell.
import klayout.db as db

COUNT = 3
layout = db.Layout()
layout.read(source)
slice_cell = layout.cell("slice")
width = slice_cell.dbbox().width()
row = layout.create_cell("slice_row3")
for k in range(COUNT):
    row.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(db.DVector(k * width, 0))))

# Bus ports keep their names; ladder ends only at the row's ends; per-slice
# ports get the slice's number.
for layer_index in layout.layer_indexes():
    for shape in slice_cell.shapes(layer_index).each():
        if not shape.is_text():
            continue
        name = shape.text_string
        place = shape.text_dpos
        if name in ("PLO", "NHI"):
            labels = [(name, place)]
        elif name in ("PHI", "NLO"):
            labels = [(name, place + db.DVector((COUNT - 1) * width, 0))]
        elif name in ("ISLICE", "OUT"):
            labels = [(f"{name}{k + 1}", place + db.DVector(k * width, 0)) for k in range(COUNT)]
        else:
            labels = [(name, place)]
        for text, point in labels:
            row.shapes(layer_index).insert(db.DText(text, db.DTrans(point)))
layout.write(target)
