# ---------------------------------------------------------------------------
# cam_word.py    one abecam word row, tiled from its cells
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import row       # noqa: E402
import bit_cells  # noqa: E402
import ml_ctrl   # noqa: E402
import ml_sense  # noqa: E402

# Left to right: sense, control, segment 1 (bit 3 next to M1, bit 0 at FOOT),
# then segment 2 (bit 15 at the far end of M2).
SEGMENT_1 = [3, 2, 1, 0]
SEGMENT_2 = list(range(4, 16))
TRACK_START = 0.50          # tracks begin this far inside the control cell
END_WIDTH = 1.00

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------


def place(top, cell, x):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))


def band_extent(cell, layer, y):
    """x range of the cell's shapes on a layer that cross height y."""
    index = cell.layout().layer(*layer)
    probe = db.DBox(-1e3, y - 0.01, 1e3, y + 0.01)
    boxes = []
    region = db.Region(cell.begin_shapes_rec(index)) & db.Region(probe.to_itype(cell.layout().dbu))
    for polygon in region.each():
        boxes.append(polygon.bbox().to_dtype(cell.layout().dbu))
    if not boxes:
        raise ValueError(f"{cell.name} has nothing on {layer} at y = {y}")
    return min(box.left for box in boxes), max(box.right for box in boxes)


def track(top, y, x1, x2, layer=row.METAL3):
    half = row.TRACK_WIDTH / 2
    row.box(top, layer, x1, y - half, x2, y + half)


def port(top, layer, name, x, y):
    row.label(top, layer, name, x, y)


def end_cell(layout):
    """Ties and a VSS stack up to the Metal4 shield, at the far end of the row."""
    cell = layout.create_cell("cam_word_end")
    row.frame(cell, END_WIDTH)
    x = END_WIDTH / 2
    y = row.SHIELD_TRACK_Y
    row.box(cell, row.METAL2, x - 0.10, 0.055, x + 0.10, y + 0.145)
    row.box(cell, row.METAL1, x - 0.18, 0.07, x + 0.18, 0.33)
    row.box(cell, row.METAL3, x - 0.145, y - 0.40, x + 0.145, y + 0.145)
    for layer, cut_y in ((row.VIA1, 0.20), (row.VIA2, y - 0.25), (row.VIA3, y)):
        row.box(cell, layer, x - 0.095, cut_y - 0.095, x + 0.095, cut_y + 0.095)
    return cell


# ---------------------------------------------------------------------------
# Word
# ---------------------------------------------------------------------------


def draw(layout):
    sense = ml_sense.draw(layout)
    control = ml_ctrl.draw(layout)
    xnor = bit_cells.draw_xnor(layout)
    xnor_foot = bit_cells.draw_xnor_foot(layout)
    xor = bit_cells.draw_xor(layout)
    top = layout.create_cell("cam_word")

    # cells
    place(top, sense, 0)
    control_x = ml_sense.WIDTH
    place(top, control, control_x)
    bits_x = control_x + ml_ctrl.WIDTH
    bit_x = {}
    for slot, bit in enumerate(SEGMENT_1 + SEGMENT_2):
        bit_x[bit] = bits_x + slot * bit_cells.PITCH
        cell = xnor_foot if bit == 0 else xnor if bit < 4 else xor
        place(top, cell, bit_x[bit])
    end_x = bits_x + 16 * bit_cells.PITCH
    track_x = bits_x - TRACK_START

    # row tracks
    # RM is drawn as an exact copy of M2 (same metal, span and spacing) so that
    # its extracted load follows M2 at every corner. Both leave the control
    # cell's Metal3 pads on Metal4 and step to their heights.
    control_right = bits_x
    for pad_y, y, x in ((row.M2_PAD_Y, row.M2_Y, control_right - 1.10),
                        (row.RM_PAD_Y, row.RM_Y, control_right - 0.30)):
        row.box(top, row.VIA3, x - 0.095, pad_y - 0.095, x + 0.095, pad_y + 0.095)
        half = row.TRACK_WIDTH / 2
        row.box(top, row.METAL4, x - half, min(y, pad_y) - half - 0.045, x + half,
                max(y, pad_y) + half + 0.045)
        track(top, y, x - half, end_x, row.METAL4)
    track(top, row.TAIL_Y, track_x, end_x)

    # shield between M2 and RM, tied to VSS in the end cell
    place(top, end_cell(layout), end_x)
    track(top, row.SHIELD_TRACK_Y, control_right + 0.05, end_x + END_WIDTH / 2 + 0.145,
          row.METAL4)
    _, foot_right = band_extent(xnor_foot, row.METAL3, row.FOOT_Y)
    track(top, row.FOOT_Y, track_x, bit_x[0] + foot_right)

    # ports
    middle = row.HEIGHT / 2
    for bit in range(16):
        lines = bit_cells.XNOR_COLUMNS if bit < 4 else bit_cells.XOR_COLUMNS
        for name, x in lines.items():
            port(top, row.METAL2, f"{name}{bit}", bit_x[bit] + x, middle)
    port(top, row.METAL1, "WL", bit_x[15] + bit_cells.WL_CONTACT[0], bit_cells.WL_CONTACT[1])
    port(top, row.METAL2, "PRE", control_x + ml_ctrl.PRE_X, middle)
    port(top, row.METAL2, "LCK", ml_sense.LCK_X, middle)
    port(top, row.METAL3, "MATCH", 0.10, row.MATCH_Y)
    port(top, row.METAL1, "VDD", end_x / 2, sum(row.VDD_RAIL) / 2)
    port(top, row.METAL1, "VSS", end_x / 2, sum(row.VSS_RAIL) / 2)
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cam_word.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
