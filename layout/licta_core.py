# ==========================================================================
# licta_core.py       Reference core: mirrors, pair, Q1 and R1
# ==========================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# R1 unit lengths (um)
RHIGH_LENGTH = 9.5
RPPD_LENGTH  = 15.0

# --------------------------------------------------------------------------
# Floorplan (um)
# --------------------------------------------------------------------------
RAIL        = 2.0
EDGE        = 1.0                  # FEOL clearance to the left and right edges
PITCH       = 5.3                  # MOS unit pitch
UNIT        = 4.68                 # MOS unit active width
STRIPS      = (0.15, 4.53)         # left and right strip centres in a unit
BAR         = 1.0                  # substrate ring bar width
RING_GAP    = 0.8
R_PITCH     = 2.0
R_BOTTOM    = 2.8                  # resistor body bottom

Q_X, Q_Y    = 4.35, 5.4            # npn13G2 centre
NQ_X, NQ_Y  = Q_X - 0.15, Q_Y + 4.6
N_BOTTOM    = 2.8                  # NMOS active bottom
P_BOTTOM    = N_BOTTOM + 8.0       # PMOS active bottom
RING_X      = Q_X + 3.35 + 1.0
ROW_X       = RING_X + BAR + RING_GAP
ROW_END     = ROW_X + 5 * PITCH + UNIT
RING_END    = ROW_END + RING_GAP + BAR
RING_TOP    = N_BOTTOM + 5.3       # ring top bar, lower edge
R_X         = RING_END + 1.2
R_END       = R_X + 11 * R_PITCH + 1.0
WIDTH       = math.ceil((R_END + 0.7 + EDGE) * 2) / 2
HEIGHT      = math.ceil((R_BOTTOM + max(RHIGH_LENGTH, RPPD_LENGTH) + 2.9) * 2) / 2

# Track and gate bar heights
R1T_TRACK   = N_BOTTOM + 0.5
QB_TRACK    = N_BOTTOM + 1.6
PG_TRACK    = N_BOTTOM + 3.2
N_GATE      = N_BOTTOM + 4.45
P_GATE      = P_BOTTOM - 0.45
NG_TRACK    = P_BOTTOM + 2.5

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


# Metal1 heads of a placed resistor, lower one first
def heads_of(resistor, trans):
    metal = kit.db.Region(resistor.begin_shapes_rec(cell.layer("Metal1"))).transformed(trans)
    return sorted((shape.bbox().to_dtype(cell.layout.dbu) for shape in metal.each()),
                  key=lambda head: head.bottom)


# Unequal units are joined above the shorter one, so no metal crosses a body
def strap(first, second):
    low, high = sorted((first, second), key=lambda head: head.top)
    box("Metal1", low.left, low.bottom, low.right, high.top)
    box("Metal1", min(low.left, high.left), high.bottom, max(low.right, high.right), high.top)
    return high.bottom, high.top


# --------------------------------------------------------------------------
# Rails and substrate ring
# --------------------------------------------------------------------------
cell.rails(WIDTH, HEIGHT, range(2, int(WIDTH) - 1, 6), rows=2, columns=4)

cell.device("ptap1", {"w": f"{RING_END - EDGE:.3f}u", "l": "1.4u"}, EDGE, 0.3)
for x in (RING_X, RING_END - BAR):
    cell.device("ptap1", {"w": f"{BAR}u", "l": f"{RING_TOP - 1.7:.3f}u"}, x, 1.7)
    box("Metal1", x, 1.0, x + BAR, RING_TOP + BAR)
cell.device("ptap1", {"w": f"{RING_END - RING_X:.3f}u", "l": f"{BAR}u"}, RING_X, RING_TOP)
box("Metal1", RING_X, RING_TOP, RING_END, RING_TOP + BAR)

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

# base and collector
box("Metal1", Q_X + 0.9, Q_Y - 1.26, Q_X + 1.46, Q_Y - 1.02)
box("Metal1", Q_X + 0.9, Q_Y + 1.01, Q_X + 1.46, Q_Y + 1.25)
box("Metal1", Q_X + 1.15, Q_Y - 1.26, Q_X + 1.5, Q_Y + 1.25)
via("Metal1", "Metal2", Q_X + 1.33, QB_TRACK)

# emitter to vss
box("Metal2", Q_X - 0.5, RAIL - 0.1, Q_X + 0.5, Q_Y - 0.7)

# Nq, source onto the emitter and drain onto the collector bar
cell.device("nmosHV", {"w": "1u", "l": "0.6u", "ng": 1}, NQ_X, NQ_Y)
box("Metal1", NQ_X + 1.05, Q_Y + 1.01, NQ_X + 1.21, NQ_Y)
via("Metal1", "Metal2", Q_X, NQ_Y + 0.5)
box("Metal2", Q_X - 0.25, Q_Y + 0.6, Q_X + 0.25, NQ_Y + 0.6)

off_x = NQ_X + 0.64
box("GatPoly", NQ_X + 0.34, NQ_Y + 1.0, NQ_X + 0.94, NQ_Y + 1.6)
cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                          "vn_rows": 1, "vn_columns": 1}, off_x, NQ_Y + 1.35)
via("Metal1", "Metal2", off_x, NQ_Y + 1.35)
box("Metal1", off_x - 0.25, NQ_Y + 1.23, off_x + 0.25, NQ_Y + 1.47)

# --------------------------------------------------------------------------
# R1 (dummy rhigh, dummy rppd, RH1, RP1 .. RH4, RP4, dummy rhigh, dummy rppd)
# --------------------------------------------------------------------------
heads = []
for column in range(12):
    kind, length = ("rhigh", RHIGH_LENGTH) if column % 2 == 0 else ("rppd", RPPD_LENGTH)
    resistor, trans = cell.device(kind, {"w": "1u", "l": f"{length}u"},
                                  R_X + column * R_PITCH, R_BOTTOM)
    heads.append(heads_of(resistor, trans))

tops = [strap(heads[column][1], heads[column + 1][1]) for column in range(0, 12, 2)]
for column in (3, 5, 7):
    strap(heads[column][0], heads[column + 1][0])
for column in (0, 1, 9, 10, 11):
    head = heads[column][0]
    box("Metal1", head.left, RAIL - 0.1, head.right, head.top)

# dummy tops to vss
box("Metal1", R_X - 0.7, RAIL - 0.1, R_X - 0.3, tops[0][1])
box("Metal1", R_X - 0.7, tops[0][0], R_X + 0.1, tops[0][1])
box("Metal1", R_END + 0.3, RAIL - 0.1, R_END + 0.7, tops[-1][1])
box("Metal1", R_END - 0.1, tops[-1][0], R_END + 0.7, tops[-1][1])

# --------------------------------------------------------------------------
# Routing and ports
# --------------------------------------------------------------------------
r1t = heads[2][0].center()
via("Metal1", "Metal2", r1t.x, r1t.y)
box("Metal2", r1t.x - 0.2, r1t.y, r1t.x + 0.2, R1T_TRACK)
track(R1T_TRACK, terminal(2, 0) - 0.2, r1t.x + 0.2)
track(QB_TRACK, Q_X + 1.2, terminal(4, 0) + 0.2)
cell.pin("Metal2", "r1t", RING_END + 0.2, R1T_TRACK - 0.2, RING_END + 1.0, R1T_TRACK + 0.2)
cell.pin("Metal2", "qb", Q_X + 3.5, QB_TRACK - 0.2, RING_X - 0.2, QB_TRACK + 0.2)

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

cell.write(kit.output_path("build/gds/licta_core.gds"))
