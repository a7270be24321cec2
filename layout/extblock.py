"""Add EXTBlock over the rppd resistors that Magic draws."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# EXTBlock encloses each resistor's GatPoly by 0.18 um (Rppd.d)
ENCLOSURE_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    added = 0

    # cover each resistor in the cell that draws it
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(polyres))
        if marker.is_empty():
            continue
        # the body is drawn on PolyRes alone, the heads on GatPoly
        poly = db.Region(cell.shapes(gatpoly)).interacting(marker) + marker
        cell.shapes(extblock).insert(poly.merged().sized(grow).merged())
        added += 1
    if not added:
        sys.exit(f"extblock: {path} has no rppd")
    layout.write(path)
    print(f"extblock: covered the resistors of {added} cell(s) in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
