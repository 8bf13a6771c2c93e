# Writes doc/layout.png from build/gds (made by `make layout`): the drawn amp, cmfb and sabnet,
# stacked, in the kit's layer colours. Run by `make plots` through klayout -zz -r; the PNG is
# generated and not edited by hand.
import os
import pya

GDS = globals().get("gds", "build/gds")
PNG = globals().get("png", "doc/layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = pya.Layout()
top = layout.create_cell("core")
y = 0.0
for name in ["amp", "cmfb", "sabnet"]:
    part = pya.Layout()
    part.read(os.path.join(GDS, name + ".gds"))
    source = part.cell(name)
    target = layout.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(pya.DVector(-box.left, y - box.top))))
    y -= box.height() + 20.0

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).set_cell_name("core")
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1600, 700)
print("wrote", PNG)
