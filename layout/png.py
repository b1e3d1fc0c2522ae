# a small picture of the drawn core for the datasheet: klayout -zz -r layout/png.py
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "core.gds"), True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "core_layout.png"), 1400, 600)
