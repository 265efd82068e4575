# ==========================================================================
# licta_pdn.py        Enable buffers, disable delay and bias clamps
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

WIDTH  = 25.5
HEIGHT = 34.0
RAIL   = 2.0

# --------------------------------------------------------------------------
# Floorplan (um)
# --------------------------------------------------------------------------
R_X        = 1.0                     # Rdl1 body left edge, then Rdl2 .. Rdl4
R_PITCH    = 1.5
R_Y        = 2.7                     # resistor body bottom
R_LENGTH   = 28.5
CAP        = (7.5, 0.9)
N_Y        = 26.0                    # NMOS active bottom
P_Y        = 29.5                    # PMOS active bottom
PITCH      = 2.4
STAGES     = [8.0 + PITCH * index for index in range(5)]
DROP_X     = 6.6                     # dl riser beside the resistors
HOP_X      = 19.5                    # off_b back on Metal1
SHIELD_X   = 20.5
CLAMP_X    = 21.3                    # Mcp over Mcn
NG_X       = CLAMP_X + 3.13
BUS_X      = (7.2, CLAMP_X + 1.7)
TAP_X      = (STAGES[0] - 0.3, CLAMP_X + 1.58)

# horizontal tracks (bottom, top)
VSS_BUS    = (23.6, 24.8)
GATE_WIRE  = (28.2, 28.5)
OFF_WIRE   = (27.4, 27.7)
OFF_B_WIRE = (28.85, 29.15)
HEAD_Y     = R_Y + R_LENGTH + 0.28   # upper resistor heads
FOOT_Y     = R_Y - 0.28              # lower resistor heads
DL_Y       = 18.9                    # dl track above Cdl
DP_Y       = 22.5                    # dp run under the logic, Metal3

PMOS       = "pmosHV"
NMOS       = "nmosHV"

cell = kit.Cell("licta_pdn")
box = cell.box
strip = cell.strip
via1 = cell.via1
left = kit.left_strip
right = kit.right_strip


def pad_via1(x, y):
    """Via1 on a widened piece of a narrow strip."""
    box("Metal1", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    via1(x, y)


def metal3_via(x, y):
    """Metal1 to Metal3, with enough Metal2 for its minimum area."""
    cell.via_stack("Metal1", "Metal3", x, y)
    box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def gate_contact(x, y):
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def wire(layer, track, start, end):
    box(layer, start, track[0], end, track[1])


gate_y = sum(GATE_WIRE) / 2
x1, x2, x3, x4, x5 = STAGES

# --------------------------------------------------------------------------
# Rails, bus and wells
# --------------------------------------------------------------------------
cell.rails(WIDTH, HEIGHT, range(2, int(WIDTH), 6), rows=3, columns=6)

# vss bus under the NMOS row, fed by a Metal1 strap and the Metal2 shield
box("Metal1", BUS_X[0], VSS_BUS[0], BUS_X[1], VSS_BUS[1])
box("Metal1", BUS_X[0], RAIL - 0.1, BUS_X[0] + 0.5, VSS_BUS[1])
cell.device("ptap1", {"w": f"{TAP_X[1] - TAP_X[0]:.2f}u", "l": "1u"},
            TAP_X[0], VSS_BUS[0] + 0.1)

cell.device("ntap1", {"w": f"{CLAMP_X + 1.18 - x1:.2f}u", "l": "1u"}, x1, HEIGHT - 1.5)
box("NWell", x1 - 0.62, P_Y - 0.62, CLAMP_X + 1.8, HEIGHT - 0.26)

# The NMOS sit closer than the ThickGateOx spacing, so one box covers both rows.
box("ThickGateOx", x1 - 0.62, N_Y - 0.52, CLAMP_X + 1.8, P_Y + 2.62)

# --------------------------------------------------------------------------
# Rdl1 .. Rdl4, left to right, ends dp and dl at the top
# --------------------------------------------------------------------------
heads = []
for position in range(4):
    x = R_X + position * R_PITCH
    cell.device("rhigh", {"w": "0.5u", "l": f"{R_LENGTH}u"}, x, R_Y)
    heads.append(x + 0.25)


def join(first, second, y):
    box("Metal1", heads[first] - 0.23, y - 0.13, heads[second] + 0.23, y + 0.13)


join(0, 1, FOOT_Y)                 # dm1
join(1, 2, HEAD_Y)                 # dm2
join(2, 3, FOOT_Y)                 # dm3

# --------------------------------------------------------------------------
# Cdl, top plate on dl, bottom plate on vss
# --------------------------------------------------------------------------
cell.device("cmim", {"w": "16u", "l": "16u"}, *CAP)
cell.via_stack("Metal2", "Metal5", CAP[0] + 8.0, 1.0, rows=2, columns=14)

# TopVia1 must stay off the MIM, so the top plate is strapped out to a stack.
dl_x = x4 - 0.6
box("TopMetal1", dl_x - 0.82, 16.0, dl_x + 0.82, DL_Y + 0.82)
cell.via_stack("Metal2", "TopMetal1", dl_x, DL_Y, rows=2, columns=2)

# --------------------------------------------------------------------------
# Inverter columns: stages 1 and 2, P3 over N3, stages 4 and 5
# --------------------------------------------------------------------------
for x in STAGES:
    width = 0.3 if x == x3 else 2.0
    cell.device(PMOS, {"w": f"{width}u", "l": "0.5u", "ng": 1}, x, P_Y)
    cell.device(NMOS, {"w": "1u", "l": "0.6u", "ng": 1}, x, N_Y)
    box("GatPoly", x + 0.34, N_Y + 1.1, x + 0.84, P_Y - 0.1)
    gate_contact(x + 0.59, gate_y)
    wire("Metal1", GATE_WIRE, x + 0.44, x + 0.74)
    strip(left(x), P_Y + width, HEIGHT - RAIL)
    strip(left(x), VSS_BUS[1], N_Y)
    if x != x3:
        box("Metal1", right(x, 0.5) - 0.08, N_Y + 0.5, right(x, 0.6) + 0.08, P_Y + 0.5)

# gate wires: en, en_b, en_i, dl, off_b
wire("Metal1", GATE_WIRE, x1 - 0.75, x1 + 0.74)
wire("Metal1", GATE_WIRE, right(x1, 0.5) - 0.08, x2 + 0.74)
wire("Metal1", GATE_WIRE, right(x2, 0.5) - 0.08, x3 + 0.74)
wire("Metal1", GATE_WIRE, right(x3, 0.6) - 0.08, x4 + 0.74)
wire("Metal1", GATE_WIRE, right(x4, 0.5) - 0.08, x5 + 0.74)

# N3 drain onto the dl wire
strip(right(x3, 0.6), N_Y + 0.5, GATE_WIRE[1])

for name, x in (("en", x1 - 0.6), ("en_b", x2 - 0.6), ("en_i", x3 - 0.6)):
    via1(x, gate_y)
    cell.stub(name, x, GATE_WIRE[0] - 0.05, HEIGHT)

# --------------------------------------------------------------------------
# dp and dl
# --------------------------------------------------------------------------
# dp runs on Metal3 under the logic to the Rdl1 head. Over the en, en_b
# and en_i stubs it took en_i's edge and stood 0.1 V above vdd.
dp_x = right(x3, 0.5)
strip(dp_x, P_Y + 0.3, HEAD_Y + 0.1)
metal3_via(dp_x, HEAD_Y)
metal3_via(heads[0], HEAD_Y)
box("Metal3", dp_x - 0.15, DP_Y - 0.15, dp_x + 0.15, HEAD_Y + 0.15)
box("Metal3", heads[0] - 0.15, DP_Y - 0.15, dp_x + 0.15, DP_Y + 0.15)
box("Metal3", heads[0] - 0.15, DP_Y - 0.15, heads[0] + 0.15, HEAD_Y + 0.15)

# dl drops beside the resistors to the Cdl stack, then rises to the N3 drain.
via1(heads[3], HEAD_Y)
box("Metal2", heads[3] - 0.15, HEAD_Y - 0.15, DROP_X + 0.15, HEAD_Y + 0.15)
box("Metal2", DROP_X - 0.15, DL_Y - 0.2, DROP_X + 0.15, HEAD_Y + 0.15)
box("Metal2", DROP_X - 0.15, DL_Y - 0.2, dl_x + 0.15, DL_Y + 0.2)
box("Metal2", dl_x - 0.15, DL_Y, dl_x + 0.15, gate_y + 0.1)
via1(dl_x, gate_y)
cell.pin("Metal2", "dl", dl_x - 0.15, 21.0, dl_x + 0.15, 22.0)

# --------------------------------------------------------------------------
# off_b and off
# --------------------------------------------------------------------------
off_b_x = right(x4, 0.5) + 0.17
via1(off_b_x, gate_y)
cell.stub("off_b", off_b_x, GATE_WIRE[0] - 0.05, HEIGHT)

# off_b hops over the stage 5 output on Metal2, under the end of the off stub.
off_b_y = sum(OFF_B_WIRE) / 2
wire("Metal2", OFF_B_WIRE, off_b_x, HOP_X + 0.15)
via1(HOP_X, off_b_y)
wire("Metal1", OFF_B_WIRE, HOP_X - 0.15, CLAMP_X + 0.74)

off_x = right(x5, 0.5)
pad_via1(off_x, 30.9)
cell.stub("off", off_x, 30.7, HEIGHT)
wire("Metal1", OFF_WIRE, right(x5, 0.5) - 0.08, CLAMP_X + 0.79)

# vss shield between the logic and the clamps
box("Metal2", SHIELD_X - 0.2, 1.0, SHIELD_X + 0.2, HEIGHT - RAIL - 0.2)
cell.via_stack("Metal1", "Metal2", SHIELD_X, sum(VSS_BUS) / 2, rows=2)

# --------------------------------------------------------------------------
# Mcp and Mcn, pg and ng clamps
# --------------------------------------------------------------------------
x = CLAMP_X
cell.device(PMOS, {"w": "2u", "l": "0.5u", "ng": 1}, x, P_Y)
strip(left(x), P_Y + 2.0, HEIGHT - RAIL)
box("GatPoly", x + 0.34, OFF_B_WIRE[0] - 0.15, x + 0.84, P_Y - 0.1)
gate_contact(x + 0.59, off_b_y)
pad_via1(right(x, 0.5), 30.5)
cell.stub("pg", right(x, 0.5), 30.3, HEIGHT)

cell.device(NMOS, {"w": "1u", "l": "0.6u", "ng": 1}, x, N_Y)
strip(left(x), VSS_BUS[1], N_Y)
box("GatPoly", x + 0.34, N_Y + 1.1, x + 0.94, OFF_WIRE[1] + 0.15)
gate_contact(x + 0.64, sum(OFF_WIRE) / 2)
box("Metal1", right(x, 0.6) - 0.08, N_Y + 0.35, NG_X + 0.15, N_Y + 0.65)
via1(NG_X, N_Y + 0.5)
cell.stub("ng", NG_X, N_Y + 0.3, HEIGHT)

cell.write(kit.output_path("build/gds/licta_pdn.gds"))
