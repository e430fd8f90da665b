#!/usr/bin/env python3
"""Add EXTBlock (111/0) over the rppd and rhigh resistors of a GDS that Magic wrote, and nSD
(7/0) over the rhigh ones.

Magic's rppd and rhigh generators draw the resistor's poly, SalBlock and pSD but no EXTBlock,
without which the kit's LVS deck does not see a poly resistor; for rhigh they also leave out the
nSD that the kit's PCell lays over the same body (rhigh is pSD and nSD together,
libs.tech/klayout/python/sg13g2_pycell_lib/ihp/rhigh_code.py, which draws both with the same
overlap, Rhi_c). The kit's own PCells put EXTBlock over the resistor's pSD (body and contact
heads), so this does the same: in every cell whose name starts with 'rppd' or 'rhigh', EXTBlock
becomes the union of that cell's pSD (14/0) shapes that overlap its poly (5/0), which leaves out
the pSD of a guard ring; in a cell named rhigh*, nSD becomes that same union.

    python3 scripts/extblock.py build/gds/lois_rc.gds

Rewrites the file in place. Exits 1 on an unreadable file, or when a cell named rppd* or
rhigh* has no pSD (a resistor it cannot cover).
"""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLY = (5, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    poly = layout.find_layer(*POLY)
    ext = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    count = 0
    for cell in layout.each_cell():
        rhigh = cell.name.startswith("rhigh")
        if not (cell.name.startswith("rppd") or rhigh):
            continue
        region = db.Region(cell.shapes(psd)) if psd is not None else db.Region()
        body = db.Region(cell.shapes(poly)) if poly is not None else db.Region()
        region = region.merged().interacting(body)
        if region.is_empty():
            raise ValueError("%s: cell %s has no pSD over poly to cover" % (path, cell.name))
        cell.shapes(ext).insert(region)
        if rhigh:
            cell.shapes(nsd).insert(region)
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
    print("extblock.py: %s: EXTBlock over %d poly resistor cell(s)" % (argv[1], n))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
