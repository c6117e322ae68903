# ---------------------------------------------------------------------------
# cam_word.py    one abecam word row, tiled from its cells
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import row        # noqa: E402
import bit_cells  # noqa: E402

# Left to right: sense, control, segment 1 (bit 3 next to M1, bit 0 at FOOT),
# then segment 2 (bit 15 at the far end of M2).
SEGMENT_1 = [3, 2, 1, 0]
SEGMENT_2 = list(range(4, 16))
END_WIDTH = 1.00

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------


def place(top, cell, x):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))


def end_cell(layout):
    """Ties the three Metal4 shields to VSS at the far end of the row."""
    cell = layout.create_cell("cam_word_end")
    row.frame(cell, END_WIDTH)
    row.shields(cell, 0, END_WIDTH / 2 + 0.145)

    # one Metal2 column from the rail, with a stack at each shield
    x = END_WIDTH / 2
    top = row.SHIELD_YS[-1]
    bit_cells.vline(cell, row.METAL2, x, -0.145, top + 0.145, bit_cells.COLUMN)
    bit_cells.rect(cell, row.VIA1, x, 0, bit_cells.VIA, bit_cells.VIA)
    for y in row.SHIELD_YS:
        bit_cells.rect(cell, row.METAL3, x, y, 0.29, 0.50)
        bit_cells.rect(cell, row.VIA2, x, y, bit_cells.VIA, bit_cells.VIA)
        bit_cells.rect(cell, row.VIA3, x, y, bit_cells.VIA, bit_cells.VIA)
    return cell


def bits(top, layout, x):
    """The sixteen bit cells from x; returns the origin of each bit."""
    xnor = bit_cells.draw_xnor(layout)
    xnor_foot = bit_cells.draw_xnor_foot(layout)
    xor = bit_cells.draw_xor(layout)
    origin = {}
    for slot, bit in enumerate(SEGMENT_1 + SEGMENT_2):
        origin[bit] = x + slot * bit_cells.PITCH
        cell = xnor_foot if bit == 0 else xnor if bit < 4 else xor
        place(top, cell, origin[bit])
    return origin


def column_ports(top, origin, suffix=""):
    middle = row.HEIGHT / 2
    for bit, x in origin.items():
        lines = {"BL": bit_cells.BL_X, "BLB": bit_cells.BLB_X}
        search = ("SLB", "SL") if bit < 4 else ("SL", "SLB")
        lines.update({search[0]: bit_cells.LEFT_X, search[1]: bit_cells.RIGHT_X})
        for name, offset in lines.items():
            row.label(top, row.METAL2, f"{name}{bit}{suffix}", x + offset, middle)


# ---------------------------------------------------------------------------
# Word
# ---------------------------------------------------------------------------


def draw(layout):
    import ml_ctrl   # noqa: E402
    import ml_sense  # noqa: E402

    sense = ml_sense.draw(layout)
    control = ml_ctrl.draw(layout)
    top = layout.create_cell("cam_word")

    place(top, sense, 0)
    control_x = ml_sense.WIDTH
    place(top, control, control_x)
    origin = bits(top, layout, control_x + ml_ctrl.WIDTH)
    end_x = origin[15] + bit_cells.PITCH
    place(top, end_cell(layout), end_x)
    row.row_end(top, 0, -1)
    row.row_end(top, end_x + END_WIDTH, 1)

    # ports
    column_ports(top, origin)
    row.label(top, row.METAL1, "WL", end_x - 0.10, sum(row.WL_STRAP) / 2)
    row.label(top, row.METAL2, "PRE", control_x + ml_ctrl.PRE_X, row.HEIGHT / 2)
    row.label(top, row.METAL2, "LCK", ml_sense.LCK_X, row.HEIGHT / 2)
    row.label(top, row.METAL3, "MATCH", 0.10, row.MATCH_Y)
    row.label(top, row.METAL1, "VDD", end_x / 2, row.HEIGHT)
    row.label(top, row.METAL1, "VSS", end_x / 2, 0)
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cam_word.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
