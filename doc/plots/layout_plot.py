import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# WHOLE CELL WITH A MARGIN FOR THE SCALE BAR, 1000 PIXELS WIDE
box = view.active_cellview().layout().top_cell().dbbox()
frame = box.enlarged(0.03 * box.width(), 0.05 * box.height())
width = 1000
height = int(width * frame.height() / frame.width())
view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)
