# Layout picture

import argparse
import os
from pathlib import Path

import klayout.lay as lay

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

parser = argparse.ArgumentParser(description="Write a PNG of a GDS file's top cell.")
parser.add_argument("source", type=Path, help="GDS file")
parser.add_argument("target", type=Path, help="PNG file")
parser.add_argument("--layers", type=Path, default=KIT_LAYERS, help="layer properties (default: the kit's)")
parser.add_argument("--width", type=int, default=1400, help="picture width in pixels")
parser.add_argument("--margin", type=float, default=4.0, help="margin around the top cell in um")
parser.add_argument("--white", action="store_true", help="white background, no grid")
options = parser.parse_args()
for path in (options.source, options.layers):
    if not path.is_file():
        raise SystemExit(f"error: {path} is not there")

# show every layer in the given colours
view = lay.LayoutView()
view.load_layout(str(options.source), True)
view.load_layer_props(str(options.layers))
view.max_hier()
view.set_config("text-visible", "false")
if options.white:
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

# frame the top cell with a small margin
frame = view.cellview(0).layout().top_cell().dbbox().enlarged(options.margin, options.margin)
height = round(options.width * frame.height() / frame.width())

# write a small PNG
options.target.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(options.target), options.width, height, 0, 0, 0, frame, False)
print(f"{options.target}: {options.target.stat().st_size // 1024} kB")
