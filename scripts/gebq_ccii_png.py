# Generated doc/gebq_ccii.png: a plot of the drawn gebq_ccii core.
# Run from the work tree after layout/gebq_ccii.tcl, with $PYTHON_EXE.
# Magic under -dnull writes blank images, and this host has no X server.
import os
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

view = lay.LayoutView()
view.load_layout("build/layout/gebq_ccii.gds", 0)
view.load_layer_props(f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.zoom_fit()
view.save_image("doc/gebq_ccii.png", 640, 760)
