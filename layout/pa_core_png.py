import os
import pya

root = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = os.environ.get("PA_CORE_GDS", "build/layout/pa_core.gds")
png = os.environ.get("PA_CORE_PNG", "doc/figures/pa_core_layout.png")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 320)
