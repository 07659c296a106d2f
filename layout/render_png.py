# KLayout batch script: klayout -zz -rd gds=GDS -rd png=PNG -r layout/render_png.py
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 1100)
