# Counts the items of a KLayout report database: prints "N" then one line per rule with items.
# Run: python3 rdb_count.py rdb=FILE.lyrdb
#  or: klayout -b -r rdb_count.py -rd rdb=FILE.lyrdb
import sys
# python3 SCRIPT NAME=VALUE ...: the klayout module, without the application's 4 s start-up;
# klayout -b -r SCRIPT -rd NAME=VALUE ... sets the same names itself
globals().update(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
import pya
db = pya.ReportDatabase("drc")
db.load(rdb)
total = 0
lines = []
for cat in db.each_category():
    stack = [cat]
    while stack:
        c = stack.pop()
        subs = list(c.each_sub_category())
        if subs:
            stack.extend(subs)
        elif c.num_items() > 0:
            total += c.num_items()
            lines.append("%s %d" % (c.path(), c.num_items()))
print(total)
for l in lines:
    print(l)
