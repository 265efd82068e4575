# ==========================================================================
# licta_core.py       Reference core: mirrors, pair, Q1 and trimmed R1
# ==========================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# R1 fixed unit lengths (um)
RHIGH_LENGTH = 6.145
RPPD_LENGTH  = 12.215

# Trim columns of R1, left to right, pieces bottom up (kind, um)
TRIM_WIDTH = 4
TRIM_COLUMNS = [
    [("rppd", 1.235), ("rhigh", 1.61),      # RT0P2, RT0H1
     ("rppd", 2.735), ("rhigh", 3.335)],    # RT1P2, RT1H1
    [("rhigh", 6.785), ("rppd", 5.745)],    # RT2H1, RT2P2
    [("rppd", 11.755)],                     # RT3P2
    [("rhigh", 13.685)],                    # RT3H1
    [("rppd", 23.78)],                      # RT4P3
    [("rhigh", 13.685)],                    # RT4H2
    [("rhigh", 13.685)],                    # RT4H1
    [("rppd", 23.78)],                      # RT5P6
    [("rppd", 23.78)],                      # RT5P5
    [("rhigh", 13.685)],                    # RT5H4
    [("rhigh", 13.685)],                    # RT5H3
    [("rhigh", 13.685)],                    # RT5H2
    [("rhigh", 13.685)],                    # RT5H1
]

# Columns with a node strap running down the gap on their left
STRAP_GAPS = (1, 2, 7)

# Trim switches ST0 .. ST5 (finger width um, fingers)
SWITCHES = [(10.0, 8)] * 5 + [(12.0, 2)]

# --------------------------------------------------------------------------
# Floorplan (um)
# --------------------------------------------------------------------------
GRID        = 0.005                # drawing grid
RAIL        = 2.0
EDGE        = 1.0                  # FEOL clearance to the left and right edges
PITCH       = 5.3                  # MOS unit pitch
UNIT        = 4.68                 # MOS unit active width
STRIPS      = (0.15, 4.53)         # left and right strip centres in a unit
BAR         = 1.0                  # substrate ring bar width
RING_GAP    = 0.8
R_PITCH     = 2.0                  # fixed unit pitch
T_PITCH     = 5.0                  # trim column pitch
T_STRAP_GAP = 1.8                  # column gap with a strap running down it
STACK_GAP   = 1.6                  # body to body in a stacked trim column
R_BOTTOM    = 17.2                 # resistor body bottom
FIXED_CLEAR = R_BOTTOM + 13.0      # clear of the fixed units' top heads
HEIGHT      = R_BOTTOM + 31.6

N_BOTTOM    = 2.8                  # NMOS active bottom
P_BOTTOM    = HEIGHT - 10.2        # PMOS active bottom
RING_X      = EDGE
ROW_X       = RING_X + BAR + RING_GAP
ROW_END     = ROW_X + 5 * PITCH + UNIT
RING_END    = ROW_END + RING_GAP + BAR
RING_TOP    = N_BOTTOM + 5.3       # ring top bar, lower edge

# Q1 sits in its own ring on top of the N ring
Q_X, Q_Y    = RING_X + BAR + 0.5 + 3.35, RING_TOP + BAR + 3.7
Q_RIGHT     = Q_X + 3.75           # Q ring right bar
Q_TOP       = Q_Y + 4.2            # Q ring top bar

# Nq sits above the N ring under the P row's right dummy, so that off drops
# to its gate over vdd and never runs beside pg or ng.
NQ_X, NQ_Y  = ROW_X + 5 * PITCH + 1.7, RING_TOP + BAR + 1.0

# Switch row and R1 array
SW_BOTTOM   = 3.4                  # switch active bottom
GATE_BAR    = SW_BOTTOM - 0.48     # switch gate bar centre, clear of the active
R_X         = RING_END + 1.2       # left dummy
T_X         = R_X + 8 + 1 + T_STRAP_GAP
SW_X        = T_X - 4.5            # ST0 active left
COLUMN_X    = [T_X + i * T_PITCH + sum(T_STRAP_GAP - 1 for gap in STRAP_GAPS if gap <= i)
               for i in range(len(TRIM_COLUMNS))]
RIGHT_X     = COLUMN_X[-1] + TRIM_WIDTH + T_STRAP_GAP
R_END       = RIGHT_X + 4 * R_PITCH + 1.0
WIDTH       = math.ceil((R_END + 0.7 + EDGE) * 2) / 2

# Track and gate bar heights
R1T_TRACK   = N_BOTTOM + 0.5
QB_TRACK    = N_BOTTOM + 1.6
PG_TRACK    = N_BOTTOM + 3.2
N_GATE      = N_BOTTOM + 4.45
P_GATE      = P_BOTTOM - 0.45
NG_TRACK    = P_BOTTOM + 2.5
LOWER_COMB  = SW_BOTTOM + 1.2
CHANNEL     = (13.1, 14.3)         # Metal2 jogs between the trims and switches
PAD_BOTTOM  = 15.0                 # trim node pads below the heads
TB_JOG      = PAD_BOTTOM - 0.4     # Metal3 jog of the trim gates into a column gap
CROSSING    = (R_BOTTOM + 25.6, R_BOTTOM + 30.1)
STUB_BOTTOM = CROSSING[1] + 0.3

cell = kit.Cell("licta_core")
box = cell.box
via = cell.via_stack


def unit_x(position):
    return ROW_X + position * PITCH


# Source (0) or drain (1) strip, mirrored in the right half of a row
def terminal(position, which):
    side = which if position < 3 else 1 - which
    return unit_x(position) + STRIPS[side]


def track(y, x1, x2):
    box("Metal2", x1, y - 0.2, x2, y + 0.2)


# Six units with a contacted gate pad above (+1) or below (-1) each
def mos_row(pcell, width, bottom, direction):
    edge = bottom + 4.0 if direction > 0 else bottom
    for position in range(6):
        x = unit_x(position)
        cell.device(pcell, {"w": width, "l": "4u", "ng": 1}, x, bottom)
        box("GatPoly", x + 0.34, edge, x + 4.34, edge + direction * 0.7)
        cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                                  "vn_rows": 1, "vn_columns": 11},
                    x + 2.34, edge + direction * 0.45)


# Via1 array filling a Metal1 and Metal2 rectangle
def via_array(x1, y1, x2, y2):
    columns = max(1, int((x2 - x1 - 0.29) / 0.41) + 1)
    rows = max(1, int((y2 - y1 - 0.29) / 0.41) + 1)
    via("Metal1", "Metal2", (x1 + x2) / 2, (y1 + y2) / 2, rows=rows, columns=columns)


def ptap(x, y, width, length):
    cell.device("ptap1", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x, y)
    box("Metal1", x, y, x + width, y + length)


# Some trim lengths are given to 1 nm, but a body must end on the 5 nm grid:
# each is drawn to the nearest 5 nm, within 0.14% and LVS's 1%.
def snapped(length):
    return round(length / GRID) * GRID


# A resistor placed at (x, y); returns its lower and upper Metal1 heads
def resistor(kind, width, length, x, y):
    length = snapped(length)
    device, trans = cell.device(kind, {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)
    metal = kit.db.Region(device.begin_shapes_rec(cell.layer("Metal1"))).transformed(trans)
    return sorted((shape.bbox().to_dtype(cell.layout.dbu) for shape in metal.each()),
                  key=lambda head: head.bottom)


# Unequal units are joined above the shorter one, so no metal crosses a body
def strap(first, second):
    low, high = sorted((first, second), key=lambda head: head.top)
    box("Metal1", low.left, low.bottom, low.right, high.top)
    box("Metal1", min(low.left, high.left), high.bottom, max(low.right, high.right), high.top)


def join_bottoms(first, second):
    box("Metal1", first.left, min(first.bottom, second.bottom),
        second.right, max(first.top, second.top))


# Metal2 from a span at one height down to a span at a lower one, jogging in the channel
def descend(span, top, landing, bottom):
    left, right = max(span[0], landing[0]), min(span[1], landing[1])
    if right - left >= 1.2:
        box("Metal2", left, bottom, right, top)
        return
    box("Metal2", span[0], CHANNEL[0], span[1], top)
    box("Metal2", min(span[0], landing[0]), CHANNEL[0], max(span[1], landing[1]), CHANNEL[1])
    box("Metal2", landing[0], bottom, landing[1], CHANNEL[1])


# --------------------------------------------------------------------------
# Rails and substrate rings
# --------------------------------------------------------------------------
cell.rails(WIDTH, HEIGHT, range(2, int(WIDTH) - 1, 6), rows=2, columns=4)

cell.device("ptap1", {"w": f"{RING_END - EDGE:.3f}u", "l": "1.4u"}, EDGE, 0.3)
cell.device("ptap1", {"w": f"{WIDTH - EDGE - R_X + 0.7:.3f}u", "l": "1.4u"}, R_X - 0.7, 0.3)

# N ring
ptap(RING_X, 1.7, BAR, RING_TOP + BAR - 1.7)
ptap(RING_END - BAR, 1.7, BAR, RING_TOP + BAR - 1.7)
ptap(RING_X + BAR, RING_TOP, RING_END - RING_X - 2 * BAR, BAR)
box("Metal1", RING_X, 1.0, RING_X + BAR, RING_TOP + BAR)
box("Metal1", RING_END - BAR, 1.0, RING_END, RING_TOP + BAR)

# Q ring, closed on the N ring's top bar
ptap(RING_X, RING_TOP + BAR, BAR, Q_TOP + BAR - RING_TOP - BAR)
ptap(Q_RIGHT, RING_TOP + BAR, BAR, Q_TOP - RING_TOP - BAR)
ptap(RING_X + BAR, Q_TOP, Q_RIGHT - RING_X, BAR)

# --------------------------------------------------------------------------
# N1 and N2 (dummy, N1, N2, N2, N1, dummy)
# --------------------------------------------------------------------------
mos_row("nmosHV", "4u", N_BOTTOM, +1)
box("Metal1", unit_x(1) + 0.34, N_GATE - 0.15, unit_x(4) + 4.34, N_GATE + 0.15)

# One ThickGateOx box covers the row, because the units' own boxes
# would stand 0.08 um apart (TGO.e asks 0.86 um).
box("ThickGateOx", ROW_X - 0.27, N_BOTTOM - 0.52, ROW_END + 0.27, N_BOTTOM + 4.8)

for position in (0, 5):
    x = unit_x(position)
    box("Metal1", x + 0.07, RAIL - 0.1, x + 4.61, N_GATE + 0.15)

# N1 diode
for position in (1, 4):
    drain = terminal(position, 1)
    box("Metal1", drain - 0.08, N_BOTTOM + 4.0, drain + 0.08, N_GATE)
    via("Metal1", "Metal2", terminal(position, 0), QB_TRACK)

# N2 drain and source
for position in (2, 3):
    via("Metal1", "Metal2", terminal(position, 1), PG_TRACK)
    via("Metal1", "Metal2", terminal(position, 0), R1T_TRACK)

# --------------------------------------------------------------------------
# P1 and P2 (dummy, P2, P1, P1, P2, dummy) in one n-well
# --------------------------------------------------------------------------
p_top = P_BOTTOM + 5.0
mos_row("pmosHV", "5u", P_BOTTOM, -1)
box("Metal1", unit_x(1) + 0.34, P_GATE - 0.15, unit_x(4) + 4.34, P_GATE + 0.15)
cell.device("ntap1", {"w": f"{ROW_END - ROW_X:.3f}u", "l": "1u"}, ROW_X, HEIGHT - 1.5)
box("NWell", ROW_X - 1.0, P_BOTTOM - 1.0, ROW_END + 1.0, HEIGHT - 0.26)

# One pSD box covers the row, because the units' own boxes
# would stand 0.26 um apart (pSD.b asks 0.31 um).
box("pSD", ROW_X - 0.18, P_BOTTOM - 0.4, ROW_END + 0.18, p_top + 0.4)

for position in (0, 5):
    x = unit_x(position)
    box("Metal1", x + 0.07, P_GATE - 0.15, x + 4.61, HEIGHT - RAIL)

for position in (1, 2, 3, 4):
    source = terminal(position, 0)
    box("Metal1", source - 0.08, p_top, source + 0.08, HEIGHT - RAIL)

# P2 diode
for position in (1, 4):
    drain = terminal(position, 1)
    box("Metal1", drain - 0.08, P_GATE, drain + 0.08, P_BOTTOM)

# P1 drains
for position in (2, 3):
    via("Metal1", "Metal2", terminal(position, 1), NG_TRACK)
track(NG_TRACK, terminal(2, 1) - 0.2, terminal(3, 1) + 0.2)

# --------------------------------------------------------------------------
# Q1 and Nq
# --------------------------------------------------------------------------
pr_gds = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr",
                      "gds", "sg13g2_pr.gds")
cell.fixed(pr_gds, "npn13G2", Q_X, Q_Y)

# base and collector, down to the N1 sources
qb_x = Q_X + 1.33
box("Metal1", Q_X + 0.9, Q_Y - 1.26, Q_X + 1.46, Q_Y - 1.02)
box("Metal1", Q_X + 0.9, Q_Y + 1.01, Q_X + 1.46, Q_Y + 1.25)
box("Metal1", Q_X + 1.15, Q_Y - 1.26, Q_X + 1.5, Q_Y + 1.25)
via("Metal1", "Metal2", qb_x, Q_Y)
box("Metal2", qb_x - 0.15, QB_TRACK - 0.2, qb_x + 0.15, Q_Y + 0.1)
track(QB_TRACK, qb_x - 0.15, NQ_X + 1.275)

# emitter to the ring
box("Metal2", Q_X - 0.5, RING_TOP + 0.1, Q_X + 0.5, Q_Y - 0.7)
via_array(Q_X - 0.5, RING_TOP + 0.1, Q_X + 0.5, RING_TOP + BAR - 0.1)

# Nq, source onto the ring and drain down across the ring to the qb track
cell.device("nmosHV", {"w": "1u", "l": "0.6u", "ng": 1}, NQ_X, NQ_Y)
box("Metal1", NQ_X + 0.07, RING_TOP + 0.5, NQ_X + 0.23, NQ_Y + 0.5)
via("Metal1", "Metal2", NQ_X + 1.13, NQ_Y + 0.5)
box("Metal2", NQ_X + 0.985, QB_TRACK, NQ_X + 1.275, NQ_Y + 0.65)

off_x = NQ_X + 0.64
box("GatPoly", NQ_X + 0.34, NQ_Y + 1.0, NQ_X + 0.94, NQ_Y + 1.6)
cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                          "vn_rows": 1, "vn_columns": 1}, off_x, NQ_Y + 1.35)
via("Metal1", "Metal2", off_x, NQ_Y + 1.35)
box("Metal1", off_x - 0.25, NQ_Y + 1.23, off_x + 0.25, NQ_Y + 1.47)

# --------------------------------------------------------------------------
# R1 fixed part: dummy, RH1, RP1, RH2, RP2 | trims | RP4, RH4, RP3, RH3, dummy
# --------------------------------------------------------------------------
def fixed(kind, x):
    length = RHIGH_LENGTH if kind == "rhigh" else RPPD_LENGTH
    return resistor(kind, 1, length, x, R_BOTTOM)


left = [fixed(kind, R_X + i * R_PITCH)
        for i, kind in enumerate(("rppd", "rhigh", "rppd", "rhigh", "rppd"))]
right = [fixed(kind, RIGHT_X + i * R_PITCH)
         for i, kind in enumerate(("rppd", "rhigh", "rppd", "rhigh", "rppd"))]
dummy_left, rh1, rp1, rh2, rp2 = left
rp4, rh4, rp3, rh3, dummy_right = right

join_bottoms(rh1[0], rp1[0])
strap(rp1[1], rh2[1])
join_bottoms(rh2[0], rp2[0])
join_bottoms(rp4[0], rh4[0])
strap(rh4[1], rp3[1])
join_bottoms(rp3[0], rh3[0])

# dummies wholly on vss
for dummy, outside in ((dummy_left, R_X - 0.7), (dummy_right, R_END + 0.3)):
    head = dummy[0]
    box("Metal1", head.left, RAIL - 0.1, head.right, head.top)
    head = dummy[1]
    box("Metal1", outside, RAIL - 0.1, outside + 0.4, head.top)
    box("Metal1", min(outside, head.left), head.bottom, max(outside + 0.4, head.right), head.top)

# rd crosses over the trims from RP2 to RH3. Each riser widens once clear
# of the fixed units' heads; RH3's spreads over the gaps beside it below that.
for head, spread, wide in ((rp2[1], 0.0, (rp1[1].left, T_X - 0.3)),
                           (rh3[1], 0.7, (rp4[1].right + 0.6, R_END))):
    box("Metal1", head.left - spread, head.bottom, head.right + spread, FIXED_CLEAR + 0.5)
    box("Metal1", wide[0], FIXED_CLEAR, wide[1], CROSSING[0] + 1.1)
    via_array(wide[0] + 0.1, CROSSING[0] + 0.2, wide[1] - 0.1, CROSSING[0] + 1.0)
box("Metal2", rp1[1].left, CROSSING[0], R_END, CROSSING[1])

# --------------------------------------------------------------------------
# R1 trim columns
# --------------------------------------------------------------------------
columns, links = [], []
for x, pieces in zip(COLUMN_X, TRIM_COLUMNS):
    y = R_BOTTOM
    heads = []
    for kind, length in pieces:
        heads += resistor(kind, TRIM_WIDTH, length, x, y)
        y += snapped(length) + STACK_GAP
    for lower, upper in zip(heads[1:-1:2], heads[2:-1:2]):
        box("Metal1", lower.left, lower.bottom, lower.right, upper.top)
        links.append(kit.db.DBox(lower.left, lower.bottom, lower.right, upper.top))
    columns.append((heads[0], heads[-1]))

bottom, top = zip(*columns)
for first, second in ((1, 2), (3, 4), (5, 6), (7, 8), (9, 10), (11, 12)):
    join_bottoms(bottom[first], bottom[second])
for first, second in ((0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11)):
    strap(top[first], top[second])

# s6 from RT5H1 down to RP4, as wide as the gap allows
head = rp4[1]
box("Metal1", top[12].right + 0.3, head.bottom, head.right, top[12].top)
box("Metal1", top[12].left, top[12].bottom, head.right, top[12].top)


# Node pads below the bottom heads of the columns that a node joins
def pad(first, last, span):
    box("Metal1", bottom[first].left, PAD_BOTTOM, bottom[last].right, bottom[first].top)
    via_array(span[0], PAD_BOTTOM + 0.1, span[1], PAD_BOTTOM + 1.1)
    return span


vss_pad = pad(0, 0, (bottom[0].left + 0.2, bottom[0].right - 0.6))
s3_pad = pad(1, 2, (bottom[2].right - 2.0, bottom[2].right - 0.2))
s4_pad = pad(3, 4, (bottom[4].right - 2.0, bottom[4].right - 0.2))


# Upper nodes: a via on the head or link, and a strap down the gap beside it
def drop(head, gap_left, gap_right, toward):
    x = head.left + 0.4 if toward < 0 else head.right - 0.4
    y = head.center().y
    via("Metal1", "Metal2", x, y)
    strip = (gap_left + 0.2, gap_right - 0.2)
    box("Metal2", min(x - 0.25, strip[0]), y - 0.35, max(x + 0.25, strip[1]), y + 0.2)
    return strip, y + 0.2


def top_drop(head, gap_left, gap_right, toward):
    box("Metal1", head.left, head.bottom, head.right, head.top + 0.3)
    return drop(head, gap_left, gap_right, toward)


s1_drop = drop(links[1], top[0].right, top[1].left, +1)
s2_drop = top_drop(top[1], top[1].right, top[2].left, +1)
s5_drop = top_drop(top[7], top[6].right, top[7].left, -1)
s6_drop = top_drop(rp4[1], top[12].right, rp4[1].left, -1)

# --------------------------------------------------------------------------
# Trim switches ST0 .. ST5
# --------------------------------------------------------------------------
# ST0 takes vss on its upper comb and s1 on its lower one; the others take
# their drain s(k+1) on the upper comb, so each node lands from above.
switch_x = [SW_X]
for k in range(1, len(SWITCHES)):
    gap = 1.2 if k == 1 else 0.8
    switch_x.append(switch_x[-1] + 8.14 + gap)

uppers, lowers, tb_x = [], [], []
for k, ((finger, fingers), x) in enumerate(zip(SWITCHES, switch_x)):
    cell.device("nmosHV", {"w": f"{finger * fingers:g}u", "l": "0.6u", "ng": fingers},
                x, SW_BOTTOM)
    strips = [x + 0.15 + 0.98 * i for i in range(fingers + 1)]
    upper_y = SW_BOTTOM + finger - 1.2
    upper = strips[0::2] if k == 0 else strips[1::2]
    lower = strips[1::2] if k == 0 else strips[0::2]
    for strip in upper:
        via("Metal1", "Metal2", strip, upper_y, rows=3, columns=1)
    for strip in lower:
        via("Metal1", "Metal2", strip, LOWER_COMB, rows=3, columns=1)
    uppers.append([upper[0] - 0.145, upper[-1] + 0.145, upper_y])
    lowers.append([lower[0] - 0.145, lower[-1] + 0.145])

    # gate bar, contacted along its length and lifted to Metal3
    bar_right = x + 0.34 + 0.98 * (fingers - 1) + 0.6
    centre = (x + 0.34 + bar_right) / 2
    box("GatPoly", x + 0.34, GATE_BAR - 0.3, bar_right, SW_BOTTOM - 0.18)
    cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_rows": 1,
                              "vn_columns": int((bar_right - x - 0.6) / 0.34)},
                centre, GATE_BAR)
    via("Metal1", "Metal3", centre, GATE_BAR)
    box("Metal2", centre - 0.3, GATE_BAR - 0.2, centre + 0.3, GATE_BAR + 0.2)
    tb_x.append(centre)

box("ThickGateOx", SW_X - 0.27, GATE_BAR - 0.6, switch_x[-1] + 2.53,
    SW_BOTTOM + SWITCHES[-1][0] + 0.52)

# vss riser left of ST0, and ST0's upper comb widened up to the active top;
# s1 joins the lower combs of ST0 and ST1
uppers[0][0] = R_X + 2.6
box("Metal2", R_X + 2.6, RAIL - 1.0, SW_X - 0.3, SW_BOTTOM + 10.0)
box("Metal2", R_X + 2.6, uppers[0][2], uppers[0][1], SW_BOTTOM + 10.0)
lowers[0][1] = lowers[1][0]
s1_gap = (uppers[0][1] + 0.25, uppers[1][0] - 0.25)

# ST(k-1) upper comb to ST(k) lower comb, up the gap between them
for k in range(2, len(SWITCHES)):
    jog = (lowers[k - 1][1] + 0.25, switch_x[k] - 0.05)
    box("Metal2", jog[0], LOWER_COMB - 0.555, jog[1], uppers[k - 1][2] + 0.555)
    uppers[k - 1][1] = jog[1]
    lowers[k][0] = jog[0]

# ST5's upper comb runs right under the trims to the s6 strap, widened up
# to the pads so that the run stays short in squares
uppers[5][1] = s6_drop[0][1]
box("Metal2", uppers[5][0], uppers[5][2], uppers[5][1], PAD_BOTTOM + 1.2)

for left_x, right_x, y in uppers:
    box("Metal2", left_x, y - 0.555, right_x, y + 0.555)
for left_x, right_x in lowers:
    box("Metal2", left_x, LOWER_COMB - 0.555, right_x, LOWER_COMB + 0.555)

# --------------------------------------------------------------------------
# Trim nodes down to the switches
# --------------------------------------------------------------------------
def comb_span(k):
    return (uppers[k][0] + 0.1, uppers[k][1] - 0.1)


comb_top = {k: uppers[k][2] + 0.555 for k in range(len(SWITCHES))}
descend(vss_pad, PAD_BOTTOM + 1.2, comb_span(0), comb_top[0] - 1.0)
descend(s1_drop[0], s1_drop[1], s1_gap, LOWER_COMB - 0.555)
descend(s2_drop[0], s2_drop[1], comb_span(1), comb_top[1] - 1.0)
descend(s3_pad, PAD_BOTTOM + 1.2, (comb_span(2)[0], comb_span(2)[0] + 1.4), comb_top[2] - 1.0)
descend(s4_pad, PAD_BOTTOM + 1.2, comb_span(3), comb_top[3] - 1.0)
descend(s5_drop[0], s5_drop[1], comb_span(4), comb_top[4] - 1.0)
descend(s6_drop[0], s6_drop[1], s6_drop[0], comb_top[5] - 1.0)

# --------------------------------------------------------------------------
# Routing and ports
# --------------------------------------------------------------------------
# r1t from the N2 sources up the gap beside the left dummy to the top of RH1
r1t_x = R_X + 1.5
head = rh1[1]
box("Metal2", terminal(2, 0) - 0.4, R1T_TRACK - 0.4, r1t_x + 0.5, R1T_TRACK + 0.4)
box("Metal2", r1t_x - 0.5, R1T_TRACK - 0.4, r1t_x + 0.5, head.top)
box("Metal2", R_X - 0.5, R1T_TRACK - 0.4, R_X + 2.3, R_BOTTOM - 1.0)
box("Metal1", r1t_x - 0.5, head.bottom - 0.05, head.right, head.top + 0.1)
via("Metal1", "Metal2", r1t_x, head.center().y + 0.025)

# pg riser from the N2 drains to the P gate bar
riser_x = unit_x(2) + 2.34
track(PG_TRACK, riser_x - 0.25, terminal(3, 1) + 0.2)
box("Metal2", riser_x - 0.25, PG_TRACK, riser_x + 0.25, P_GATE)
via("Metal1", "Metal2", riser_x, P_GATE)

# ng runs from the top edge through the P1 drain track to the N gate bar
ng_x = (ROW_X + ROW_END) / 2
cell.stub("ng", ng_x, N_GATE - 0.2, HEIGHT)
via("Metal1", "Metal2", ng_x, N_GATE)

pg_x = unit_x(1) + 2.34
cell.stub("pg", pg_x, P_GATE - 0.2, HEIGHT)
via("Metal1", "Metal2", pg_x, P_GATE)

cell.stub("off", off_x, NQ_Y + 1.1, HEIGHT)

# trim gates up on Metal3, each in the column gap nearest its switch
gaps = [(rp2[0].right + COLUMN_X[0]) / 2, (COLUMN_X[-1] + TRIM_WIDTH + RIGHT_X) / 2]
gaps += [(left_x + TRIM_WIDTH + right_x) / 2 for left_x, right_x in zip(COLUMN_X, COLUMN_X[1:])]
for k, x in enumerate(tb_x):
    gap = min(gaps, key=lambda centre: abs(centre - x))
    box("Metal3", x - 0.2, GATE_BAR - 0.15, x + 0.2, TB_JOG + 0.2)
    box("Metal3", min(x, gap) - 0.2, TB_JOG - 0.2, max(x, gap) + 0.2, TB_JOG + 0.2)
    box("Metal3", gap - 0.2, TB_JOG - 0.2, gap + 0.2, STUB_BOTTOM + 0.35)
    via("Metal2", "Metal3", gap, STUB_BOTTOM + 0.2)
    cell.stub(f"tb{k}", gap, STUB_BOTTOM, HEIGHT)

# --------------------------------------------------------------------------
# No fill over the matched groups and R1
# --------------------------------------------------------------------------
NOFILL = (1, 5, 8, 10, 30, 50, 67, 126)
groups = kit.db.Region()
for x1, y1, x2, y2 in ((RING_X, RAIL, RING_END, RING_TOP + BAR),
                       (ROW_X - 1.0, P_BOTTOM - 1.0, ROW_END + 1.0, HEIGHT - RAIL),
                       (R_X - 0.7, RAIL, R_END + 0.7, CROSSING[1])):
    groups.insert(kit.db.Box(kit.um(x1), kit.um(y1), kit.um(x2), kit.um(y2)))

# Magic reads Activ nofill as an obstruction on its active plane, which
# also holds poly, and would erase the devices under it: leave them out.
drawn = kit.db.Region()
for number in (1, 5, 111, 128):         # Activ, GatPoly, EXTBlock, PolyRes
    drawn += kit.db.Region(cell.top.begin_shapes_rec(cell.layout.layer(number, 0)))
activ_nofill = groups - drawn.sized(kit.um(0.2))

for number in NOFILL:
    shapes = cell.top.shapes(cell.layout.layer(number, 23))
    shapes.insert(activ_nofill if number == 1 else groups)

cell.write(kit.output_path("build/gds/licta_core.gds"))
