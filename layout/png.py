# png.py: a picture of a drawn cell for the docs, in the kit's layer colours. KLayout in batch:
#   klayout -b -r layout/png.py -rd gds=build/gds/CELL.gds -rd png=docs/CELL_layout.png
import os
import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1100, 600)
