import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit('usage: layout.py GDS PNG')
if not os.path.isfile(sys.argv[1]):
    sys.exit(f'layout.py: cannot read {sys.argv[1]}')

view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view.max_hier()
view.zoom_fit()

# picture of the layout's own proportions, 1200 pixels wide
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image(sys.argv[2], width, int(width * box.height() / box.width()) + 60)
