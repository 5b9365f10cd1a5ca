# Writes the picture of the drawn core for the documents:
#   klayout -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 500, 1000)
