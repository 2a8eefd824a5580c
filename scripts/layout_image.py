import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
pixels_wide = int(width)
pixels_high = round(pixels_wide * box.height() / box.width())

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(png, pixels_wide, pixels_high, 0, 0, 0, box, False)

# image size, then bounding boxes in um, the top cell first
print(pixels_wide, pixels_high)
print(top.name, box.left, box.bottom, box.right, box.top)
for instance in top.each_inst():
    child = instance.dbbox()
    print(instance.cell.name, child.left, child.bottom, child.right, child.top)
