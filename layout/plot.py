import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SOURCE = Path(globals().get("source") or ROOT / "build/layout/pixel.gds")
OUTPUT = Path(globals().get("output") or ROOT / "doc/pixel_layout.png")
WIDTH = int(globals().get("width") or 2400)

# Drawn layers only; fill, pins and text would hide the devices.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (14, 0),
         (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0)}

view = lay.LayoutView()
view.load_layout(str(SOURCE), True)
view.load_layer_props(str(Path(os.environ["KLAYOUT_PATH"].split(":")[0]) / "tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()
view.max_hier()
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
height = max(200, round(WIDTH * box.height() / box.width()))
view.save_image_with_options(str(OUTPUT), WIDTH, height, 0, 0, 0, db.DBox(), False)
print(f"plot.py: wrote {OUTPUT}, {OUTPUT.stat().st_size // 1024} kB")
