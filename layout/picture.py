# ============================================================================
# picture.py
# Renders a drawn cell to a small PNG
# ============================================================================
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd out=PNG
import pya

GDS = globals()["gds"]
OUT = globals()["out"]
SHOWN = ["1/0", "5/0", "31/0", "14/0", "8/0", "10/0", "30/0"]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(__import__("os").path.join(__import__("os").environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
for layer in view.each_layer():
    source = layer.source.split("@")[0]
    layer.visible = source in SHOWN
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(OUT, 900, 850)
