# ---------------------------------------------------------------------------
# probe_layout.py      Device centroids and end dummies from a built GDS
# ---------------------------------------------------------------------------
"""Usage: probe_layout.py GDS pair|res|mim NET [NET ...]

Prints one line per named net, "centroid NET X Y COUNT" (um, area weighted
over its gates, resistor bodies or MIM top plates), and one line per row of
devices, "row INDEX LEFT RIGHT", giving how many devices at each end of the
row belong to none of the named nets. For mim the rows are the rows of
capm units that hold a named unit, top to bottom, followed by such columns,
left to right, with LEFT counting from the top. Exits 1 on any error.
"""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "rpoly": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
STACK = ["li", "mcon", "m1", "via", "m2", "via2", "m3"]
MIM_LAYERS = {
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44),
}
MIM_LABELS = {"m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}


def fail(message):
    print("probe_layout: " + message, file=sys.stderr)
    sys.exit(1)


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError with the reason
        fail("cannot read %s: %s" % (path, error))
    if layout.top_cells() is None or len(layout.top_cells()) != 1:
        fail("%s must hold exactly one top cell" % path)
    return layout


def extract(path, kind):
    layout = read_layout(path)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = l2n.make_layer(layout.layer(layer, datatype), name)
    for name, (layer, datatype) in LABELS.items():
        regions[name + "_label"] = l2n.make_text_layer(layout.layer(layer, datatype), name + "_label")

    if kind == "pair":
        devices = regions["poly"] & regions["diff"]
        rows = regions["diff"]
        source_drain = regions["diff"] - regions["poly"]
        l2n.register(source_drain, "source_drain")
        l2n.connect(source_drain)
        l2n.connect(source_drain, regions["licon"])
    else:
        devices = regions["poly"] & regions["rpoly"]
        rows = None
    l2n.register(devices, "devices")

    l2n.connect(devices)
    l2n.connect(devices, regions["poly"])
    for name in ("poly", "tap", "licon"):
        l2n.connect(regions[name])
    l2n.connect(regions["poly"], regions["licon"])
    l2n.connect(regions["tap"], regions["licon"])
    l2n.connect(regions["licon"], regions["li"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[upper])
        l2n.connect(regions[lower], regions[upper])
    for name in LABELS:
        l2n.connect(regions[name], regions[name + "_label"])
    l2n.extract_netlist()
    return layout, l2n, devices, rows


def extract_mim(path):
    layout = read_layout(path)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name, (layer, datatype) in MIM_LAYERS.items():
        regions[name] = l2n.make_layer(layout.layer(layer, datatype), name)
    for name, (layer, datatype) in MIM_LABELS.items():
        regions[name + "_label"] = l2n.make_text_layer(layout.layer(layer, datatype), name + "_label")

    # Magic writes mimcc as via3 cuts over capm. Those join the top plate to
    # met4, the others met3 to met4, and capm never touches met3.
    plates = regions["capm"]
    contacts = regions["via3"] & plates
    vias = regions["via3"] - plates
    l2n.register(contacts, "mimcc")
    l2n.register(vias, "via3_plain")
    for region in (plates, contacts, vias, regions["m3"], regions["m4"],
                   regions["via4"], regions["m5"]):
        l2n.connect(region)
    l2n.connect(plates, contacts)
    l2n.connect(contacts, regions["m4"])
    l2n.connect(regions["m3"], vias)
    l2n.connect(vias, regions["m4"])
    l2n.connect(regions["m4"], regions["via4"])
    l2n.connect(regions["via4"], regions["m5"])
    for name in MIM_LABELS:
        l2n.connect(regions[name], regions[name + "_label"])
    l2n.extract_netlist()
    return layout, l2n, plates


# Rows of units by centre y, top first, then columns by centre x
def grid_lines(boxes, named):
    lines = []
    for axis in ("y", "x"):
        groups = {}
        for box in boxes:
            key = box.center().y if axis == "y" else box.center().x
            groups.setdefault(key, []).append(box)
        keys = sorted(groups, reverse=(axis == "y"))
        for key in keys:
            group = groups[key]
            if axis == "y":
                group.sort(key=lambda b: b.center().x)
            else:
                group.sort(key=lambda b: -b.center().y)
            flags = [(b.left, b.bottom, b.right, b.top) in named for b in group]
            if True in flags:
                lines.append(flags)
    if not lines:
        fail("no unit belongs to a named net")
    return lines


def net_names(l2n):
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(l2n.internal_layout().top_cell().name)
    names = {}
    for net in circuit.each_net():
        # a resistor leg joins the labels of both its ends, as "a1,a2"
        for name in (net.name or "").split(","):
            if name:
                names.setdefault(name, []).append(net)
    return circuit, names


def main(argv):
    if len(argv) < 4 or argv[2] not in ("pair", "res", "mim"):
        fail("usage: probe_layout.py GDS pair|res|mim NET [NET ...]")
    path, kind, wanted = argv[1], argv[2], argv[3:]
    if kind == "mim":
        layout, l2n, devices = extract_mim(path)
        rows = None
    else:
        layout, l2n, devices, rows = extract(path, kind)
    circuit, names = net_names(l2n)
    dbu = layout.dbu

    # every device polygon with the named net it belongs to
    owner = []
    for name in wanted:
        if name not in names:
            fail("no net labelled %s" % name)
        total_area = 0.0
        sum_x = sum_y = 0.0
        count = 0
        for net in names[name]:
            shapes = l2n.shapes_of_net(net, devices, True)
            for polygon in shapes.each():
                area = polygon.area() * dbu * dbu
                box = polygon.bbox()
                sum_x += area * box.center().x * dbu
                sum_y += area * box.center().y * dbu
                total_area += area
                count += 1
                owner.append((box.center().x, box.center().y, box, name))
        if count == 0:
            fail("net %s holds no device" % name)
        print("centroid %s %.4f %.4f %d" % (name, sum_x / total_area, sum_y / total_area, count))

    # rows: each diffusion strip, or the one row of resistor bodies
    named = {(b.left, b.bottom, b.right, b.top): n for _, _, b, n in owner}
    all_devices = [p.bbox() for p in devices.each()]
    if kind == "mim":
        for index, flags in enumerate(grid_lines(all_devices, named)):
            left = flags.index(True)
            right = list(reversed(flags)).index(True)
            print("row %d %d %d" % (index, left, right))
        return
    if rows is None:
        groups = [all_devices]
    else:
        groups = []
        for strip in rows.merged().each():
            inside = [b for b in all_devices if strip.bbox().contains(b.center())]
            if inside:
                groups.append(inside)
        groups.sort(key=lambda g: min(b.left for b in g))
    for index, group in enumerate(groups):
        group.sort(key=lambda b: b.center().x)
        flags = [(b.left, b.bottom, b.right, b.top) in named for b in group]
        if True not in flags:
            fail("row %d holds no device of a named net" % index)
        left = flags.index(True)
        right = list(reversed(flags)).index(True)
        print("row %d %d %d" % (index, left, right))


if __name__ == "__main__":
    main(sys.argv)
