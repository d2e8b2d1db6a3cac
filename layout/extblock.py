"""Adds the EXTBlock layer (111/0) that Magic leaves out of its rppd cells.

The kit's rppd PCell draws EXTBlock exactly over its pSD, so the pSD of each
rppd cell is copied. Without it neither the DRC deck nor LVS sees a resistor.
"""
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_"):
            cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
