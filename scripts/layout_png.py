#!/usr/bin/env python3
"""Picture of a drawn cell for the datasheet: a GDS's top cell, all levels, in the kit's colours.

Cuts (Cont, Via1..4, TopVia1..2) and texts are left out, so that the devices show; Metal3 and
the layers above are drawn as outlines over them, so that the straps show too.

    python3 scripts/layout_png.py build/gds/lois_bigfet.gds doc/plots/lois_bigfet.png [WIDTH]
    python3 scripts/layout_png.py build/gds/lois_rc.gds,build/gds/lois_fci.gds,... core.png

Several GDS files, joined by commas, are drawn side by side in one picture, 5 um apart, each
leaf as drawn (the picture's own GDS is written next to the PNG's name in build/, as
build/<png name>.gds, for this picture only: the leaves have no drawn top cell).

Uses KLayout's Python module ($PYTHON_EXE has it) with the kit's layer properties
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp). WIDTH is the picture's width in pixels
(default 800); the height follows the cell's aspect. Exits 1 on a missing or empty GDS, a GDS
with more than one top cell, a missing PDK_ROOT or layer file, or a PNG that was not written.
"""
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError as e:
    sys.exit("layout_png.py: no KLayout module (%s); run it with $PYTHON_EXE" % e)


# GDS layer numbers of the IHP SG13G2 layer map (libs.tech/klayout/tech/sg13g2.lyp).
CUTS = {6, 19, 29, 49, 66, 125, 133}        # Cont, Via1..Via4, TopVia1, TopVia2
OUTLINED = {30, 50, 67, 126, 134}           # Metal3..Metal5, TopMetal1, TopMetal2
TEXT = 25                                   # the metals' text datatype
HOLLOW = 1                                  # KLayout's hollow stipple


def fail(msg):
    print("layout_png.py: %s" % msg, file=sys.stderr)
    sys.exit(1)


def side_by_side(files, png):
    """Write the top cells of `files` in a row, 5 um apart, to build/<png name>.gds."""
    row = db.Layout()
    row.dbu = 0.001
    top = row.create_cell("leaves")
    x = 0.0
    for f in files:
        if not os.path.isfile(f):
            fail("no GDS %s" % f)
        part = db.Layout()
        part.read(f)
        tops = part.top_cells()
        if len(tops) != 1:
            fail("%s has %d top cells, not one" % (f, len(tops)))
        cell = row.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5.0
    out = os.path.join("build", os.path.splitext(os.path.basename(png))[0] + ".gds")
    os.makedirs("build", exist_ok=True)
    row.write(out)
    return out


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800
    if "," in gds:
        gds = side_by_side(gds.split(","), png)
    if not os.path.isfile(gds):
        fail("no GDS %s" % gds)
    pdk = os.environ.get("PDK_ROOT", "")
    lyp = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not pdk or not os.path.isfile(lyp):
        fail("no layer properties %s (is PDK_ROOT set?)" % lyp)

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, not one" % (gds, len(tops)))
    box = tops[0].dbbox()
    if box.empty() or box.area() == 0:
        fail("%s: top cell %s is empty" % (gds, tops[0].name))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if props.source_layer in CUTS or props.source_datatype == TEXT:
            props.visible = False
        elif props.source_layer in OUTLINED:
            props.dither_pattern = HOLLOW
            props.width = 2
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    height = max(1, int(round(width * box.height() / box.width())))
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail("no picture written to %s" % png)
    print("layout_png.py: %s (%s, %.1f x %.1f um) -> %s, %d x %d px, %d bytes"
          % (gds, tops[0].name, box.width(), box.height(), png, width, height, os.path.getsize(png)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
