import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) out of the rppd it writes, and the kit's decks
# then see no resistor. Cover each resistor cell's pSD with it, as the kit's PCell does.
layout = db.Layout()
layout.read(sys.argv[1])
psd, marker, extblock = (layout.layer(number, 0) for number in (14, 128, 111))
for cell in layout.each_cell():
    if not cell.shapes(marker).is_empty():
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
layout.write(sys.argv[1])
