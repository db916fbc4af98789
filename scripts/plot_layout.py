import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
layout = ROOT / "build" / "layout" / "sense_column.gds"
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
target = ROOT / "doc" / "plots" / "sense_column_layout.png"

for needed in (layout, properties):
    if not needed.is_file():
        sys.exit(f"{needed} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(str(layout))
view.load_layer_props(str(properties))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# the column is 8 um wide and 99 um tall
view.save_image(str(target), 300, 1600)
print(f"wrote {target}")
