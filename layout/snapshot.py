# Writes doc/BLOCK_layout.png from build/gds/BLOCK.gds.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py -rd block=trimdac

import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
block = globals().get("block") or os.environ.get("BLOCK") or "trimdac"
gds = ROOT / "build" / "gds" / f"{block}.gds"
png = ROOT / "doc" / f"{block}_layout.png"
if not gds.exists():
    print(f"snapshot: {gds} is missing; run make layout first", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(str(gds), "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# drawing layers only, markers and pins hidden
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0), (14, 0), (30, 25),
         (36, 0), (67, 0), (126, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.save_image(str(png), 900, 720)
print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
