# ============================================================================
# plot_layout.py    Picture of a drawn cell for the documents
# ============================================================================
# This script made doc/plots/gpf_core_layout.png from build/gds/gpf_core.gds
# (make plot-layout). It runs as klayout -zz -rd gds=FILE -rd png=FILE -r
# tools/plot_layout.py.
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/gds/gpf_core.gds")
png = globals().get("png", "doc/plots/gpf_core_layout.png")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")

# layers shown: wells, diffusion, poly, metals and the MIM
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 650)
print(f"plot_layout.py made {png} from {gds}")
