# picture of the drawn core for the README (run by make picture)
import os
import pya

GDS = "build/gds/lna_core.gds"
PNG = "doc/lna_core_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
else:
    view.add_missing_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 940)
