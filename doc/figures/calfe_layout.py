# Layout picture of calfe: klayout -zz -r doc/figures/calfe_layout.py -rd gds=... -rd png=...
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width) if "width" in globals() else 1200, int(height) if "height" in globals() else 900)
