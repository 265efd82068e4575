# ==========================================================================
# licta_ready.py      Ready detector: comparator, monitor and delay
# ==========================================================================

import kit

WIDTH  = 91.0
HEIGHT = 34.0
RAIL   = 2.0

# --------------------------------------------------------------------------
# Floorplan (um, lower-left corners of the active areas)
# --------------------------------------------------------------------------
ROW_X     = 2.0                # dummy, two units, dummy in each copy row
PITCH     = 5.3
MC2_Y     = 20.5               # Mc2 row, Mc1 row above
MC1_Y     = MC2_Y + 6.0
KC_Y      = 15.0               # Kc1, Kc2, Mv
MV_X      = 20.0
DC_X      = (18.0, 16.0)       # Dc1 and Dc2, between Kc2 and Mv
DC_GATE_Y = 19.5
N_Y       = 3.0                # Nr, Ns, Nv
NR_X      = 2.0
NS_X      = 7.3
NV_X      = 12.6
RS_X      = 25.0               # Rs6 .. Rs1
RD_X      = 65.0               # Rd1 .. Rd5
R_PITCH   = 1.4
R_BOTTOM  = 3.2
R_LENGTH  = 27.0
SW_X      = 34.2               # Msw, Vsw, Hc1, Hc2
SW_Y      = 30.0
SW_PITCH  = 1.78
NCM_Y     = 16.0
NVH_Y     = 19.0
LOGIC_X   = 43.2               # V1, V2, B1, B2, A1 .. A4, D
NCD_X     = 72.3
NCS       = (75.0, 15.0)
HO_Y      = 13.5               # Ho1 and Ho2, above the logic tap
RIGHT_X   = 74.4               # SP1, SP2, SP3, OP1, OP2, OP3 columns
COLUMN    = 2.4
NMOS_Y    = 3.0
PMOS_Y    = 6.5
CAP       = (64.2, 1.0)

# Horizontal tracks (centre y)
Y2_TRACK  = 13.6
Y1_TRACK  = 12.8
VS_TRACK  = 9.0                # Metal3, clear of the y1 and y2 tracks
VS_DROP_Y = 28.6               # Vsw drain onto Metal3
CMP_TRACK = 10.4
SV_TRACK  = 7.6
GATE_Y    = 5.35
ND_Y      = 5.95
TAP_Y     = 11.6               # logic ntap, also the vdd bar
SL_Y      = 1.6                # Metal3
SO_Y      = 2.5
SV_Y      = 14.3               # Metal3, Mv drain to Nvh
EN_B_Y    = 22.0
EN_I_Y    = 19.0               # Metal3, en_i to the Ho gates
OFF_Y     = 20.45              # Metal3, off to the Dc gates
HA        = (58.85, 15.0)      # Ha3 above the logic tap
CD_STACK  = 28.6

V1, V2, B1, B2, A1, A2, A3, A4, D = (LOGIC_X + index * COLUMN for index in range(9))
SA, SB, SC, O1, O2, O3 = (RIGHT_X + index * COLUMN for index in range(6))

PMOS = "pmosHV"
NMOS = "nmosHV"

cell = kit.Cell("licta_ready")
box = cell.box
strip = cell.strip
via1 = cell.via1


def unit_x(position):
    return ROW_X + position * PITCH


def mos(pcell, width, length, x, y):
    cell.device(pcell, {"w": f"{width}u", "l": f"{length}u", "ng": 1}, x, y)


def metal2(x, y1, y2, width=0.26):
    box("Metal2", x - width / 2, y1, x + width / 2, y2)


def riser(x, y1, y2):
    box("Metal3", x - 0.15, y1, x + 0.15, y2)


def track(layer, y, x1, x2):
    box(layer, x1, y - 0.15, x2, y + 0.15)


# The Metal2 patch gives the stack's middle pad its minimum area.
def metal3_via(x, y):
    cell.via_stack("Metal1", "Metal3", x, y)
    metal2(x, y - 0.3, y + 0.3)


def poly_stack(x, y, columns):
    cell.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                              "vn_rows": 1, "vn_columns": columns}, x, y)


def contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# rhigh units in series, starting at the lower head of the first
def serpentine(x0, count):
    for index in range(count):
        x = x0 + index * R_PITCH
        cell.device("rhigh", {"w": "0.5u", "l": f"{R_LENGTH}u", "b": 0}, x, R_BOTTOM)
        if index + 1 < count:
            y = R_BOTTOM + R_LENGTH + 0.15 if index % 2 == 0 else R_BOTTOM - 0.41
            box("Metal1", x + 0.02, y, x + R_PITCH + 0.48, y + 0.26)


# logic gate column: PMOS over NMOS with one contacted poly gate
def column(x, pmos_width=1):
    mos(PMOS, pmos_width, 0.5, x, PMOS_Y)
    mos(NMOS, 1, 0.6, x, NMOS_Y)
    box("GatPoly", x + 0.34, NMOS_Y + 1.1, x + 0.84, PMOS_Y - 0.1)
    contact(x + 0.59, GATE_Y)


def inverter(x, pmos_width=1):
    column(x, pmos_width)
    strip(x + 0.15, RAIL, NMOS_Y)
    strip(x + 0.15, PMOS_Y + 1.0, TAP_Y + 0.4)
    box("Metal1", x + 0.95, NMOS_Y + 0.5, x + 1.21, PMOS_Y + 0.5)


def gate_wire(x1, x2):
    box("Metal1", x1, GATE_Y - 0.15, x2, GATE_Y + 0.15)


# --------------------------------------------------------------------------
# Rails and substrate tie
# --------------------------------------------------------------------------
cell.rails(WIDTH, HEIGHT, range(3, int(WIDTH) - 1, 6), rows=3, columns=8)
cell.device("ptap1", {"w": f"{WIDTH - 1.0}u", "l": "1u"}, 0.5, 0.5)

# --------------------------------------------------------------------------
# Mc1 and Mc2, one row each (dummy, source left, source right, dummy)
# --------------------------------------------------------------------------
# The rows share their gates through the poly between them, and the drains
# of each pair meet in the gap between its units.
row_end = unit_x(3) + 4.68
gate_y = MC2_Y + 5.5
drain_x = unit_x(1) + 4.99
for bottom in (MC2_Y, MC1_Y):
    for position in range(4):
        mos(PMOS, 5, 4, unit_x(position), bottom)
for position in range(4):
    x = unit_x(position)
    box("GatPoly", x + 0.34, MC2_Y + 5.0, x + 4.34, MC1_Y)
    poly_stack(x + 2.34, gate_y, 11)

for first, last in ((unit_x(0) + 0.07, unit_x(1) + 0.23), (unit_x(2) + 4.45, unit_x(3) + 4.61)):
    box("Metal1", first, MC2_Y, last, HEIGHT - RAIL)

box("Metal1", unit_x(1) + 0.5, gate_y - 0.15, unit_x(2) + 4.18, gate_y + 0.15)
pg_x = unit_x(1) + 2.3
via1(pg_x, gate_y)
cell.stub("pg", pg_x, gate_y - 0.1, HEIGHT)

for bottom in (MC2_Y, MC1_Y):
    box("Metal1", drain_x - 0.54, bottom, drain_x + 0.54, bottom + 5.0)
y1_x, y2_x = drain_x - 0.3, drain_x + 0.3
via1(y1_x, MC1_Y + 0.3)
via1(y2_x, MC2_Y + 4.7)

# The units' own pSD boxes would stand 0.26 um apart (pSD.b asks 0.31 um).
box("pSD", ROW_X - 0.18, MC2_Y - 0.4, row_end + 0.18, MC1_Y + 5.4)

# --------------------------------------------------------------------------
# Kc1, Kc2 and Mv, gate pads above
# --------------------------------------------------------------------------
# Kc1 and Kc2 face each other, sources under the y1 and y2 risers.
kc1 = y1_x - 1.53
kc2 = y2_x - 0.15
for x in (kc1, kc2, MV_X):
    mos(PMOS, 4, 1, x, KC_Y)
    box("GatPoly", x + 0.34, KC_Y + 4.0, x + 1.34, KC_Y + 4.7)
    poly_stack(x + 0.84, KC_Y + 4.45, 2)

pc_x = unit_x(2) + 2.4
box("Metal1", kc1 + 0.54, KC_Y + 4.3, pc_x + 0.15, KC_Y + 4.6)
via1(pc_x, KC_Y + 4.45)
cell.stub("pc", pc_x, KC_Y + 4.35, HEIGHT)

ng_x = MV_X + 0.84
box("Metal1", MV_X + 0.54, KC_Y + 4.3, MV_X + 1.14, KC_Y + 4.6)
via1(ng_x, KC_Y + 4.45)
cell.stub("ng", ng_x, KC_Y + 4.35, HEIGHT)

# y1 and y2: copy drains onto the cascode sources and east to the holds
for x, y, top in ((y1_x, Y1_TRACK, MC1_Y + 0.45), (y2_x, Y2_TRACK, MC2_Y + 4.85)):
    via1(x, KC_Y + 3.5)
    metal2(x, y - 0.15, top)

# cmp and sv drops, vs down to its Metal3 track
for x, y in ((kc1 + 0.15, CMP_TRACK), (kc2 + 1.53, CMP_TRACK), (MV_X + 0.15, SV_TRACK)):
    strip(x, y - 0.1, KC_Y)
    via1(x, y)
strip(MV_X + 1.53, VS_TRACK - 0.2, KC_Y)
metal3_via(MV_X + 1.53, VS_TRACK)

# --------------------------------------------------------------------------
# Dc1 and Dc2, dummies on y1 and y2 with their gates on off
# --------------------------------------------------------------------------
# Each source and drain pair is shorted onto its track, y1 reached across
# the y2 track on Metal1.
for x, y in zip(DC_X, (Y1_TRACK, Y2_TRACK)):
    mos(PMOS, 0.5, 0.5, x, KC_Y)
    box("GatPoly", x + 0.34, KC_Y + 0.5, x + 0.84, DC_GATE_Y + 0.25)
    contact(x + 0.59, DC_GATE_Y)
    strip(x + 0.15, y - 0.1, KC_Y)
    strip(x + 1.03, KC_Y - 0.6, KC_Y)
    box("Metal1", x + 0.07, KC_Y - 0.6, x + 1.11, KC_Y - 0.3)
    via1(x + 0.15, y)
box("Metal1", DC_X[1] + 0.44, DC_GATE_Y - 0.15, DC_X[0] + 0.74, DC_GATE_Y + 0.15)
dc_gate_x = (DC_X[0] + DC_X[1]) / 2 + 0.59
metal3_via(dc_gate_x, DC_GATE_Y)
riser(dc_gate_x, DC_GATE_Y, OFF_Y + 0.15)

# --------------------------------------------------------------------------
# n-well, tap and oxide of the copy and cascode rows
# --------------------------------------------------------------------------
cell.device("ntap1", {"w": f"{row_end - ROW_X:.2f}u", "l": "1u"}, ROW_X, HEIGHT - 1.5)
box("NWell", ROW_X - 1.0, KC_Y - 0.8, row_end + 1.0, HEIGHT - 0.26)
box("ThickGateOx", ROW_X - 0.62, KC_Y - 0.62, row_end + 0.62, MC1_Y + 5.62)

# --------------------------------------------------------------------------
# Nr, Ns and Nv on nr
# --------------------------------------------------------------------------
for x, width in ((NR_X, 2), (NS_X, 2), (NV_X, 1)):
    bottom = N_Y + 2 - width
    mos(NMOS, width, 4, x, bottom)
    box("GatPoly", x + 0.34, N_Y + 2.0, x + 4.34, N_Y + 2.7)
    poly_stack(x + 2.34, N_Y + 2.45, 11)
    strip(x + 0.15, RAIL, bottom)

box("ThickGateOx", NR_X - 0.27, N_Y - 0.52, NV_X + 4.95, N_Y + 2.52)
box("Metal1", NR_X + 0.34, N_Y + 2.3, RS_X - 0.8, N_Y + 2.6)
strip(NR_X + 4.53, N_Y + 2.0, N_Y + 2.6)

ns_drain = NS_X + 4.53
via1(ns_drain, N_Y + 1.0)
metal2(ns_drain, N_Y + 0.9, CMP_TRACK + 0.15)

nv_drain = NV_X + 4.53
via1(nv_drain, N_Y + 1.5)
metal2(nv_drain, N_Y + 1.4, SV_TRACK + 0.15)

# --------------------------------------------------------------------------
# Rs, from nr (Rs6, west) to rt (Rs1, east)
# --------------------------------------------------------------------------
serpentine(RS_X, 6)
lower_head = (R_BOTTOM - 0.41, R_BOTTOM - 0.15)
box("Metal1", RS_X - 1.1, lower_head[0], RS_X - 0.8, N_Y + 2.6)
box("Metal1", RS_X - 1.1, lower_head[0], RS_X + 0.48, lower_head[1])

# --------------------------------------------------------------------------
# Msw, Vsw, Hc1 and Hc2 under the vdd rail, Ncm and Nvh below
# --------------------------------------------------------------------------
msw, vsw, hc1, hc2 = (SW_X + index * SW_PITCH for index in range(4))
for x in (msw, vsw, hc1, hc2):
    mos(PMOS, 1, 0.5, x, SW_Y)
    box("GatPoly", x + 0.34, SW_Y - 0.7, x + 0.84, SW_Y)
    contact(x + 0.59, SW_Y - 0.45)

for x in (msw + 1.03, vsw + 0.15, hc1 + 1.03, hc2 + 0.15):
    strip(x, SW_Y + 1.0, HEIGHT - RAIL)

end = hc2 + 1.18
cell.device("ntap1", {"w": f"{end - SW_X:.2f}u", "l": "1u"}, SW_X, HEIGHT - 1.5)
box("NWell", SW_X - 0.7, SW_Y - 0.7, end + 0.7, HEIGHT - 0.26)
box("pSD", SW_X - 0.18, SW_Y - 0.4, end + 0.18, SW_Y + 1.4)
box("ThickGateOx", SW_X - 0.62, SW_Y - 0.62, end + 0.62, SW_Y + 1.62)

off_x = (msw + vsw) / 2 + 0.59
off_b_x = (hc1 + hc2) / 2 + 0.59
for first, second, name, x in ((msw, vsw, "off", off_x), (hc1, hc2, "off_b", off_b_x)):
    box("Metal1", first + 0.44, SW_Y - 0.6, second + 0.74, SW_Y - 0.3)
    via1(x, SW_Y - 0.45)
    cell.stub(name, x, SW_Y - 0.55, HEIGHT)

# drains: rt to Rs1, y1 and y2 onto their tracks
strip(msw + 0.15, lower_head[0], SW_Y)
box("Metal1", RS_X + 5 * R_PITCH + 0.02, lower_head[0], msw + 0.23, lower_head[1])
for x, y in ((hc1 + 0.15, Y1_TRACK), (hc2 + 1.03, Y2_TRACK)):
    strip(x, y - 0.1, SW_Y)
    via1(x, y)

# vs leaves Vsw on Metal3 and runs below cmp. Beside y1 it coupled 2 fF
# onto it, and vs rises 2.5 V on enable while y1 floats.
vs_x = vsw + 1.03
strip(vs_x, VS_DROP_Y - 0.2, SW_Y)
metal3_via(vs_x, VS_DROP_Y)
riser(vs_x, VS_TRACK - 0.15, VS_DROP_Y)
track("Metal3", VS_TRACK, MV_X + 1.38, vs_x + 0.15)

# Ncm sits above the tracks to keep the off line clear of cmp
ncm = off_x - 0.64
mos(NMOS, 1, 0.6, ncm, NCM_Y)
box("GatPoly", ncm + 0.34, NCM_Y + 1.0, ncm + 0.94, NCM_Y + 1.7)
contact(off_x, NCM_Y + 1.45)
strip(off_x, NCM_Y + 1.3, SW_Y - 0.3, width=0.26)
strip(ncm + 0.15, RAIL, NVH_Y)
strip(ncm + 1.13, CMP_TRACK - 0.1, NCM_Y)
via1(ncm + 1.13, CMP_TRACK)

# Nvh on the same off line, source tied down to Ncm's
mos(NMOS, 1, 0.6, ncm, NVH_Y)
box("GatPoly", ncm + 0.34, NVH_Y + 1.0, ncm + 0.94, NVH_Y + 1.7)
contact(off_x, NVH_Y + 1.45)
metal3_via(ncm + 1.13, NVH_Y + 0.5)

# off west to the Dc gates, above the sv run
metal3_via(off_x, OFF_Y)
track("Metal3", OFF_Y, dc_gate_x - 0.15, off_x + 0.15)

# --------------------------------------------------------------------------
# Analog tracks
# --------------------------------------------------------------------------
track("Metal2", Y2_TRACK, y2_x - 0.13, hc2 + 1.16)
track("Metal2", Y1_TRACK, y1_x - 0.13, hc1 + 0.3)
track("Metal2", CMP_TRACK, kc1, B1 + 0.72)
track("Metal2", SV_TRACK, nv_drain - 0.13, V1 + 0.72)
cell.pin("Metal2", "cmp", RS_X + 1.0, CMP_TRACK - 0.15, RS_X + 2.0, CMP_TRACK + 0.15)

# --------------------------------------------------------------------------
# Monitor inverters, cmp buffer, NAND4 and driver
# --------------------------------------------------------------------------
for x in (V1, V2, D):
    inverter(x)
inverter(B2, 4)
gate_wire(V1 + 0.95, V2 + 0.74)

# The cb link of B1 is moved 0.65 um away from the cmp gate, which cuts the
# cb to cmp wiring capacitance by about 40 %.
column(B1)
strip(B1 + 0.15, RAIL, NMOS_Y)
strip(B1 + 0.15, PMOS_Y + 1.0, TAP_Y + 0.4)
box("Metal1", B1 + 1.05, NMOS_Y + 0.3, B1 + 1.9, NMOS_Y + 0.7)
box("Metal1", B1 + 0.95, PMOS_Y + 0.3, B1 + 1.9, PMOS_Y + 0.7)
box("Metal1", B1 + 1.6, NMOS_Y + 0.3, B1 + 1.9, PMOS_Y + 0.7)
gate_wire(B1 + 1.6, B2 + 0.74)
gate_wire(B2 + 0.95, A1 + 0.74)

for x, y in ((V1, SV_TRACK), (B1, CMP_TRACK)):
    metal2(x + 0.59, GATE_Y - 0.1, y + 0.15)
    via1(x + 0.59, GATE_Y)

for x in (A1, A2, A3, A4):
    width = 2 if x == A2 else 1
    column(x, width)
    strip(x + 0.15, PMOS_Y + width, TAP_Y + 0.4)
    strip(x + 1.03, ND_Y - 0.15, PMOS_Y)
for first, second in ((A1, A2), (A2, A3), (A3, A4)):
    box("Metal1", first + 1.05, NMOS_Y + 0.3, second + 0.23, NMOS_Y + 0.7)
strip(A4 + 1.13, RAIL, NMOS_Y)

# nd: AN1 drain jumps the cq gate wire on Metal2
via1(A1 + 0.15, NMOS_Y + 0.5)
metal2(A1 + 0.15, NMOS_Y + 0.4, ND_Y + 0.1)
via1(A1 + 0.15, ND_Y)
box("Metal1", A1, ND_Y - 0.15, D + 0.74, ND_Y + 0.15)
box("Metal1", D + 0.44, GATE_Y, D + 0.74, ND_Y)

for name, x in (("started", A2), ("en_i", A3)):
    via1(x + 0.59, GATE_Y)
    cell.stub(name, x + 0.59, GATE_Y - 0.1, HEIGHT)

# Ha3 above the tap: vss down and a3 up on Metal2, gate on the en_b run
x, y = HA
ha_gate_x = x + 0.64
mos(NMOS, 1, 0.6, x, y)
box("GatPoly", x + 0.34, y + 1.0, x + 0.94, y + 1.7)
contact(ha_gate_x, y + 1.45)
via1(x + 0.15, y + 0.5)
metal2(x + 0.15, 1.0, y + 0.6)
via1(x + 1.13, y + 0.5)
metal2(x + 1.13, NMOS_Y + 0.4, y + 0.6)
via1(x + 1.13, NMOS_Y + 0.5)
via1(ha_gate_x, y + 1.45)
metal2(ha_gate_x, y + 1.35, EN_B_Y + 0.15)
cell.via_stack("Metal2", "Metal3", ha_gate_x, EN_B_Y)

# drv to Rd1
strip(D + 1.13, lower_head[0], NMOS_Y + 0.5)
box("Metal1", D + 1.05, lower_head[0], RD_X + 0.48, lower_head[1])

cell.device("ntap1", {"w": f"{D + 1.18 - V1:.2f}u", "l": "1u"}, V1, TAP_Y)
box("Metal1", V1 - 1.6, TAP_Y + 0.17, V1 + 0.4, TAP_Y + 0.83)
box("Metal1", V1 - 1.6, TAP_Y + 0.17, V1 - 0.6, HEIGHT - RAIL)
box("NWell", V1 - 0.7, PMOS_Y - 0.62, D + 1.8, TAP_Y + 1.24)
box("ThickGateOx", V1 - 0.62, NMOS_Y - 0.52, D + 1.8, PMOS_Y + 1.62)

# --------------------------------------------------------------------------
# Rd and Cd, top plate strapped out on TopMetal1 above the MIM
# --------------------------------------------------------------------------
serpentine(RD_X, 5)
cell.device("cmim", {"w": "25u", "l": "25u"}, *CAP)
cell.via_stack("Metal2", "Metal5", CAP[0] + 23.0, RAIL / 2, rows=2, columns=8)

cd_x = NCD_X + 0.15
strip(cd_x, NMOS_Y, R_BOTTOM + R_LENGTH + 0.41, width=0.26)
box("Metal1", RD_X + 4 * R_PITCH + 0.02, R_BOTTOM + R_LENGTH + 0.15,
    cd_x + 0.13, R_BOTTOM + R_LENGTH + 0.41)
box("TopMetal1", cd_x - 0.82, CAP[1] + 24.0, cd_x + 0.82, CD_STACK + 0.82)
cell.via_stack("Metal1", "TopMetal1", cd_x, CD_STACK, rows=2, columns=2)

# --------------------------------------------------------------------------
# Ncd, Schmitt trigger and NOR3
# --------------------------------------------------------------------------
en_b_x = NCD_X + 1.05

mos(NMOS, 1, 0.6, NCD_X, NMOS_Y)
box("GatPoly", NCD_X + 0.34, NMOS_Y + 1.0, NCD_X + 0.94, NMOS_Y + 1.7)
contact(NCD_X + 0.64, NMOS_Y + 1.45)
box("Metal1", NCD_X + 0.49, NMOS_Y + 1.3, en_b_x + 0.15, NMOS_Y + 1.6)
strip(NCD_X + 1.13, RAIL, NMOS_Y)
via1(en_b_x, NMOS_Y + 1.45)
cell.stub("en_b", en_b_x, NMOS_Y + 1.35, HEIGHT)

for x in (SA, SB, SC):
    column(x)
for x in (O1, O2, O3):
    column(x, 4)

# cd gates (SP1, SN1, SP2, SN2), sd gates (SP3, SN3, OP1, ON1)
gate_wire(cd_x - 0.13, SB + 0.74)
gate_wire(SB + 0.95, O1 + 0.74)

# SP1 and SN1 sources
strip(SA + 0.15, PMOS_Y + 1.0, TAP_Y + 0.4)
strip(SA + 0.15, RAIL, NMOS_Y)

# sp between SP1, SP2 and SP3
for x in (SA + 1.03, SB + 0.15, SC + 1.03):
    strip(x, PMOS_Y + 1.0, PMOS_Y + 1.8)
box("Metal1", SA + 0.95, PMOS_Y + 1.5, SC + 1.11, PMOS_Y + 1.8)

# sn between SN1, SN2 and SN3
for x in (SA + 1.13, SB + 0.15, SC + 0.15):
    strip(x, RAIL + 0.3, NMOS_Y)
box("Metal1", SA + 1.05, RAIL + 0.3, SC + 0.23, RAIL + 0.6)

# sd drains of SP2 and SN2
box("Metal1", SB + 0.95, NMOS_Y + 0.5, SB + 1.21, PMOS_Y + 0.5)

# SP3 drain to vss and SN3 drain to vdd, both on Metal2
via1(SC + 0.15, PMOS_Y + 0.5)
metal2(SC + 0.15, 1.0, PMOS_Y + 0.6)
via1(SC + 1.13, NMOS_Y + 0.5)
metal2(SC + 1.13, NMOS_Y + 0.4, TAP_Y + 0.6)
via1(SC + 1.13, TAP_Y + 0.5)

# OP1, OP2 and OP3 in series; ON1, ON3 and ON2 in parallel onto ready
strip(O1 + 0.15, PMOS_Y + 4.0, TAP_Y + 0.4)
for first, second in ((O1, O2), (O2, O3)):
    box("Metal1", first + 0.95, PMOS_Y + 1.8, second + 0.23, PMOS_Y + 2.2)
for x in (O1, O2, O3):
    strip(x + 0.15, RAIL, NMOS_Y)
    strip(x + 1.13, NMOS_Y + 1.0, NMOS_Y + 1.7)
strip(O3 + 1.03, NMOS_Y + 1.4, PMOS_Y)
ready_x = O3 + 1.9
box("Metal1", O1 + 1.05, NMOS_Y + 1.4, ready_x + 0.15, NMOS_Y + 1.7)
via1(ready_x, NMOS_Y + 1.55)
cell.stub("ready", ready_x, NMOS_Y + 1.45, HEIGHT)

cell.device("ntap1", {"w": f"{O3 + 1.18 - SA:.2f}u", "l": "1u"}, SA, TAP_Y)
box("Metal1", O3 + 0.8, TAP_Y + 0.17, O3 + 3.5, TAP_Y + 0.83)
box("Metal1", O3 + 2.5, TAP_Y + 0.17, O3 + 3.5, HEIGHT - RAIL)
box("NWell", SA - 0.7, PMOS_Y - 0.62, O3 + 1.8, TAP_Y + 1.24)
box("ThickGateOx", NCD_X - 0.27, NMOS_Y - 0.52, O3 + 1.8, PMOS_Y + 4.62)

# --------------------------------------------------------------------------
# Ncs on cd, Ho1 and Ho2 on o1 and o2, above the right logic tap
# --------------------------------------------------------------------------
x, y = NCS
mos(NMOS, 2, 0.6, x, y)
box("GatPoly", x + 0.34, y - 0.7, x + 0.94, y)
contact(x + 0.64, y - 0.45)
box("Metal1", cd_x - 0.13, y + 0.85, x + 0.23, y + 1.15)

# sl comes up from its track; vss comes down on Metal4, under the MIM
metal3_via(x + 0.64, y - 0.45)
riser(x + 0.64, SL_Y - 0.15, y - 0.3)
vss_x = x + 1.13
cell.via_stack("Metal1", "Metal4", vss_x, y + 1.5)
for layer in ("Metal2", "Metal3"):
    box(layer, vss_x - 0.13, y + 1.2, vss_x + 0.13, y + 1.8)
box("Metal4", vss_x - 0.15, 1.0, vss_x + 0.15, y + 1.5)
cell.via_stack("Metal2", "Metal4", vss_x, 1.0)
box("Metal3", vss_x - 0.3, 0.87, vss_x + 0.3, 1.13)

ho1, ho2 = O1 + 0.76, O2 + 1.45
for x, width in ((ho1, 1), (ho2, 4)):
    mos(PMOS, width, 0.5, x, HO_Y)
    box("GatPoly", x + 0.34, HO_Y + width, x + 0.84, HO_Y + 4.7)
    contact(x + 0.59, HO_Y + 4.45)
box("Metal1", ho1 + 0.44, HO_Y + 4.3, ho2 + 0.74, HO_Y + 4.6)

for x in (ho1 + 0.15, ho2 + 1.03):
    strip(x, TAP_Y + 0.9, HO_Y)
for x in (ho1 + 1.03, ho2 + 0.15):
    via1(x, HO_Y + 0.5)
    metal2(x, PMOS_Y + 1.9, HO_Y + 0.6)
    via1(x, PMOS_Y + 2.0)

box("NWell", ho1 - 0.62, TAP_Y, O3 + 1.8, HO_Y + 4.62)
box("ThickGateOx", ho1 - 0.62, HO_Y - 0.62, ho2 + 1.8, HO_Y + 4.62)

# en_i over the delay on Metal3
en_i_x = A3 + 0.59
gate_x = (ho1 + ho2) / 2 + 0.59
metal3_via(gate_x, HO_Y + 4.45)
riser(gate_x, HO_Y + 4.45, EN_I_Y + 0.15)
cell.via_stack("Metal2", "Metal3", en_i_x, EN_I_Y)
track("Metal3", EN_I_Y, en_i_x - 0.15, gate_x + 0.15)

# --------------------------------------------------------------------------
# Long routes on Metal3: so, sl, en_b and sv
# --------------------------------------------------------------------------
# so and sl run over the vss rail, below the cmp track, to keep their
# risers off cmp.
metal3_via(V2 + 1.08, NMOS_Y + 1.3)
riser(V2 + 1.08, SO_Y - 0.15, NMOS_Y + 1.4)
track("Metal3", SO_Y, V2 + 0.93, A4 + 0.74)
riser(A4 + 0.59, SO_Y - 0.15, GATE_Y)
metal3_via(A4 + 0.59, GATE_Y)

metal3_via(V1 + 1.08, NMOS_Y + 1.3)
riser(V1 + 1.08, SL_Y - 0.15, NMOS_Y + 1.4)
track("Metal3", SL_Y, V1 + 0.93, O2 + 0.74)
riser(O2 + 0.59, SL_Y - 0.15, GATE_Y)
metal3_via(O2 + 0.59, GATE_Y)

cell.via_stack("Metal2", "Metal3", en_b_x, EN_B_Y)
track("Metal3", EN_B_Y, ha_gate_x - 0.15, O3 + 0.74)
riser(O3 + 0.59, GATE_Y, EN_B_Y + 0.15)
metal3_via(O3 + 0.59, GATE_Y)

# Mv's drain holds the only part of sv above the cmp track, so Nvh is
# fed from there. Metal3 keeps the long run clear of the y2 track.
sv_x = RS_X + 2 * R_PITCH + 0.95
metal3_via(MV_X + 0.15, SV_Y)
track("Metal3", SV_Y, MV_X, sv_x + 0.15)
riser(sv_x, SV_Y - 0.15, NVH_Y + 0.65)
track("Metal3", NVH_Y + 0.5, sv_x - 0.15, ncm + 1.28)

# --------------------------------------------------------------------------
# Fill exclusion over the copy rows
# --------------------------------------------------------------------------
# Magic reads Activ.nofill as an obstruction on the plane that also holds
# poly, and it overwrites the gate ends there; so the Activ box leaves out
# the drawn Activ and GatPoly, where no fill could go anyway.
rows = kit.db.Region(kit.db.Box(kit.um(ROW_X - 1.0), kit.um(MC2_Y - 0.6),
                                kit.um(row_end + 1.0), kit.um(MC1_Y + 5.6)))
drawn = kit.db.Region()
for name in ("Activ", "GatPoly"):
    drawn += kit.db.Region(cell.top.begin_shapes_rec(cell.layer(name)))
for number in (1, 5, 8, 10, 30, 50, 67, 126):
    cell.top.shapes(cell.layout.layer(number, 23)).insert(rows - drawn if number == 1 else rows)

cell.write(kit.output_path("build/gds/licta_ready.gds"))
