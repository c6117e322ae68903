# ---------------------------------------------------------------------------
# ml_ctrl.py    layout of the match-line control cell
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import row  # noqa: E402
from row import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3  # noqa: E402

# ---------------------------------------------------------------------------
# Rules, um
# ---------------------------------------------------------------------------

GATE_L       = 0.13
CUT          = 0.16
VIA          = 0.19
CUT_PITCH    = 0.34
ENCLOSURE    = 0.07             # Activ and GatPoly around Cont
CUT_TO_GATE  = 0.11
NARROW_STEP  = 0.14             # Cont to gate where the Activ widens into a pad
END          = ENCLOSURE + CUT + CUT_TO_GATE
MIDDLE       = 2 * CUT_TO_GATE + CUT
OPEN         = 0.38             # uncontacted diffusion between two gates
PAD          = 0.30             # Activ or GatPoly around a Cont
END_CAP      = 0.18
CAP          = 0.05             # metal beyond a cut along a line
LINE         = 0.16             # Metal1
TRACK        = 0.21             # Metal1 tracks that carry Via1
COLUMN       = 0.20             # Metal2, Metal3 and Metal4
MIN_COLUMN   = 0.72             # Metal2 area at 0.20 wide
STACK_PAD    = 0.38             # Metal3 square under a Via3
HPAD         = (0.29, TRACK)    # Metal1 around a Via1 on a track
VPAD         = (TRACK, 0.29)    # and on a contact column

NMOS_FLOOR   = 0.48             # channels of NMOS start here
PMOS_CEILING = 5.15             # and of PMOS end here

# ---------------------------------------------------------------------------
# Sizes, um
# ---------------------------------------------------------------------------

ML_STACK_W = 0.90               # N4 and N3
P3_W       = 0.30               # P3 and P4
P2_W       = 0.50
EVN_W      = 1.20               # per finger, two fingers
EVP_W      = 1.00
EVQ_W      = 0.15
KR_W       = 0.15
KR_L       = 0.16
PR_W       = 0.50
RPD_W      = 0.30
TAIL_W     = 1.40               # XRN2 and N2
N1_W       = 1.00
P1_W       = 0.30
M1P_W      = 0.90
M1N_W      = 0.45

# ---------------------------------------------------------------------------
# Floor plan, um
# ---------------------------------------------------------------------------

# Left to right: the ML stack and P2 (ML and M2 only), the late-evaluate
# gate, the replica pull-down with PR and its keeper above, the PRE column,
# XRN2 and N2 on one strip with EVQ above, N1 and P1, and the M1 inverter
# at the edge.
ML_X      = 0.30
P2_X      = 1.83
EVL_X     = 3.50
RPD_X     = 5.03
PRE_X     = 6.20
EVQ_X     = 6.33                # EVQ's EVL contact
TAIL_X    = 6.56
N1_X      = 8.50
INV_X     = 9.52
WIDTH     = 10.60

# Metal1 tracks between the rows, centre y. M1 runs on the chain band.
EVL_Y     = 1.90
M2_Y      = 3.00                # ML stack only
M1B_Y     = 2.45                # right half only
RM_Y      = 2.90
M1_Y      = sum(row.CHAIN_Y) / 2
PRE_Y     = 3.95
PRE_LOW_Y = 2.90                # PRE to N1 and P1, right of the PRE column
KR_GATE_Y = 4.40                # EVL to the keeper gate
RPD_GATE_Y = 1.75               # VDD to the replica pull-down gates
RMX_JOIN_Y = 0.63


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def rect(cell, layer, x1, y1, x2, y2):
    row.box(cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(cell, layer, y, x1, x2, width):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vline(cell, layer, x, y1, y2, width):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def channel(side, width):
    """y span of a channel of this width on its side of the row."""
    if side == "n":
        return NMOS_FLOOR, NMOS_FLOOR + width
    return PMOS_CEILING - width, PMOS_CEILING


def cut_column(cell, x, y1, y2, most=None):
    """Contacts centred on x over the diffusion span y1 to y2, with their Metal1."""
    count = int((y2 - y1 - 2 * ENCLOSURE - CUT) / CUT_PITCH + 1e-6) + 1
    count = min(count, most or count)
    start = (y1 + y2 - (count - 1) * CUT_PITCH - CUT) / 2
    for index in range(count):
        y = start + index * CUT_PITCH
        rect(cell, CONT, x - CUT / 2, y, x + CUT / 2, y + CUT)
    low, high = start - CAP, start + (count - 1) * CUT_PITCH + CUT + CAP
    rect(cell, METAL1, x - LINE / 2, low, x + LINE / 2, high)
    return low, high


def strip(cell, x, side, width, items, length=GATE_L, most=None):
    """One Activ strip of gates with vertical poly.

    items alternate regions and gates: a region is "c" (contacted) or "o"
    (open), a gate is "g". Returns the region centres, gate centres, the
    Metal1 spans of the contacts and the right end.
    """
    y1, y2 = channel(side, width)
    regions, gates = [], []
    position = x
    for index, item in enumerate(items):
        if item == "g":
            gates.append(position + length / 2)
            position += length
            continue
        outer = index in (0, len(items) - 1)
        size = END if outer and item == "c" else MIDDLE if item == "c" else OPEN
        if index == 0:
            middle = position + ENCLOSURE + CUT / 2
        elif outer:
            middle = position + CUT_TO_GATE + CUT / 2
        else:
            middle = position + size / 2
        regions.append(middle)
        position += size
    rect(cell, ACTIV, x, y1, position, y2)
    spans = []
    for item, middle in zip([i for i in items if i != "g"], regions):
        spans.append(cut_column(cell, middle, y1, y2, most) if item == "c" else None)
    return regions, gates, spans, position


def spur(cell, x, side, width, length, direction):
    """A device under 0.30 wide off the end contact at x of a wider strip.

    direction is -1 (to the left) or +1. Returns the gate centre and the far
    contact.
    """
    y1, y2 = channel(side, width)
    pad_y1, pad_y2 = (y1, y1 + PAD) if side == "n" else (y2 - PAD, y2)
    gate = x + direction * (CUT / 2 + NARROW_STEP + length / 2)
    far = gate + direction * (length / 2 + NARROW_STEP + CUT / 2)
    rect(cell, ACTIV, x + direction * PAD / 2, y1, far - direction * PAD / 2, y2)
    rect(cell, ACTIV, far - PAD / 2, pad_y1, far + PAD / 2, pad_y2)
    cy = (pad_y1 + pad_y2) / 2
    square(cell, CONT, far, cy, CUT)
    rect(cell, METAL1, far - LINE / 2, cy - CUT / 2 - CAP, far + LINE / 2, cy + CUT / 2 + CAP)
    return gate, far


def gate(cell, x, y1, y2, length=GATE_L):
    vline(cell, GATPOLY, x, y1, y2, length)


def gate_cut(cell, x, y):
    """Poly contact on a track, with its GatPoly pad."""
    square(cell, GATPOLY, x, y, PAD)
    square(cell, CONT, x, y, CUT)


def via1(cell, x, y, pad=HPAD):
    """Via1 with a Metal1 pad that closes the line ends around it."""
    rect(cell, METAL1, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)
    square(cell, VIA1, x, y, VIA)


def column(cell, x, y1, y2):
    """Metal2 column between two via centres, long enough for the area rule."""
    bottom, top = min(y1, y2) - VIA / 2 - CAP, max(y1, y2) + VIA / 2 + CAP
    if top - bottom < MIN_COLUMN:
        top = bottom + MIN_COLUMN
    vline(cell, METAL2, x, bottom, top, COLUMN)


def up_to_metal4(cell, x, y):
    """Via2 and Via3 at the end of a Metal2 column."""
    square(cell, VIA2, x, y, VIA)
    square(cell, METAL3, x, y, STACK_PAD)
    square(cell, VIA3, x, y, VIA)


def track(cell, layer, y, x1, x2):
    hline(cell, layer, y, x1, x2, COLUMN)


def to_vss(cell, x, span):
    vline(cell, METAL1, x, row.VSS_RAIL[1] - 0.05, span[1], LINE)


def to_vdd(cell, x, span):
    vline(cell, METAL1, x, span[0], row.VDD_RAIL[0] + 0.05, LINE)


def nmos_poly(width, top):
    return row.NMOS_GATES[0] - END_CAP, max(top, NMOS_FLOOR + width + END_CAP)


def pmos_poly(width, bottom):
    return min(bottom, PMOS_CEILING - width - END_CAP), PMOS_CEILING + END_CAP


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("ml_ctrl")
    row.frame(cell, WIDTH)
    row.shields(cell, 0, WIDTH)
    half = PAD / 2

    # ---------------------------------------------------------------- ML stack, P3, P4

    # N4 (EVL) on the ML side of N3 (M2). P3 and P4 share ML above, and
    # P4's gate column is N3's, so M2 reaches both gates in poly.
    stack, (n4_x, n3_x), stack_spans, _ = strip(cell, ML_X, "n", ML_STACK_W,
                                                ["c", "g", "o", "g", "c"])
    top, (p3_x, p4_x), top_spans, _ = strip(cell, ML_X, "p", P3_W, ["c", "g", "c", "g", "c"])
    ml_low_x, stack_vss_x = stack[0], stack[2]
    vdd_left_x, ml_high_x, vdd_right_x = top
    to_vss(cell, stack_vss_x, stack_spans[2])
    to_vdd(cell, vdd_left_x, top_spans[0])
    to_vdd(cell, vdd_right_x, top_spans[2])

    gate(cell, n4_x, *nmos_poly(ML_STACK_W, EVL_Y + half))
    gate_cut(cell, n4_x, EVL_Y)
    gate(cell, n3_x, nmos_poly(ML_STACK_W, 0)[0], pmos_poly(P3_W, 0)[1])
    gate_cut(cell, n3_x, M2_Y)
    gate(cell, p3_x, *pmos_poly(P3_W, PRE_Y - half))
    gate_cut(cell, p3_x, PRE_Y)

    # ML: one Metal2 column from the NMOS drain, a short one from the PMOS
    # drain, both onto the Metal3 pin at the left side
    ml_n_y = NMOS_FLOOR + ML_STACK_W - 0.27
    ml_p_y = PMOS_CEILING - P3_W / 2
    via1(cell, ml_low_x, ml_n_y, VPAD)
    column(cell, ml_low_x, ml_n_y, row.ML_Y)
    via1(cell, ml_high_x, ml_p_y, (PAD, PAD))
    column(cell, ml_high_x, row.ML_Y, ml_p_y)
    for x in (ml_low_x, ml_high_x):
        square(cell, VIA2, x, row.ML_Y, VIA)
    track(cell, METAL3, row.ML_Y, 0, ml_high_x + VIA / 2 + CAP)

    # ---------------------------------------------------------------- P2 and M2

    p2, (p2_x,), p2_spans, _ = strip(cell, P2_X, "p", P2_W, ["c", "g", "c"])
    to_vdd(cell, p2[0], p2_spans[0])
    gate(cell, p2_x, *pmos_poly(P2_W, PRE_Y - half))
    gate_cut(cell, p2_x, PRE_Y)
    m2_x = p2[1]
    m2_top = PMOS_CEILING - P2_W / 2
    via1(cell, m2_x, m2_top, (PAD, PAD))
    column(cell, m2_x, row.M2_Y, m2_top)
    via1(cell, m2_x, M2_Y)
    hline(cell, METAL1, M2_Y, n3_x - half + 0.02, m2_x, TRACK)
    up_to_metal4(cell, m2_x, row.M2_Y)
    track(cell, METAL4, row.M2_Y, m2_x - VIA / 2 - CAP, WIDTH)

    # ---------------------------------------------------------------- late-evaluate gate

    # EVN in two fingers with EVL outside, and EVP above the left finger on
    # the same RM column
    evn, (evn_a, evn_b), evn_spans, _ = strip(cell, EVL_X, "n", EVN_W, ["c", "g", "c", "g", "c"])
    # EVP carries two contacts a column, so that PRE passes under it
    evp, (evp_x,), evp_spans, _ = strip(cell, EVL_X, "p", EVP_W, ["c", "g", "c"], most=2)
    to_vss(cell, evn[1], evn_spans[1])
    to_vdd(cell, evp[1], evp_spans[1])
    gate(cell, evn_a, nmos_poly(EVN_W, 0)[0], pmos_poly(EVP_W, 0)[1])
    gate(cell, evn_b, *nmos_poly(EVN_W, RM_Y + half))
    for x in (evn_a, evn_b):
        gate_cut(cell, x, RM_Y)


    # EVL columns from both EVN drains; the left one meets EVP, the right
    # one the keeper and EVQ
    evl_low_y = NMOS_FLOOR + EVN_W - 0.27
    evl_high_y = channel("p", EVP_W)[0] + 0.40
    for x in evn[0], evn[2]:
        via1(cell, x, evl_low_y, VPAD)
        via1(cell, x, EVL_Y)
    via1(cell, evn[0], evl_high_y, VPAD)
    column(cell, evn[0], evl_low_y, evl_high_y)
    column(cell, evn[2], evl_low_y, KR_GATE_Y)
    hline(cell, METAL1, EVL_Y, n4_x - half + 0.02, evn[2] + 0.145, TRACK)

    # ---------------------------------------------------------------- PR, keeper and EVQ

    # PR's RM drain sits over the pull-down's, and the keeper hangs off it
    rm_x = RPD_X + ENCLOSURE + CUT / 2
    pr_left = rm_x - END - GATE_L - CUT_TO_GATE - CUT / 2
    pr, (pr_x,), pr_spans, _ = strip(cell, pr_left, "p", PR_W, ["c", "g", "c"])
    to_vdd(cell, pr[0], pr_spans[0])
    gate(cell, pr_x, *pmos_poly(PR_W, PRE_Y - half))
    gate_cut(cell, pr_x, PRE_Y)
    kr_x, kr_vdd_x = spur(cell, pr[1], "p", KR_W, KR_L, +1)
    to_vdd(cell, kr_vdd_x, (PMOS_CEILING - PAD, 0))
    gate(cell, kr_x, KR_GATE_Y - half, PMOS_CEILING + END_CAP, KR_L)
    gate_cut(cell, kr_x, KR_GATE_Y)
    via1(cell, evn[2], KR_GATE_Y)
    hline(cell, METAL1, KR_GATE_Y, evn[2] - 0.145, EVQ_X + LINE / 2, TRACK)

    # EVQ sits by the M1 inverter, so that M1 stays short and clear of PRE
    evq_x, evq_vdd_x = spur(cell, EVQ_X, "p", EVQ_W, GATE_L, +1)
    pad_y = PMOS_CEILING - PAD / 2
    rect(cell, ACTIV, EVQ_X - PAD / 2, PMOS_CEILING - PAD, EVQ_X + PAD / 2, PMOS_CEILING)
    square(cell, CONT, EVQ_X, pad_y, CUT)
    vline(cell, METAL1, EVQ_X, KR_GATE_Y, pad_y + CUT / 2 + CAP, LINE)
    to_vdd(cell, evq_vdd_x, (PMOS_CEILING - PAD, 0))
    gate(cell, evq_x, M1_Y - half, PMOS_CEILING + END_CAP)
    gate_cut(cell, evq_x, M1_Y)
    rm_top = PMOS_CEILING - PR_W / 2
    via1(cell, rm_x, rm_top, (PAD, 0.31))

    # ---------------------------------------------------------------- replica pull-down

    # Two strips of two series devices each, on two shared VDD-gate columns
    rpd_low, (rpd_a, rpd_b), _, rpd_right = strip(cell, RPD_X, "n", RPD_W,
                                                 ["c", "g", "o", "g", "c"])
    second = RPD_W + 0.21 + (PAD - RPD_W)
    rpd_high_y = (NMOS_FLOOR + second, NMOS_FLOOR + second + RPD_W)
    rect(cell, ACTIV, RPD_X, rpd_high_y[0], rpd_right, rpd_high_y[1])
    for x in (rpd_low[0], rpd_low[2]):
        span = cut_column(cell, x, *rpd_high_y)
        vline(cell, METAL1, x, NMOS_FLOOR + 0.03, span[1], LINE)
    for x in (rpd_a, rpd_b):
        gate(cell, x, nmos_poly(RPD_W, 0)[0], RPD_GATE_Y)
    hline(cell, GATPOLY, RPD_GATE_Y, rpd_a - GATE_L / 2, rpd_b + GATE_L / 2, PAD)
    vdd_x = (rpd_a + rpd_b) / 2
    gate_cut(cell, vdd_x, RPD_GATE_Y)
    via1(cell, vdd_x, RPD_GATE_Y, (PAD, PAD))
    square(cell, VIA1, vdd_x, row.HEIGHT, VIA)
    column(cell, vdd_x, RPD_GATE_Y, row.HEIGHT)

    # RM: one column from the pull-down drains through the RM track to PR
    assert abs(pr[1] - rm_x) < 1e-6
    rpd_rm_y = sum(rpd_high_y) / 2
    via1(cell, rm_x, rpd_rm_y, VPAD)
    via1(cell, rm_x, RM_Y)
    column(cell, rm_x, rpd_rm_y, rm_top)
    hline(cell, METAL1, RM_Y, evn_a - half + 0.02, rm_x + 0.145, TRACK)
    up_to_metal4(cell, rm_x, row.RM_Y)
    track(cell, METAL4, row.RM_Y, rm_x - VIA / 2 - CAP, WIDTH)

    # ---------------------------------------------------------------- XRN2 and N2

    tail, (rn2_x, n2_x), tail_spans, _ = strip(cell, TAIL_X, "n", TAIL_W,
                                               ["c", "g", "c", "g", "c"])
    rmx_x, tail_vss_x, tail_x = tail
    to_vss(cell, tail_vss_x, tail_spans[1])
    for x in (rn2_x, n2_x):
        gate(cell, x, *nmos_poly(TAIL_W, M1B_Y + half))
        gate_cut(cell, x, M1B_Y)

    # RMX: the pull-down sources join the XRN2 drain low, then rise to the track
    hline(cell, METAL1, RMX_JOIN_Y, rpd_low[2] - LINE / 2, rmx_x + LINE / 2, LINE)
    rmx_y = NMOS_FLOOR + TAIL_W - 0.27
    via1(cell, rmx_x, rmx_y, VPAD)
    column(cell, rmx_x, rmx_y, row.RMX_Y)
    square(cell, VIA2, rmx_x, row.RMX_Y, VIA)
    track(cell, METAL3, row.RMX_Y, rmx_x - VIA / 2 - CAP, WIDTH)

    via1(cell, tail_x, rmx_y, VPAD)
    column(cell, tail_x, rmx_y, row.TAIL_Y)
    square(cell, VIA2, tail_x, row.TAIL_Y, VIA)
    track(cell, METAL3, row.TAIL_Y, tail_x - VIA / 2 - CAP, WIDTH)

    # ---------------------------------------------------------------- N1, P1 and PRE

    foot, (n1_x,), foot_spans, _ = strip(cell, N1_X, "n", N1_W, ["c", "g", "c"])
    p1, _, p1_spans, _ = strip(cell, N1_X, "p", P1_W, ["c", "g", "c"])
    to_vss(cell, foot[0], foot_spans[0])
    to_vdd(cell, p1[0], p1_spans[0])
    gate(cell, n1_x, nmos_poly(N1_W, 0)[0], pmos_poly(P1_W, 0)[1])
    gate_cut(cell, n1_x, PRE_LOW_Y)
    hline(cell, METAL1, PRE_Y, p3_x - half + 0.02, PRE_X + 0.145, TRACK)
    hline(cell, METAL1, PRE_LOW_Y, PRE_X - 0.145, n1_x + half - 0.02, TRACK)
    via1(cell, PRE_X, PRE_Y)
    via1(cell, PRE_X, PRE_LOW_Y)
    vline(cell, METAL2, PRE_X, 0, row.HEIGHT, COLUMN)

    foot_x = foot[1]
    foot_y = NMOS_FLOOR + N1_W - 0.27
    via1(cell, foot_x, foot_y, VPAD)
    column(cell, foot_x, foot_y, row.FOOT_Y)
    square(cell, VIA2, foot_x, row.FOOT_Y, VIA)
    track(cell, METAL3, row.FOOT_Y, foot_x - VIA / 2 - CAP, WIDTH)

    # M1 from P1 down to the chain band
    m1_x = p1[1]
    m1_top = PMOS_CEILING - P1_W / 2
    via1(cell, m1_x, m1_top, (PAD, PAD))
    via1(cell, m1_x, M1_Y)
    column(cell, m1_x, M1_Y, m1_top)

    # ---------------------------------------------------------------- M1 inverter

    inv_n, (inv_x,), inv_n_spans, _ = strip(cell, INV_X, "n", M1N_W, ["c", "g", "c"])
    inv_p, _, inv_p_spans, _ = strip(cell, INV_X, "p", M1P_W, ["c", "g", "c"])
    to_vss(cell, inv_n[1], inv_n_spans[1])
    to_vdd(cell, inv_p[1], inv_p_spans[1])
    gate(cell, inv_x, nmos_poly(M1N_W, 0)[0], pmos_poly(M1P_W, 0)[1])
    gate_cut(cell, inv_x, M1_Y)
    hline(cell, METAL1, M1_Y, evq_x - half + 0.02, WIDTH, LINE)

    m1b_x = inv_n[0]
    m1b_low = NMOS_FLOOR + M1N_W / 2
    m1b_high = PMOS_CEILING - 0.25
    via1(cell, m1b_x, m1b_low, (PAD, 0.31))
    via1(cell, m1b_x, m1b_high, (PAD, 0.31))
    via1(cell, m1b_x, M1B_Y)
    column(cell, m1b_x, m1b_low, m1b_high)
    hline(cell, METAL1, M1B_Y, rn2_x - half + 0.02, m1b_x + 0.145, TRACK)

    # ---------------------------------------------------------------- ports

    row.label(cell, METAL2, "PRE", PRE_X, row.HEIGHT / 2)
    row.label(cell, METAL3, "ML", 0.10, row.ML_Y)
    row.label(cell, METAL1, "M1", WIDTH - 0.05, M1_Y)
    row.label(cell, METAL3, "FOOT", WIDTH - 0.10, row.FOOT_Y)
    row.label(cell, METAL4, "M2", WIDTH - 0.10, row.M2_Y)
    row.label(cell, METAL4, "RM", WIDTH - 0.10, row.RM_Y)
    row.label(cell, METAL3, "TAIL", WIDTH - 0.10, row.TAIL_Y)
    row.label(cell, METAL3, "RMX", WIDTH - 0.10, row.RMX_Y)
    row.label(cell, METAL1, "VDD", WIDTH / 2, row.HEIGHT)
    row.label(cell, METAL1, "VSS", WIDTH / 2, 0)
    edge = max(inv_n[1], inv_p[1]) + CUT / 2 + ENCLOSURE + row.CTRL_KEEPOUT
    if edge > WIDTH + 1e-6:
        raise ValueError(f"ml_ctrl needs a width of {edge:.2f} um")
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: ml_ctrl.py OUT.gds", file=sys.stderr)
        sys.exit(2)
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(sys.argv[1])
