"""Draws build/gds/core.gds into a small PNG with the kit's layer colours (run with KLayout's Python)."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(str(properties))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(1, int(width * box.height() / box.width()))
view.save_image(target, width, height)
