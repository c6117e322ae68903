# ---------------------------------------------------------------------------
# cam_pair.py    two word rows mirrored about their shared VSS rail
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import row       # noqa: E402
import cam_word  # noqa: E402

# Nets that every row of a pair or an array shares, labelled once
SHARED = ("BL", "BLB", "SL", "SLB", "PRE", "LCK", "VDD", "VSS")

# Row X0 is mirrored about the x axis and lifted by one row, so its VSS
# edge lies at y = H; row X1 sits above it unmirrored.
ROW_PLACES = (db.DTrans(db.DTrans.M0, db.DVector(0, row.HEIGHT)),
              db.DTrans(db.DVector(0, row.HEIGHT)))


# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------


def row_labels(word):
    """Port texts in the word's own top cell: (layer, text, x, y)."""
    layout = word.layout()
    found = []
    for layer in row.LABEL.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in word.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found.append((layer, text.string, text.x, text.y))
    if not found:
        raise ValueError(f"{word.name} carries no port labels")
    return found


def boundary(cell):
    """Extent of the prBoundary shapes under a cell, in um."""
    index = cell.layout().find_layer(*row.BOUNDARY)
    box = db.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(cell.layout().dbu)
    if box.empty():
        raise ValueError(f"{cell.name} has no prBoundary")
    return box


def place(top, child, places, rename):
    """Instances of child with its labels; rename(name, place) gives each label's
    name in top, or None where an earlier place has labelled that net."""
    labels = row_labels(child)
    for number, trans in enumerate(places):
        top.insert(db.DCellInstArray(child.cell_index(), trans))
        for layer, name, x, y in labels:
            name = rename(name, number)
            if name is None:
                continue
            point = trans * db.DPoint(x, y)
            top.shapes(top.layout().layer(*layer)).insert(db.DText(name, point.x, point.y))


def shared(name):
    return name.rstrip("0123456789") in SHARED


# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------


def draw(layout, word=None):
    word = word or cam_word.draw(layout)
    pair = layout.create_cell("cam_pair")

    def rename(name, number):
        if shared(name):
            return name if number == 1 else None
        return f"{name}{number}"

    place(pair, word, ROW_PLACES, rename)
    extent = boundary(word)
    row.box(pair, row.BOUNDARY, extent.left, 0, extent.right, 2 * row.HEIGHT)
    return pair


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cam_pair.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
