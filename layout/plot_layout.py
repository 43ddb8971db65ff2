# Input core layout picture
import os
import pya

gds = "build/gds/input_core.gds"
png = "doc/layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# write a small picture
view.save_image(png, 900, 820)
cell = view.cellview(0).cell
box = cell.dbbox()
print(f"wrote {png}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.3f} mm2")
