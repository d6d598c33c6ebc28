import os
import sys

import klayout.lay as lay

# KLayout's own renderer, with the kit's layer colours, since Magic draws no image without a display.
gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 480, 360)
