# Layout picture of one cell
#
# klayout -zz -r char/picture.py -rd gds=GDS -rd png=PNG -rd lyp=LYP

import sys
import pya

# Check the arguments, since KLayout leaves a missing -rd name undefined
for name in ("gds", "png", "lyp"):
    if name not in globals():
        sys.stderr.write("picture.py: -rd %s=... is missing\n" % name)
        sys.exit(1)

# Load the cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
layout = view.cellview(0).layout()
if layout.top_cells() is None or len(layout.top_cells()) != 1:
    sys.stderr.write("picture.py: %s does not hold exactly one top cell\n" % gds)
    sys.exit(1)

# Draw every level at 120 pixels per um
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = layout.top_cells()[0].dbbox()
width = int(round(box.width() * 120)) + 40
height = int(round(box.height() * 120)) + 40
view.save_image(png, width, height)
print("wrote %s" % png)
