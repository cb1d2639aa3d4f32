# generates doc/core_layout.png, a picture of build/gds/core.gds (run from the project's root after make gds)
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/core.gds")
PNG = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/core_layout.png")
WIDTH = 1000

# layers bottom up: (layer, datatype), colour, hatched
LAYERS = [((31, 0), 0xc8c8a0, True), ((1, 0), 0x30a030, True), ((5, 0), 0xd03030, True),
          ((8, 0), 0x3050d0, True), ((10, 0), 0xc0a000, True), ((30, 0), 0x20a0a0, True),
          ((50, 0), 0xa040c0, True), ((67, 0), 0x808080, False), ((126, 0), 0xe08040, False)]

if not os.path.isfile(GDS):
    sys.exit(f"{GDS} is missing: run make gds first")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, hatched in LAYERS:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 5 if hatched else 1
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# keep the core's aspect ratio
box = view.cellview(index).cell.dbbox()
os.makedirs(os.path.dirname(os.path.abspath(PNG)), exist_ok=True)
view.save_image(PNG, WIDTH, max(1, round(WIDTH * box.height() / box.width())))
