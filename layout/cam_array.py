# ---------------------------------------------------------------------------
# cam_array.py    sixteen word rows as eight stacked pairs
# ---------------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import row       # noqa: E402
import cam_pair  # noqa: E402

PAIRS = 8

# A pair has VDD on both outer edges, so stacked pairs meet mirrored about VDD.
PAIR_PLACES = [db.DTrans(db.DVector(0, 2 * row.HEIGHT * number)) for number in range(PAIRS)]


def draw(layout, pair=None):
    pair = pair or cam_pair.draw(layout)
    array = layout.create_cell("cam_array")

    def rename(name, number):
        if cam_pair.shared(name):
            return name if number == 0 else None
        base, index = re.fullmatch(r"(\D+)(\d)", name).groups()
        return f"{base}{2 * number + int(index)}"

    cam_pair.place(array, pair, PAIR_PLACES, rename)
    extent = cam_pair.boundary(pair)
    row.box(array, row.BOUNDARY, extent.left, 0, extent.right, 2 * row.HEIGHT * PAIRS)
    return array


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cam_array.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
