import os

import pya

# The line is twenty times wider than tall, so the picture keeps to its left end: the band
# complements, the lines that join the rows, and cells 10 and 11 on either side of the fold.
source = os.environ.get("LAYOUT", "build/layout/delay_line.gds")
target = os.environ.get("PICTURE", "doc/delay_line_layout.png")
view = pya.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.zoom_box(pya.DBox(box.left, box.bottom, box.left + 140, box.top))
view.save_image(target, 1400, 330)
