# ---------------------------------------------------------------------------
# ml_ctrl.py    layout of the match-line control cell
# ---------------------------------------------------------------------------

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import row  # noqa: E402
from row import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, VIA1, VIA2  # noqa: E402

# ---------------------------------------------------------------------------
# device sizes, um
# ---------------------------------------------------------------------------

GATE_L      = 0.13

P1_W        = 0.30
P2_W        = 0.50
P3_W        = 0.30
P4_W        = 0.30
PR_W        = 0.50
M1P_W       = 0.30
M1N_W       = 0.30
EVP_W       = 0.30
EVN_W       = 0.80              # at most 1.00 in two fingers over the off drains
EVN_FINGERS = 2
N1_W        = 1.00
N2_W        = 0.60              # N2 and its replica XRN2
N3_W        = 0.60
N4_W        = 0.60
PULLDOWN_W  = 0.20              # XRPD and the twelve off drains XRJ1 to XRJC
PULLDOWN_L  = 0.18
OFF_DRAINS  = 12
LOAD_W      = 1.50              # XRC
LOAD_L      = 0.80              # at most 1.05 under M1N

# ---------------------------------------------------------------------------
# rules and track plan, um
# ---------------------------------------------------------------------------

CUT          = 0.16             # Cont
VIA          = 0.19             # Via1 and Via2
CUT_PITCH    = 0.34
ENCLOSURE    = 0.07             # Activ and GatPoly around Cont
CUT_TO_GATE  = 0.11
CUT_TO_ACTIV = 0.14             # poly contact
END          = ENCLOSURE + CUT + CUT_TO_GATE       # contacted end of a strip
MIDDLE       = 2 * CUT_TO_GATE + CUT               # contacted region between gates
ACTIV_SPACE  = 0.21
END_CAP      = 0.18
NARROW       = 0.07             # a dogbone steps out this far from its gate
MIN_COLUMN   = 0.73             # Metal2 area 0.144 at 0.20 wide

NMOS_BOTTOM, NMOS_TOP = row.NMOS_REGION
PMOS_TOP = row.PMOS_REGION[1]

TRACK_A   = (3.25, 3.41)        # Metal1 tracks between the NMOS and PMOS rows
TRACK_B   = (3.62, 3.83)
TRACK_PRE = (4.02, 4.23)

WIDTH = 9.35

# PRE crosses the cell on Metal2 between the TAIL and RM risers. Beside the
# ML risers of this cell and of ml_sense it kicked a held ML about 0.15 V
# above VDD at ff_hot. N1 takes PRE over a Metal3 bridge along the VSS rail.
PRE_X        = 6.58
PRE_BRIDGE_Y = 0.25
N1_GATE_X    = 0.30

# P+ Activ keeps this far from the cell sides, where the frame's pSD and
# NWell end when the cell is checked alone
PMOS_INSET = 0.18


def centre(span):
    return (span[0] + span[1]) / 2


# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------

def rect(cell, layer, x1, y1, x2, y2):
    row.box(cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cut_column(cell, x, y1, y2):
    """Contacts centred on x, spread over an Activ edge span y1 to y2."""
    count = int((y2 - y1 - 2 * ENCLOSURE - CUT) / CUT_PITCH + 1e-6) + 1
    start = (y1 + y2 - (count - 1) * CUT_PITCH - CUT) / 2
    spans = []
    for index in range(count):
        y = start + index * CUT_PITCH
        rect(cell, CONT, x - CUT / 2, y, x + CUT / 2, y + CUT)
        spans.append((y, y + CUT))
    return spans


def strip(cell, x, y1, y2, pattern):
    """Gates on one Activ strip with vertical poly and end caps.

    pattern alternates regions ("c" contacted, "o" open) and gate lengths.
    Returns the region centres, gate centres, contact spans and right edge.
    """
    regions, gates, contacts = [], [], []
    position = x
    for index, item in enumerate(pattern):
        if isinstance(item, str):
            outer = index in (0, len(pattern) - 1)
            length = END if outer else MIDDLE
            if index == 0:
                middle = position + ENCLOSURE + CUT / 2
            elif outer:
                middle = position + CUT_TO_GATE + CUT / 2
            else:
                middle = position + length / 2
            regions.append(middle)
            contacts.append(cut_column(cell, middle, y1, y2) if item == "c" else [])
            position += length
        else:
            gates.append(position + item / 2)
            rect(cell, GATPOLY, position, y1 - END_CAP, position + item, y2 + END_CAP)
            position += item
    rect(cell, ACTIV, x, y1, position, y2)
    return regions, gates, contacts, position


def gate_cut(cell, x, y):
    """Poly contact centred on (x, y) with its pad."""
    rect(cell, CONT, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    pad = CUT / 2 + ENCLOSURE
    rect(cell, GATPOLY, x - pad, y - pad, x + pad, y + pad)


def via1(cell, x, y):
    rect(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via2(cell, x, y):
    rect(cell, VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def landing(cell, x, y):
    """Square 0.30 Metal1 pad for an isolated via, area 0.09."""
    rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def column(cell, x, y1, y2):
    """Vertical 0.20 Metal2 wire with via end caps of 0.05, long enough for the area rule."""
    top = max(y1, y2) + VIA / 2 + 0.05
    bottom = min(min(y1, y2) - VIA / 2 - 0.05, top - MIN_COLUMN)
    rect(cell, METAL2, x - 0.10, bottom, x + 0.10, top)


def track(cell, span, x1, x2):
    rect(cell, METAL1, x1, span[0], x2, span[1])


def pad(cell, y, x1, x2):
    """Metal3 pad on a row track."""
    rect(cell, METAL3, x1, y - row.TRACK_WIDTH / 2, x2, y + row.TRACK_WIDTH / 2)


# ---------------------------------------------------------------------------
# cell
# ---------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("ml_ctrl")
    row.frame(cell, WIDTH)
    vss_rail_top = row.VSS_RAIL[1]
    vdd_rail = row.VDD_RAIL
    cap = 0.05
    a_y, b_y, pre_y = centre(TRACK_A), centre(TRACK_B), centre(TRACK_PRE)

    def pmos_bottom(width):
        return PMOS_TOP - width

    # ---------------------------------------------------------------- ML stack

    # P4 and P3 share the ML drain; N4 sits on the ML side of N3
    p43, p43_gates, p43_cuts, _ = strip(cell, PMOS_INSET, pmos_bottom(P4_W), PMOS_TOP,
                                        ["c", GATE_L, "c", GATE_L, "c"])
    ml_x = p43[1]
    stack, stack_gates, stack_cuts, stack_right = strip(
        cell, ml_x - ENCLOSURE - CUT / 2, NMOS_TOP - N4_W, NMOS_TOP,
        ["c", GATE_L, "o", GATE_L, "c"])
    n4_x, n3_x = stack_gates
    vss_x = stack[2]

    # ML down from the Metal3 edge pin to both drains
    ml_n_y = centre(stack_cuts[0][0])
    ml_p_y = centre(p43_cuts[1][0])
    landing(cell, ml_x, ml_n_y)
    landing(cell, ml_x, ml_p_y)
    via1(cell, ml_x, ml_n_y)
    via1(cell, ml_x, ml_p_y)
    column(cell, ml_x, ml_n_y, ml_p_y)
    via2(cell, ml_x, row.ML_Y)
    pad(cell, row.ML_Y, 0.0, ml_x + VIA / 2 + cap)

    # M2 gates of P4 and N3 joined on track B
    p4_x, p3_x = p43_gates
    rect(cell, GATPOLY, p4_x - GATE_L / 2, b_y, p4_x + GATE_L / 2, pmos_bottom(P4_W))
    gate_cut(cell, p4_x, b_y)
    rect(cell, GATPOLY, n3_x - GATE_L / 2, NMOS_TOP, n3_x + GATE_L / 2, b_y)
    gate_cut(cell, n3_x, b_y)
    track(cell, TRACK_B, p4_x - CUT / 2 - cap, n3_x + VIA / 2 + cap)
    via1(cell, n3_x, b_y)
    column(cell, n3_x, row.M2_PAD_Y, b_y)
    via2(cell, n3_x, row.M2_PAD_Y)
    m2_track_left = n3_x - VIA / 2 - cap

    # N4 gate (EVL) on track A
    rect(cell, GATPOLY, n4_x - GATE_L / 2, NMOS_TOP, n4_x + GATE_L / 2, a_y)
    gate_cut(cell, n4_x, a_y)

    # VDD straps of the PMOS pair
    for x in (p43[0], p43[2]):
        rect(cell, METAL1, x - CUT / 2, p43_cuts[0][0][0] - cap, x + CUT / 2, vdd_rail[0])

    # ---------------------------------------------------------------- foot device N1

    n1, n1_gates, n1_cuts, _ = strip(cell, 0.15, NMOS_BOTTOM, NMOS_BOTTOM + N1_W,
                                     ["c", GATE_L, "c"])
    n1_top = n1_cuts[0][-1][1]
    rect(cell, METAL1, n1[0] - CUT / 2, vss_rail_top, n1[0] + CUT / 2, n1_top + cap)
    foot_x = n1[1]
    rect(cell, METAL1, foot_x - 0.105, n1_cuts[1][0][0] - cap, foot_x + 0.105, n1_top + cap)
    via1(cell, foot_x, row.FOOT_Y)
    via2(cell, foot_x, row.FOOT_Y)
    rect(cell, METAL2, foot_x - 0.10, row.FOOT_Y - 0.36, foot_x + 0.10, row.FOOT_Y + 0.36)
    pad(cell, row.FOOT_Y, foot_x - VIA / 2 - cap, WIDTH)

    # The PRE contact sits over the source column, raised 0.08 above the rule
    # so that its Metal1 clears the source strap.
    pre_cut_y = NMOS_BOTTOM + N1_W + CUT_TO_ACTIV + CUT / 2 + 0.08
    rect(cell, GATPOLY, N1_GATE_X - 0.15, pre_cut_y - 0.15, n1_gates[0] + GATE_L / 2,
         pre_cut_y + 0.15)
    rect(cell, GATPOLY, n1_gates[0] - GATE_L / 2, NMOS_BOTTOM + N1_W, n1_gates[0] + GATE_L / 2,
         pre_cut_y)
    gate_cut(cell, N1_GATE_X, pre_cut_y)
    pre_via_y = pre_cut_y + 0.205
    rect(cell, METAL1, N1_GATE_X - 0.13, pre_cut_y - CUT / 2, N1_GATE_X + 0.13,
         pre_via_y + VIA / 2 + cap)
    via1(cell, N1_GATE_X, pre_via_y)
    column(cell, N1_GATE_X, PRE_BRIDGE_Y, pre_via_y)
    via2(cell, N1_GATE_X, PRE_BRIDGE_Y)
    pad(cell, PRE_BRIDGE_Y, N1_GATE_X - VIA / 2 - cap, PRE_X + VIA / 2 + cap)
    via2(cell, PRE_X, PRE_BRIDGE_Y)
    rect(cell, METAL2, PRE_X - 0.10, 0.0, PRE_X + 0.10, row.HEIGHT)

    # ---------------------------------------------------------------- off drains XRJ

    # Each strip holds two off drains around a shared source, so that every
    # drain has a diffusion of its own as on M2. The gates run across all
    # strips as two poly lines at VSS.
    sd_width = max(PULLDOWN_W, 2 * ENCLOSURE + CUT)
    step = (sd_width - PULLDOWN_W) / 2
    pitch = sd_width + ACTIV_SPACE
    strips = OFF_DRAINS // 2
    first = vss_x + 0.32           # clears the ML stack corner by 0.21
    last = first + (strips - 1) * pitch
    gap = CUT_TO_GATE if step == 0 else NARROW + ENCLOSURE
    bottom_cut = NMOS_BOTTOM + ENCLOSURE
    low_gate = bottom_cut + CUT + gap
    source_cut = low_gate + PULLDOWN_L + gap
    high_gate = source_cut + CUT + gap
    top_cut = high_gate + PULLDOWN_L + gap
    rj_top = top_cut + CUT + ENCLOSURE
    for index in range(strips):
        x = first + index * pitch
        mid = x + sd_width / 2
        rect(cell, ACTIV, mid - PULLDOWN_W / 2, NMOS_BOTTOM, mid + PULLDOWN_W / 2, rj_top)
        for y in (bottom_cut, source_cut, top_cut):
            rect(cell, ACTIV, x, y - ENCLOSURE, x + sd_width, y + CUT + ENCLOSURE)
            rect(cell, CONT, mid - CUT / 2, y, mid + CUT / 2, y + CUT)
    poly_right = last + sd_width / 2 + PULLDOWN_W / 2 + END_CAP
    for y in (low_gate, high_gate):
        rect(cell, GATPOLY, vss_x - 0.15, y, poly_right, y + PULLDOWN_L)
        gate_cut(cell, vss_x, y + PULLDOWN_L / 2)

    # VSS: one strap from the rail through the gate cuts to N3's source
    rect(cell, METAL1, vss_x - CUT / 2, vss_rail_top, vss_x + CUT / 2,
         stack_cuts[2][0][1] + cap)
    source_line = (source_cut - 0.025, source_cut + CUT + 0.025)
    track(cell, source_line, vss_x, last + sd_width / 2 + CUT / 2 + cap)

    # RM: bottom and top drain lines joined on the right
    rm_left = first + sd_width / 2 - CUT / 2 - cap
    rm_right = last + sd_width / 2 + CUT / 2 + cap + 0.18
    track(cell, (bottom_cut, bottom_cut + CUT), rm_left, rm_right + CUT)
    top_line = (top_cut - 0.065, top_cut + CUT + 0.065)
    track(cell, top_line, rm_left, rm_right + CUT)
    rect(cell, METAL1, rm_right, bottom_cut, rm_right + CUT, top_line[1])

    # ---------------------------------------------------------------- EVL inverter

    evn_pattern = ["c"]
    for _ in range(EVN_FINGERS):
        evn_pattern += [GATE_L, "c"]
    evn_w = EVN_W / EVN_FINGERS
    evn, evn_gates, evn_cuts, _ = strip(cell, stack_right + ACTIV_SPACE,
                                                NMOS_TOP - evn_w, NMOS_TOP, evn_pattern)
    evp, _, evp_cuts, _ = strip(cell, evn_gates[0] - GATE_L / 2 - END,
                                        pmos_bottom(EVP_W), PMOS_TOP, ["c", GATE_L, "c"])
    evn_y = centre(evn_cuts[0][0])

    # EVL drains at the outer ends, tied on track A to N4's gate
    for index, x in enumerate(evn[::2]):
        half = 0.105 if index == 0 else CUT / 2
        rect(cell, METAL1, x - half, evn_cuts[0][0][0] - cap, x + half, TRACK_A[1])
    track(cell, TRACK_A, n4_x - CUT / 2 - cap, evn[-1] + CUT / 2)
    evl_x = evn[0]
    evl_via_y = TRACK_A[0] - 0.20
    via1(cell, evl_x, evl_via_y)
    landing(cell, evl_x, centre(evp_cuts[0][0]))
    via1(cell, evl_x, centre(evp_cuts[0][0]))
    column(cell, evl_x, evl_via_y, centre(evp_cuts[0][0]))

    # sources to the off-drain source line
    for x in evn[1:-1:2]:
        landing(cell, x, evn_y)
        via1(cell, x, evn_y)
        via1(cell, x, centre(source_line))
        column(cell, x, centre(source_line), evn_y)
    rect(cell, METAL1, evp[1] - CUT / 2, evp_cuts[1][0][0] - cap, evp[1] + CUT / 2, vdd_rail[0])

    # RM gates: the first runs up into EVP, all join on a poly bar at track B
    rm_cut_x = evn_gates[-1] + 0.26    # its Metal2 clears the source column
    for index, x in enumerate(evn_gates):
        top = pmos_bottom(EVP_W) if index == 0 else b_y
        rect(cell, GATPOLY, x - GATE_L / 2, NMOS_TOP, x + GATE_L / 2, top)
    rect(cell, GATPOLY, evn_gates[0] - GATE_L / 2, b_y - 0.15, rm_cut_x, b_y + 0.15)
    gate_cut(cell, rm_cut_x, b_y)
    track(cell, TRACK_B, rm_cut_x - 0.30, rm_cut_x + 0.15)
    via1(cell, rm_cut_x, b_y)
    column(cell, rm_cut_x, row.RM_PAD_Y, b_y)
    via2(cell, rm_cut_x, row.RM_PAD_Y)
    rm_track_left = rm_cut_x - VIA / 2 - cap

    # ---------------------------------------------------------------- replica pull-down XRPD

    rmx_x = rm_right + CUT + 0.18 + CUT / 2
    rpd_left = rmx_x - CUT / 2 - ENCLOSURE - CUT - gap - PULLDOWN_L - gap
    rpd_bottom = NMOS_TOP - sd_width
    rpd_mid = NMOS_TOP - sd_width / 2
    rpd_d = rpd_left + ENCLOSURE + CUT / 2
    rpd_gate = rpd_d + CUT / 2 + gap
    rpd_s = rpd_gate + PULLDOWN_L + gap + CUT / 2
    rect(cell, ACTIV, rpd_left, rpd_mid - PULLDOWN_W / 2, rpd_s + CUT / 2 + ENCLOSURE,
         rpd_mid + PULLDOWN_W / 2)
    for x in (rpd_d, rpd_s):
        rect(cell, ACTIV, x - CUT / 2 - ENCLOSURE, rpd_bottom, x + CUT / 2 + ENCLOSURE, NMOS_TOP)
        rect(cell, CONT, x - CUT / 2, rpd_mid - CUT / 2, x + CUT / 2, rpd_mid + CUT / 2)
    rpd_right = rpd_s + CUT / 2 + ENCLOSURE
    rpd_gate_x = rpd_gate + PULLDOWN_L / 2
    rect(cell, GATPOLY, rpd_gate, rpd_mid - PULLDOWN_W / 2 - END_CAP, rpd_gate + PULLDOWN_L, a_y)
    gate_cut(cell, rpd_gate_x, a_y)

    # drain onto the top RM line, gate up to the VDD rail on Metal2
    rect(cell, METAL1, rpd_d - CUT / 2, top_line[0], rpd_d + CUT / 2, rpd_mid + CUT / 2 + cap)
    vdd_via_y = TRACK_A[0] + 0.30
    rect(cell, METAL1, rpd_gate_x - 0.13, TRACK_A[0], rpd_gate_x + 0.13, vdd_via_y + VIA / 2 + cap)
    via1(cell, rpd_gate_x, vdd_via_y)
    via1(cell, rpd_gate_x, centre(vdd_rail))
    column(cell, rpd_gate_x, vdd_via_y, centre(vdd_rail))

    # ---------------------------------------------------------------- N2 and replica XRN2

    n2_x = max(rmx_x + CUT / 2 + 0.18 + 0.405, rpd_right + ACTIV_SPACE + END + GATE_L / 2)
    n2_left = n2_x - GATE_L / 2 - END
    n2, _, n2_cuts, _ = strip(cell, n2_left, NMOS_TOP - N2_W, NMOS_TOP,
                                     ["c", GATE_L, "c"])
    rn2, _, rn2_cuts, _ = strip(cell, n2_left, NMOS_BOTTOM, NMOS_BOTTOM + N2_W,
                                ["c", GATE_L, "c"])
    rect(cell, GATPOLY, n2_x - GATE_L / 2, NMOS_BOTTOM + N2_W, n2_x + GATE_L / 2, NMOS_TOP - N2_W)
    rect(cell, GATPOLY, n2_x - GATE_L / 2, NMOS_TOP, n2_x + GATE_L / 2, a_y)
    gate_cut(cell, n2_x, a_y)
    rect(cell, METAL1, n2[1] - CUT / 2, vss_rail_top, n2[1] + CUT / 2, n2_cuts[1][-1][1] + cap)

    # RMX from the XRPD source down to the XRN2 drain
    rect(cell, METAL1, rmx_x - CUT / 2, rn2_cuts[0][0][0], rmx_x + CUT / 2, rpd_mid + CUT / 2 + cap)
    rect(cell, METAL1, rmx_x - CUT / 2, rn2_cuts[0][0][0], rn2[0] + CUT / 2 + cap,
         rn2_cuts[0][0][1])
    for x, cuts in ((rn2[0], rn2_cuts[0]), (n2[0], n2_cuts[0])):
        rect(cell, METAL1, x - CUT / 2, cuts[0][0] - cap, x + CUT / 2, cuts[-1][1] + cap)

    # TAIL up to its track
    tail_y = centre(n2_cuts[0][-1])
    landing(cell, n2[0], tail_y)
    via1(cell, n2[0], tail_y)
    column(cell, n2[0], tail_y, row.TAIL_Y)
    via2(cell, n2[0], row.TAIL_Y)
    pad(cell, row.TAIL_Y, n2[0] - VIA / 2 - cap, WIDTH)

    # ---------------------------------------------------------------- gate load XRC

    load_x = n2_x + GATE_L / 2 + END + 0.48
    load_top = NMOS_BOTTOM + 2 * END + LOAD_L
    rect(cell, ACTIV, load_x, NMOS_BOTTOM, load_x + LOAD_W, load_top)
    gate_y = NMOS_BOTTOM + END
    rect(cell, GATPOLY, load_x - 0.37, gate_y, load_x + LOAD_W + END_CAP, gate_y + LOAD_L)
    load_cut_x = load_x - 0.22
    load_cut_y = gate_y + LOAD_L / 2
    rect(cell, CONT, load_cut_x - CUT / 2, load_cut_y - CUT / 2, load_cut_x + CUT / 2,
         load_cut_y + CUT / 2)
    landing(cell, load_cut_x, load_cut_y)
    via1(cell, load_cut_x, load_cut_y)
    column(cell, load_cut_x, load_cut_y, row.RM_PAD_Y)
    via2(cell, load_cut_x, row.RM_PAD_Y)

    # source and drain both at VSS: bottom bar into the rail, top bar via the shield stack
    count = int((LOAD_W - 2 * ENCLOSURE - CUT) / CUT_PITCH + 1e-6) + 1
    start = load_x + (LOAD_W - (count - 1) * CUT_PITCH - CUT) / 2
    low_y = NMOS_BOTTOM + ENCLOSURE
    high_y = load_top - ENCLOSURE - CUT
    for index in range(count):
        x = start + index * CUT_PITCH
        rect(cell, CONT, x, low_y, x + CUT, low_y + CUT)
        rect(cell, CONT, x, high_y, x + CUT, high_y + CUT)
    bar_left, bar_right = start - cap, start + (count - 1) * CUT_PITCH + CUT + cap
    rect(cell, METAL1, bar_left, vss_rail_top, bar_right, low_y + CUT + cap + 0.02)
    load_high = (high_y - 0.025, high_y + CUT + 0.025)
    track(cell, load_high, bar_left, bar_right)
    shield_x = start + CUT_PITCH + CUT / 2
    via1(cell, shield_x, low_y + CUT / 2)
    via1(cell, shield_x, centre(load_high))
    via2(cell, shield_x, row.SHIELD_Y)
    column(cell, shield_x, low_y + CUT / 2, centre(load_high))
    pad(cell, row.SHIELD_Y, shield_x - VIA / 2 - cap, WIDTH)

    # ---------------------------------------------------------------- M1 inverter and P1

    m1_x = bar_right + 0.18 + 0.15
    island_left = m1_x - 2 * END - 2 * GATE_L - MIDDLE + ENCLOSURE + CUT / 2
    tail_p, tail_p_gates, tail_p_cuts, _ = strip(cell, island_left, pmos_bottom(M1P_W), PMOS_TOP,
                                                 ["c", GATE_L, "c", GATE_L, "c"])
    inverter_x, p1_x = tail_p_gates
    m1n, _, m1n_cuts, _ = strip(cell, inverter_x - GATE_L / 2 - END, NMOS_TOP - M1N_W, NMOS_TOP,
                                ["c", GATE_L, "c"])
    rect(cell, GATPOLY, inverter_x - GATE_L / 2, NMOS_TOP, inverter_x + GATE_L / 2,
         pmos_bottom(M1P_W))
    gate_cut(cell, inverter_x, b_y)

    # M1B: NMOS drain up to track A, across to N2, and up to the PMOS drain
    m1b_x = m1n[0]
    rect(cell, METAL1, m1b_x - 0.105, m1n_cuts[0][0][0] - cap, m1b_x + 0.105, TRACK_A[1])
    track(cell, TRACK_A, n2_x - CUT / 2 - cap, m1b_x + 0.105)
    m1b_via_y = TRACK_A[0] - 0.035
    via1(cell, m1b_x, m1b_via_y)
    landing(cell, m1b_x, centre(tail_p_cuts[0][0]))
    via1(cell, m1b_x, centre(tail_p_cuts[0][0]))
    column(cell, m1b_x, m1b_via_y, centre(tail_p_cuts[0][0]))
    rect(cell, METAL1, m1n[1] - CUT / 2, load_high[0], m1n[1] + CUT / 2, m1n_cuts[1][0][1] + cap)
    rect(cell, METAL1, tail_p[1] - CUT / 2, tail_p_cuts[1][0][0] - cap, tail_p[1] + CUT / 2,
         vdd_rail[0])

    # M1: gate on track B, P1 drain, and the chain stub at the right edge
    track(cell, TRACK_B, inverter_x - CUT / 2 - cap, m1_x + VIA / 2 + cap)
    via1(cell, m1_x, b_y)
    p1_y = centre(tail_p_cuts[2][0])
    landing(cell, m1_x, p1_y)
    via1(cell, m1_x, p1_y)
    chain_y = centre(row.CHAIN_Y)
    rect(cell, METAL1, m1_x - 0.15, chain_y - 0.105, m1_x + 0.15, chain_y + 0.105)
    rect(cell, METAL1, m1_x, row.CHAIN_Y[0], WIDTH, row.CHAIN_Y[1])
    via1(cell, m1_x, chain_y)
    column(cell, m1_x, chain_y, p1_y)

    # ---------------------------------------------------------------- PR and P2

    # PR's gate pad keeps 0.18 from the EVN poly bar
    pr_left = rm_cut_x + 0.785 - END - GATE_L - CUT_TO_GATE - CUT / 2
    pr, pr_gates, pr_cuts, pr_right = strip(cell, pr_left, pmos_bottom(PR_W), PMOS_TOP,
                                            ["c", GATE_L, "c"])
    p2, p2_gates, p2_cuts, _ = strip(cell, pr_right + ACTIV_SPACE, pmos_bottom(P2_W), PMOS_TOP,
                                     ["c", GATE_L, "c"])
    pr_y = centre(pr_cuts[1][0])
    landing(cell, pr[1], pr_y)
    via1(cell, pr[1], pr_y)
    via1(cell, pr[1], centre(top_line))
    via2(cell, pr[1], row.RM_PAD_Y)
    column(cell, pr[1], row.RM_PAD_Y, pr_y)
    p2_y = centre(p2_cuts[0][0])
    landing(cell, p2[0], p2_y)
    via1(cell, p2[0], p2_y)
    via2(cell, p2[0], row.M2_PAD_Y)
    column(cell, p2[0], row.M2_PAD_Y, p2_y)
    for x, cuts in ((pr[0], pr_cuts[0]), (p2[1], p2_cuts[1])):
        rect(cell, METAL1, x - CUT / 2, cuts[0][0] - cap, x + CUT / 2, vdd_rail[0])

    # ---------------------------------------------------------------- precharge track

    pre_gates = [(p3_x, P3_W), (pr_gates[0], PR_W), (p2_gates[0], P2_W), (p1_x, P1_W)]
    for x, width in pre_gates:
        rect(cell, GATPOLY, x - GATE_L / 2, pre_y, x + GATE_L / 2, pmos_bottom(width))
        gate_cut(cell, x, pre_y)
    track(cell, TRACK_PRE, p3_x - CUT / 2 - cap, p1_x + CUT / 2 + cap)
    via1(cell, PRE_X, pre_y)

    # ---------------------------------------------------------------- Metal3 tracks

    pad(cell, row.M2_PAD_Y, m2_track_left, WIDTH)
    pad(cell, row.RM_PAD_Y, rm_track_left, WIDTH)

    # ---------------------------------------------------------------- ports

    row.label(cell, METAL2, "PRE", PRE_X, 0.20)
    row.label(cell, METAL3, "ML", 0.10, row.ML_Y)
    row.label(cell, METAL1, "M1", WIDTH - 0.05, chain_y)
    row.label(cell, METAL3, "FOOT", WIDTH - 0.10, row.FOOT_Y)
    row.label(cell, METAL3, "TAIL", WIDTH - 0.10, row.TAIL_Y)
    row.label(cell, METAL3, "M2", WIDTH - 0.10, row.M2_PAD_Y)
    row.label(cell, METAL1, "VDD", WIDTH / 2, centre(vdd_rail))
    row.label(cell, METAL1, "VSS", WIDTH / 2, centre(row.VSS_RAIL))
    if m1_x + CUT / 2 + ENCLOSURE + PMOS_INSET > WIDTH + 1e-6:
        raise ValueError(f"ml_ctrl needs a width of {m1_x + 0.33:.2f} um")
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: ml_ctrl.py OUT.gds", file=sys.stderr)
        sys.exit(2)
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(sys.argv[1])
