"""Render build/layout/integrator1.gds to doc/layout_integrator1.png with the PDK's layer colours."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_integrator1.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 1100)
