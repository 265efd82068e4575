# ==========================================================================
# kit.py            Shared drawing helpers for the Licta cells
# ==========================================================================

import os
import sys

_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [_python, os.path.join(_python, "pycell4klayout-api", "source", "python")]

import klayout.db as db        # noqa: E402
import sg13g2_pycell_lib       # noqa: E402,F401  registers SG13_dev

# --------------------------------------------------------------------------
# Layers (number, datatype)
# --------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "pSD":         (14, 0),
    "Metal2":      (10, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "Vmim":        (129, 0),
}

# port labels go on the metal's pin purpose
PIN_DATATYPE = 25


def um(value):
    return int(round(value * 1000))


class Cell:
    """One drawn cell: a KLayout layout with a single top cell."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        if datatype is not None:
            kind = datatype
        return self.layout.layer(number, kind)

    # devices from the kit's PCells; values as strings with units
    def device(self, pcell, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"no PCell {pcell} in SG13_dev")
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    # a fixed cell copied from a GDS file, such as npn13G2 from sg13g2_pr.gds
    def fixed(self, path, name, x, y, rotation=0, mirror=False):
        source = db.Layout()
        source.read(path)
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def via_stack(self, bottom, top, x, y, rows=1, columns=1):
        self.device("via_stack", {"b_layer": bottom, "t_layer": top,
                                  "vn_rows": rows, "vn_columns": columns}, x, y)

    # a port: text on the pin purpose over a shape of the same metal
    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        number, _ = LAYERS[layer]
        pin_layer = self.layout.layer(number, PIN_DATATYPE)
        self.top.shapes(pin_layer).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        centre = db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
        self.top.shapes(pin_layer).insert(db.Text(name, centre))

    # leaf rails: vss on Metal1 and Metal2 joined by via arrays, vdd on Metal1
    def rails(self, width, height, via_x, rows, columns, rail=2.0):
        self.pin("Metal1", "vss", 0, 0, width, rail)
        self.box("Metal2", 0, 0, width, rail)
        for x in via_x:
            self.via_stack("Metal1", "Metal2", x, rail / 2, rows=rows, columns=columns)
        self.pin("Metal1", "vdd", 0, height - rail, width, height)

    # leaf port: a 0.5 um Metal2 stub up to the top edge, pinned on its top 1 um
    def stub(self, name, x, bottom, top):
        self.box("Metal2", x - 0.25, bottom, x + 0.25, top)
        self.pin("Metal2", name, x - 0.25, top - 1.0, x + 0.25, top)

    # vertical Metal1 strip centred on x, as over a source or drain
    def strip(self, x, y1, y2, width=0.16):
        self.box("Metal1", x - width / 2, y1, x + width / 2, y2)

    def via1(self, x, y):
        self.via_stack("Metal1", "Metal2", x, y)

    def bbox_um(self, cell=None):
        box = (cell or self.top).dbbox()
        return box.left, box.bottom, box.right, box.top

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


# source and drain strip centres of a one-finger hv MOS placed at x
def left_strip(x):
    return x + 0.15


def right_strip(x, length):
    return x + length + 0.53


def output_path(default):
    return sys.argv[1] if len(sys.argv) > 1 else default


def _label(self, layer, name, x, y):
    """Net name as text on the pin purpose, over metal drawn elsewhere."""
    number, _ = LAYERS[layer]
    self.top.shapes(self.layout.layer(number, PIN_DATATYPE)).insert(db.Text(name, db.Trans(um(x), um(y))))


Cell.label = _label
