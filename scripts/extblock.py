import sys

import klayout.db as db

# Magic writes its rppd resistors without EXTBlock (111/0), and the kit's deck then sees no
# resistor; draw it 0.18 um around each resistor's poly (Rppd.d), in the resistor's own cell.
POLY = (5, 0)
BODY = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly, body, block = (layout.layer(*pair) for pair in (POLY, BODY, EXTBLOCK))
grow = round(0.18 / layout.dbu)
added = 0
for cell in layout.each_cell():
    resistors = db.Region(cell.shapes(body))
    if resistors.is_empty():
        continue
    heads = (db.Region(cell.shapes(poly)) + resistors).merged().interacting(resistors)
    cell.shapes(block).insert(heads.sized(grow))
    added += resistors.count()
if not added:
    sys.exit(f"{path} holds no resistor body (128/0)")
layout.write(path)
print(f"{path}: EXTBlock over {added} resistor(s)")
