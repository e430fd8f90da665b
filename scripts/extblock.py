#!/usr/bin/env python3
"""Add EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote.

Magic's rppd generator draws the resistor's poly, SalBlock and pSD but no EXTBlock, without
which the kit's LVS deck does not see a poly resistor. The kit's own PCell puts EXTBlock
over the resistor's pSD (body and contact heads), so this does the same: in every cell whose
name starts with 'rppd', EXTBlock becomes the union of that cell's pSD (14/0) shapes that overlap
its poly (5/0), which leaves out the pSD of a guard ring.

    python3 scripts/extblock.py build/gds/lois_rc.gds

Rewrites the file in place. Exits 1 on an unreadable file, or when a cell named rppd* has no
pSD (a resistor it cannot cover).
"""
import sys

import klayout.db as db

PSD = (14, 0)
POLY = (5, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    poly = layout.find_layer(*POLY)
    ext = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.shapes(psd)) if psd is not None else db.Region()
        body = db.Region(cell.shapes(poly)) if poly is not None else db.Region()
        region = region.merged().interacting(body)
        if region.is_empty():
            raise ValueError("%s: cell %s has no pSD over poly to cover" % (path, cell.name))
        cell.shapes(ext).insert(region)
        count += 1
    layout.write(path)
    return count


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py FILE.gds", file=sys.stderr)
        return 2
    try:
        n = add_extblock(argv[1])
    except (RuntimeError, ValueError) as e:
        print("extblock.py: %s" % e, file=sys.stderr)
        return 1
    print("extblock.py: %s: EXTBlock over %d rppd cell(s)" % (argv[1], n))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
