# ============================================================================
# picture.py                PNG of the counter front, run by klayout -zz
# ============================================================================
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()

# layers shown, bottom to top
colours = {
    (64, 20): 0xc8c8c8, (65, 20): 0x2ca02c, (65, 44): 0x8c564b, (66, 20): 0xd62728,
    (67, 20): 0x9467bd, (68, 20): 0x1f77b4, (69, 20): 0xe377c2, (70, 20): 0x17becf,
}
for (layer, datatype), colour in colours.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer in (64, 65) else 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1200, round(1200 * box.height() / box.width()))
