# ----------------------------------------------------------------------------
# wells.py  Well junction areas of the drawn transconductor
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

NWELL  = (64, 20)
DNWELL = (64, 18)


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        sys.exit(f"wells: layer {pair[0]}/{pair[1]} is missing")
    return db.Region(cell.begin_shapes_rec(index)).merged()


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: wells.py LAYOUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    cell = layout.top_cell()
    um = layout.dbu

    nwell = region(layout, cell, NWELL)
    dnwell = region(layout, cell, DNWELL)

    # Wells of their own, highest first: the mirror on d1, then the cascode on d4
    alone = sorted((nwell - nwell.interacting(dnwell)).each(),
                   key=lambda polygon: -polygon.bbox().top)
    if len(alone) != 2:
        sys.exit(f"wells: expected 2 n-wells outside the deep n-well, found {len(alone)}")

    # Isolated p-well of the pair, inside the deep n-well's ring
    pwell = dnwell - nwell
    if pwell.count() != 1:
        sys.exit(f"wells: expected 1 isolated p-well, found {pwell.count()}")

    rows = [("d1", alone[0]), ("d4", alone[1]), ("tail", next(pwell.each()))]
    print(f"{'net':<6}{'area_um2':>10}{'perim_um':>10}")
    for net, polygon in rows:
        print(f"{net:<6}{polygon.area() * um * um:>10.2f}{polygon.perimeter() * um:>10.2f}")


if __name__ == "__main__":
    main()
