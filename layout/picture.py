#!/usr/bin/env python3
# Renders a GDS to a small PNG with KLayout, sized to the drawing's aspect; run by make layout-picture.
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
height = 900
view.save_image(png, max(300, int(height * box.width() / box.height()) + 60), height)
