# ---------------------------------------------------------------------------
# bit_cells.py    XNOR and XOR CAM bit cells at one pitch
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import row  # noqa: E402

# ---------------------------------------------------------------------------
# Sizes and rules, um
# ---------------------------------------------------------------------------

PITCH      = 4.00

LENGTH     = 0.13
STORE_N_W  = 0.30          # pull-downs and access devices
NARROW_W   = 0.15          # pull-ups and transmission gates
DEVICE_W   = 0.30          # M2 pull-down and replica drain
CHAIN_W    = 0.50

CONT       = row.CONT_SIZE
PAD        = 0.30          # Activ or GatPoly around a contact
CAP        = 0.18          # gate end cap
VIA        = 0.19
LINE       = 0.16          # Metal1 line
COLUMN     = 0.20          # Metal2 line
VIA_PAD    = (0.29, 0.21)  # Metal1 under a Via1, end caps left and right

# ---------------------------------------------------------------------------
# Columns, x of centre
# ---------------------------------------------------------------------------

# The storage strip holds BL, WL gate, D, gate, VSS, gate, DB, WL gate, BLB.
# The five middle columns are shared with the compare strips above it, whose
# 0.15 um devices need 0.285 from a contact to a gate to keep their contact
# pads 0.07 from the poly. The access devices are 0.30 wide and take 0.255.
SIDE_STEP  = 0.255
STEP       = 0.285
C4         = 1.33
COLUMNS    = [C4 - 2 * STEP - 2 * SIDE_STEP, C4 - 2 * STEP - SIDE_STEP,
              C4 - 2 * STEP, C4 - STEP, C4, C4 + STEP, C4 + 2 * STEP,
              C4 + 2 * STEP + SIDE_STEP, C4 + 2 * STEP + 2 * SIDE_STEP]
C0, C1, C2, C3, _, C5, C6, C7, C8 = COLUMNS

BL_X       = C0 + 0.10     # Metal2, moved in to clear the risers of the cell on the left
BLB_X      = C8 - 0.10
LEFT_X     = C2            # SL of an XOR cell, SLB of an XNOR cell
RIGHT_X    = C6

# Riser group right of BLB. RD is PDN moved by (REPLICA_DX, RM_Y - M2_Y), so
# that the RM and RMX risers are copies of the M2 and TAIL risers. Every
# riser keeps 0.6 from the search-line shapes (SLB Metal1 at 2.07, SL of the
# next cell at 4.475).
# The drain and source Metal1 of a pull-down must not face each other: side
# by side they gave most of the M2-TAIL coupling. The source contact sits in
# a dogbone above the channel row, the drain pad stays below it, and the TAIL
# via rises clear of the drain stack's pads.
DRAIN_X    = 3.20          # PDN drain contact
STACK_X    = DRAIN_X - 0.015
SOURCE_X   = DRAIN_X + SIDE_STEP + STEP   # the raised source pad is a dogbone
SOURCE_RISE = 0.25         # source contact above the channel; RD's dogbone ends 0.31 below NWell
VIA_RISE   = 0.55          # TAIL via above the channel, clear of the drain stack pads
DRAIN_PAD  = (0.145, 0.13, 0.145, 0.185)   # Metal1 left, right, below, above the drain contact
STACK_PAD  = (0.10, 0.28, 0.19)   # Metal2 and Metal3 left and right of the stack, half height
REPLICA_DX = -0.41
RD_TIE_X   = 2.95          # replica gate to the middle shield
C_X        = 2.33          # C down from the compare rows, clear of the RM stack

CHAIN_TOP_X = 2.80
CHAIN_BOT_X = CHAIN_TOP_X + 2 * 0.255

# ---------------------------------------------------------------------------
# Heights, um
# ---------------------------------------------------------------------------

STORE_N_Y  = 0.76          # storage NMOS contacts
JOG_D_Y    = 1.13          # D to the gate column of DB's pull-down
JOG_DB_Y   = 1.47
COMPARE_N_Y = 1.84
CROSS_D_Y  = 2.21          # D leaves the lower gate column
C_Y        = 2.58          # C to the riser group
CROSS_DB_Y = 2.605         # DB poly crosses to the other column
UPPER_D_Y  = 3.04          # D enters the upper gate column
COMPARE_P_Y = 3.83
JOG_UP_DB_Y = 4.20
JOG_UP_D_Y = 4.60
STORE_P_Y  = 5.05

WL_Y       = sum(row.WL_STRAP) / 2
GATE_C_Y   = 1.20          # chain gate contact, C arrives here
PDN_GATE_Y = 1.25          # PDN gate contact, above the drain pad
RD_GATE_Y  = 1.85
CHAIN_Y    = 1.67

POLY_BOTTOM = STORE_N_Y - STORE_N_W / 2 - CAP
POLY_TOP    = STORE_P_Y + NARROW_W / 2 + CAP


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def rect(cell, layer, x, y, width, height):
    row.box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hline(cell, layer, y, x1, x2, width=LINE):
    row.box(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, layer, x, y1, y2, width=LINE):
    row.box(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def cut(cell, x, y, diffusion=True):
    """Contact with its Activ or GatPoly pad; the Metal1 is the caller's."""
    rect(cell, row.ACTIV if diffusion else row.GATPOLY, x, y, PAD, PAD)
    rect(cell, row.CONT, x, y, CONT, CONT)


def line_end(cell, x, y):
    """Metal1 around a contact where a 0.16 line leaves it, end caps left and right."""
    rect(cell, row.METAL1, x, y, CONT + 2 * 0.05, CONT)


def via1(cell, x, y, pad=VIA_PAD):
    rect(cell, row.METAL1, x, y, *pad)
    rect(cell, row.VIA1, x, y, VIA, VIA)


def gate(cell, x, y1, y2):
    vline(cell, row.GATPOLY, x, y1, y2, LENGTH)


def strip(cell, y, width, x1, x2):
    """Activ of one device row between its outer contact centres."""
    row.box(cell, row.ACTIV, x1 - PAD / 2, y - width / 2, x2 + PAD / 2, y + width / 2)


def pull_down(cell, x, y, track_y):
    """Channel row, drain stack to Metal4 at y and source riser to track_y."""
    source_x = x + SOURCE_X - DRAIN_X
    source_y = y + SOURCE_RISE
    strip(cell, y, DEVICE_W, x, source_x)
    row.box(cell, row.ACTIV, source_x - PAD / 2, y - DEVICE_W / 2,
            source_x + PAD / 2, source_y + PAD / 2)
    rect(cell, row.CONT, x, y, CONT, CONT)
    rect(cell, row.CONT, source_x, source_y, CONT, CONT)

    # drain stack
    left, right, below, above = DRAIN_PAD
    row.box(cell, row.METAL1, x - left, y - below, x + right, y + above)
    stack_x = x + STACK_X - DRAIN_X
    for layer in (row.VIA1, row.VIA2, row.VIA3):
        rect(cell, layer, stack_x, y, VIA, VIA)
    left, right, half = STACK_PAD
    for layer in (row.METAL2, row.METAL3):
        row.box(cell, layer, stack_x - left, y - half, stack_x + right, y + half)

    # source riser
    via_y = y + VIA_RISE
    end = VIA / 2 + 0.05
    vline(cell, row.METAL1, source_x, source_y - CONT / 2 - 0.05, via_y)
    rect(cell, row.METAL1, source_x, via_y, VIA + 0.02, VIA + 0.10)
    rect(cell, row.VIA1, source_x, via_y, VIA, VIA)
    vline(cell, row.METAL2, source_x, via_y - end, track_y + end, COLUMN)
    rect(cell, row.VIA2, source_x, track_y, VIA, VIA)


def rail_via(cell, x, y):
    """VSS on Metal2 from the rail up to y. The part on the edge is symmetric."""
    end = VIA / 2 + 0.05
    rect(cell, row.VIA1, x, 0, VIA, VIA)
    vline(cell, row.METAL2, x, -end, end, COLUMN)
    vline(cell, row.METAL2, x, end, y + end, COLUMN)
    rect(cell, row.VIA1, x, y, VIA, VIA)


def tracks(cell, width, foot=None):
    """Every row track across the cell; FOOT up to x = foot where given."""
    row.shields(cell, 0, width)
    row.track(cell, row.METAL4, row.M2_Y, 0, width)
    row.track(cell, row.METAL4, row.RM_Y, 0, width)
    row.track(cell, row.METAL3, row.TAIL_Y, 0, width)
    row.track(cell, row.METAL3, row.RMX_Y, 0, width)
    if foot is not None:
        row.track(cell, row.METAL3, row.FOOT_Y, 0, foot)


# ---------------------------------------------------------------------------
# Common part: storage, compare gates, word line
# ---------------------------------------------------------------------------

def common(cell, left_line, right_line, gate_y=GATE_C_Y):
    row.frame(cell, PITCH)
    row.box(cell, row.METAL1, 0, row.WL_STRAP[0], PITCH, row.WL_STRAP[1])

    # access gates, contacted to the strap under the strip
    for x in (C1, C7):
        cut(cell, x, WL_Y, diffusion=False)
        gate(cell, x, WL_Y, STORE_N_Y + STORE_N_W / 2 + CAP)

    # storage NMOS: BL, D, VSS, DB, BLB
    strip(cell, STORE_N_Y, STORE_N_W, C0, C8)
    for x in (C0, C2, C4, C6, C8):
        rect(cell, row.CONT, x, STORE_N_Y, CONT, CONT)
    row.box(cell, row.METAL1, C0 - 0.185, STORE_N_Y - 0.105, C0 + 0.245, STORE_N_Y + 0.105)
    row.box(cell, row.METAL1, C8 - 0.245, STORE_N_Y - 0.105, C8 + 0.185, STORE_N_Y + 0.105)
    rect(cell, row.VIA1, BL_X, STORE_N_Y, VIA, VIA)
    rect(cell, row.VIA1, BLB_X, STORE_N_Y, VIA, VIA)
    via1(cell, C4, STORE_N_Y, (0.43, 0.21))
    rail_via(cell, C4, STORE_N_Y)

    # compare NMOS and PMOS: line, C, line
    # The pads grow where their neighbours leave room, to reach the Metal1 area.
    for y in (COMPARE_N_Y, COMPARE_P_Y):
        strip(cell, y, NARROW_W, C2, C6)
        for x in (C2, C4, C6):
            cut(cell, x, y)
            via1(cell, x, y)
        low, high = y - VIA_PAD[1] / 2, y + VIA_PAD[1] / 2
        row.box(cell, row.METAL1, C2 - 0.285, low, C2 + 0.145, high)
        row.box(cell, row.METAL1, C4 - 0.225, low, C4 + 0.225, high)
    row.box(cell, row.METAL1, C6 - 0.145, COMPARE_N_Y - VIA_PAD[1] / 2, C6 + 0.17,
            CROSS_D_Y - 0.19)
    row.box(cell, row.METAL1, C6 - 0.165, COMPARE_N_Y - VIA_PAD[1] / 2, C6,
            COMPARE_N_Y + VIA_PAD[1] / 2)
    row.box(cell, row.METAL1, C6 - 0.145, COMPARE_P_Y - VIA_PAD[1] / 2, C6 + 0.285,
            COMPARE_P_Y + VIA_PAD[1] / 2)
    vline(cell, row.METAL2, C4, COMPARE_N_Y - VIA / 2 - 0.05, COMPARE_P_Y + VIA / 2 + 0.05, COLUMN)

    # storage PMOS: DB, VDD, D
    strip(cell, STORE_P_Y, NARROW_W, C2, C6)
    for x in (C2, C4, C6):
        cut(cell, x, STORE_P_Y)
        line_end(cell, x, STORE_P_Y)
    vline(cell, row.METAL1, C4, STORE_P_Y - CONT / 2, row.VDD_RAIL[0] + 0.05)

    # gate columns: DB left and D right below the crossing, swapped above it,
    # so that SL and SLB meet both compare rows on their own columns
    gate(cell, C3, POLY_BOTTOM, CROSS_DB_Y + LENGTH / 2)
    hline(cell, row.GATPOLY, CROSS_DB_Y, C3 - LENGTH / 2, C5 + LENGTH / 2, LENGTH)
    gate(cell, C5, CROSS_DB_Y - LENGTH / 2, POLY_TOP)
    gate(cell, C5, POLY_BOTTOM, CROSS_D_Y)
    gate(cell, C3, UPPER_D_Y, POLY_TOP)

    # D and DB of the storage NMOS to the lower gate columns
    # The pad away from its column's own contact sits 0.18 clear of the other
    # in x, so that the two jogs need only the Metal1 pitch between them.
    d_pad_x, db_pad_x = C4 + 0.15, C4 - 0.33
    vline(cell, row.METAL1, C2, STORE_N_Y - CONT / 2 - 0.05, JOG_D_Y + LINE / 2)
    hline(cell, row.METAL1, JOG_D_Y, C2 - LINE / 2, d_pad_x + CONT / 2 + 0.05)
    cut(cell, d_pad_x, JOG_D_Y, diffusion=False)
    vline(cell, row.METAL1, C6, STORE_N_Y - CONT / 2 - 0.05, JOG_DB_Y + LINE / 2)
    hline(cell, row.METAL1, JOG_DB_Y, db_pad_x - CONT / 2 - 0.05, C6 + LINE / 2)
    cut(cell, db_pad_x, JOG_DB_Y, diffusion=False)

    # D over the crossing on Metal1
    jumper_x = C4 - 0.405
    cut(cell, d_pad_x, CROSS_D_Y, diffusion=False)
    hline(cell, row.METAL1, CROSS_D_Y, jumper_x - LINE / 2, d_pad_x + CONT / 2 + 0.05)
    vline(cell, row.METAL1, jumper_x, CROSS_D_Y - LINE / 2, UPPER_D_Y)
    cut(cell, jumper_x, UPPER_D_Y, diffusion=False)
    hline(cell, row.METAL1, UPPER_D_Y, jumper_x - 0.13, jumper_x + 0.13)

    # D and DB of the storage PMOS to the upper gate columns
    up_d_x, up_db_x = C4 - 0.15, C4 + 0.33
    vline(cell, row.METAL1, C6, STORE_P_Y + CONT / 2, JOG_UP_D_Y - LINE / 2)
    hline(cell, row.METAL1, JOG_UP_D_Y, up_d_x - CONT / 2 - 0.05, C6 + LINE / 2)
    cut(cell, up_d_x, JOG_UP_D_Y, diffusion=False)
    vline(cell, row.METAL1, C2, STORE_P_Y + CONT / 2, JOG_UP_DB_Y - LINE / 2)
    hline(cell, row.METAL1, JOG_UP_DB_Y, C2 - LINE / 2, up_db_x + CONT / 2 + 0.05)
    cut(cell, up_db_x, JOG_UP_DB_Y, diffusion=False)

    # C to the riser group: Via1 on the C column, then down beside BLB
    via1(cell, C4, C_Y)
    row.box(cell, row.METAL1, C4, C_Y - VIA_PAD[1] / 2, C_X + LINE / 2, C_Y + VIA_PAD[1] / 2)
    vline(cell, row.METAL1, C_X, C_Y, gate_y - LINE / 2)

    # column lines
    columns = {"BL": BL_X, "BLB": BLB_X, left_line: LEFT_X, right_line: RIGHT_X}
    for name, x in columns.items():
        vline(cell, row.METAL2, x, 0, row.HEIGHT, COLUMN)
    return columns


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def draw_xor(layout):
    """C = D ? SLB : SL, with the M2 pull-down and the replica drain."""
    cell = layout.create_cell("cam_xor")
    common(cell, "SL", "SLB", PDN_GATE_Y)
    tracks(cell, PITCH)

    # PDN: M2, gate C, TAIL; the gate contact sits over the drain pad
    gate_x = DRAIN_X + SIDE_STEP
    pull_down(cell, DRAIN_X, row.M2_Y, row.TAIL_Y)
    gate(cell, gate_x, row.M2_Y - DEVICE_W / 2 - CAP, PDN_GATE_Y + LENGTH / 2)
    cut(cell, DRAIN_X, PDN_GATE_Y, diffusion=False)
    row.box(cell, row.GATPOLY, DRAIN_X, PDN_GATE_Y - PAD / 2, gate_x + LENGTH / 2, PDN_GATE_Y + PAD / 2)
    hline(cell, row.METAL1, PDN_GATE_Y, C_X - LINE / 2, DRAIN_X + CONT / 2 + 0.05)

    # RD: the same device moved, gate VSS
    dy = row.RM_Y - row.M2_Y
    rd_gate_x = gate_x + REPLICA_DX
    pull_down(cell, DRAIN_X + REPLICA_DX, row.RM_Y, row.TAIL_Y + dy)
    gate(cell, rd_gate_x, RD_GATE_Y, row.RM_Y + DEVICE_W / 2 + CAP)

    # replica gate to VSS from the middle shield, between the M2 and RM stacks
    shield_y = row.SHIELD_YS[1]
    pad = (VIA + 0.02, VIA + 0.10)
    via_y = shield_y + 0.095
    cut(cell, rd_gate_x, RD_GATE_Y, diffusion=False)
    vline(cell, row.METAL1, rd_gate_x, RD_GATE_Y + CONT / 2 + 0.05, via_y - pad[1] / 2)
    row.box(cell, row.METAL1, RD_TIE_X - pad[0] / 2, via_y - pad[1] / 2, rd_gate_x + LINE / 2, via_y + pad[1] / 2)
    rect(cell, row.VIA1, RD_TIE_X, via_y, VIA, VIA)
    for layer in (row.VIA2, row.VIA3):
        rect(cell, layer, RD_TIE_X, shield_y, VIA, VIA)
    rect(cell, row.METAL2, RD_TIE_X, shield_y + 0.03, 0.38, 0.38)   # raised to enclose the Via1
    rect(cell, row.METAL3, RD_TIE_X, shield_y, 0.38, 0.38)
    return cell


def chain(cell, bottom_to_edge):
    """XNOR chain device in the riser space, gate C from below."""
    gate_x = (CHAIN_TOP_X + CHAIN_BOT_X) / 2
    strip(cell, CHAIN_Y, CHAIN_W, CHAIN_TOP_X, CHAIN_BOT_X)
    gate(cell, gate_x, GATE_C_Y, CHAIN_Y + CHAIN_W / 2 + CAP)
    cut(cell, gate_x, GATE_C_Y, diffusion=False)
    hline(cell, row.METAL1, GATE_C_Y, C_X - LINE / 2, gate_x + CONT / 2 + 0.05)
    for x in (CHAIN_TOP_X, CHAIN_BOT_X):
        rect(cell, row.CONT, x, CHAIN_Y, CONT, CONT)
    line_end(cell, CHAIN_TOP_X, CHAIN_Y)

    # TOP from the left side on the chain band
    band = row.CHAIN_Y
    vline(cell, row.METAL1, CHAIN_TOP_X, CHAIN_Y - CONT / 2, band[1])
    row.box(cell, row.METAL1, 0, band[0], CHAIN_TOP_X + LINE / 2, band[1])
    if bottom_to_edge:
        vline(cell, row.METAL1, CHAIN_BOT_X, CHAIN_Y - CONT / 2, band[1])
        line_end(cell, CHAIN_BOT_X, CHAIN_Y)
        row.box(cell, row.METAL1, CHAIN_BOT_X - LINE / 2, band[0], PITCH, band[1])


def draw_xnor(layout):
    """C = D ? SL : SLB, driving one device of the segment-1 chain."""
    cell = layout.create_cell("cam_xnor")
    common(cell, "SLB", "SL")
    tracks(cell, PITCH, foot=PITCH)
    chain(cell, bottom_to_edge=True)
    return cell


def draw_xnor_foot(layout):
    """Bit 0: the chain's BOT rises to FOOT instead of the right side."""
    cell = layout.create_cell("cam_xnor_foot")
    common(cell, "SLB", "SL")
    end = VIA / 2 + 0.05
    tracks(cell, PITCH, foot=CHAIN_BOT_X + end)
    chain(cell, bottom_to_edge=False)
    rect(cell, row.METAL1, CHAIN_BOT_X, CHAIN_Y, PAD, PAD)
    rect(cell, row.VIA1, CHAIN_BOT_X, CHAIN_Y, VIA, VIA)
    row.box(cell, row.METAL2, CHAIN_BOT_X - PAD / 2, row.FOOT_Y - 0.22,
            CHAIN_BOT_X + PAD / 2, row.FOOT_Y + 0.28)
    rect(cell, row.VIA2, CHAIN_BOT_X, row.FOOT_Y, VIA, VIA)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    for draw in (draw_xor, draw_xnor, draw_xnor_foot):
        draw(layout)
    layout.write(sys.argv[1])
