# ==========================================================================
# licta_shift.py     Trim level shifters and code latch in bit slices
# ==========================================================================

import kit

# --------------------------------------------------------------------------
# Floorplan (um): rows from the vss rail up, bands shared by every slice
# --------------------------------------------------------------------------
RAIL      = 2.0
HEIGHT    = 18.4
LV_N_Y    = 2.6              # thin-oxide NMOS
LV_GATE_Y = 3.3              # shared thin gate pad
LV_P_Y    = 3.7              # thin-oxide PMOS in the vdd12 well
VDD12_BAR = (4.9, 5.22)      # 0.23 um below the strap, which is wider than 0.3 um (M1.e)
LV_WELL   = (3.39, 5.3)
STRAP     = (5.45, 5.84)     # vss under the NMOS row
THICK_Y   = 5.5              # ThickGateOx starts here
N_Y       = 6.6
N_BRIDGE  = (6.1, 6.35)
P_Y       = 11.2
P_BRIDGE  = (10.75, 11.0)    # below the PMOS row
SHIELD_TOP = 16.2            # vss columns and lanes stop under the vdd rail

# latch channel tracks on Metal2
TRACK = {"d": 9.4, "m": 9.9, "mb": 10.4}

# global band on Metal3 above the PMOS row, vss below it and between every
# pair of switching tracks, so no clock or good net runs beside another
BAND = {"vss": 13.04, "w": 13.46, "clock": 13.88, "wb": 14.3, "shield": 14.72,
        "mgd": 15.14, "split": 15.56}
SHIELDS = ("vss", "clock", "shield", "split")

COLUMN  = 0.5                # vss column between slices
PITCH   = 1.5                # latch column pitch
HOLD    = 3.6                # keepers Mnh (s) and Mnk (sb), right of the pair
HOLD_L  = 1.0                # their channel
KEEP    = HOLD + HOLD_L + 0.9
BUFFER  = KEEP + HOLD_L + 0.9
LATCH_X = BUFFER + 1.9       # first latch column within a bit slice
HV_N, HV_P, LV_N, LV_P = "nmosHV", "pmosHV", "nmos", "pmos"

cell = kit.Cell("licta_shift")


def r(value):
    return round(value, 3)


# --------------------------------------------------------------------------
# Drawing primitives
# --------------------------------------------------------------------------
def m1(x1, y1, x2, y2):
    cell.box("Metal1", x1, y1, x2, y2)


def m2(x1, y1, x2, y2):
    cell.box("Metal2", x1, y1, x2, y2)


def poly(x1, y1, x2, y2):
    cell.box("GatPoly", x1, y1, x2, y2)


def strip(x, y1, y2):
    m1(x - 0.08, y1, x + 0.08, y2)


def via1(x, y, along="y"):
    """Via1 with its Metal1 pad long in y (on a strip) or in x."""
    cell.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if along == "y":
        m1(x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        m1(x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def via2(x, y):
    cell.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def lane(x, y1, y2, half=0.1):
    """Vertical Metal2 from a via at y1 to a via at y2."""
    m2(x - half, min(y1, y2) - 0.145, x + half, max(y1, y2) + 0.145)


def track(y, x1, x2, layer="Metal2"):
    cell.box(layer, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def contact(x, y, with_via=True):
    """Gate contact on poly that is already drawn under it."""
    cell.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    m1(x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    if with_via:
        cell.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def band_drop(net, x, y):
    """From a via at (x, y) up a Metal2 lane to the net's band track."""
    lane(x, y, BAND[net])
    via2(x, BAND[net])
    band_x.setdefault(net, []).append(x)


band_x = {}


def mos(name, pcell, w, l, x, y, ng=1, rotation=0):
    params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
    if rotation:
        cell.device(pcell, params, x + 0.3, y, rotation=1)
    else:
        cell.device(pcell, params, x, y)


def left(x):
    return x + 0.15


def right(x, l):
    return x + l + 0.53


# --------------------------------------------------------------------------
# Column devices: an NMOS under a PMOS, gates joined by one poly strip
# --------------------------------------------------------------------------
def column(x, nmos, pmos):
    """nmos and pmos are (name, w, l, left net, right net)."""
    name, w, l, net_left, net_right = nmos
    mos(name, HV_N, w, l, x, N_Y)
    poly(x + 0.34, N_Y + w, x + 0.84, P_Y)
    for net, sx in ((net_left, left(x)), (net_right, right(x, l))):
        if net == "vss":
            strip(sx, STRAP[0], N_Y)

    name, w, l, net_left, net_right = pmos
    mos(name, HV_P, w, l, x, P_Y)
    for net, sx in ((net_left, left(x)), (net_right, right(x, l))):
        if net == "vdd":
            strip(sx, P_Y + w, HEIGHT - RAIL + 0.2)


def n_bridge(x1, x2):
    """Joins two NMOS strips below the row."""
    m1(x1 - 0.08, N_BRIDGE[0], x2 + 0.08, N_BRIDGE[1])
    strip(x1, N_BRIDGE[0], N_Y)
    strip(x2, N_BRIDGE[0], N_Y)


def p_bridge_above(x1, x2, top):
    m1(x1 - 0.08, top - 0.05, x2 + 0.08, top + 0.2)


def p_bridge_below(x1, x2, xs):
    m1(x1 - 0.08, P_BRIDGE[0], x2 + 0.08, P_BRIDGE[1])
    for sx in xs:
        strip(sx, P_BRIDGE[0], P_Y)


def top_contact(x, top):
    """Contact on a PMOS gate above its active, toward the band."""
    poly(x + 0.34, top, x + 0.84, top + 0.56)
    y = top + 0.4
    contact(x + 0.59, y)
    return x + 0.59, y


# --------------------------------------------------------------------------
# Shifter: Mna/Mnb pull-downs, Mpa/Mpb loads on end, buffer Mgn/Mgp
# --------------------------------------------------------------------------
def shifter_core(x, na, nb, pa, pb, sb, s, buffer_from, reach=4.19):
    """The cross-coupled pair; sb is the node under pa, s the one under pb.

    na and nb are (name, w, l, offset, left net) with the right strip on
    sb and s. buffer_from picks the node that gates the buffer, whose gate
    contact sits reach to the right of x."""
    name, w, l, offset, _ = na
    mos(name, HV_N, w, l, x + offset, N_Y)
    name, w, l, offset, _ = nb
    mos(name, HV_N, w, l, x + offset, N_Y)
    if nb[4] == "vss":
        strip(left(x + nb[3]), STRAP[0], N_Y)

    for (name, w, l), px in ((pa, x + 1.3), (pb, x + 2.55)):
        mos(name, HV_P, w, l, px, P_Y, rotation=1)
        m1(px, P_Y + l + 0.45, px + 0.3, HEIGHT - RAIL + 0.2)
        poly(px + 0.3, P_Y + 0.34, px + 0.83, P_Y + 0.80)
    contact(x + 1.9, P_Y + 0.62, with_via=False)
    contact(x + 3.15, P_Y + 0.62)

    # sb straight up to the load's drain
    m1(x + 1.37, N_Y + na[1], x + 1.53, P_Y + 0.1)

    # s: up from the pull-down, under both loads
    m1(x + 2.86, N_Y + nb[1], x + 3.02, P_BRIDGE[1])
    m1(x + 1.8, P_BRIDGE[0] - 0.25, x + 3.02, P_BRIDGE[1] - 0.25)
    m1(x + 2.55, P_BRIDGE[0] - 0.25, x + 3.02, P_Y + 0.1)
    m1(x + 1.8, P_BRIDGE[0] - 0.25, x + 2.05, P_Y + 0.5)

    # sb over s on Metal2 to the far load's gate
    m1(x + 1.37, 9.6, x + 2.35, 9.9)
    via1(x + 2.2, 9.75)
    cross_end = x + reach if buffer_from == sb else x + 3.15
    track(9.75, x + 2.2, cross_end)
    lane(x + 3.15, 9.75, P_Y + 0.62)

    # buffer in the next column; its gate is reached at y 9.75
    if buffer_from == sb:
        via1(x + reach, 9.75)
    else:
        m1(x + 2.86, 9.6, x + reach + 0.15, 9.9)
    contact(x + reach, 9.75, with_via=False)


def buffer(x, nmos, pmos):
    """Inverter in one column, output joined N to P on the right strip."""
    column(x, nmos, pmos)
    n_top = N_Y + nmos[1]
    m1(x + 1.05, n_top, x + 1.21, P_Y - 0.2)
    m1(x + 0.95, P_Y - 0.3, x + 1.21, P_Y + 0.1)


# --------------------------------------------------------------------------
# Latch: transmission gate, inverter and clocked keeper in four columns
# --------------------------------------------------------------------------
def latch(x, k, d, m, mb, hp, hn, mb_y=TRACK["mb"], apart=False):
    """Columns 2 to 5 of a slice; returns the x of the m and mb contacts.

    The good latch raises mb's track to mb_y and, with apart, turns the
    inverter so that mb leaves on its far side from m's drain strip."""
    c2, c3, c4, c5 = (x + PITCH * i for i in range(4))
    column(c2, (f"Mtn{k}", 0.5, 0.6, d, m), (f"Mhq{k}", 0.3, 0.5, m, hp))
    column(c3, (f"Mhn{k}", 0.3, 0.6, "vss", hn), (f"Mhp{k}", 0.3, 0.5, hp, "vdd"))
    column(c4, (f"Mhm{k}", 0.3, 0.6, hn, m), (f"Mtp{k}", 0.5, 0.5, d, m))
    if apart:
        column(c5, (f"Mkn{k}", 0.5, 0.6, "vss", mb), (f"Mkp{k}", 0.5, 0.5, "vdd", mb))
    else:
        column(c5, (f"Mkn{k}", 0.5, 0.6, mb, "vss"), (f"Mkp{k}", 0.5, 0.5, mb, "vdd"))

    # bridges of hp and hn
    n_bridge(right(c3, 0.6), left(c4))
    p_bridge_above(right(c2, 0.5), left(c3), P_Y + 0.3)

    # d: column 2 NMOS up, column 4 PMOS down, joined on its track
    strip(left(c2), N_Y + 0.5, TRACK["d"] + 0.145)
    via1(left(c2), TRACK["d"])
    strip(left(c4), TRACK["d"] - 0.145, P_Y)
    via1(left(c4), TRACK["d"])
    track(TRACK["d"], left(c2), left(c4))

    # m: four drains and the inverter's gate
    strip(right(c2, 0.6), N_Y + 0.5, TRACK["m"] + 0.145)
    via1(right(c2, 0.6), TRACK["m"])
    strip(left(c2), TRACK["m"] - 0.145, P_Y)
    via1(left(c2), TRACK["m"])
    strip(right(c4, 0.6), N_Y + 0.3, TRACK["m"])
    m1(right(c4, 0.5) - 0.08, TRACK["m"], right(c4, 0.6) + 0.08, P_Y + 0.1)
    via1(right(c4, 0.6), TRACK["m"])
    contact(c5 + 0.59, TRACK["m"])

    # mb: inverter output N to P, and the keeper's gate
    if apart:
        m1(right(c5, 0.6) - 0.08, N_Y + 0.5, right(c5, 0.6) + 0.08, P_Y - 0.2)
        m1(right(c5, 0.5) - 0.08, P_Y - 0.3, right(c5, 0.6) + 0.08, P_Y + 0.1)
        via1(right(c5, 0.6), mb_y)
    else:
        strip(left(c5), N_Y + 0.5, P_Y)
        via1(left(c5), mb_y)
    contact(c3 + 0.59, mb_y)

    # clocks from the band
    band_drop("w", *top_contact(c2, P_Y + 0.3))
    band_drop("wb", *top_contact(c4, P_Y + 0.5))
    return c5 + 0.59, c3 + 0.59


# --------------------------------------------------------------------------
# Bit slice
# --------------------------------------------------------------------------
def bit_slice(x, k):
    trim, sb, s, d = f"trim{k}", f"sb{k}", f"s{k}", f"d{k}"
    m, mb, tb = f"m{k}", f"mb{k}", f"tb{k}"

    # thin-oxide inverter under its trim lane, one gate pad for both
    gate = x + 0.96
    lv = x + 0.81
    mos(f"Mln{k}", LV_N, 0.3, 0.13, lv, LV_N_Y)
    mos(f"Mlp{k}", LV_P, 0.3, 0.5, lv, LV_P_Y)
    strip(lv + 0.15, RAIL - 0.2, LV_N_Y)
    strip(lv + 0.15, LV_P_Y + 0.3, VDD12_BAR[0] + 0.1)
    poly(lv, 3.15, lv + 0.47, 3.45)
    poly(lv + 0.34, 2.9, lv + 0.47, 3.7)
    contact(gate, LV_GATE_Y)
    m1(lv + 0.58, LV_N_Y + 0.3, lv + 0.74, 3.6)
    m1(lv + 0.58, 3.3, x + 2.6, 3.6)
    m1(lv + 0.95, 3.5, lv + 1.11, LV_P_Y)
    via1(x + 2.45, 3.45)
    cell.device("ntap1", {"w": "1u", "l": "1u"}, x + 2.9, 3.95)

    # trim lane from the port to both gates, vss on either side
    m2(gate - 0.1, LV_GATE_Y - 0.145, gate + 0.1, HEIGHT)
    cell.pin("Metal2", trim, gate - 0.1, HEIGHT - 1.0, gate + 0.1, HEIGHT)
    m2(x + 1.28, 1.0, x + 1.48, SHIELD_TOP)
    poly(x + 0.66, N_Y + 2.0, x + 1.26, N_Y + 2.55)
    contact(gate, N_Y + 2.4)

    # tkb up to the second pull-down, whose gate pad faces down
    lane(x + 2.45, 3.45, 6.2)
    poly(x + 2.15, 6.04, x + 2.75, N_Y)
    contact(x + 2.45, 6.2)

    shifter_core(x, (f"Mna{k}", 2.0, 0.6, 0.32, "vss"), (f"Mnb{k}", 2.0, 0.6, 1.81, "vss"),
                 (f"Mpa{k}", 0.3, 2.0), (f"Mpb{k}", 0.3, 2.0), sb, s, sb, reach=BUFFER + 0.59)

    # Mnh, s held low by sb: its gate on the sb track, its drain joined to
    # Mnb's by a bridge below the row, its source down to the strap
    hold = x + HOLD
    mos(f"Mnh{k}", HV_N, 0.3, HOLD_L, hold, N_Y)
    poly(hold + 0.34, N_Y + 0.3, hold + 0.84, 9.91)
    contact(hold + 0.59, 9.75)
    n_bridge(right(x + 1.81, 0.6), left(hold))
    strip(right(hold, HOLD_L), STRAP[0], N_Y)

    # Mnk, sb held low by s: its source down to the strap, its drain up to
    # the sb track, its gate from s's strip on a Metal2 run below that track
    keep = x + KEEP
    mos(f"Mnk{k}", HV_N, 0.3, HOLD_L, keep, N_Y)
    strip(left(keep), STRAP[0], N_Y)
    strip(right(keep, HOLD_L), N_Y + 0.3, 9.75 + 0.145)
    via1(right(keep, HOLD_L), 9.75)
    poly(keep + 0.34, N_Y + 0.3, keep + 0.84, 9.06)
    contact(keep + 0.59, 8.9)
    via1(right(x + 1.81, 0.6), 8.9)
    track(8.9, right(x + 1.81, 0.6), keep + 0.59)
    buffer(x + BUFFER, (f"Mgn{k}", 0.3, 0.6, "vss", d), (f"Mgp{k}", 0.3, 0.5, "vdd", d))

    # vss lane parts the shifter from the latch; d passes under it on Metal1
    m2(x + LATCH_X - 0.42, 1.0, x + LATCH_X - 0.22, SHIELD_TOP)
    latch_x = x + LATCH_X
    n_bridge(right(x + BUFFER, 0.6), left(latch_x))
    m_contact, _ = latch(latch_x, k, d, m, mb, f"hp{k}", f"hn{k}")

    # output gate in columns 6 and 7, tb up its own lane
    c6, c7 = latch_x + 4 * PITCH, latch_x + 5 * PITCH
    out = tb if k < 5 else f"nd{k}"
    column(c6, (f"Mon{k}", 2.0, 0.6, out, f"on{k}"), (f"Mop{k}", 2.0, 0.5, out, "vdd"))
    column(c7, (f"Mom{k}", 2.0, 0.6, f"on{k}", "vss"), (f"Moq{k}", 2.0, 0.5, out, "vdd"))
    n_bridge(right(c6, 0.6), left(c7))
    strip(left(c6), N_Y + 2.0, P_BRIDGE[1])
    contact(c6 + 0.59, TRACK["m"])
    track(TRACK["m"], left(latch_x), c6 + 0.59)
    track(TRACK["mb"], latch_x + PITCH + 0.59, left(latch_x + 3 * PITCH))
    band_drop("mgd", *top_contact(c7, P_Y + 2.0))
    if k < 5:
        stub_x = c6 - 0.16
        stub_y = sum(P_BRIDGE) / 2
        p_bridge_below(stub_x, left(c7), [left(c6), left(c7)])
        end = c7 + 1.28
    else:
        # sign bit: nd5 along the bridge to an inverter in column 8
        c8 = c7 + PITCH
        p_bridge_below(left(c6), c8 + 0.59, [left(c6), left(c7)])
        contact(c8 + 0.59, sum(P_BRIDGE) / 2, with_via=False)
        buffer(c8, (f"Min{k}", 1.0, 0.6, "vss", tb), (f"Mip{k}", 2.0, 0.5, "vdd", tb))
        stub_x = right(c8, 0.6)
        stub_y = 10.2
        end = c8 + 1.4
    via1(stub_x, stub_y, along="x" if k < 5 else "y")
    cell.stub(tb, stub_x, stub_y - 0.145, HEIGHT)
    return end


# --------------------------------------------------------------------------
# Detector slice: window, vdd12 replica, good latch and its buffers
# --------------------------------------------------------------------------
def detector_slice(x):
    # window: w = NOR(en_b, started), wb
    a, b, c = x, x + PITCH, x + 2 * PITCH
    column(a, ("Mwn2", 0.5, 0.6, "vss", "w"), ("Mwp1", 0.5, 0.5, "vdd", "wm"))
    column(b, ("Mwn1", 0.5, 0.6, "w", "vss"), ("Mwp2", 0.5, 0.5, "wm", "w"))
    column(c, ("Mcn", 0.5, 0.6, "vss", "wb"), ("Mcp", 0.5, 0.5, "vdd", "wb"))
    n_bridge(right(a, 0.6), left(b))
    p_bridge_above(right(a, 0.5), left(b), P_Y + 0.5)
    started = top_contact(a, P_Y + 0.5)
    en_b = top_contact(b, P_Y + 0.5)
    cell.stub("started", started[0], started[1] - 0.145, HEIGHT)
    cell.stub("en_b", en_b[0], en_b[1] - 0.145, HEIGHT)

    # w: NMOS bridge up, across to the inverter's gate and the PMOS drain
    y_w = 9.4
    strip(left(b), N_Y + 0.5, y_w + 0.15)
    m1(left(b) - 0.08, y_w - 0.15, c + 0.74, y_w + 0.15)
    strip(right(b, 0.5), y_w, P_Y)
    contact(c + 0.59, y_w, with_via=False)
    via1(c - 0.15, y_w, along="x")
    band_drop("w", c - 0.15, y_w)

    # wb: straight up, then to the band
    m1(right(c, 0.6) - 0.08, N_Y + 0.5, right(c, 0.6) + 0.08, P_Y - 0.2)
    m1(right(c, 0.5) - 0.08, P_Y - 0.3, right(c, 0.6) + 0.08, P_Y + 0.1)
    via1(right(c, 0.6), y_w)
    band_drop("wb", right(c, 0.6), y_w)

    # replica pair on the shifter's drawing, its ry keeper to the right
    core = x + 6.1
    keeper = core + 3.4
    pull_up = core + 3.6
    e = pull_up + 11.2
    mos("Mre", HV_N, 2.0, 0.6, core - 1.6, N_Y)
    strip(left(core - 1.6), STRAP[0], N_Y)
    n_bridge(right(core - 1.6, 0.6), left(core + 0.32))
    shifter_core(core, ("Mrn", 1.6, 0.6, 0.32, "rn"), ("Mrp", 0.5, 0.6, 1.81, "vss"),
                 ("Mra", 0.3, 2.0), ("Mrb", 0.3, 2.0), "rx", "ry", "ry", reach=e + 0.59 - core)

    # Mrk: drain up to ry, gate from rx below the ry run to the buffer
    mos("Mrk", HV_N, 0.3, 2.0, keeper, N_Y)
    strip(left(keeper), N_Y + 0.3, 9.7)
    strip(right(keeper, 2.0), STRAP[0], N_Y)
    poly(keeper + 1.1, N_Y + 0.3, keeper + 1.6, 9.16)
    contact(keeper + 1.35, 9.0)
    lane(core + 3.15, 9.0, 9.75)
    track(9.0, core + 3.15, keeper + 1.35)

    # Mru: rx's weak pull-up, one 10 um channel along the PMOS row, its
    # gate up to the band's vss track because the ry run blocks Metal1 below
    mos("Mru", HV_P, 0.3, 10.0, pull_up, P_Y)
    strip(left(pull_up), P_Y, P_Y + 0.78)
    m1(core + 3.0, P_Y + 0.46, left(pull_up) + 0.08, P_Y + 0.78)
    strip(right(pull_up, 10.0), P_Y + 0.3, HEIGHT - RAIL + 0.2)
    gate_x = pull_up + 8.0
    poly(gate_x - 0.25, P_Y + 0.4, gate_x + 0.25, P_Y + 1.06)
    contact(gate_x, P_Y + 0.9)
    lane(gate_x, P_Y + 0.9, BAND["vss"])
    via2(gate_x, BAND["vss"])

    # en_i from its port to the enable device
    poly(core - 1.26, N_Y + 2.0, core - 0.66, N_Y + 2.55)
    contact(core - 0.96, N_Y + 2.4)
    cell.stub("en_i", core - 0.96, N_Y + 2.4 - 0.145, HEIGHT)

    # vdd12 on the replica's gate, down to the bar
    poly(core + 0.66, 6.04, core + 1.26, N_Y)
    contact(core + 0.96, 6.2, with_via=False)
    m1(core + 0.88, VDD12_BAR[1] - 0.05, core + 1.04, 6.1)

    # en_b to the preset device by poly under the strap
    gate_b = b + 0.34
    poly(gate_b, 5.6, gate_b + 0.5, N_Y)
    poly(gate_b, 5.6, core + 2.75, 5.8)
    poly(core + 2.15, 5.6, core + 2.75, N_Y)

    # buffers: rgb from ry, good from rgb
    f = e + PITCH
    buffer(e, ("Min1", 0.3, 0.6, "vss", "rgb"), ("Mip1", 0.3, 0.5, "vdd", "rgb"))
    column(f, ("Min2", 0.5, 0.6, "vss", "good"), ("Mip2", 0.5, 0.5, "vdd", "good"))
    m1(right(e, 0.6) - 0.08, 10.04, f + 0.74, 10.36)
    contact(f + 0.59, 10.2, with_via=False)

    # good rises clear of the rgb gate, which kicks it on the disable edge
    m1(right(f, 0.6) - 0.08, N_Y + 0.4, right(f, 0.6) + 0.28, N_Y + 0.7)
    m1(right(f, 0.6) + 0.12, N_Y + 0.4, right(f, 0.6) + 0.28, P_Y - 0.2)
    m1(right(f, 0.5) - 0.08, P_Y - 0.3, right(f, 0.6) + 0.28, P_Y + 0.1)

    # good latch, the bit latch with good in; mg and mgb stay local. mgb
    # leaves its inverter on the side away from mg and runs a track higher
    # than in the bits, 1 um from mg, whose rise after the replica's preset
    # would otherwise kick it above vdd
    latch_x = e + 3.4
    n_bridge(right(f, 0.6), left(latch_x))
    mgb_y = TRACK["mb"] + 0.5
    mg_contact, mgb_contact = latch(latch_x, "g", "good", "mg", "mgb", "hpg", "hng", mb_y=mgb_y, apart=True)
    track(TRACK["m"], left(latch_x), mg_contact)

    # buffer: mgd from mgb, out to the band
    g = latch_x + 4 * PITCH
    buffer(g, ("Mdn1", 0.5, 0.6, "vss", "mgd"), ("Mdp1", 1.0, 0.5, "vdd", "mgd"))
    track(mgb_y, mgb_contact, g + 0.59)
    contact(g + 0.59, mgb_y)
    via1(right(g, 0.6), 10.5)
    band_drop("mgd", right(g, 0.6), 10.5)
    return core, g + 1.28


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------
vdd12_x = 0.45
x = 1.0
slice_x = []
for k in range(6):
    slice_x.append(x)
    end = bit_slice(x, k)
    x = r(end + 0.3)
lv_end = x
slice_x.append(x)
core, end = detector_slice(x + COLUMN + 0.6)
WIDTH = r(end + 0.3)

# vss columns on Metal1 and Metal2, parted on Metal1 by the vdd12 bar
for cx in slice_x:
    m1(cx, RAIL - 0.2, cx + COLUMN, VDD12_BAR[0] - 0.2)
    m1(cx, VDD12_BAR[1] + 0.2, cx + COLUMN, SHIELD_TOP)
    m2(cx, 0, cx + COLUMN, SHIELD_TOP)
    for y in (3.5, 6.5, 8.0, 10.0, 12.0, 14.0):
        cell.box("Via1", cx + 0.155, y - 0.095, cx + 0.345, y + 0.095)
    for net in SHIELDS:
        via2(cx + COLUMN / 2, BAND[net])

# strap under the NMOS row, cut where vdd12 rises to the replica gate
m1(slice_x[0], STRAP[0], core + 0.68, STRAP[1])
m1(core + 1.24, STRAP[0], WIDTH - 0.3, STRAP[1])
m1(core + 1.6, RAIL - 0.2, core + 2.1, STRAP[1])

# vdd12: port at the left edge, bar along the thin-oxide band
cell.stub("vdd12", vdd12_x, VDD12_BAR[0], HEIGHT)
m1(0.1, VDD12_BAR[0], core + 1.1, VDD12_BAR[1])
via1(vdd12_x, sum(VDD12_BAR) / 2, along="x")
cell.box("NWell", 0.0, LV_WELL[0], lv_end, LV_WELL[1])

# band: vss below and between the global nets
for net in SHIELDS:
    cell.box("Metal3", 0.2, BAND[net] - 0.1, WIDTH - 0.2, BAND[net] + 0.1)
for net, xs in band_x.items():
    track(BAND[net], min(xs), max(xs), layer="Metal3")

# rails, taps, wells, implants and the thick oxide
cell.rails(WIDTH, HEIGHT, [x + 4.0 for x in range(0, int(WIDTH) - 6, 10)], rows=3, columns=8)
for tap in range(0, int(WIDTH) - 10, 12):
    cell.device("ptap1", {"w": "10u", "l": "1u"}, tap + 1.0, 0.5)
cell.device("ntap1", {"w": f"{r(WIDTH - 2.0)}u", "l": "1u"}, 1.0, HEIGHT - 1.9)
cell.box("NWell", 0.0, P_Y - 0.62, WIDTH, HEIGHT - 0.26)
cell.box("pSD", 0.6, P_Y - 0.4, WIDTH - 0.6, P_Y + 2.86)
cell.box("ThickGateOx", 0.0, THICK_Y, WIDTH, HEIGHT - 0.1)

cell.write(kit.output_path("build/gds/licta_shift.gds"))
