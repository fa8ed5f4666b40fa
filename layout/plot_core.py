"""Picture of the drawn core for the documents: doc/parq_core.png from build/gds/parq_core.gds."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "gds" / "parq_core.gds"))
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "parq_core.png"), 420, 960)
