# ---------------------------------------------------------------------------
# render.py      Picture of a built GDS for the documents
# ---------------------------------------------------------------------------
"""Usage: render.py GDS PNG [WIDTH HEIGHT]

Draws the metals, MIM plates, wells and diffusion of the top cell of GDS,
with the name of each placed cell over it and a line naming this script
and GDS below it, into PNG of at most WIDTH by HEIGHT pixels (1000 by 800
by default). Exits 1 on any error.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LIMIT = (1000, 800)

# layer, datatype, fill, frame, dither pattern (0 solid, 1 hollow, 2 dotted)
LAYERS = [
    ((64, 18), "#d8c8f0", "#a090c0", 1),
    ((64, 20), "#f4f0d8", "#c8c090", 0),
    ((65, 20), "#b0e0b0", "#60a060", 0),
    ((65, 44), "#e0c8a0", "#b09060", 0),
    ((66, 20), "#f08080", "#c05050", 0),
    ((68, 20), "#80a8e0", "#5078b0", 0),
    ((69, 20), "#e0a0e0", "#a060a0", 0),
    ((70, 20), "#a0d8d8", "#50a0a0", 0),
    ((89, 44), "#f0d070", "#c0a040", 0),
    ((71, 20), "#9090d0", "#6060a0", 0),
    ((72, 20), "#d0b090", "#907050", 0),
]
TEXT = (1000, 0)


def fail(message):
    print("render: " + message, file=sys.stderr)
    sys.exit(1)


def label(cell, layer, words, x, y):
    """Words centred on x, y in um, drawn by the view in its own font."""
    text = db.DText(words, db.DTrans(db.DVector(x, y)))
    text.halign = 1
    text.valign = 1
    cell.shapes(layer).insert(text)


def main(argv):
    if len(argv) not in (3, 5):
        fail("usage: render.py GDS PNG [WIDTH HEIGHT]")
    gds, png = argv[1], argv[2]
    try:
        width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else LIMIT
    except ValueError:
        fail("width and height must be whole numbers: %s" % " ".join(argv[3:]))
    if not (0 < width <= LIMIT[0] and 0 < height <= LIMIT[1]):
        fail("a picture is at most %d by %d pixels" % LIMIT)
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:  # a missing or garbled file
        fail("cannot read %s: %s" % (gds, error))
    if len(layout.top_cells()) != 1:
        fail("%s must hold exactly one top cell" % gds)
    top = layout.top_cell()
    outline = top.dbbox()
    if outline.empty():
        fail("%s draws nothing" % gds)

    # the GDS labels give way to the cell names over the placed cells; a
    # band below the drawing, some 24 pixels tall, holds the source line
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(shape)
    words = layout.layer(*TEXT)
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith(top.name + "_"):
            name = name[len(top.name) + 1:]
        centre = instance.dbbox().center()
        label(top, words, name, centre.x, centre.y)
    band = 24.0 * outline.width() / width
    frame = db.DBox(outline.left, outline.bottom - band, outline.right, outline.top)
    label(top, words, "written by layout/render.py from %s" % gds, frame.center().x, outline.bottom - band / 2.0)
    height = min(height, int(width * frame.height() / frame.width()) + 8)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    index = view.show_layout(layout, False)
    view.max_hier()
    for (pair, fill, edge, dither) in LAYERS + [(TEXT, "#000000", "#000000", 0)]:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@%d" % (pair[0], pair[1], index + 1)
        node.fill_color = int(fill[1:], 16)
        node.frame_color = int(edge[1:], 16)
        node.dither_pattern = dither
        node.transparent = pair != TEXT
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(frame.enlarged(outline.width() * 0.005))
    try:
        view.save_image(png, width, height)
    except Exception as error:
        fail("cannot write %s: %s" % (png, error))
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail("no picture written to %s" % png)
    print("rendered %s: %d bytes" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main(sys.argv)
