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
PITCH     = 5.3                    # mirror unit pitch, as P2
UNIT      = 4.68                   # mirror unit active width
UNITS     = 12
ROW_X     = 2.0
ROW_END   = ROW_X + (UNITS - 1) * PITCH + UNIT
WIDTH     = ROW_END + 2.0

# heights, from vss up
N_BOTTOM  = 2.8                    # Nk, Nd and Ncl
N_TOP     = N_BOTTOM + 1.0
N_GATE    = N_TOP + 0.45           # f gate bar
OFF_Y     = N_GATE + 1.0           # off contact on the Ncl gate
R_BOTTOM  = OFF_Y + 1.0            # lowest Rb row
R_PITCH   = 1.4
R_UNITS   = 23
R_ROWS    = (R_UNITS + 1) // 2     # even, so that a ends at the left
C_BOTTOM  = R_BOTTOM + (R_ROWS - 1) * R_PITCH + 2.8   # cascode row
M_BOTTOM  = C_BOTTOM + 5.6                             # mirror row
M_TOP     = M_BOTTOM + 5.0
H_BOTTOM  = M_TOP + 2.36           # hold row, 2 um above the pg gates
H_TOP     = H_BOTTOM + 1.0
HEIGHT    = H_BOTTOM + 3.84
JOG_Y     = M_BOTTOM - 1.05        # x jogs from the drain gaps to the cascodes

# Rb columns, left and right; each row holds two units, the top row one
RL_X      = ROW_X + 1.2
RR_X      = RL_X + 31.0

# Mirror row: dummy, M0, M0, M1, M1, MfA, MfB, M2, M2, M3, M3, dummy.
# Each leg pairs a source-left unit with a source-right one, so that the
# drains meet in the gap between them. Legs by drain gap: (name, gap, side
# of the cascode source).
LEGS      = (("0", 1, -1), ("1", 3, -1), ("2", 7, +1), ("3", 9, +1))
MF_GAP    = 5                      # MfA drain (fm) left, MfB drain (f) right
PG_GAP    = 2
PC_GAP    = 4
OFF_GAP   = 8
OFF_B_GAP = 10

cell = kit.Cell("licta_mirror")
box = cell.box
via = cell.via_stack
strip = cell.strip


def column(position):
    return ROW_X + position * PITCH


# centre of the gap between units k and k + 1
def gap(k):
    return column(k) + UNIT + 0.31


def pmos(w, l, x, y):
    cell.device("pmosHV", {"w": w, "l": l, "ng": 1}, x, y)


def nmos(w, l, x, y):
    cell.device("nmosHV", {"w": w, "l": l, "ng": 1}, x, y)


# Gate extension from an active edge into a poly bar, below (-1) or above (+1)
def gate_pad(x, length, edge, direction=-1):
    box("GatPoly", x + 0.34, edge, x + 0.34 + length, edge + 0.7 * direction)


def poly_bar(x1, x2, edge, direction=-1):
    box("GatPoly", x1, edge + 0.3 * direction, x2, edge + 0.7 * direction)


def poly_contact(x, y, columns=1):
    cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                              "vn_rows": 1, "vn_columns": columns}, x, y)


# poly to Metal2, with Metal1 grown to meet M1.d
def poly_via(x, y):
    poly_contact(x, y)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via("Metal1", "Metal2", x, y)


# Via1 on a 0.16 um strip needs a wider Metal1 pad
def via_pad(x, y):
    box("Metal1", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
    via("Metal1", "Metal2", x, y)


# Metal1 head of an Rb unit: column x, row, end (-1 left, +1 right)
def head(x, row, end):
    left = x - 0.43 if end < 0 else x + 29.13
    bottom = R_BOTTOM + row * R_PITCH + 0.02
    return left, bottom, left + 0.3, bottom + 0.46


def join_heads(first, second):
    box("Metal1", min(first[0], second[0]), min(first[1], second[1]),
        max(first[2], second[2]), max(first[3], second[3]))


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
box("ThickGateOx", ROW_X - 0.62, C_BOTTOM - 0.62, ROW_END + 0.62, H_TOP + 0.62)
box("pSD", ROW_X - 0.18, M_BOTTOM - 0.4, ROW_END + 0.18, H_TOP + 0.4)

# --------------------------------------------------------------------------
# Mirror row, gates joined by a poly bar that the drains cross in Metal1
# --------------------------------------------------------------------------
for position in range(UNITS):
    x = column(position)
    pmos("5u", "4u", x, M_BOTTOM)
    gate_pad(x, 4.0, M_BOTTOM)
poly_bar(column(1) + 0.34, column(UNITS - 2) + 4.34, M_BOTTOM)

for position in (0, UNITS - 1):
    x = column(position)
    poly_contact(x + 2.34, M_BOTTOM - 0.45, columns=11)
    box("Metal1", x + 0.07, M_BOTTOM - 0.6, x + 4.61, HEIGHT - RAIL)

# vdd gaps: both sources under one plate; the inner ones rise to the rail
for k in (0, 2, 4, 8, 10):
    box("Metal1", gap(k) - 0.54, M_BOTTOM, gap(k) + 0.54, M_TOP)
for k in (PG_GAP, PC_GAP, OFF_GAP):
    box("Metal1", gap(k) - 0.25, M_TOP, gap(k) + 0.25, HEIGHT - RAIL)

pg_x = gap(PG_GAP)
poly_via(pg_x, M_BOTTOM - 0.5)
cell.stub("pg", pg_x, M_BOTTOM - 0.7, HEIGHT)

# A vdd poly line between the pg gates and the hold row takes up the
# poly sidewall coupling, which Magic counts out to 8 um.
shield_y = (M_TOP + H_BOTTOM) / 2
box("GatPoly", column(1) + 0.34, shield_y - 0.15, column(UNITS - 2) + 4.34, shield_y + 0.15)
poly_contact(gap(PC_GAP), shield_y)

# --------------------------------------------------------------------------
# Legs: drain gap, cascode below, hold device above
# --------------------------------------------------------------------------
hold_gates = []
for name, k, side in LEGS:
    x = gap(k)
    box("Metal1", x - 0.54, JOG_Y - 0.15, x + 0.54, M_TOP)

    cascode = x - 1.53 if side < 0 else x - 0.15
    source = x + 1.38 * side
    pmos("4u", "1u", cascode, C_BOTTOM)
    gate_pad(cascode, 1.0, C_BOTTOM)
    box("Metal1", min(x, source) - 0.08, JOG_Y - 0.15, max(x, source) + 0.08, JOG_Y + 0.15)
    strip(source, C_BOTTOM + 4.0, JOG_Y)
    via_pad(x, C_BOTTOM + 2.0)
    cell.stub(f"iout{name}", x, C_BOTTOM + 1.8, HEIGHT)

    hold = x - 1.03 if side < 0 else x - 0.15
    pmos("1u", "0.5u", hold, H_BOTTOM)
    gate_pad(hold, 0.5, H_TOP, +1)
    hold_gates.append(hold)
    strip(x, M_TOP, H_BOTTOM, width=0.3)
    strip(x + 0.88 * side, H_TOP, HEIGHT - RAIL)

leg0 = gap(LEGS[0][1])
cell.pin("Metal1", "x0", leg0 - 0.15, M_BOTTOM + 1.0, leg0 + 0.15, M_BOTTOM + 1.5)

# --------------------------------------------------------------------------
# Replica MfA (vdd to fm, source left), MfB (fm to f, source right), Hf
# --------------------------------------------------------------------------
fm_left = gap(MF_GAP) - 0.46
fm_right = gap(MF_GAP + 1) - 0.46
f_x = gap(MF_GAP) + 0.46

# fm joins the two right strips above the row, clear of the f strip
for x in (fm_left, fm_right):
    strip(x, M_TOP - 0.5, M_TOP + 0.5)
box("Metal1", fm_left - 0.08, M_TOP + 0.2, fm_right + 0.08, M_TOP + 0.5)

# Hf holds fm at vdd in power-down, drain on the fm bar
hold = gap(MF_GAP) - 0.15
pmos("1u", "0.5u", hold, H_BOTTOM)
gate_pad(hold, 0.5, H_TOP, +1)
hold_gates.append(hold)
strip(gap(MF_GAP), M_TOP + 0.2, H_BOTTOM, width=0.3)
strip(gap(MF_GAP) + 0.88, H_TOP, HEIGHT - RAIL)

# M2's first source stands alone in the gap after MfB
strip(gap(MF_GAP + 1) + 0.46, M_TOP, HEIGHT - RAIL)

# f leaves the MfB drain below the pg bar, on Metal2 down to Nd
strip(f_x, JOG_Y, M_BOTTOM)
via_pad(f_x, JOG_Y)
box("Metal2", f_x - 0.25, N_GATE - 0.2, f_x + 0.25, JOG_Y + 0.2)
via("Metal1", "Metal2", f_x, N_GATE)

# --------------------------------------------------------------------------
# Clamp Mcl (pc to vdd in power-down) and the off_b bar
# --------------------------------------------------------------------------
pc_x = gap(PC_GAP)
clamp = pc_x + 1.05
pmos("1u", "0.5u", clamp, H_BOTTOM)
gate_pad(clamp, 0.5, H_TOP, +1)
hold_gates.append(clamp)
strip(clamp + 1.03, H_TOP, HEIGHT - RAIL)
via_pad(clamp + 0.15, H_BOTTOM + 0.5)
box("Metal2", pc_x - 0.25, H_BOTTOM + 0.35, clamp + 0.3, H_BOTTOM + 0.65)

off_b_x = gap(OFF_B_GAP)
poly_bar(min(hold_gates) + 0.34, off_b_x + 0.3, H_TOP, +1)
poly_via(off_b_x, H_TOP + 0.5)
cell.stub("off_b", off_b_x, H_TOP + 0.3, HEIGHT)

# --------------------------------------------------------------------------
# Cascode bias: Mpc diode on the pc bar, Rb from vdd to a
# --------------------------------------------------------------------------
mpc = RL_X - 0.2
pmos("1u", "1u", mpc, C_BOTTOM)
gate_pad(mpc, 1.0, C_BOTTOM)
poly_contact(mpc + 1.53, C_BOTTOM - 0.5)
strip(mpc + 1.53, C_BOTTOM - 0.5, C_BOTTOM)

cascodes = [gap(k) - (1.53 if side < 0 else 0.15) for _, k, side in LEGS]
poly_bar(mpc + 0.34, max(cascodes) + 1.34, C_BOTTOM)
poly_via(pc_x, C_BOTTOM - 0.5)
cell.stub("pc", pc_x, C_BOTTOM - 0.7, HEIGHT)

# The chain runs row by row, left unit and right unit, turning at the
# outer heads, so that vdd (row 0) and a (top row) both end at the left.
# The top row holds only the left unit; its wire from the turn runs on
# Metal1 through the empty right-hand place to that unit's right head.
for unit in range(R_UNITS):
    row, x = unit // 2, (RL_X, RR_X)[unit % 2]
    cell.device("rppd", {"w": "0.5u", "l": "29u"}, x, R_BOTTOM + row * R_PITCH + 0.5,
                rotation=3)

for row in range(R_ROWS):
    full = 2 * row + 2 <= R_UNITS
    join_heads(head(RL_X, row, +1), head(RR_X, row, -1 if full else +1))
for row in range(R_ROWS - 1):
    x, end = (RR_X, +1) if row % 2 == 0 else (RL_X, -1)
    join_heads(head(x, row, end), head(x, row + 1, end))

# vdd down the dummy column to row 0, a up to the Mpc source
left, bottom, right, top = head(RL_X, 0, -1)
box("Metal1", ROW_X + 0.07, bottom, ROW_X + 0.5, M_BOTTOM - 0.6)
box("Metal1", ROW_X + 0.07, bottom, right, top)
left, bottom, right, top = head(RL_X, R_ROWS - 1, -1)
box("Metal1", left, bottom, mpc + 0.23, top)
box("Metal1", mpc + 0.07, bottom, mpc + 0.23, C_BOTTOM)

# --------------------------------------------------------------------------
# Nk, Nd and Ncl
# --------------------------------------------------------------------------
nk = pc_x - 0.15
nd = f_x - 0.15
ncl = gap(OFF_GAP) - 0.64

for x in (nk, nd):
    nmos("1u", "4u", x, N_BOTTOM)
    gate_pad(x, 4.0, N_TOP, +1)
    poly_contact(x + 2.34, N_GATE, columns=11)
    strip(x + 4.53, RAIL - 0.1, N_BOTTOM)
nmos("1u", "0.6u", ncl, N_BOTTOM)
strip(ncl + 1.13, RAIL - 0.1, N_BOTTOM)
box("ThickGateOx", nk - 0.27, N_BOTTOM - 0.52, ncl + 1.55, N_TOP + 0.52)

# f: gate bar from Nk to the Ncl drain, Nd drain up to it
box("Metal1", nk + 0.34, N_GATE - 0.15, ncl + 0.23, N_GATE + 0.15)
strip(nd + 0.15, N_TOP, N_GATE)
strip(ncl + 0.15, N_TOP, N_GATE)

# pc down to the Nk drain
via_pad(pc_x, N_BOTTOM + 0.5)
box("Metal2", pc_x - 0.25, N_BOTTOM + 0.3, pc_x + 0.25, C_BOTTOM - 0.5)

# off on the Ncl gate, raised above the f bar
off_x = gap(OFF_GAP)
box("GatPoly", ncl + 0.34, N_TOP, ncl + 0.94, OFF_Y + 0.3)
poly_via(off_x, OFF_Y)
cell.stub("off", off_x, OFF_Y - 0.2, HEIGHT)

# --------------------------------------------------------------------------
# Fill exclusion over the mirror and cascode rows
# --------------------------------------------------------------------------
# Magic reads Activ.nofill as an obstruction on the plane that also holds
# poly, and it overwrites the gate ends there; so the Activ box leaves out
# the drawn Activ and GatPoly, where no fill could go anyway.
rows = kit.db.Region(kit.db.Box(kit.um(ROW_X - 1.0), kit.um(C_BOTTOM - 1.0),
                                kit.um(ROW_END + 1.0), kit.um(M_TOP + 0.5)))
drawn = kit.db.Region()
for name in ("Activ", "GatPoly"):
    drawn += kit.db.Region(cell.top.begin_shapes_rec(cell.layer(name)))
for number in (1, 5, 8, 10, 30, 50, 67, 126):
    cell.top.shapes(cell.layout.layer(number, 23)).insert(rows - drawn if number == 1 else rows)

cell.write(kit.output_path("build/gds/licta_mirror.gds"))
