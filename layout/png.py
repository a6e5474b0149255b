# Layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

source, target = (Path(arg) for arg in sys.argv[1:3])
if not source.is_file():
    raise SystemExit(f"error: {source} is not there; run make layout first")

# Show every layer in the kit's colours
view = lay.LayoutView()
view.load_layout(str(source), True)
properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view.load_layer_props(str(properties))
view.max_hier()
view.set_config("text-visible", "false")

# Frame the top cell with a small margin
frame = view.cellview(0).layout().top_cell().dbbox().enlarged(4.0, 4.0)
width = 1400
height = round(width * frame.height() / frame.width())

# Write a small PNG
target.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(target), width, height, 0, 0, 0, frame, False)
print(f"{target}: {target.stat().st_size // 1024} kB")
