# Adds EXTBlock (111/0) over every rppd in a GDS that Magic wrote, in place.
# Magic leaves that marker out, and the kit's LVS needs it to find the resistor.
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
extBlock = layout.layer(111, 0)
pSD = layout.layer(14, 0)
salBlock = layout.layer(28, 0)

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    cell.shapes(extBlock).clear()
    body = db.Region(cell.begin_shapes_rec(pSD)) + db.Region(cell.begin_shapes_rec(salBlock))
    if body.is_empty():
        sys.exit(f"extblock: {cell.name} has no pSD or SalBlock")
    cell.shapes(extBlock).insert(body.bbox())
    count += 1

layout.write(sys.argv[1])
print(f"extblock: marked {count} rppd cells in {sys.argv[1]}")
