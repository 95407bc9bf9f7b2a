# ==============================================================================
# implants.py : tap or diffusion under both implants
# ==============================================================================
# Usage: $PYTHON_EXE harness/implants.py build/gds/CELL.gds ...

import os
import sys

import klayout.db as db

DRAWN = [("tap", 65, 44), ("diff", 65, 20)]
NSDM  = (93, 44)
PSDM  = (94, 20)

GDS_HEADER = b"\x00\x06\x00\x02"


class Unreadable(Exception):
    pass


# ---- reading ------------------------------------------------------------------
def load(path):
    name = os.path.splitext(os.path.basename(path))[0]
    if not os.path.isfile(path):
        raise Unreadable("no GDS at " + path)

    # The header is tested first because KLayout would also accept a CIF,
    # DXF or OASIS file under a .gds name.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Unreadable(path + " does not start with a GDS header record")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(str(error).splitlines()[0])

    cell = layout.cell(name)
    if cell is None:
        found = " ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise Unreadable("%s holds no cell %s (top cells: %s)" % (path, name, found))
    if cell.is_empty() or cell.bbox().empty():
        raise Unreadable("cell %s in %s holds no shapes" % (name, path))
    return name, layout, cell


def shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ---- overlap ------------------------------------------------------------------
def um(layout, value):
    return "%.3f" % (value * layout.dbu)


def violations(layout, cell):
    both = shapes(layout, cell, *NSDM) & shapes(layout, cell, *PSDM)
    found = []
    for label, layer, datatype in DRAWN:
        drawn = shapes(layout, cell, layer, datatype).merged()
        for polygon in drawn.each():
            overlap = db.Region(polygon) & both
            if overlap.is_empty():
                continue
            box = polygon.bbox()
            area = overlap.area() * layout.dbu * layout.dbu
            found.append("%s %d/%d at %s %s %s %s um (%.5f um2 under both)" % (
                label, layer, datatype,
                um(layout, box.left), um(layout, box.bottom),
                um(layout, box.right), um(layout, box.top), area))
    return found


# ---- main ---------------------------------------------------------------------
def main(paths):
    if not paths:
        print("implants: FAIL, no GDS given")
        return 1

    clean = 0
    failed = 0
    unchecked = 0
    for path in paths:
        label = os.path.splitext(os.path.basename(path))[0]
        try:
            name, layout, cell = load(path)
            found = violations(layout, cell)
        except Unreadable as error:
            print("%-12s ERROR  %s" % (label, error))
            unchecked += 1
            continue
        if found:
            print("%-12s FAIL   %s" % (name, "; ".join(found)))
            failed += 1
        else:
            print("%-12s clean" % name)
            clean += 1

    verdict = "PASS" if failed == 0 and unchecked == 0 else "FAIL"
    print("implants: %s, %d clean, %d with tap or diff under nsdm 93/44 and psdm 94/20, "
          "%d not checked" % (verdict, clean, failed, unchecked))
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
