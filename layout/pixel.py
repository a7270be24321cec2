"""Place the whole pixel."""

import argparse
import sys

import klayout.db as db

GAP_UM = 1.0
SHARED = ["OUT2", "VBN_SS", "VDD", "VSS"]

# Metal2 or Metal3 at 0.5 um with its fringe, as the column wires take it
WIRE_FF_UM = 0.2


class PlaceError(Exception):
    """A leaf or a port that the placement needs is missing."""


def read_leaf(layout, path):
    """Read one leaf's GDS into the layout and return its top cell."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    layout.read(path, options)
    new = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
    tops = [cell for cell in new if cell.is_top()]
    if len(tops) != 1:
        raise PlaceError(f"{path} holds {len(tops)} top cells")
    return tops[0]


def ports(layout, cell, trans):
    """Return the port labels of a leaf and its direct children as {net: [(x, y) in um]}."""
    found = {}
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.max_depth = 1
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text
            point = trans * (shapes.dtrans() * text.trans.disp.to_dtype(layout.dbu))
            found.setdefault(text.string, []).append((point.x, point.y))
            shapes.next()
    return found


def route_length(ends_a, ends_b):
    """Return the shortest Manhattan run between two sets of port positions."""
    if not ends_a or not ends_b:
        raise PlaceError("a shared net has no port on one of its leaves")
    return min(abs(xa - xb) + abs(ya - yb) for xa, ya in ends_a for xb, yb in ends_b)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the pixel core above the latch bank.")
    parser.add_argument("core")
    parser.add_argument("bank")
    parser.add_argument("out")
    args = parser.parse_args(argv)

    try:
        layout = db.Layout()
        layout.dbu = 0.001
        core = read_leaf(layout, args.core)
        bank = read_leaf(layout, args.bank)
        pixel = layout.create_cell("pixel")

        # stack the core on the bank, left edges aligned
        core_box = core.dbbox()
        bank_box = bank.dbbox()
        bank_trans = db.DTrans(-bank_box.left, -bank_box.bottom)
        core_trans = db.DTrans(-core_box.left, bank_box.height() + GAP_UM - core_box.bottom)
        pixel.insert(db.DCellInstArray(bank.cell_index(), bank_trans))
        pixel.insert(db.DCellInstArray(core.cell_index(), core_trans))

        # measure the runs between the leaves' ports
        core_ports = ports(layout, core, core_trans)
        bank_ports = ports(layout, bank, bank_trans)
        lengths = {net: route_length(core_ports.get(net, []), bank_ports.get(net, []))
                   for net in SHARED}
    except (PlaceError, RuntimeError) as failure:
        print(f"pixel placement failed: {failure}")
        return 1

    box = pixel.dbbox()
    layout.write(args.out)
    print(f"pixel: {box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():.1f} um2)")
    print(f"pitch along the column: {box.height():.2f} um")
    for net, length in lengths.items():
        print(f"route {net}: {length:.2f} um, {length * WIRE_FF_UM:.2f} fF")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
