# ------------------------------------------------------------------------------------------------
# cdac_png.py: picture of the drawn CDAC array for the datasheet
# ------------------------------------------------------------------------------------------------
"""Writes doc/cdac_array.png from build/layout/cdac_array.gds (build that first):
    klayout -zz -r layout/cdac_png.py
The kit's layer colours; the M4 shield is left out so that the bottom lines under it show."""
import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "cdac_array.gds"
PNG = ROOT / "doc" / "cdac_array.png"
LYP = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SHOWN = {(8, 0), (10, 0), (30, 0), (67, 0), (36, 0), (126, 0), (126, 25), (8, 25)}

view = pya.LayoutView()
view.load_layout(str(GDS), True)
if LYP.is_file():
    view.load_layer_props(str(LYP))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    view.set_layer_properties(it, lp)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image_with_options(str(PNG), 1400, 680, 0, 0, 0, pya.DBox(), False)
print(f"cdac_png: wrote {PNG} ({PNG.stat().st_size // 1024} kB)")
