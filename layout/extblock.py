# Magic writes rppd without EXTBlock (111/0), which the DRC deck wants over the whole body and heads.
import klayout.db as db

layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(region.merged())
layout.write(target)
