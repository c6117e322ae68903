# ---------------------------------------------------------------------------
# row.py    layers, frame and track plan of the cam_word row
# ---------------------------------------------------------------------------

import klayout.db as db

# layers (GDS layer, datatype)
NWELL = (31, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PSD = (14, 0)
BOUNDARY = (189, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# frame, um from the lower-left corner of each cell
HEIGHT = 6.00
VSS_RAIL = (0.00, 0.40)         # Metal1
SUB_TIE = (0.05, 0.35)          # P+ Activ under the VSS rail
SUB_PSD = (-0.20, 0.50)         # NMOS gates stay 0.30 above it
VDD_RAIL = (5.60, 6.00)         # Metal1
WELL_TIE = (5.65, 5.95)         # N+ Activ under the VDD rail
NWELL_Y = (3.40, 6.40)
PMOS_PSD = (3.40, 5.30)         # every PMOS lies inside; 0.35 clear of the well tie
NMOS_REGION = (0.80, 3.09)      # N+ Activ, 0.31 clear of the NWell
PMOS_REGION = (3.71, 5.00)      # P+ Activ, 0.31 inside the NWell, 0.30 of pSD over gates

# Tracks along the row, centre y, 0.20 wide, drawn by the word
# M2 and RM run on Metal4, 2.0 um apart with a VSS shield between them, so
# that RM is a copy of M2 in metal, length and spacing and neither kicks the
# other when both fall. M2 runs low, so that its risers stay short and away
# from the TAIL risers. TAIL falls by a full swing in every segment-1 hit and
# runs on Metal3, far up.
TRACK_WIDTH = 0.20
FOOT_Y = 1.05                   # Metal3, FOOT return, control to bit 0
M2_Y = 0.65                     # Metal4
SHIELD_TRACK_Y = 1.65           # Metal4, VSS, tied in the end cell
RM_Y = 2.65                     # Metal4
TAIL_Y = 5.05                   # Metal3

# Metal3 pads inside the control and sense cells only
SHIELD_Y = 1.55                 # VSS stub of the control cell, no track
RM_PAD_Y = 2.05
M2_PAD_Y = 3.05
ML_Y = 3.55                     # sense to control
MATCH_Y = 3.05                  # sense cell, left edge

# Metal1 chain pins at the cell edges, TOP left and BOT right; M1 at the control
CHAIN_Y = (0.80, 1.00)

# Tie strips stop 0.11 short of each side so that abutted strips keep the
# 0.21 Activ space, and NWell overhangs each side so that the row ends still
# enclose the well tie by 0.24.
TIE_INSET = 0.11
NWELL_OVERHANG = 0.15

CONT_SIZE = 0.16
CONT_PITCH = 0.34


def box(cell, layer, x1, y1, x2, y2):
    """A rectangle in um on a (layer, datatype) pair."""
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    """A port: pin shape marker and text on a metal, in um."""
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(text, x, y))


def frame(cell, width):
    """Rails, ties, wells and implant bands shared by every cell of the row."""
    box(cell, BOUNDARY, 0, 0, width, HEIGHT)

    # substrate side
    box(cell, METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(cell, ACTIV, TIE_INSET, SUB_TIE[0], width - TIE_INSET, SUB_TIE[1])
    box(cell, PSD, 0, SUB_PSD[0], width, SUB_PSD[1])

    # well side
    box(cell, METAL1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    box(cell, ACTIV, TIE_INSET, WELL_TIE[0], width - TIE_INSET, WELL_TIE[1])
    box(cell, NWELL, -NWELL_OVERHANG, NWELL_Y[0], width + NWELL_OVERHANG, NWELL_Y[1])
    box(cell, PSD, 0, PMOS_PSD[0], width, PMOS_PSD[1])

    # tie contacts, enclosed 0.07 by the tie Activ
    count = int((width - 2 * (TIE_INSET + 0.07) - CONT_SIZE) / CONT_PITCH) + 1
    start = (width - (count - 1) * CONT_PITCH - CONT_SIZE) / 2
    for index in range(count):
        x = start + index * CONT_PITCH
        for y1, y2 in (SUB_TIE, WELL_TIE):
            y = (y1 + y2 - CONT_SIZE) / 2
            box(cell, CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
