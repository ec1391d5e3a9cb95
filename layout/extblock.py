# Magic writes rppd and rhigh without EXTBlock (111/0), which the DRC deck wants over the whole
# body and heads, and rhigh without its nSD (7/0), which the kit's PCell draws over the same area
# as its pSD.
import klayout.db as db

layout = db.Layout()
layout.read(source)
nsd = layout.layer(7, 0)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(region.merged())
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).merged())
layout.write(target)
