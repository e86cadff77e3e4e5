# ---------------------------------------------------------------------------
# probe_ring.py      Closure and contacts of guard rings in a GDS
# ---------------------------------------------------------------------------
"""Usage: probe_ring.py GDS X Y

For each ring layer, prints "ring LAYER COUNT", the number of its merged
shapes that enclose the point X Y (um) in a hole, so that a ring cut on any
side counts no more, and "under dnwell N" where deep n-well covers the
point. For each closed tap ring, prints "contacts INDEX LAYER
LEFT RIGHT BOTTOM TOP", the licon or mcon squares on each side of it.
Rings are numbered from the inside out. Exits 1 on any error.
"""

import sys

import klayout.db as db

RINGS = {"tap": (65, 44), "li": (67, 20), "m1": (68, 20), "nwell": (64, 20), "dnwell": (64, 18)}
CONTACTS = {"licon": (66, 44), "mcon": (67, 44)}


def fail(message):
    print("probe_ring: " + message, file=sys.stderr)
    sys.exit(1)


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def enclosing(shapes, point):
    """Shapes with a hole around point, smallest first."""
    found = []
    for polygon in shapes.each():
        for hole in range(polygon.holes()):
            if db.Polygon(list(polygon.each_point_hole(hole))).inside(point):
                found.append((polygon.bbox().area(), polygon, hole))
                break
    found.sort(key=lambda item: item[0])
    return [(polygon, hole) for _, polygon, hole in found]


def main(argv):
    if len(argv) != 4:
        fail("usage: probe_ring.py GDS X Y")
    layout = db.Layout()
    try:
        layout.read(argv[1])
        x, y = float(argv[2]), float(argv[3])
    except Exception as error:  # a missing or garbled file or number
        fail("cannot read %s: %s" % (" ".join(argv[1:]), error))
    if len(layout.top_cells()) != 1:
        fail("%s must hold exactly one top cell" % argv[1])
    top = layout.top_cell()
    point = db.Point(int(round(x / layout.dbu)), int(round(y / layout.dbu)))

    for name, pair in RINGS.items():
        print("ring %s %d" % (name, len(enclosing(region(layout, top, pair), point))))
    under = region(layout, top, RINGS["dnwell"]).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    print("under dnwell %d" % under.count())

    # contacts on each side of every closed tap ring
    taps = enclosing(region(layout, top, RINGS["tap"]), point)
    for index, (polygon, hole) in enumerate(taps):
        inner = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
        ring = db.Region(polygon)
        for name, pair in CONTACTS.items():
            inside = region(layout, top, pair) & ring
            sides = [0, 0, 0, 0]
            for shape in inside.each():
                centre = shape.bbox().center()
                if centre.x < inner.left:
                    sides[0] += 1
                elif centre.x > inner.right:
                    sides[1] += 1
                elif centre.y < inner.bottom:
                    sides[2] += 1
                elif centre.y > inner.top:
                    sides[3] += 1
            print("contacts %d %s %d %d %d %d" % (index, name, *sides))


if __name__ == "__main__":
    main(sys.argv)
