"""Writes the kit's device PCells that layout/core.py asks for into one GDS (run with KLayout's Python)."""
import json
import os
import sys
from pathlib import Path

root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(root / "python"), str(root / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

wanted, target = sys.argv[1], sys.argv[2]
layout = pya.Layout()
layout.dbu = 0.001

# one wrapper cell a variant, named by core.py, so the GDS names stay stable
for name, (pcell, params) in json.loads(Path(wanted).read_text()).items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcells: SG13_dev has no PCell {pcell}")
    wrapper = layout.create_cell(name)
    wrapper.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))

layout.write(target)
