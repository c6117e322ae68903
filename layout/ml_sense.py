# ---------------------------------------------------------------------------
# ml_sense.py    sense inverter and match latch layout
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import row  # noqa: E402

# ---------------------------------------------------------------------------
# Sizes, um
# ---------------------------------------------------------------------------

WIDTH        = 5.98

CONT         = row.CONT_SIZE
DIFF_PAD     = 0.30                # Activ around a source or drain contact
POLY_PAD     = 0.30                # GatPoly around a gate contact
GATE_CAP     = 0.18
VIA          = 0.19
VIA_CAP      = 0.05
VIA_SIDE     = 0.01
CONT_CAP     = 0.05
STRAP        = 0.20                # Metal2 drain straps and the LCK line
TRACK        = VIA + 2 * VIA_SIDE  # Metal1 tracks between the rows
PAD_LENGTH   = 0.80                # Metal3 edge pins

N_BOTTOM     = row.NMOS_GATES[0]     # channels start 0.30 clear of the substrate tie pSD
P_TOP        = row.PMOS_GATES[1]
N_CONT_Y     = N_BOTTOM + DIFF_PAD / 2
P_CONT_Y     = P_TOP - DIFF_PAD / 2

# Drain pads reach away from the tracks to meet the Metal1 area rule.
N_PAD_BOTTOM = 0.30
P_PAD_TOP    = 5.32

# ---------------------------------------------------------------------------
# Columns, x of centre
# ---------------------------------------------------------------------------

# P+ diffusion keeps 0.18 from both sides. The NWell past the left side,
# where the row starts, comes from the row end.

# source and drain contacts
LCKB_X       = 0.33
LCK_X        = 0.90                # clock inverter rails, under the LCK line
QB_X         = 1.47
MATCH_X      = 1.98
LATCH_X      = 2.49                # output and feedback inverter rails
QF_X         = 3.06
Q_X          = 3.63
HIT_X        = 4.20
SENSE_X      = 4.71                # sense inverter and keeper rails
ML_X         = 5.65

# gates
CLOCK_GATE   = 0.615
Q_GATE       = 1.185
OUT_GATE     = 2.235
BACK_GATE    = 2.775
HOLD_GATE    = 3.345
PASS_GATE    = 3.915
SENSE_GATE   = 4.455
KEEP_GATE    = 5.18

RAILS        = (LCK_X, LATCH_X, SENSE_X)

# ---------------------------------------------------------------------------
# Metal1 tracks between the rows: centre y, Via1 landings on straps
# ---------------------------------------------------------------------------

# The two transmission gates take their clocks in opposite rows, so their
# gate columns are cut between the rows. LCK joins the pieces in the middle,
# and LCKB needs one track below it and one above.
TRACKS = {
    "lckb_low":  (1.10, [LCKB_X]),
    "qb":        (1.55, [QB_X]),
    "lck":       (2.00, [LCK_X]),
    "q":         (2.45, [Q_X]),
    "lckb_high": (2.90, [LCKB_X]),
    "hit":       (3.35, [HIT_X]),
    "ml":        (3.80, [ML_X]),
}

ML_Y         = row.ML_Y
MATCH_Y      = row.MATCH_Y

# ---------------------------------------------------------------------------
# Devices: side, gate x, l, w, contacts, gate track
# ---------------------------------------------------------------------------

DEVICES = {
    "XCN": ("n", CLOCK_GATE, 0.13, 0.15, LCKB_X,  LCK_X,   "lck"),
    "XCP": ("p", CLOCK_GATE, 0.13, 0.30, LCKB_X,  LCK_X,   "lck"),
    "XQN": ("n", Q_GATE,     0.13, 0.15, LCK_X,   QB_X,    "q"),
    "XQP": ("p", Q_GATE,     0.13, 0.30, LCK_X,   QB_X,    "q"),
    "XON": ("n", OUT_GATE,   0.13, 0.30, MATCH_X, LATCH_X, "qb"),
    "XOP": ("p", OUT_GATE,   0.13, 0.60, MATCH_X, LATCH_X, "qb"),
    "XFN": ("n", BACK_GATE,  0.13, 0.15, LATCH_X, QF_X,    "qb"),
    "XFP": ("p", BACK_GATE,  0.13, 0.15, LATCH_X, QF_X,    "qb"),
    "XGN": ("n", HOLD_GATE,  0.13, 0.15, QF_X,    Q_X,     "lckb_low"),
    "XGP": ("p", HOLD_GATE,  0.13, 0.15, QF_X,    Q_X,     "lck"),
    "XIN": ("n", PASS_GATE,  0.13, 0.20, Q_X,     HIT_X,   "lck"),
    "XIP": ("p", PASS_GATE,  0.13, 0.20, Q_X,     HIT_X,   "lckb_high"),
    "XSN": ("n", SENSE_GATE, 0.13, 0.30, HIT_X,   SENSE_X, "ml"),
    "XSP": ("p", SENSE_GATE, 0.13, 0.30, HIT_X,   SENSE_X, "ml"),
    "XKP": ("p", KEEP_GATE,  0.50, 0.15, SENSE_X, ML_X,    "hit"),
}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def square(cell, layer, x, y, size):
    row.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw(layout):
    layout.dbu = 0.001
    cell = layout.create_cell("ml_sense")
    row.frame(cell, WIDTH)

    contacts = set()
    gate_contacts = set()
    for side, gate, length, width, left, right, track in DEVICES.values():
        track_y = TRACKS[track][0]
        if side == "n":
            y1, y2 = N_BOTTOM, N_BOTTOM + width
            poly = (N_BOTTOM - GATE_CAP, track_y + POLY_PAD / 2)
        else:
            y1, y2 = P_TOP - width, P_TOP
            poly = (track_y - POLY_PAD / 2, P_TOP + GATE_CAP)

        # channel and its diffusion
        row.box(cell, row.ACTIV, left - DIFF_PAD / 2, y1, right + DIFF_PAD / 2, y2)
        row.box(cell, row.GATPOLY, gate - length / 2, poly[0], gate + length / 2, poly[1])
        contacts.add((left, side))
        contacts.add((right, side))

        gate_contacts.add((gate, max(POLY_PAD, length), track_y))

    # gate contacts on their tracks
    for x, pad, y in gate_contacts:
        row.box(cell, row.GATPOLY, x - pad / 2, y - POLY_PAD / 2, x + pad / 2, y + POLY_PAD / 2)
        square(cell, row.CONT, x, y, CONT)

    # source and drain contacts
    straps = {}
    for x, side in contacts:
        y = N_CONT_Y if side == "n" else P_CONT_Y
        square(cell, row.ACTIV, x, y, DIFF_PAD)
        square(cell, row.CONT, x, y, CONT)

        # rail stubs
        if x in RAILS:
            if side == "n":
                row.box(cell, row.METAL1, x - CONT / 2, row.VSS_RAIL[1],
                        x + CONT / 2, y + CONT / 2 + CONT_CAP)
            else:
                row.box(cell, row.METAL1, x - CONT / 2, y - CONT / 2 - CONT_CAP,
                        x + CONT / 2, row.VDD_RAIL[0])
            continue

        # drain pads
        if side == "n":
            row.box(cell, row.METAL1, x - TRACK / 2, N_PAD_BOTTOM,
                    x + TRACK / 2, y + VIA / 2 + VIA_CAP)
        else:
            row.box(cell, row.METAL1, x - TRACK / 2, y - VIA / 2 - VIA_CAP,
                    x + TRACK / 2, P_PAD_TOP)
        square(cell, row.VIA1, x, y, VIA)
        straps.setdefault(x, []).append(y)

    # tracks
    for name, (y, landings) in TRACKS.items():
        ends = [gate for (_, gate, _, _, _, _, track) in DEVICES.values() if track == name]
        ends += landings
        reach = VIA / 2 + VIA_CAP
        row.box(cell, row.METAL1, min(ends) - reach, y - TRACK / 2,
                max(ends) + reach, y + TRACK / 2)
        for x in landings:
            square(cell, row.VIA1, x, y, VIA)
            straps.setdefault(x, []).append(y)

    # edge pins on Metal3
    straps[ML_X].append(ML_Y)
    straps[MATCH_X].append(MATCH_Y)
    for x, y, x1, x2 in ((ML_X, ML_Y, WIDTH - PAD_LENGTH, WIDTH),
                         (MATCH_X, MATCH_Y, 0.0, MATCH_X + VIA / 2 + VIA_CAP)):
        square(cell, row.VIA2, x, y, VIA)
        row.box(cell, row.METAL3, x1, y - row.TRACK_WIDTH / 2, x2, y + row.TRACK_WIDTH / 2)

    # Metal2 straps and the LCK line
    for x, ys in straps.items():
        if x == LCK_X:
            continue
        row.box(cell, row.METAL2, x - STRAP / 2, min(ys) - VIA / 2 - VIA_CAP,
                x + STRAP / 2, max(ys) + VIA / 2 + VIA_CAP)
    row.box(cell, row.METAL2, LCK_X - STRAP / 2, 0.0, LCK_X + STRAP / 2, row.HEIGHT)

    # ports
    row.label(cell, row.METAL1, "VSS", WIDTH / 2, sum(row.VSS_RAIL) / 2)
    row.label(cell, row.METAL1, "VDD", WIDTH / 2, sum(row.VDD_RAIL) / 2)
    row.label(cell, row.METAL2, "LCK", LCK_X, row.HEIGHT / 2)
    row.label(cell, row.METAL3, "ML", WIDTH - PAD_LENGTH / 2, ML_Y)
    row.label(cell, row.METAL3, "MATCH", MATCH_X / 2, MATCH_Y)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    draw(layout)
    layout.write(sys.argv[1])
