import sys

import klayout.db as db

# magic writes rppd without EXTBlock, and reads a resistor back only where EXTBlock covers its body,
# so EXTBlock goes where the resistor's pSD is
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)))
layout.write(sys.argv[1])
