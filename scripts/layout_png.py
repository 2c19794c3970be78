"""Save a picture of a GDS with the kit's layer colours. Run with the klayout module: $PYTHON_EXE layout_png.py IN.gds OUT.png"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 360, 1400

if len(sys.argv) != 3 or not Path(sys.argv[1]).is_file():
    sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png, with an existing layout")
colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not colours.is_file():
    sys.exit(f"the kit's layer properties are missing: {colours}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.load_layer_props(str(colours))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], WIDTH, HEIGHT)
print(f"wrote {sys.argv[2]}")
