# PNG of a routed block (KLayout LayoutView, headless): cells' diffusion, poly, li1 and
# the routing metals.  klayout -zz -r png.py -rd gds=6_final.gds -rd cell=TOP -rd out=X.png
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.active_cellview().cell_name = cell
style = [((65, 20), 0x40a040), ((66, 20), 0xd04040), ((67, 20), 0x8080ff), ((68, 20), 0x40b0d0),
         ((69, 20), 0xe0a020), ((70, 20), 0xa040c0), ((71, 20), 0x808080), ((72, 20), 0x404040)]
view.clear_layers()
for (l, d), col in style:
    p = pya.LayerProperties()
    p.source = "%d/%d@1" % (l, d)
    p.fill_color = col
    p.frame_color = col
    p.dither_pattern = 1 if l >= 68 else 0
    p.transparent = l >= 68
    view.insert_layer(view.end_layers(), p)
view.zoom_fit()
view.save_image(out, 1200, 1200)
