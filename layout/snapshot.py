# Writes doc/colread_layout.png from the GDS that signoff extract leaves in build/extracted.
# Usage: klayout -zz -r layout/snapshot.py
import pya

view = pya.LayoutView()
view.load_layout("build/extracted/colread.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/colread_layout.png", 420, 1100)
