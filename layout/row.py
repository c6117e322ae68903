# ---------------------------------------------------------------------------
# row.py    layers, frame and track plan of the cam_word row
# ---------------------------------------------------------------------------

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

NWELL    = (31, 0)
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
PSD      = (14, 0)
BOUNDARY = (189, 0)
PIN   = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# ---------------------------------------------------------------------------
# Frame, um from the lower-left corner of every cell
# ---------------------------------------------------------------------------

# The row is the tile of the array: pairs share the VSS edge (y = 0) and meet
# the next pair at the VDD edge (y = HEIGHT), each mirrored about the shared
# edge. Every band below that reaches an edge is symmetric about it, so that
# the mirrored row overlaps it exactly.
HEIGHT       = 5.70

VSS_RAIL     = (-0.11, 0.11)    # Metal1; thin, the word-line strap runs 0.18 above
SUB_TIE      = (-0.15, 0.15)    # P+ Activ, edge to edge
SUB_PSD      = (-0.18, 0.18)    # NMOS gates stay 0.30 above it
VDD_RAIL     = (HEIGHT - 0.20, HEIGHT + 0.20)   # Metal1
WELL_TIE     = (HEIGHT - 0.15, HEIGHT + 0.15)   # N+ Activ, edge to edge
NWELL_Y      = (3.05, 2 * HEIGHT - 3.05)        # one well for both rows of a VDD edge
PMOS_PSD     = (3.05, HEIGHT - 0.25)            # stops 0.10 short of the well tie

# Where devices may go. Gates keep 0.30 from pSD, N+ Activ 0.31 from NWell,
# P+ Activ 0.31 inside it and 0.18 inside its pSD band.
NMOS_REGION  = (0.36, 2.74)     # N+ Activ
NMOS_GATES   = (0.48, 2.75)
PMOS_REGION  = (3.36, 5.27)     # P+ Activ
PMOS_GATES   = (3.35, 5.15)

CONT_SIZE    = 0.16
CONT_PITCH   = 0.34
TIE_MARGIN   = 0.09             # tie contacts keep this far from a cell side

# A row end needs NWell past the well tie (NW.e) and pSD past the substrate
# tie (pSD.c1); the tiler draws these beyond the first and last cell.
END_NWELL    = 0.30
END_PSD      = 0.10

# ---------------------------------------------------------------------------
# Tracks along the row, centre y, drawn edge to edge by every cell they cross
# ---------------------------------------------------------------------------

# Metal4 carries only M2, RM and their VSS shields, evenly spaced, so that RM
# sees what M2 sees. The shield on the VSS edge lies between the M2 tracks of
# a pair. The shields are tied to VSS in the end cell.
TRACK_WIDTH  = 0.20
TRACK_PITCH  = 0.78
SHIELD_YS    = (0.00, 1.56, 3.12)   # Metal4, VSS
M2_Y         = 0.78                 # Metal4
RM_Y         = 2.34                 # Metal4

# Metal3. TAIL and RMX lie clear of the Metal4 group and are offset by the same
# step as RM from M2, so that every RM and RMX riser is a copy of its M2 or
# TAIL riser moved by (RISER_STEP, RM_Y - M2_Y). FOOT lies under the middle
# shield, where it couples M2 and RM alike.
FOOT_Y       = 1.56                 # Metal3, segment 1 only
TAIL_Y       = 3.72                 # Metal3
RMX_Y        = 5.28                 # Metal3
RISER_STEP   = 0.51

# Metal1
WL_STRAP     = (0.29, 0.45)         # bit cells only, contacted to the access gates
CHAIN_Y      = (3.38, 3.54)         # TOP at the left side of an XNOR cell, BOT at the right

# ---------------------------------------------------------------------------
# Interface of the control and sense cells
# ---------------------------------------------------------------------------

# ml_ctrl meets bit 3 at its right side. There M2, RM, TAIL, RMX and FOOT
# leave it on their tracks above, M1 leaves on the chain band (CHAIN_Y), and
# the shields run through. Within CTRL_KEEPOUT of that side ml_ctrl draws
# nothing else: bit 3 has Activ 0.10, Metal1 0.07 and Metal2 0.20 from it,
# and the word-line strap and the chain band touch it.
CTRL_KEEPOUT = 0.25
ML_Y         = 4.50                 # Metal3, ml_ctrl to ml_sense
MATCH_Y      = 2.70                 # Metal3, ml_sense at the left end of the row


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def box(cell, layer, x1, y1, x2, y2):
    """A rectangle in um on a (layer, datatype) pair."""
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    """A port text on a metal, in um."""
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(text, x, y))


def frame(cell, width):
    """Boundary, rails, ties, wells and implant bands of one cell."""
    box(cell, BOUNDARY, 0, 0, width, HEIGHT)

    # substrate side
    box(cell, METAL1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(cell, ACTIV, 0, SUB_TIE[0], width, SUB_TIE[1])
    box(cell, PSD, 0, SUB_PSD[0], width, SUB_PSD[1])

    # well side
    box(cell, METAL1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    box(cell, ACTIV, 0, WELL_TIE[0], width, WELL_TIE[1])
    box(cell, NWELL, 0, NWELL_Y[0], width, NWELL_Y[1])
    box(cell, PSD, 0, PMOS_PSD[0], width, PMOS_PSD[1])

    # tie contacts, on the edges
    count = int((width - 2 * TIE_MARGIN - CONT_SIZE) / CONT_PITCH + 1e-6) + 1
    start = (width - (count - 1) * CONT_PITCH - CONT_SIZE) / 2
    for index in range(count):
        x = start + index * CONT_PITCH
        for y in (0, HEIGHT):
            box(cell, CONT, x, y - CONT_SIZE / 2, x + CONT_SIZE, y + CONT_SIZE / 2)


def track(cell, layer, y, x1, x2):
    half = TRACK_WIDTH / 2
    box(cell, layer, x1, y - half, x2, y + half)


def shields(cell, x1, x2):
    """The three Metal4 VSS shields between x1 and x2."""
    for y in SHIELD_YS:
        track(cell, METAL4, y, x1, x2)


def row_end(cell, x, side):
    """Well and implant beyond a row end at x; side is -1 (left) or +1."""
    outer = x + side * END_NWELL
    box(cell, NWELL, min(x, outer), NWELL_Y[0], max(x, outer), NWELL_Y[1])
    outer = x + side * END_PSD
    box(cell, PSD, min(x, outer), SUB_PSD[0], max(x, outer), SUB_PSD[1])
