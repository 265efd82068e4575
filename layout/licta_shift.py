# ==========================================================================
# licta_shift.py     Trim level shifter and code latch layout
# ==========================================================================

import kit

RAIL = 2.0

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
N_Y      = 2.5             # bottom of the NMOS actives
P_Y      = 9.9             # bottom of the PMOS actives
HEIGHT   = P_Y + 5.0
X0       = 0.6
TRACK_LO = 2.7             # lowest Metal3 track centre; tracks at 0.42 um pitch

# Metal2 lanes: a via lane is 0.2 um wide and a port stub 0.5 um, spaced 0.21 um
LANE   = 0.1
STUB   = 0.25
SPACE  = 0.21
VIA    = 0.145             # half the via pad along the lane

HV_N, HV_P, LV_N, LV_P = "nmosHV", "pmosHV", "nmos", "pmos"

# --------------------------------------------------------------------------
# Devices: name -> (pcell, w, l, drain, gate, source), as in licta_shift.sch
# --------------------------------------------------------------------------
DEVICES = {
    "Mrs":  (HV_P, 0.5, 0.5, "det",  "en_i",  "vdd"),
    "Mld1": (HV_P, 0.5, 0.5, "dl",   "en_b",  "vdd"),
    "Mld2": (HV_P, 0.3, 20.0, "det",  "vss",   "dl"),
    "Mds":  (HV_N, 1.0, 0.6, "det",  "vdd12", "dn"),
    "Mde":  (HV_N, 0.5, 0.6, "dn",   "en_i",  "vss"),
    "Mgp":  (HV_P, 0.5, 0.5, "good", "det",   "vdd"),
    "Mgn":  (HV_N, 0.5, 0.6, "good", "det",   "vss"),
    "Mbp":  (HV_P, 0.5, 0.5, "bad",  "good",  "vdd"),
    "Mbn":  (HV_N, 0.5, 0.6, "bad",  "good",  "vss"),
    "Mwp1": (HV_P, 0.5, 0.5, "wm",   "en_b",  "vdd"),
    "Mwp2": (HV_P, 0.5, 0.5, "w",    "started", "wm"),
    "Mwn1": (HV_N, 0.5, 0.6, "w",    "en_b",  "vss"),
    "Mwn2": (HV_N, 0.5, 0.6, "w",    "started", "vss"),
    "Mcp":  (HV_P, 0.5, 0.5, "wb",   "w",     "vdd"),
    "Mcn":  (HV_N, 0.5, 0.6, "wb",   "w",     "vss"),
}

for k in range(6):
    trim, tkb, sb, s, d, m, tb = (f"trim{k}", f"tkb{k}", f"sb{k}", f"s{k}",
                                  f"d{k}", f"m{k}", f"tb{k}")
    gx, hp, hn = f"gx{k}", f"hp{k}", f"hn{k}"
    DEVICES.update({
        f"Mlp{k}": (LV_P, 0.3, 0.5, tkb, trim, "vdd12"),
        f"Mln{k}": (LV_N, 0.3, 0.13, tkb, trim, "vss"),
        f"Mpa{k}": (HV_P, 0.3, 2.0, sb, s, "vdd"),
        f"Mpb{k}": (HV_P, 0.3, 2.0, s, sb, "vdd"),
        f"Mna{k}": (HV_N, 2.0, 0.6, sb, trim, "vss"),
        f"Mnb{k}": (HV_N, 2.0, 0.6, s, tkb, "vss"),
        f"Mtp{k}": (HV_P, 0.5, 0.5, m, "wb", d),
        f"Mtn{k}": (HV_N, 0.5, 0.6, m, "w", d),
        f"Mop{k}": (HV_P, 2.0, 0.5, tb, m, "vdd"),
        f"Mon{k}": (HV_N, 1.0, 0.6, tb, m, "vss"),
        f"Mhp{k}": (HV_P, 0.3, 0.5, hp, tb, "vdd"),
        f"Mhq{k}": (HV_P, 0.3, 0.5, m, "w", hp),
        f"Mhm{k}": (HV_N, 0.3, 0.6, m, "wb", hn),
        f"Mhn{k}": (HV_N, 0.3, 0.6, hn, tb, "vss"),
    })
    # sign bit: tb5 = trim5 AND good, so that an absent vdd12 gives code 0
    if k < 5:
        DEVICES.update({
            f"Mga{k}": (HV_P, 0.5, 0.5, gx, "bad", "vdd"),
            f"Mgb{k}": (HV_P, 0.5, 0.5, d, sb, gx),
            f"Mgc{k}": (HV_N, 0.5, 0.6, d, sb, "vss"),
            f"Mgd{k}": (HV_N, 0.5, 0.6, d, "bad", "vss"),
        })
    else:
        DEVICES.update({
            f"Mga{k}": (HV_P, 0.5, 0.5, d, s, "vdd"),
            f"Mgb{k}": (HV_P, 0.5, 0.5, d, "good", "vdd"),
            f"Mgc{k}": (HV_N, 0.5, 0.6, d, s, gx),
            f"Mgd{k}": (HV_N, 0.5, 0.6, gx, "good", "vss"),
        })

# --------------------------------------------------------------------------
# Groups: NMOS row and PMOS row start together; a number is a gap in um
# --------------------------------------------------------------------------
LV_GROUP = ([1.11] + sum(([f"Mln{k}", 0.59] for k in range(6)), []),
            [0.8] + sum(([f"Mlp{k}", 0.3] for k in range(6)), []))

HV_GROUPS = [
    (sum(([f"Mna{k}", f"Mnb{k}"] for k in range(6)), []),
     sum(([f"Mpa{k}", f"Mpb{k}"] for k in range(6)), [])),
    # the gap before the load holds the started stub
    (["Mds", "Mde", "Mgn", "Mbn", "Mwn1", "Mwn2", "Mcn"],
     ["Mrs", "Mgp", "Mbp", "Mwp1", "Mwp2", "Mcp", 0.7, "Mld1", "Mld2"]),
] + [
    ([f"Mgc{k}", f"Mgd{k}", f"Mtn{k}", f"Mon{k}", f"Mhm{k}", f"Mhn{k}"],
     [f"Mga{k}", f"Mgb{k}", f"Mtp{k}", f"Mop{k}", f"Mhp{k}", f"Mhq{k}"])
    for k in range(6)
]
HV_X = 14.2                # past the well spacing from the vdd12 well

# shifter loads stand on end to save width
ROTATED = {f"Mp{side}{k}" for side in "ab" for k in range(6)}

cell = kit.Cell("licta_shift")


def um(value):
    return round(value, 3)


# --------------------------------------------------------------------------
# Placement
# --------------------------------------------------------------------------
class Placed:
    def __init__(self, name, x, y, row):
        self.name = name
        self.pcell, self.w, self.l, self.drain, self.gate, self.source = DEVICES[name]
        self.x, self.y, self.row = x, y, row
        self.rotated = name in ROTATED

    # active length plus the active space, which also parts the lanes
    def pitch(self):
        if self.rotated:
            return 1.25
        if self.pcell == LV_N:
            return 1.1
        return max(self.l + 0.89, 1.4)


def place_row(names, x, y, row):
    placed = []
    for item in names:
        if not isinstance(item, str):
            x += item
            continue
        device = Placed(item, x, y, row)
        placed.append(device)
        x += device.pitch()
    return placed, x


placed = []
n_row, n_end = place_row(LV_GROUP[0], X0, N_Y, "N")
p_row, p_end = place_row(LV_GROUP[1], X0 + 0.31, P_Y, "P")
placed += n_row + p_row
x = HV_X
for n_names, p_names in HV_GROUPS:
    n_row, n_end = place_row(n_names, x, N_Y, "N")
    p_row, p_end = place_row(p_names, x, P_Y, "P")
    placed += n_row + p_row
    x = max(n_end, p_end) + 0.1
WIDTH = um(x + 0.3)
by_name = {device.name: device for device in placed}

# drawn port stubs: net -> preferred x, beside a gate or drain of the same net
STUBS = {"vdd12": by_name["Mlp0"].x - 0.5,
         "en_i":  by_name["Mrs"].x + 0.3,
         "started": by_name["Mwp2"].x + 0.3,
         "en_b":  by_name["Mld1"].x + 0.3}
for k in range(6):
    STUBS[f"trim{k}"] = by_name[f"Mlp{k}"].x
    STUBS[f"tb{k}"] = by_name[f"Mop{k}"].x + 1.35


# --------------------------------------------------------------------------
# Terminals: rails straight, signals as via points for the router
# --------------------------------------------------------------------------
terminals = {}        # net -> list of (x, y, row)


def terminal(net, x, y, row):
    terminals.setdefault(net, []).append((um(x), um(y), row))


def via1_pad(x, y, outward, across=False):
    # the pad runs along the strip and reaches out toward the channel for area;
    # across a rotated strip it lies flat
    if across:
        cell.box("Metal1", x - 0.145, y - 0.305, x + 0.145, y + 0.105)
    else:
        cell.box("Metal1", x - 0.105, min(y + outward * 0.305, y - 0.145),
                 x + 0.105, max(y + outward * 0.305, y + 0.145))
    cell.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_pad(x, y, via=True):
    cell.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    cell.box("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    if via:
        cell.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def rail_or_terminal(net, x, y, toward, device):
    """A strip: to vss or vdd by Metal1, or a via for the router."""
    if net == "vss":
        cell.strip(x, RAIL - 0.2, y)
    elif net == "vdd":
        cell.strip(x, y, HEIGHT - RAIL + 0.2)
    elif net == "vdd12":
        cell.strip(x, y, VDD12_BAR[0] + 0.1)
    else:
        via1_pad(x, toward, 1 if device.row == "N" else -1)
        terminal(net, x, toward, device.row)


VDD12_BAR = (P_Y + 0.7, P_Y + 1.7)

for device in placed:
    x, y, w, l = device.x, device.y, device.w, device.l
    params = {"w": f"{w}u", "l": f"{l}u", "ng": 1}
    if device.rotated:
        cell.device(device.pcell, params, x + 0.3, y, rotation=1)
        # drain at the bottom, source to vdd at the top, gate pad on the right
        via1_pad(x + 0.15, y + 0.15, -1, across=True)
        terminal(device.drain, x + 0.15, y + 0.15, "P")
        cell.box("Metal1", x, y + l + 0.45, x + 0.3, HEIGHT - RAIL + 0.2)
        cell.box("GatPoly", x + 0.3, y + 0.34, x + 0.83, y + 0.80)
        gate_pad(x + 0.6, y + 0.62)
        terminal(device.gate, x + 0.6, y + 0.62, "P")
        continue

    cell.device(device.pcell, params, x, y)
    left, right = x + 0.15, x + l + 0.53
    if device.pcell == LV_N:
        right = x + 0.66
    top = y + w
    if device.row == "N":
        edge, toward, outward, far = top, top - 0.15, 1, y
    else:
        edge, toward, outward, far = y, y + 0.15, -1, top

    # source on the left strip; rails are reached on the side away from the channel
    rail_or_terminal(device.source, left, far, toward, device)
    rail_or_terminal(device.drain, right, far, toward, device)

    # gate pad toward the channel; a thin gate jogs over its source strip
    gate_x = x + 0.34 + l / 2
    if device.pcell in (LV_N, LV_P):
        gate_x = left
        cell.box("GatPoly", x, edge + outward * 0.25, x + 0.34 + l, edge + outward * 0.55)
    pad_y = edge + outward * 0.40
    cell.box("GatPoly", x + 0.34, edge, x + 0.34 + l, edge + outward * 0.55)

    # an always-on gate drops to the vss rail on Metal1, past an empty stretch of the NMOS row
    if device.gate == "vss":
        if any(other.row == "N" and other.x - 0.5 < gate_x < other.x + other.pitch() + 0.5
               for other in placed):
            raise SystemExit(f"{device.name} gate has no way down to vss")
        gate_pad(gate_x, pad_y, via=False)
        cell.strip(gate_x, RAIL - 0.2, pad_y)
    else:
        gate_pad(gate_x, pad_y)
        terminal(device.gate, gate_x, pad_y, device.row)

# --------------------------------------------------------------------------
# Rails, taps, wells and the thick oxide
# --------------------------------------------------------------------------
cell.rails(WIDTH, HEIGHT, [x + 4.0 for x in range(0, int(WIDTH) - 6, 10)], rows=3, columns=8)

for x in range(0, int(WIDTH) - 10, 12):
    cell.device("ptap1", {"w": "10u", "l": "1u"}, x + 1.0, 0.5)
cell.device("ntap1", {"w": f"{um(WIDTH - HV_X - 1.0)}u", "l": "1u"}, HV_X, HEIGHT - 1.9)

lv_pmos = [device for device in placed if device.pcell == LV_P]
lv_left = min(device.x for device in lv_pmos)
lv_right = max(device.x for device in lv_pmos) + 1.18
cell.box("Metal1", X0, VDD12_BAR[0], lv_right, VDD12_BAR[1])
cell.device("ntap1", {"w": "1u", "l": "1u"}, lv_right - 1.0, VDD12_BAR[0])
cell.box("NWell", X0 - 0.05, P_Y - 0.31, lv_right + 0.31, VDD12_BAR[1] + 0.24)

cell.box("NWell", HV_X - 0.62, P_Y - 0.62, WIDTH, HEIGHT - 0.26)
cell.box("pSD", lv_left - 0.18, P_Y - 0.3, lv_right + 0.18, P_Y + 0.6)
cell.box("pSD", HV_X - 0.4, P_Y - 0.4, WIDTH - 0.62, P_Y + 2.86)
cell.box("ThickGateOx", HV_X - 0.9, N_Y - 0.55, WIDTH, HEIGHT - 0.1)

# --------------------------------------------------------------------------
# Router
# --------------------------------------------------------------------------
# One Metal3 track per net. NMOS vias reach it on Metal2 lanes and PMOS vias
# on Metal4 lanes, so the two rows never block each other; tracks run between
# the rows and above the PMOS pads.
LOW_BAND  = [um(TRACK_LO + 0.42 * index) for index in range(int((P_Y - 0.95 - TRACK_LO) / 0.42) + 1)]
HIGH_BAND = [um(P_Y + 1.1 + 0.42 * index) for index in range(int((HEIGHT - 0.3 - P_Y - 1.1) / 0.42) + 1)]

metal2 = []           # (net, x, y1, y2, half width), fixed pads first
metal4 = []
occupied = {}         # track y -> list of (x1, x2)

for net, points in terminals.items():
    for x, y, row in points:
        if row == "P":
            metal2.append((net, x, um(y - VIA), um(y + 0.6), LANE))


def clash(candidate, others):
    net, x, y1, y2, half = candidate
    for other, ox, oy1, oy2, ohalf in others:
        near = abs(x - ox) < half + ohalf + SPACE - 1e-6 and y1 < oy2 + SPACE and oy1 < y2 + SPACE
        # shapes of one net either overlap or keep the spacing
        if near and (other != net or abs(x - ox) > half + ohalf):
            return True
    return False


def lane(net, x, y_via, y_track):
    y1, y2 = min(y_via, y_track) - VIA, max(y_via, y_track) + VIA
    if y2 - y1 < 0.75:
        y2 = y1 + 0.75
    return (net, um(x), um(y1), um(y2), LANE)


def extent(xs):
    x1, x2 = min(xs) - VIA, max(xs) + VIA
    return x1, max(x2, x1 + 0.75)


def attempt(net, y, stub_x):
    points = terminals[net]
    xs = [p[0] for p in points] + ([stub_x] if stub_x is not None else [])
    x1, x2 = extent(xs)
    for ox1, ox2 in occupied.get(y, []):
        if x1 < ox2 + SPACE and ox1 < x2 + SPACE:
            return None
    on2 = [lane(net, x, py, y) for x, py, row in points if row == "N"]
    on4 = [lane(net, x, py, y) for x, py, row in points if row == "P"]
    if stub_x is not None:
        on2.append((net, stub_x, um(y - VIA), HEIGHT, STUB))
    if any(clash(item, metal2 + on2[:index]) for index, item in enumerate(on2)):
        return None
    if any(clash(item, metal4) for item in on4):
        return None
    return on2, on4, (x1, x2)


def route(net):
    points = terminals[net]
    middle = sum(p[1] for p in points) / len(points)
    order = sorted(LOW_BAND + HIGH_BAND, key=lambda y: abs(y - middle))
    stub_options = [None]
    if net in STUBS:
        stub_options = [um(STUBS[net] + step * 0.05) for step in sorted(range(-60, 61), key=abs)]
    for stub_x in stub_options:
        for y in order:
            result = attempt(net, y, stub_x)
            if result:
                on2, on4, span = result
                metal2.extend(on2)
                metal4.extend(on4)
                occupied.setdefault(y, []).append(span)
                return y, stub_x
    raise SystemExit(f"no track for {net}")


def left_end(net):
    xs = [p[0] for p in terminals[net]] + ([STUBS[net]] if net in STUBS else [])
    return min(xs)


# left-edge order: the fewest tracks for the crossing nets
routes = {}
for net in sorted(terminals, key=left_end):
    routes[net] = route(net)

# --------------------------------------------------------------------------
# Drawing the routes
# --------------------------------------------------------------------------
def via(layer, x, y):
    cell.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


for net, points in terminals.items():
    for x, y, row in points:
        if row == "P":
            # Metal2 and Metal3 pads run up to meet the minimum area
            cell.box("Metal2", x - LANE, y - VIA, x + LANE, y + 0.6)
            cell.box("Metal3", x - LANE, y - VIA, x + LANE, y + 0.6)
            via("Via2", x, y)
            via("Via3", x, y)

for net, x, y1, y2, half in metal2:
    if half == LANE:
        cell.box("Metal2", x - half, y1, x + half, y2)
for net, x, y1, y2, half in metal4:
    cell.box("Metal4", x - half, y1, x + half, y2)

for net, (y, stub_x) in routes.items():
    points = terminals[net]
    xs = [p[0] for p in points] + ([stub_x] if stub_x is not None else [])
    x1, x2 = extent(xs)
    cell.box("Metal3", x1, y - 0.1, x2, y + 0.1)
    for x, _, row in points:
        via("Via2" if row == "N" else "Via3", x, y)
    if stub_x is not None:
        # a lane beside the stub already joins it to the track
        if all(abs(x - stub_x) >= 0.41 for x, _, row in points if row == "N"):
            via("Via2", stub_x, y)
        cell.stub(net, stub_x, y - VIA, HEIGHT)
        if net == "vdd12":
            via("Via1", stub_x, sum(VDD12_BAR) / 2)

cell.write(kit.output_path("build/gds/licta_shift.gds"))
