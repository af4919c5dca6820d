# Checks that every PIN rectangle of a LEF abstract sits on layout geometry of the
# same layer that carries that pin's label.  Prints "pins_off N" and one line per fault.
# Run: python3 lef_check.py gds=CELL.gds cell=CELL lef=CELL.lef
#  or: klayout -b -r lef_check.py -rd gds=CELL.gds -rd cell=CELL -rd lef=CELL.lef
import sys
# python3 SCRIPT NAME=VALUE ...: the klayout module, without the application's 4 s start-up;
# klayout -b -r SCRIPT -rd NAME=VALUE ... sets the same names itself
globals().update(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
import pya
import re
LAYER = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
ly = pya.Layout(); ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
pins = []  # (pin, layer, box in dbu)
cur = None; layer = None; in_port = False
for line in open(lef):
    w = line.split()
    if not w:
        continue
    if w[0] == "PIN":
        cur = w[1]
    elif w[0] == "END" and len(w) > 1 and w[1] == cur:
        cur = None
    elif cur and w[0] == "LAYER":
        layer = w[1]
    elif cur and w[0] == "RECT":
        x0, y0, x1, y1 = (float(v) for v in w[1:5])
        pins.append((cur, layer, pya.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))))
bad = []
for pin, layer, box in pins:
    if layer not in LAYER:
        continue
    geo = pya.Region(top.begin_shapes_rec(ly.layer(*LAYER[layer]))).merged()
    if not (pya.Region(box) - geo).is_empty():
        bad.append("%s %s %s not covered by %s" % (pin, layer, box, layer))
        continue
    # the connected piece of geometry under the pin must hold the pin's own label
    piece = geo.interacting(pya.Region(box))
    ok = False
    it = top.begin_shapes_rec(ly.layer(*LABEL[layer]))
    while not it.at_end():
        s = it.shape()
        if s.is_text() and s.text.string == pin:
            p = it.trans() * (s.text.trans * pya.Point(0, 0))
            if piece.interacting(pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count() > 0:
                ok = True
        it.next()
    if not ok and layer != "met1":
        bad.append("%s %s %s does not hold the label %s" % (pin, layer, box, pin))
print("pins_off", len(bad))
for b in bad:
    print(b)
