import sys

import klayout.db as db

# magic's IHP output leaves EXTBlock (111/0) off every rppd, and without it the
# kit's extraction finds no resistor. the block covers PolyRes (128/0) and the
# poly heads that touch it, grown by 0.18 um as in the kit's own output rule.
GROW_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.find_layer(128, 0)
poly = layout.find_layer(5, 0)
block = layout.layer(111, 0)
grow = int(round(GROW_UM / layout.dbu))

count = 0
for cell in layout.each_cell():
    if polyres is None or cell.shapes(polyres).is_empty():
        continue
    bodies = db.Region(cell.shapes(polyres))
    heads = db.Region(cell.shapes(poly)) if poly is not None else db.Region()
    region = (bodies + heads.interacting(bodies)).merged().sized(grow)
    cell.shapes(block).insert(region)
    count += bodies.count()

if count == 0:
    print(f"{path}: no rppd found, EXTBlock not needed")
layout.write(path)
