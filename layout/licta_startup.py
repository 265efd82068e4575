# ==========================================================================
# licta_startup.py   Start-up kick and release detector layout
# ==========================================================================

import kit

WIDTH  = 46.4
HEIGHT = 20.0
RAIL   = 2.0

# --------------------------------------------------------------------------
# Floorplan (lower-left corners of the active areas)
# --------------------------------------------------------------------------
CAP     = (0.9, 0.9)
MS      = (22.5, 10.0)         # two units, 5.3 um apart
PITCH   = 5.3
MK      = (28.1, 6.0)
MSW     = (31.6, 6.0)
MR      = (34.2, 3.0)
NMOS_Y  = 3.0
PMOS_Y  = 6.5

# gate columns: SP1/SN1, SP2/SN2, SP3/SN3, IP/IN
COLUMNS = {"a": 36.4, "b": 38.8, "c": 41.2, "d": 43.6}

# horizontal Metal1 tracks (bottom, top)
K_BUS     = (3.3, 3.7)
GATE_WIRE = (5.2, 5.5)
SN_WIRE   = (2.3, 2.6)
SP_WIRE   = (8.0, 8.3)

PMOS = "pmosHV"
NMOS = "nmosHV"

cell = kit.Cell("licta_startup")
strip = cell.strip
via1 = cell.via1
left = kit.left_strip
right = kit.right_strip


def metal2(x, y1, y2, width=0.26):
    cell.box("Metal2", x - width / 2, y1, x + width / 2, y2)


def gate_contact(x, y):
    cell.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# --------------------------------------------------------------------------
# Rails and wells
# --------------------------------------------------------------------------
cell.rails(WIDTH, HEIGHT, range(4, int(WIDTH), 8), rows=3, columns=8)

cell.device("ntap1", {"w": "8u", "l": "1u"}, 23.0, 18.5)
cell.device("ntap1", {"w": "6u", "l": "1u"}, 37.0, 18.5)
cell.device("ptap1", {"w": "10u", "l": "1u"}, 34.5, 0.5)

cell.box("NWell", 21.88, 4.38, 33.4, 19.74)
cell.box("NWell", 35.78, 5.88, 45.4, 19.74)

# The devices sit closer than the ThickGateOx spacing, so one box covers them all.
cell.box("ThickGateOx", 21.88, 2.48, 45.4, 15.62)

# --------------------------------------------------------------------------
# Ck, top plate on k, bottom plate on vss
# --------------------------------------------------------------------------
cell.device("cmim", {"w": "18u", "l": "18u"}, *CAP)
cell.via_stack("Metal2", "Metal5", 9.9, 1.0, rows=2, columns=16)

# TopVia1 must stay off the MIM, so the top plate is strapped out to a stack.
cell.box("TopMetal1", 18.0, 2.68, 21.82, 4.32)
cell.via_stack("Metal1", "TopMetal1", 21.0, 3.5, rows=2, columns=2)

# --------------------------------------------------------------------------
# k bus from Ck to Ms, Mk and Mr
# --------------------------------------------------------------------------
cell.box("Metal1", 20.65, K_BUS[0], left(MR[0]) + 0.08, K_BUS[1])
cell.pin("Metal1", "k", 23.0, K_BUS[0], 24.0, K_BUS[1])

# --------------------------------------------------------------------------
# Ms, sense device (pg): a source-left and a source-right unit
# --------------------------------------------------------------------------
x, y = MS
for unit in (x, x + PITCH):
    cell.device(PMOS, {"w": "5u", "l": "4u", "ng": 1}, unit, y)
    cell.box("GatPoly", unit + 0.34, y + 5.0, unit + 4.34, y + 5.7)

# The units' own pSD boxes would stand 0.26 um apart (pSD.b asks 0.31 um).
cell.box("pSD", x - 0.18, y - 0.4, x + PITCH + 4.86, y + 5.4)

# k drains meet in the gap and drop to the k bus
drain = x + 4.99
cell.box("Metal1", drain - 0.54, y, drain + 0.54, y + 5.0)
strip(drain, K_BUS[0], y, width=0.3)

# sources to vdd, the right one merged with the Msw source strip
strip(left(x), y + 5.0, HEIGHT - RAIL)
cell.box("Metal1", x + PITCH + 4.45, y, right(MSW[0], 0.5) + 0.08, HEIGHT - RAIL)

# The pg bar lies on the source side, away from the k drains.
cell.box("GatPoly", x + 0.34, y + 5.3, x + PITCH + 4.34, y + 5.7)
pg_x = x + 3.45
gate_contact(pg_x, y + 5.5)
cell.box("Metal1", pg_x - 0.25, y + 5.3, pg_x + 0.25, y + 5.7)
via1(pg_x, y + 5.5)
cell.stub("pg", pg_x, y + 5.3, HEIGHT)

# --------------------------------------------------------------------------
# Mk and Msw, kick path from vdd into ng
# --------------------------------------------------------------------------
x, y = MK
cell.device(PMOS, {"w": "0.5u", "l": "2u", "ng": 1}, x, y)
cell.box("GatPoly", x + 1.84, K_BUS[0] - 0.1, x + 2.34, y - 0.1)
gate_contact(x + 2.09, sum(K_BUS) / 2)
cell.box("Metal1", left(x) - 0.15, y, left(x) + 0.15, y + 1.2)
via1(left(x), y + 1.0)
cell.stub("ng", left(x), y + 0.75, HEIGHT)

ks = right(x, 2.0)
x, y = MSW
cell.device(PMOS, {"w": "1u", "l": "0.5u", "ng": 1}, x, y)
cell.box("Metal1", ks - 0.08, y, left(x) + 0.08, y + 0.5)
strip(right(x, 0.5), y + 1.0, HEIGHT - RAIL)

gate = x + 0.59
cell.box("GatPoly", x + 0.34, y + 1.1, x + 0.84, y + 1.75)
gate_contact(gate, y + 1.45)
cell.box("Metal1", gate - 0.15, y + 1.2, gate + 0.15, y + 1.7)
via1(gate, y + 1.45)

# --------------------------------------------------------------------------
# Mr, clears k in power-down
# --------------------------------------------------------------------------
x, y = MR
cell.device(NMOS, {"w": "1u", "l": "0.6u", "ng": 1}, x, y)
strip(left(x), y, GATE_WIRE[1])
strip(right(x, 0.6), RAIL, y)

off = x + 0.64
cell.box("GatPoly", x + 0.34, y + 1.1, x + 0.94, y + 1.7)
gate_contact(off, y + 1.45)
cell.box("Metal1", off - 0.15, y + 1.28, off + 0.15, y + 1.62)
via1(off, y + 1.45)
cell.stub("off", off, y + 1.35, HEIGHT)

# The off stub stands over Mr, away from ng, and a short branch feeds Msw.
cell.box("Metal2", gate - 0.13, 7.3, off, 7.6)

# --------------------------------------------------------------------------
# Schmitt trigger and output inverter, one gate column each
# --------------------------------------------------------------------------
for name, width in (("a", "1u"), ("b", "1u"), ("c", "1u"), ("d", "2u")):
    x = COLUMNS[name]
    cell.device(PMOS, {"w": width, "l": "0.5u", "ng": 1}, x, PMOS_Y)
    cell.device(NMOS, {"w": "1u", "l": "0.6u", "ng": 1}, x, NMOS_Y)
    cell.box("GatPoly", x + 0.34, NMOS_Y + 1.1, x + 0.84, PMOS_Y - 0.1)
    gate_contact(x + 0.59, sum(GATE_WIRE) / 2)
    cell.box("Metal1", x + 0.44, GATE_WIRE[0], x + 0.74, GATE_WIRE[1])

a, b, c, d = (COLUMNS[name] for name in "abcd")
pmos_top = PMOS_Y + 1.0

# k gates (SP1, SN1, SP2, SN2) and kb gates (SP3, SN3, IP, IN)
cell.box("Metal1", left(MR[0]) - 0.08, GATE_WIRE[0], b + 0.74, GATE_WIRE[1])
cell.box("Metal1", right(b, 0.5) - 0.08, GATE_WIRE[0], d + 0.74, GATE_WIRE[1])

# SP1 and SN1 sources
strip(left(a), pmos_top, HEIGHT - RAIL)
strip(left(a), RAIL, NMOS_Y)

# sp between SP1, SP2 and SP3
for x in (right(a, 0.5), left(b), right(c, 0.5)):
    strip(x, pmos_top, SP_WIRE[1])
cell.box("Metal1", right(a, 0.5) - 0.08, SP_WIRE[0], right(c, 0.5) + 0.08, SP_WIRE[1])

# sn between SN1, SN2 and SN3
for x in (right(a, 0.6), left(b), left(c)):
    strip(x, SN_WIRE[0], NMOS_Y)
cell.box("Metal1", right(a, 0.6) - 0.08, SN_WIRE[0], left(c) + 0.08, SN_WIRE[1])

# kb drains of SP2 and SN2
cell.box("Metal1", right(b, 0.5) - 0.08, NMOS_Y + 0.5, right(b, 0.6) + 0.08, PMOS_Y + 0.5)

# SP3 drain to vss and SN3 drain to vdd, both on Metal2
x = left(c)
cell.box("Metal1", x - 0.15, PMOS_Y + 0.3, x + 0.15, PMOS_Y + 0.7)
via1(x, PMOS_Y + 0.5)
metal2(x, 1.0, PMOS_Y + 0.6)

x = right(c, 0.6)
cell.box("Metal1", x - 0.15, NMOS_Y + 0.3, x + 0.15, NMOS_Y + 0.7)
via1(x, NMOS_Y + 0.5)
metal2(x, NMOS_Y + 0.4, 17.3)
via1(x, 17.2)
cell.box("Metal1", x - 0.15, 17.0, x + 0.15, HEIGHT - RAIL)

# IP and IN: sources to the rails, drains joined into started
strip(left(d), PMOS_Y + 2.0, HEIGHT - RAIL)
strip(left(d), RAIL, NMOS_Y)
x = (right(d, 0.5) + right(d, 0.6)) / 2
cell.box("Metal1", x - 0.15, NMOS_Y + 0.5, x + 0.15, PMOS_Y + 1.0)
via1(x, sum(GATE_WIRE) / 2)
cell.stub("started", x, GATE_WIRE[0] - 0.1, HEIGHT)

# --------------------------------------------------------------------------
# Fill exclusion over Ms
# --------------------------------------------------------------------------
# Magic reads Activ.nofill as an obstruction on the plane that also holds
# poly, and it overwrites the gate ends there; so the Activ box leaves out
# the drawn Activ and GatPoly, where no fill could go anyway.
x, y = MS
rows = kit.db.Region(kit.db.Box(kit.um(x - 0.62), kit.um(y - 0.62),
                                kit.um(x + PITCH + 5.3), kit.um(y + 5.9)))
drawn = kit.db.Region()
for name in ("Activ", "GatPoly"):
    drawn += kit.db.Region(cell.top.begin_shapes_rec(cell.layer(name)))
for number in (1, 5, 8, 10, 30, 50, 67, 126):
    cell.top.shapes(cell.layout.layer(number, 23)).insert(rows - drawn if number == 1 else rows)

cell.write(kit.output_path("build/gds/licta_startup.gds"))
