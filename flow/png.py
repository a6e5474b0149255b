# Routed layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

if len(sys.argv) != 3:
    raise SystemExit("usage: png.py FINAL_GDS PNG")
source, target = (Path(arg) for arg in sys.argv[1:3])
if not source.is_file():
    raise SystemExit(f"error: {source} is not there; run flow/run.sh first")

# show every layer in the flow's colours
view = lay.LayoutView()
view.load_layout(str(source), True)
properties = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/sg13g2.lyp"
view.load_layer_props(str(properties))
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# frame the die with a small margin
frame = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
width = 800
height = round(width * frame.height() / frame.width())

# write a small PNG
target.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(target), width, height, 0, 0, 0, frame, False)
print(f"{target}: {target.stat().st_size // 1024} kB")
