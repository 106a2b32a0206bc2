# Magic writes rppd without EXTBlock (111/0), which the kit's extraction
# needs to tell the resistor from a poly wire. Each resistor gets it over its
# own pSD (14/0).
import klayout.db as db

layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    bodies = db.Region(cell.begin_shapes_rec(body))
    if bodies.is_empty():
        continue
    implant = db.Region(cell.shapes(psd))
    cell.shapes(block).insert(implant.interacting(bodies))
layout.write(target)
