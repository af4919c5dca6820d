# XOR of the front layers (diff, tap, poly, licon, li1, mcon, met1) of one Weldry cell
# against every sky130_fd_sc_hd cell of the same width, lined up on the areaid.sc (81/4)
# boxes.  Prints "equal N compared M": N kit cells whose layers all XOR to nothing.
# Run: python3 xor_kit.py gds=CELL.gds cell=CELL kitgds=KIT.gds
#  or: klayout -b -r xor_kit.py -rd gds=CELL.gds -rd cell=CELL -rd kitgds=KIT.gds
import sys
# python3 SCRIPT NAME=VALUE ...: the klayout module, without the application's 4 s start-up;
# klayout -b -r SCRIPT -rd NAME=VALUE ... sets the same names itself
globals().update(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
import pya
LAYERS = [(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)]

def regions(layout, cell):
    box = pya.Region(cell.begin_shapes_rec(layout.layer(81, 4))).bbox()
    if box.empty():
        box = cell.bbox()
    shift = pya.Trans(-box.left, -box.bottom)
    out = {}
    for l, d in LAYERS:
        r = pya.Region(cell.begin_shapes_rec(layout.layer(l, d))).merged()
        out[(l, d)] = r.transformed(shift)
    return box.width(), out

ours = pya.Layout(); ours.read(gds)
w, mine = regions(ours, ours.cell(cell))
kit = pya.Layout(); kit.read(kitgds)
equal = 0
compared = 0
for c in kit.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"):
        continue
    kb = pya.Region(c.begin_shapes_rec(kit.layer(81, 4))).bbox()
    if kb.empty() or kb.width() != w:
        continue
    compared += 1
    _, theirs = regions(kit, c)
    if all((mine[k] ^ theirs[k]).is_empty() for k in mine):
        equal += 1
        print("EQUAL_TO", c.name)
print("equal", equal, "compared", compared)
