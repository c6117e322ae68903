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
END_WIDTH = 2.40

# End cell, x from its left side. Each RMX trim finger is (x, bottom); the
# first faces the VSS strap, the last the VDD strap, the middle one both.
VSS_STRAP_X     = 0.91
VDD_STRAP_X     = 1.73
TRIM_VDD_BOTTOM = 3.40
TRIM_FINGERS    = [(0.50, 4.10), (1.32, 3.40), (2.14, 4.00)]

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------


def place(top, cell, x):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))


def end_cell(layout):
    """Supply straps, shield ties and the RMX trim at the far end of the row."""
    cell = layout.create_cell("cam_word_end")
    row.frame(cell, END_WIDTH)
    half = bit_cells.COLUMN / 2
    end = bit_cells.VIA / 2 + 0.05
    row.shields(cell, 0, VSS_STRAP_X + end)

    # supply straps, edge to edge, each with its via centred on its own rail
    for x, rail_y in ((VSS_STRAP_X, 0), (VDD_STRAP_X, row.HEIGHT)):
        bit_cells.vline(cell, row.METAL2, x, -end, row.HEIGHT + end, bit_cells.COLUMN)
        bit_cells.rect(cell, row.VIA1, x, rail_y, bit_cells.VIA, bit_cells.VIA)

    # VSS strap to the three shields, with a Metal3 column beside the trim
    column_top = row.RMX_Y - row.TRACK_WIDTH / 2 - 0.21
    bit_cells.vline(cell, row.METAL3, VSS_STRAP_X, -0.25, column_top, bit_cells.COLUMN)
    for y in row.SHIELD_YS:
        bit_cells.rect(cell, row.VIA2, VSS_STRAP_X, y, bit_cells.VIA, bit_cells.VIA)
        bit_cells.rect(cell, row.VIA3, VSS_STRAP_X, y, bit_cells.VIA, bit_cells.VIA)

    # RMX trim. The TAIL riser runs over the substrate and its track crosses
    # the compare columns, while the RMX riser runs over the well, so RMX is
    # short of TAIL's load; fingers on Metal2 and Metal3 make it up against the
    # straps. Re-tune the finger bottoms on the extracted row after any change.
    bit_cells.vline(cell, row.METAL3, VDD_STRAP_X, TRIM_VDD_BOTTOM, column_top, bit_cells.COLUMN)
    for y in (TRIM_VDD_BOTTOM + end, column_top - end):
        bit_cells.rect(cell, row.VIA2, VDD_STRAP_X, y, bit_cells.VIA, bit_cells.VIA)
    row.track(cell, row.METAL3, row.RMX_Y, 0, TRIM_FINGERS[-1][0] + half)
    for x, bottom in TRIM_FINGERS:
        for layer in (row.METAL2, row.METAL3):
            bit_cells.vline(cell, layer, x, bottom, row.RMX_Y + end, bit_cells.COLUMN)
        bit_cells.rect(cell, row.VIA2, x, row.RMX_Y, bit_cells.VIA, bit_cells.VIA)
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
