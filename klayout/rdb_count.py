# Counts the items of a KLayout report database: prints "N" then one line per rule with items.
# Run: klayout -b -r rdb_count.py -rd rdb=FILE.lyrdb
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
