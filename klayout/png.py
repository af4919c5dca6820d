# A PNG picture of a cell's layout for review without a layout tool.
# Run: python3 png.py gds=CELL.gds cell=CELL out=CELL.png
#  or: klayout -b -r png.py -rd gds=CELL.gds -rd cell=CELL -rd out=CELL.png
import sys
# python3 SCRIPT NAME=VALUE ...: the klayout module, without the application's 4 s start-up;
# klayout -b -r SCRIPT -rd NAME=VALUE ... sets the same names itself
globals().update(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
lv = view.active_cellview()
lv.cell_name = cell
# colours for the layers a reviewer reads: diff, tap, poly, licon, li1, mcon, met1, nwell
style = {(64, 20): 0x80c080, (65, 20): 0x40a040, (65, 44): 0x208020, (66, 20): 0xd04040,
         (66, 44): 0x303030, (67, 20): 0x8080ff, (67, 44): 0x202060, (68, 20): 0x40b0d0}
view.clear_layers()
for (l, d), col in style.items():
    p = pya.LayerProperties()
    p.source = "%d/%d@1" % (l, d)
    p.fill_color = col
    p.frame_color = col
    p.dither_pattern = 1 if (l, d) in ((64, 20), (68, 20)) else 0
    p.transparent = (l, d) in ((64, 20), (68, 20))
    view.insert_layer(view.end_layers(), p)
view.zoom_fit()
view.save_image(out, 800, 600)
