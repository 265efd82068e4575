# ==========================================================================
# licta.py          Licta top cell: six leaves in a row, routed above
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                     # noqa: E402
import klayout.db as db        # noqa: E402

# left to right: switching cells at the en and ready edge, legs at the other
LEAVES = ["licta_shift", "licta_ready", "licta_pdn", "licta_startup", "licta_core", "licta_mirror"]
GAP = 3.0
MARGIN = 4.0

# Channel tracks from the bottom up. The quiet nets run on Metal4 between
# vss tracks, over a vss Metal3 plane that every switching stub passes under,
# so no switching net crosses them without a shield between.
QUIET = ["vss", "pg", "vss", "ng", "vss", "pc", "vss"]
# en and ready run apart, with trim bits that are still while enabled between
SWITCHING = ["off", "off_b", "en_b", "en_i", "en", "started", "tb0", "ready",
             "tb1", "tb2", "tb3", "tb4", "tb5",
             "vdd12", "trim0", "shield1", "trim1", "shield2", "trim2", "shield3", "trim3",
             "shield4", "trim4", "shield5", "trim5", "iout0", "iout1", "iout2", "iout3"]
# vss tracks between the trim inputs, which end on thin-oxide gates: side by
# side, neighbouring pins coupled 0.4 to 3.7 fF into each other
SHIELDS = ["shield1", "shield2", "shield3", "shield4", "shield5"]
SHIELD_X = 2.0
PITCH = 1.2
HOLE = 0.45
WIDTH = 0.5
STUB = 0.5
RAIL = 2.0

# top ports that leave at an edge of the cell
LEFT_PINS = ["en", "ready", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]

# The trim inputs end on thin-oxide gates, so their stubs are drawn narrow to
# keep the metal over gate area of each net under the antenna deck's 200.
THIN = ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]
THIN_WIDTH = 0.2

# leaves under the Metal5 vss sheet, and the kit's fill blocking layers
SHIELDED = ["licta_core", "licta_mirror"]
NOFILL = [8, 10, 30, 50, 67, 126]
STRIPE = 3.0
RIGHT_PINS = ["iout0", "iout1", "iout2", "iout3"]


def leaf_ports(layout, cell):
    """Port name -> (x1, x2, y1, y2) of the pin boxes in the leaf's top."""
    ports = {}
    for number in (8, 10):
        layer = layout.layer(number, kit.PIN_DATATYPE)
        boxes = [shape.dbbox() for shape in cell.shapes(layer).each() if shape.is_box()]
        for shape in cell.shapes(layer).each():
            if not shape.is_text():
                continue
            point = shape.dtext.trans.disp
            for box in boxes:
                if box.contains(db.DPoint(point.x, point.y)):
                    ports.setdefault(shape.dtext.string, (box.left, box.right, box.bottom, box.top))
    return ports


def main():
    gds = os.path.dirname(os.path.abspath(kit.output_path("build/gds/licta.gds")))
    top = kit.Cell("licta")

    # leaves side by side on one vss rail
    placed = []
    x = MARGIN
    for name in LEAVES:
        source = db.Layout()
        source.read(os.path.join(gds, f"{name}.gds"))
        leaf = source.cell(name)
        if leaf is None:
            raise SystemExit(f"{name}.gds has no cell {name}")
        cell = top.layout.create_cell(name)
        cell.copy_tree(leaf)
        box = cell.dbbox()
        if box.left < -1e-6 or box.bottom < -1e-6:
            raise SystemExit(f"{name} draws below or left of its origin")
        top.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(kit.um(x), 0)))
        # a port stub reaches the top edge; other labels name inner nets
        ports = {port: (x1 + x, x2 + x, y1, y2)
                 for port, (x1, x2, y1, y2) in leaf_ports(source, leaf).items()
                 if port in ("vdd", "vss") or abs(y2 - box.top) < 1e-3}
        for rail in ("vdd", "vss"):
            if rail not in ports:
                raise SystemExit(f"{name} has no {rail} pin")
        placed.append((name, x, box.width(), box.height(), ports))
        x += box.width() + GAP
    width = x - GAP + MARGIN
    height = max(item[3] for item in placed)

    # each leaf joins its own rail layers, so the bridges need no vias
    top.box("Metal1", 0, 0, width, RAIL)
    top.box("Metal2", 0, 0, width, RAIL)

    # channel tracks, one per net
    base = height + 2.0
    quiet_y = {}
    for index, net in enumerate(QUIET):
        quiet_y.setdefault(net, []).append(base + 0.6 + index * PITCH)
    plane = (base, base + len(QUIET) * PITCH)
    switching_y = {net: plane[1] + 1.0 + index * PITCH for index, net in enumerate(SWITCHING)}
    vdd_y = plane[1] + 1.0 + len(SWITCHING) * PITCH + 0.5
    top_edge = vdd_y + RAIL

    # stubs of each net up to its track; quiet ones rise through holes in the plane
    reach = {}
    holes = db.Region()
    for name, origin, leaf_width, leaf_height, ports in placed:
        for port, (x1, x2, y1, y2) in ports.items():
            if port in ("vdd", "vss"):
                continue
            centre = (x1 + x2) / 2
            if port in quiet_y:
                y = quiet_y[port][0]
                top.box("Metal2", x1, y2 - 1.0, x2, y + WIDTH / 2)
                top.via_stack("Metal2", "Metal3", centre, y)
                top.box("Metal3", centre - 0.3, y - 0.3, centre + 0.3, y + 0.3)
                top.via_stack("Metal3", "Metal4", centre, y)
                holes.insert(db.Box(kit.um(centre - 0.3 - HOLE), kit.um(y - 0.3 - HOLE),
                                    kit.um(centre + 0.3 + HOLE), kit.um(y + 0.3 + HOLE)))
            elif port in switching_y:
                y = switching_y[port]
                if port in THIN:
                    top.box("Metal2", centre - THIN_WIDTH / 2, y2 - 1.0, centre + THIN_WIDTH / 2, y + WIDTH / 2)
                else:
                    top.box("Metal2", x1, y2 - 1.0, x2, y + WIDTH / 2)
                top.via_stack("Metal2", "Metal3", centre, y)
            else:
                raise SystemExit(f"{name} port {port} has no track")
            low, high = reach.get(port, (centre, centre))
            reach[port] = (min(low, centre), max(high, centre))
    for port in LEFT_PINS:
        reach[port] = (0.0, reach[port][1])
    for shield in SHIELDS:
        reach[shield] = (SHIELD_X, max(reach[f"trim{bit}"][1] for bit in range(6)))
    for port in RIGHT_PINS:
        reach[port] = (reach[port][0], width)
    for net, (low, high) in reach.items():
        layer, y = ("Metal4", quiet_y[net][0]) if net in quiet_y else ("Metal3", switching_y[net])
        if net in LEFT_PINS + RIGHT_PINS:
            end = low if net in LEFT_PINS else high - 1.0
            top.pin(layer, net, end, y - WIDTH / 2, end + 1.0, y + WIDTH / 2)
        top.box(layer, low - STUB / 2, y - WIDTH / 2, high + STUB / 2, y + WIDTH / 2)
        if net not in LEFT_PINS + RIGHT_PINS + SHIELDS:
            top.label(layer, net, (low + high) / 2, y)

    # the shields drop to the vss rail on one Metal2 strap in the left margin
    top.box("Metal2", SHIELD_X - 0.5, 0, SHIELD_X + 0.5, max(switching_y[name] for name in SHIELDS) + WIDTH / 2)
    for shield in SHIELDS:
        top.via_stack("Metal2", "Metal3", SHIELD_X, switching_y[shield])

    # vss plane with its holes, fed from straps at both ends of the row
    sheet = db.Region(db.Box(kit.um(1.0), kit.um(plane[0]), kit.um(width - 1.0), kit.um(plane[1])))
    top.top.shapes(top.layer("Metal3")).insert(sheet - holes)
    for strap in (1.0, width - 2.0):
        top.box("Metal2", strap, 0, strap + 1.0, plane[1])
        for y in quiet_y["vss"]:
            top.via_stack("Metal2", "Metal3", strap + 0.5, y)
    for y in quiet_y["vss"]:
        top.box("Metal4", 1.0, y - WIDTH / 2, width - 1.0, y + WIDTH / 2)
        position = 1.5
        while position < width - 1.5:
            if not holes.interacting(db.Region(db.Box(kit.um(position - 1.0), kit.um(y - 1.0),
                                                       kit.um(position + 1.0), kit.um(y + 1.0)))).is_empty():
                position += 0.5
                continue
            top.via_stack("Metal3", "Metal4", position, y)
            top.via_stack("Metal4", "Metal5", position, y)
            position += 10.0

    # Metal5 vss sheet over the quiet band and the core and mirror gates,
    # against chip routes above; it meets the shield tracks through Via4
    shield = db.Region(db.Box(kit.um(1.0), kit.um(plane[0]), kit.um(width - 1.0), kit.um(plane[1])))
    for name, origin, leaf_width, leaf_height, ports in placed:
        if name in SHIELDED:
            shield.insert(db.Box(kit.um(origin), kit.um(RAIL), kit.um(origin + leaf_width), kit.um(plane[0])))
    # wide Metal5 needs slits, so the sheet is cut into strips
    slits = db.Region()
    y = plane[1] - 8.0
    while y > RAIL:
        slits.insert(db.Box(kit.um(0), kit.um(y - 0.6), kit.um(width), kit.um(y)))
        y -= 8.6
    top.top.shapes(top.layer("Metal5")).insert(shield - slits)

    # no fill over the quiet band
    for number in NOFILL:
        top.top.shapes(top.layout.layer(number, 23)).insert(
            db.Box(kit.um(1.0), kit.um(plane[0]), kit.um(width - 1.0), kit.um(plane[1])))

    # TopMetal1 stripes for the chip's grid: vss over the sheet, vdd over its
    # track, vdd12 over its track
    middle = (plane[0] + plane[1]) / 2
    top.pin("TopMetal1", "vss", 0, middle - STRIPE / 2, width, middle + STRIPE / 2)
    top.pin("TopMetal1", "vdd", 0, vdd_y + RAIL / 2 - STRIPE / 2, width, vdd_y + RAIL / 2 + STRIPE / 2)
    supply12 = switching_y["vdd12"]
    top.pin("TopMetal1", "vdd12", 0, supply12 - STRIPE / 2, width, supply12 + STRIPE / 2)
    position = 3.0
    while position < width - 3.0:
        top.via_stack("Metal5", "TopMetal1", position, middle, rows=2, columns=2)
        top.via_stack("Metal3", "TopMetal1", position, vdd_y + RAIL / 2, rows=2, columns=2)
        position += 20.0
    low, high = reach["vdd12"]
    top.box("Metal3", low - 2.0, supply12 - WIDTH / 2, high, supply12 + WIDTH / 2)
    top.via_stack("Metal3", "TopMetal1", low - 1.0, supply12, rows=2, columns=2)

    # vdd track, dropped onto each leaf's own vdd rail between its stubs
    top.box("Metal3", 0, vdd_y, width, vdd_y + RAIL)
    for name, origin, leaf_width, leaf_height, ports in placed:
        stubs = [(x1, x2) for port, (x1, x2, y1, y2) in ports.items() if port not in ("vdd", "vss")]
        rail = ports["vdd"]
        drops = 0
        position = origin + 1.0
        while position < origin + leaf_width - 1.5 and drops < 3:
            if all(position + 1.0 < x1 - 0.6 or position > x2 + 0.6 for x1, x2 in stubs):
                centre = position + 0.5
                top.box("Metal2", position, rail[2] + 0.3, position + 1.0, vdd_y + RAIL / 2)
                top.via_stack("Metal1", "Metal2", centre, (rail[2] + rail[3]) / 2, rows=2, columns=1)
                top.via_stack("Metal2", "Metal3", centre, vdd_y + RAIL / 2, rows=2, columns=1)
                drops += 1
                position += 6.0
            else:
                position += 0.5
        if not drops:
            raise SystemExit(f"no room for a vdd drop in {name}")

    top.write(kit.output_path("build/gds/licta.gds"))
    print(f"licta: {width:.1f} x {top_edge:.1f} um")


main()
