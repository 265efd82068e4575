# ==========================================================================
# picture.py        PNG of a drawn cell, from its GDS
# ==========================================================================

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 400)
print(f"wrote {target}")
