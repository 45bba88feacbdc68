# Magic writes the kit's poly resistors without EXTBlock (111/0), and rhigh
# without nSD (7/0); both are added here in each resistor cell of the GDS.
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
count = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = (db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(polyres))).merged()
    if body.is_empty():
        sys.exit(f"error: {cell.name} has no poly")
    cell.shapes(extblock).insert(body.sized(180).sized(155).sized(-155).merged())
    if kind == "rhigh":
        implant = db.Region(cell.begin_shapes_rec(psd)).interacting(body)
        cell.shapes(nsd).insert(implant.merged())
    count += 1
layout.write(path)
print(f"resistor cells marked = {count}")
