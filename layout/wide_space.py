# ==========================================================================
# wide_space.py      Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f)
# ==========================================================================
#
# The kit's DRC deck (its BEOL run, flat, one thread, as signoff runs it)
# checks these rules as a shielded separation between a metal and the wide
# part of that same metal, and reports no item on the test case
# tests/cases/wide_space/m1_close.txt: Metal1 lines 0.35 and 0.39 um wide,
# 0.20 um apart over 20 um, against 0.22 um. This check is the same
# separation without shielding, with the rule values read from the kit's
# rule table.
#
#   $PYTHON_EXE layout/wide_space.py GDS CELL
#
# Prints one line per rule with its count and the first locations, then
# wide_space_items = N. Exits 1 if N > 0 and 2 if the check can't run.

import json
import os
import sys

import klayout.db as db

RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# rule name, layer, key in the kit's rule table
RULES = [("M1.e", (8, 0), "M1_e"), ("M1.f", (8, 0), "M1_f")]
for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{n}.e", (layer, 0), "Mn_e"), (f"M{n}.f", (layer, 0), "Mn_f")]


def fail(message):
    print(f"wide_space.py: {message}", file=sys.stderr)
    sys.exit(2)


def rule_values():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", RULES_JSON)
    try:
        with open(path) as handle:
            table = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"can't read the kit's rule table {path}: {error}")
    values = {}
    for name, _, key in RULES:
        try:
            values[name] = tuple(float(table[key + s]) for s in ("", "_w", "_cr"))
        except (KeyError, ValueError):
            fail(f"the kit's rule table has no {key}, {key}_w and {key}_cr")
    return values


def violations(layout, cell, layer, space, width, run):
    """Merged error areas: a line wider than width within space of any line
    of the same metal, over a parallel run longer than run (um)."""
    dbu = layout.dbu
    index = layout.find_layer(*layer)
    metal = db.Region()
    if index is not None:
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Metrics.Euclidian, None,
        round(run / dbu) + 1, None, False)
    return pairs.polygons(1).merged()


def main(argv):
    if len(argv) != 3:
        fail("usage: wide_space.py GDS CELL")
    path, name = argv[1], argv[2]
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} has no cell {name}")
    values = rule_values()
    total = 0
    for rule, layer, _ in RULES:
        space, width, run = values[rule]
        found = violations(layout, cell, layer, space, width, run)
        total += found.count()
        where = " ".join(
            f"({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f})"
            for box in (p.bbox() for p in list(found.each())[:3]))
        print(f"{rule:5s} {name} {found.count()} {where}".rstrip())
    print(f"wide_space_items = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
