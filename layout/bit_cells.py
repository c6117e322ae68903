# ---------------------------------------------------------------------------
# bit_cells.py    XNOR and XOR CAM bit cells at one pitch
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import row  # noqa: E402

# ---------------------------------------------------------------------------
# Sizes, um
# ---------------------------------------------------------------------------

PITCH        = 5.40

STORE_W      = 0.30          # pull-downs and access devices
PULLUP_W     = 0.15
GATE_W       = 0.15          # transmission gates
CHAIN_W      = 0.50
PULLDOWN_W   = 0.20
PULLDOWN_L   = 0.18
LENGTH       = 0.13

CONT         = row.CONT_SIZE
PAD          = 0.30          # Activ or GatPoly around a contact
CAP          = 0.18          # gate end cap
VIA          = 0.19
VIA_END      = 0.05
LINE         = 0.20          # Metal1 and Metal2 lines
STEP         = 0.285         # contact to gate centre
VIA_PAD      = (0.36, 0.26)  # Metal1 under Via1
RISER_MIN    = 0.72          # Metal2 area at 0.20 wide
UPPER_OFFSET = 0.40          # Via3 left of its Via2, away from the TAIL riser

# ---------------------------------------------------------------------------
# Columns, x of centre
# ---------------------------------------------------------------------------

# storage: BL, WL gate, D, gate DB, VSS/VDD, gate D, DB, WL gate, BLB
STORE = [0.40 + index * STEP for index in range(9)]
BL_X, D_X, RAIL_X, DB_X, BLB_X = STORE[0], STORE[2], STORE[4], STORE[6], STORE[8]
WL_GATES = (STORE[1], STORE[7])
GATE_DB_X, GATE_D_X = STORE[3], STORE[5]

# compare: line, gate, C, gate, line
COMPARE = [3.91 + index * STEP for index in range(5)]
LEFT_X, GATE_LEFT_X, C_X, GATE_RIGHT_X, RIGHT_X = COMPARE

XOR_COLUMNS  = {"BL": BL_X, "BLB": BLB_X, "SL": LEFT_X, "SLB": RIGHT_X}
XNOR_COLUMNS = {"BL": BL_X, "BLB": BLB_X, "SLB": LEFT_X, "SL": RIGHT_X}

# TAIL stack to its track, between BLB and the compare lines
TAIL_STACK_X = 3.50

# XNOR chain device in the same gap
CHAIN_TOP_X  = 3.20
CHAIN_GATE_X = 3.485
CHAIN_BOT_X  = 3.77

# ---------------------------------------------------------------------------
# Heights, um
# ---------------------------------------------------------------------------

WL_POLY      = (0.88, 1.01)  # the word line runs in GatPoly, edge to edge
STORE_N      = (1.39, 1.69)
LOWER_N_Y    = 1.39          # bottom of the pull-down or chain device
GATE_N       = (2.55, 2.70)
P_ROW        = (4.85, 5.00)
GATE_BOTTOM  = STORE_N[0] - CAP
GATE_TOP     = P_ROW[1] + CAP

D_JOG_Y      = 2.30
DB_JOG_Y     = 3.05
DB_UPPER_Y   = 4.30
D_POLY_Y     = 3.45          # D reaches the compare gates in GatPoly
C_CONTACT_Y  = 2.11          # XNOR; the XOR pull-down gate contact sits lower
PULLDOWN_C_Y = 1.90
WL_CONTACT   = (0.97, 0.68)
LOW_ROUTE_Y  = 1.05

STORE_Y = sum(STORE_N) / 2
GATE_N_Y = sum(GATE_N) / 2
P_Y = sum(P_ROW) / 2


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def square(cell, layer, x, y, size):
    row.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def rect(cell, layer, x, y, width, height):
    row.box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hline(cell, layer, y, x1, x2, width=LINE):
    row.box(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, layer, x, y1, y2, width=LINE):
    row.box(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def contact(cell, x, y, via=False, diffusion=True):
    """Contact with its Activ or GatPoly pad and a Metal1 pad, and Via1 on top."""
    square(cell, row.ACTIV if diffusion else row.GATPOLY, x, y, PAD)
    square(cell, row.CONT, x, y, CONT)
    if via:
        via1(cell, x, y)
    else:
        rect(cell, row.METAL1, x, y, CONT + 2 * VIA_END, LINE)


def via1(cell, x, y):
    """Via1 on a Metal1 pad that meets the area and end enclosure rules."""
    rect(cell, row.METAL1, x, y, VIA_PAD[0], VIA_PAD[1])
    square(cell, row.VIA1, x, y, VIA)


def strip(cell, y1, y2, x1, x2):
    """Diffusion between the outer contact centres of a device row."""
    row.box(cell, row.ACTIV, x1 - PAD / 2, y1, x2 + PAD / 2, y2)


def gate(cell, x, y1, y2, length=LENGTH):
    row.box(cell, row.GATPOLY, x - length / 2, y1, x + length / 2, y2)


def stack(cell, x, via1_y, via2_y, track_y, name, upper=False):
    """Via1 on Metal1, a Metal2 riser, Via2 and a Metal3 pad on a row track.

    With upper, the Metal3 pad reaches left to a Via3 and a Metal4 pad.
    """
    low, high = min(via1_y, via2_y), max(via1_y, via2_y)
    bottom = low - VIA / 2 - VIA_END
    vline(cell, row.METAL2, x, bottom, max(high + VIA / 2 + VIA_END, bottom + RISER_MIN))
    via1(cell, x, via1_y)
    square(cell, row.VIA2, x, via2_y, VIA)
    if not upper:
        hline(cell, row.METAL3, track_y, x - 0.40, x + 0.40, row.TRACK_WIDTH)
        row.label(cell, row.METAL3, name, x, track_y)
        return
    via3_x = x - UPPER_OFFSET
    hline(cell, row.METAL3, track_y, via3_x - VIA / 2 - VIA_END, x + VIA / 2 + VIA_END + 0.28,
          row.TRACK_WIDTH)
    square(cell, row.VIA3, via3_x, track_y, VIA)
    hline(cell, row.METAL4, track_y, via3_x - 0.40, via3_x + 0.40, row.TRACK_WIDTH)
    row.label(cell, row.METAL4, name, via3_x, track_y)


# ---------------------------------------------------------------------------
# Common part: storage, compare gates, word line
# ---------------------------------------------------------------------------

def common(cell, left_line, right_line, c_y):
    row.frame(cell, PITCH)

    # word line, with the access gates hanging from it
    row.box(cell, row.GATPOLY, 0, WL_POLY[0], PITCH, WL_POLY[1])
    for x in WL_GATES:
        gate(cell, x, WL_POLY[0], STORE_N[1] + CAP)

    # storage NMOS: BL, D, VSS, DB, BLB
    strip(cell, *STORE_N, BL_X, BLB_X)
    for x in (BL_X, BLB_X, RAIL_X):
        contact(cell, x, STORE_Y, via=True)
    for x in (D_X, DB_X):
        contact(cell, x, STORE_Y)

    # storage PMOS: D, VDD, DB
    row.box(cell, row.ACTIV, D_X, P_ROW[0], DB_X, P_ROW[1])
    for x in (D_X, RAIL_X, DB_X):
        contact(cell, x, P_Y)

    # cross-coupled gates, storage rows only
    gate(cell, GATE_DB_X, GATE_BOTTOM, GATE_TOP)
    gate(cell, GATE_D_X, GATE_BOTTOM, GATE_TOP)

    # rails
    vline(cell, row.METAL2, RAIL_X, row.VSS_RAIL[0] + 0.055, STORE_Y + VIA / 2 + VIA_END)
    via1(cell, RAIL_X, 0.20)
    vline(cell, row.METAL1, RAIL_X, P_Y - CONT / 2 - VIA_END, row.VDD_RAIL[0])

    # D and DB walls on Metal1
    for x in (D_X, DB_X):
        vline(cell, row.METAL1, x, STORE_Y - CONT / 2 - VIA_END, P_Y + CONT / 2 + VIA_END)

    # D to the gate column of DB's devices, DB to D's
    # The poly contacts sit off their columns, 0.18 clear of the walls.
    d_contact_x = DB_X - LINE / 2 - 0.18 - LINE / 2
    db_contact_x = D_X + LINE / 2 + 0.18 + LINE / 2
    square(cell, row.GATPOLY, d_contact_x, D_JOG_Y, PAD)
    row.box(cell, row.GATPOLY, d_contact_x, D_JOG_Y - PAD / 2, GATE_D_X, D_JOG_Y + PAD / 2)
    square(cell, row.CONT, d_contact_x, D_JOG_Y, CONT)
    rect(cell, row.METAL1, d_contact_x, D_JOG_Y, LINE, CONT + 2 * VIA_END)
    hline(cell, row.METAL1, D_JOG_Y, D_X - LINE / 2, d_contact_x + LINE / 2)
    square(cell, row.GATPOLY, db_contact_x, DB_JOG_Y, PAD)
    row.box(cell, row.GATPOLY, GATE_DB_X, DB_JOG_Y - PAD / 2, db_contact_x, DB_JOG_Y + PAD / 2)
    square(cell, row.CONT, db_contact_x, DB_JOG_Y, CONT)
    rect(cell, row.METAL1, db_contact_x, DB_JOG_Y, LINE, CONT + 2 * VIA_END)

    # compare NMOS and PMOS rows: line, C, line
    strip(cell, *GATE_N, LEFT_X, RIGHT_X)
    row.box(cell, row.ACTIV, LEFT_X, P_ROW[0], RIGHT_X, P_ROW[1])
    for y in (GATE_N_Y, P_Y):
        for x in (LEFT_X, C_X, RIGHT_X):
            contact(cell, x, y, via=True)
    vline(cell, row.METAL2, C_X, c_y - VIA / 2 - VIA_END, P_Y + VIA / 2 + VIA_END)

    # compare gates: DB on the left NMOS and right PMOS, D on the others
    gate(cell, GATE_LEFT_X, GATE_N[0] - CAP, DB_JOG_Y)
    contact(cell, GATE_LEFT_X, DB_JOG_Y, diffusion=False)
    hline(cell, row.METAL1, DB_JOG_Y, db_contact_x - LINE / 2, GATE_LEFT_X + LINE / 2)
    gate(cell, GATE_RIGHT_X, DB_UPPER_Y, GATE_TOP)
    contact(cell, GATE_RIGHT_X, DB_UPPER_Y, diffusion=False)
    vline(cell, row.METAL1, DB_X, P_Y, DB_UPPER_Y)
    hline(cell, row.METAL1, DB_UPPER_Y, DB_X - LINE / 2, GATE_RIGHT_X + LINE / 2)
    hline(cell, row.GATPOLY, D_POLY_Y, GATE_D_X - LENGTH / 2, GATE_RIGHT_X + LENGTH / 2, LENGTH)
    gate(cell, GATE_LEFT_X, D_POLY_Y - LENGTH / 2, GATE_TOP)
    gate(cell, GATE_RIGHT_X, GATE_N[0] - CAP, D_POLY_Y + LENGTH / 2)

    # column lines
    columns = {"BL": BL_X, "BLB": BLB_X, left_line: LEFT_X, right_line: RIGHT_X}
    for name, x in columns.items():
        vline(cell, row.METAL2, x, 0, row.HEIGHT)
        row.label(cell, row.METAL2, name, x, row.HEIGHT / 2)
    row.label(cell, row.METAL1, "VSS", PITCH / 2, sum(row.VSS_RAIL) / 2)
    row.label(cell, row.METAL1, "VDD", PITCH / 2, sum(row.VDD_RAIL) / 2)
    return columns


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def draw_xor(layout):
    """C = D ? SLB : SL, with the M2 pull-down under the compare rows."""
    cell = layout.create_cell("cam_xor")
    common(cell, "SL", "SLB", PULLDOWN_C_Y)

    # pull-down: TAIL, gate C, M2
    tail_x = C_X - 0.31
    drain_x = C_X + 0.31
    top = LOWER_N_Y + PULLDOWN_W
    strip(cell, LOWER_N_Y, top, tail_x, drain_x)
    contact_y = LOWER_N_Y + PAD / 2 - 0.05
    for x in (tail_x, drain_x):
        contact(cell, x, contact_y)
    gate(cell, C_X, LOWER_N_Y - CAP, PULLDOWN_C_Y, PULLDOWN_L)
    contact(cell, C_X, PULLDOWN_C_Y, via=True, diffusion=False)

    # TAIL to its track
    hline(cell, row.METAL1, contact_y, TAIL_STACK_X, tail_x)
    stack(cell, TAIL_STACK_X, contact_y, row.TAIL_Y, row.TAIL_Y, "TAIL")

    # M2 to its track, below the pull-down and clear of the TAIL riser
    vline(cell, row.METAL1, drain_x, LOW_ROUTE_Y - LINE / 2, contact_y)
    hline(cell, row.METAL1, LOW_ROUTE_Y, C_X, drain_x + LINE / 2, VIA_PAD[1])
    stack(cell, C_X, LOW_ROUTE_Y, row.M2_Y, row.M2_Y, "M2", upper=True)

    # word-line contact
    x, y = WL_CONTACT
    row.box(cell, row.GATPOLY, x - PAD / 2, y - PAD / 2, x + PAD / 2, WL_POLY[1])
    square(cell, row.CONT, x, y, CONT)
    rect(cell, row.METAL1, x, y, 0.50, 0.18)
    row.label(cell, row.METAL1, "WL", x, y)
    return cell


def chain(cell):
    """XNOR chain device between BLB and the compare rows, gate C."""
    top = LOWER_N_Y + CHAIN_W
    strip(cell, LOWER_N_Y, top, CHAIN_TOP_X, CHAIN_BOT_X)
    contact_y = STORE_Y
    for x in (CHAIN_TOP_X, CHAIN_BOT_X):
        contact(cell, x, contact_y)
    gate(cell, CHAIN_GATE_X, LOWER_N_Y - CAP, C_CONTACT_Y)
    contact(cell, CHAIN_GATE_X, C_CONTACT_Y, diffusion=False)
    hline(cell, row.METAL1, C_CONTACT_Y, CHAIN_GATE_X - LINE / 2, C_X)
    via1(cell, C_X, C_CONTACT_Y)

    # TOP to the left edge on the chain band
    band = row.CHAIN_Y
    vline(cell, row.METAL1, CHAIN_TOP_X, band[0], contact_y)
    row.box(cell, row.METAL1, 0, band[0], CHAIN_TOP_X + LINE / 2, band[1])
    row.label(cell, row.METAL1, "TOP", 0.10, sum(band) / 2)
    return contact_y


def draw_xnor(layout):
    """C = D ? SL : SLB, driving one device of the segment-1 chain."""
    cell = layout.create_cell("cam_xnor")
    common(cell, "SLB", "SL", C_CONTACT_Y)
    contact_y = chain(cell)

    # BOT to the right edge
    band = row.CHAIN_Y
    vline(cell, row.METAL1, CHAIN_BOT_X, band[0], contact_y)
    row.box(cell, row.METAL1, CHAIN_BOT_X - LINE / 2, band[0], PITCH, band[1])
    row.label(cell, row.METAL1, "BOT", PITCH - 0.10, sum(band) / 2)
    return cell


def draw_xnor_foot(layout):
    """Bit 0: the chain's BOT rises to the FOOT track instead."""
    cell = layout.create_cell("cam_xnor_foot")
    common(cell, "SLB", "SL", C_CONTACT_Y)
    contact_y = chain(cell)

    hline(cell, row.METAL1, contact_y, CHAIN_BOT_X, C_X)
    stack(cell, C_X, contact_y, row.FOOT_Y, row.FOOT_Y, "BOT")
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    for draw in (draw_xor, draw_xnor, draw_xnor_foot):
        draw(layout)
    layout.write(sys.argv[1])
