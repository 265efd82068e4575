# ==========================================================================
# licta_mirror.py     Four-leg cascoded output mirror
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# --------------------------------------------------------------------------
# Floorplan (um)
# --------------------------------------------------------------------------
RAIL      = 2.0
PITCH     = 5.3                    # mirror unit pitch
UNIT      = 4.68                   # mirror unit active width
ROW_X     = 2.0
ROW_END   = ROW_X + 6 * PITCH + UNIT
WIDTH     = 40.5
HEIGHT    = 37.0

# active bottoms, from vss up
N_BOTTOM  = 2.8                    # Nd, Nk and Ncl
R_BOTTOM  = 8.4                    # lowest Rb body
R_PITCH   = 1.4
C_BOTTOM  = 15.4                   # cascode row
M_BOTTOM  = 20.8                   # mirror row
H_BOTTOM  = 33.16                  # hold devices and Mcl, 2 um above the pg gates
N_GATE    = N_BOTTOM + 4.45        # f gate bar
F_TRACK   = C_BOTTOM - 1.25        # f under the cascode row

# columns left of and right of the rows
MPC_X     = ROW_X + 1.5
R_X       = MPC_X + 0.43           # R4 head under the Mpc source
F_X       = 34.2
PC_DROP   = 35.9                   # pc down to the Nk drain
OFF_X     = 38.5

# Mirror row columns: dummy, M0, M1, Mf, M2, M3, dummy. The legs keep their
# drains on the side away from Mf, so the hold gates stay clear of pg and pc.
LEGS      = ((1, "left"), (2, "left"), (4, "right"), (5, "right"))
MF        = 3

cell = kit.Cell("licta_mirror")
box = cell.box
via = cell.via_stack
strip = cell.strip


def column(position):
    return ROW_X + position * PITCH


# A device of active width `width` placed with one strip on x; returns its
# origin and the centre of its other strip.
def beside(x, width, side):
    if side == "left":
        return x - 0.15, x + width - 0.3
    return x - width + 0.15, x - width + 0.3


def pmos(w, l, x, y):
    cell.device("pmosHV", {"w": w, "l": l, "ng": 1}, x, y)


def nmos(w, l, x, y):
    cell.device("nmosHV", {"w": w, "l": l, "ng": 1}, x, y)


# Gate extension from an active edge into a poly bar, below (-1) or above (+1)
def gate_pad(x, length, edge, direction=-1):
    box("GatPoly", x + 0.34, edge, x + 0.34 + length, edge + 0.7 * direction)


def poly_bar(x1, x2, edge, direction=-1):
    box("GatPoly", x1, edge + 0.3 * direction, x2, edge + 0.7 * direction)


def poly_contact(x, y):
    cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                              "vn_rows": 1, "vn_columns": 1}, x, y)


# poly to Metal2, with Metal1 grown to meet M1.d
def poly_via(x, y):
    poly_contact(x, y)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via("Metal1", "Metal2", x, y)


# Via1 on a 0.16 um strip needs a wider Metal1 pad
def via_pad(x, y):
    box("Metal1", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
    via("Metal1", "Metal2", x, y)


# Metal1 head of Rb unit 0 (R1, lowest) to 3 (R4) at its left or right end
def head(unit, end):
    left = R_X - 0.43 if end == "left" else R_X + 29.13
    bottom = R_BOTTOM + unit * R_PITCH + 0.02
    return left, bottom, left + 0.3, bottom + 0.46


# --------------------------------------------------------------------------
# Rails, taps and wells
# --------------------------------------------------------------------------
cell.rails(WIDTH, HEIGHT, range(2, int(WIDTH) - 1, 6), rows=2, columns=4)

cell.device("ptap1", {"w": f"{WIDTH - 2.0:.3f}u", "l": "1.4u"}, 1.0, 0.3)
cell.device("ntap1", {"w": f"{ROW_END - ROW_X:.3f}u", "l": "1u"}, ROW_X, HEIGHT - 1.5)
box("NWell", ROW_X - 1.0, C_BOTTOM - 1.0, ROW_END + 1.0, HEIGHT - 0.26)

# The PMOS units stand closer than TGO.e and pSD.b allow between separate
# boxes, so one ThickGateOx box covers them all and one pSD box covers the
# mirror row with the hold devices.
box("ThickGateOx", ROW_X - 0.62, C_BOTTOM - 0.62, ROW_END + 0.62, H_BOTTOM + 1.62)
box("pSD", ROW_X - 0.18, M_BOTTOM - 0.4, ROW_END + 0.18, H_BOTTOM + 1.4)

# --------------------------------------------------------------------------
# Mirror row, gates joined by a poly bar that the drains cross in Metal1
# --------------------------------------------------------------------------
m_top = M_BOTTOM + 10.0
h_top = H_BOTTOM + 1.0
for position in range(7):
    x = column(position)
    pmos("10u", "4u", x, M_BOTTOM)
    gate_pad(x, 4.0, M_BOTTOM)
poly_bar(column(1) + 0.34, column(5) + 4.34, M_BOTTOM)

for position in (0, 6):
    x = column(position)
    cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                              "vn_rows": 1, "vn_columns": 11}, x + 2.34, M_BOTTOM - 0.45)
    box("Metal1", x + 0.07, M_BOTTOM - 0.6, x + 4.61, HEIGHT - RAIL)

# --------------------------------------------------------------------------
# Legs: mirror drain, cascode below, hold device above
# --------------------------------------------------------------------------
hold_gates = []
for leg, (position, side) in enumerate(LEGS):
    x = column(position)
    drain, source = (x + 0.15, x + 4.53) if side == "left" else (x + 4.53, x + 0.15)
    strip(source, m_top, HEIGHT - RAIL)

    cascode, output = beside(drain, 1.68, side)
    pmos("4u", "1u", cascode, C_BOTTOM)
    gate_pad(cascode, 1.0, C_BOTTOM)
    strip(drain, C_BOTTOM + 4.0, M_BOTTOM)
    via_pad(output, C_BOTTOM + 2.0)
    cell.stub(f"iout{leg}", output, C_BOTTOM + 1.8, HEIGHT)

    hold, hold_source = beside(drain, 1.18, side)
    pmos("1u", "0.5u", hold, H_BOTTOM)
    gate_pad(hold, 0.5, h_top, +1)
    hold_gates.append(hold)
    strip(drain, m_top, H_BOTTOM)
    strip(hold_source, h_top, HEIGHT - RAIL)

    # vdd plate between the iout stub and the pg gate
    low, high = sorted((hold_source, output))
    box("Metal1", low - 0.35, M_BOTTOM, high + 0.35, H_BOTTOM + 0.3)

leg0 = column(LEGS[0][0]) + 0.15
cell.pin("Metal1", "x0", leg0 - 0.08, C_BOTTOM + 4.0, leg0 + 0.08, C_BOTTOM + 4.5)

# --------------------------------------------------------------------------
# Replica Mf and clamp Mcl (pc to vdd in power-down)
# --------------------------------------------------------------------------
x = column(MF)
strip(x + 0.15, m_top, HEIGHT - RAIL)
strip(x + 4.53, F_TRACK - 0.15, M_BOTTOM)

# The cascode row lies over 20 um from the top tap (LU.a), so a second
# ntap1 sits in the gap under Mf, fed down the Mf source strip.
cell.device("ntap1", {"w": "1u", "l": "4u"}, x - 0.35, C_BOTTOM)
strip(x + 0.15, C_BOTTOM + 0.5, M_BOTTOM)

pg_x = x + 0.7
poly_via(pg_x, M_BOTTOM - 0.5)
cell.stub("pg", pg_x, M_BOTTOM - 0.7, HEIGHT)

# The pc stub is set off the Mcl drain so that it does not overlap the
# off_b gate.
pc_x = x + 2.8
clamp = x + 2.95
pmos("1u", "0.5u", clamp, H_BOTTOM)
gate_pad(clamp, 0.5, h_top, +1)
hold_gates.append(clamp)
strip(clamp + 1.03, h_top, HEIGHT - RAIL)
box("Metal1", pc_x - 0.15, H_BOTTOM + 0.2, clamp + 0.23, H_BOTTOM + 0.8)
via("Metal1", "Metal2", pc_x, H_BOTTOM + 0.5)

# A vdd poly line between the pg gates and the hold row takes up the
# poly sidewall coupling, which Magic counts out to 8 um.
shield_y = (m_top + H_BOTTOM) / 2
box("GatPoly", column(1) + 0.34, shield_y - 0.15, column(5) + 4.34, shield_y + 0.15)
poly_contact(x + 0.15, shield_y)

# off_b bar over the hold gates, away from the pg gates
poly_bar(min(hold_gates) + 0.34, max(hold_gates) + 0.84, h_top, +1)
off_b_x = column(4) + 1.0
poly_via(off_b_x, h_top + 0.5)
cell.stub("off_b", off_b_x, h_top + 0.3, HEIGHT)

# --------------------------------------------------------------------------
# Cascode bias: Mpc diode on the pc bar, Rb from vdd to a
# --------------------------------------------------------------------------
pmos("4u", "1u", MPC_X, C_BOTTOM)
gate_pad(MPC_X, 1.0, C_BOTTOM)
poly_contact(MPC_X + 1.53, C_BOTTOM - 0.5)
strip(MPC_X + 1.53, C_BOTTOM - 0.5, C_BOTTOM)

poly_bar(MPC_X + 0.34, PC_DROP + 0.15, C_BOTTOM)
for x in (pc_x, PC_DROP):
    poly_via(x, C_BOTTOM - 0.5)
cell.stub("pc", pc_x, C_BOTTOM - 0.7, HEIGHT)

# Rb units lie across the cell and the chain folds back, so both vdd
# and a end at the left, under Mpc.
for unit in range(4):
    cell.device("rppd", {"w": "0.5u", "l": "29u"}, R_X, R_BOTTOM + unit * R_PITCH + 0.5,
                rotation=3)
for first, end in ((0, "right"), (1, "left"), (2, "right")):
    left, bottom, right, _ = head(first, end)
    box("Metal1", left, bottom, right, head(first + 1, end)[3])

# vdd down the dummy column to R1, a from R4 up to the Mpc source
left, bottom, right, top = head(0, "left")
box("Metal1", ROW_X + 0.07, bottom, ROW_X + 0.5, M_BOTTOM - 0.6)
box("Metal1", ROW_X + 0.07, bottom, right, top)
strip(MPC_X + 0.15, head(3, "left")[1], C_BOTTOM)

# --------------------------------------------------------------------------
# Nd, Nk and Ncl
# --------------------------------------------------------------------------
nk = PC_DROP - 4.53
nd = nk - PITCH
ncl = OFF_X - 0.64
n_top = N_BOTTOM + 4.0

for x in (nd, nk):
    nmos("4u", "4u", x, N_BOTTOM)
    box("GatPoly", x + 0.34, n_top, x + 4.34, n_top + 0.7)
    cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                              "vn_rows": 1, "vn_columns": 11}, x + 2.34, N_GATE)
nmos("1u", "0.6u", ncl, N_BOTTOM)
box("ThickGateOx", nd - 0.27, N_BOTTOM - 0.52, ncl + 1.55, n_top + 0.52)

# f: gate bar from Nd to the Ncl drain, Nd drain up to it
box("Metal1", nd + 0.07, N_GATE - 0.15, ncl + 0.23, N_GATE + 0.15)
strip(nd + 0.15, n_top, N_GATE)
strip(ncl + 0.15, N_BOTTOM + 1.0, N_GATE)
box("Metal1", F_X - 0.15, N_GATE, F_X + 0.15, F_TRACK + 0.15)
box("Metal1", column(MF) + 4.45, F_TRACK - 0.15, F_X + 0.15, F_TRACK + 0.15)

# sources to vss
for x in (nd + 4.53, nk + 0.15, ncl + 1.13):
    strip(x, RAIL - 0.1, N_BOTTOM)

# pc down to the Nk drain, with vss between it and off
via_pad(PC_DROP, N_BOTTOM + 2.0)
box("Metal2", PC_DROP - 0.25, N_BOTTOM + 1.8, PC_DROP + 0.25, C_BOTTOM - 0.3)
box("Metal2", PC_DROP + 1.1, RAIL - 0.1, PC_DROP + 1.5, C_BOTTOM + 1.0)

# off on the Ncl gate, raised above the f bar
off_y = N_GATE + 1.0
box("GatPoly", ncl + 0.34, N_BOTTOM + 1.0, ncl + 0.94, off_y + 0.3)
poly_via(OFF_X, off_y)
cell.stub("off", OFF_X, off_y - 0.2, HEIGHT)

cell.write(kit.output_path("build/gds/licta_mirror.gds"))
