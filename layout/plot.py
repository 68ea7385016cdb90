# ==============================================================================
# plot.py    PNG of the drawn core
# ==============================================================================
"""Usage: $PYTHON_EXE layout/plot.py GDS PNG [WIDTH]"""

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, width)
