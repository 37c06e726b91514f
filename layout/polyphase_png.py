import os

import klayout.lay as lay

GDS = "build/layout/polyphase.gds"
PNG = "layout/polyphase.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 700)
