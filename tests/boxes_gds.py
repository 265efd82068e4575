# ==========================================================================
# boxes_gds.py      A GDS of plain boxes from a case file, for the tests
# ==========================================================================
#
#   $PYTHON_EXE tests/boxes_gds.py CASE.txt OUT.gds
#
# Each line of the case is "LAYER x1 y1 x2 y2" in um; # starts a comment.
# The cell is named case.

import sys

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0)}

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
with open(sys.argv[1]) as handle:
    for number, line in enumerate(handle, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in LAYERS:
            sys.exit(f"{sys.argv[1]}:{number}: not LAYER x1 y1 x2 y2")
        index = layout.layer(*LAYERS[words[0]])
        cell.shapes(index).insert(db.DBox(*map(float, words[1:])))
layout.write(sys.argv[2])
