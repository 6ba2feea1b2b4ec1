import collections
import glob
import sys

import klayout.rdb as rdb

reports = glob.glob("build/drc/*.lyrdb")
if not reports:
    sys.exit("make drc: the deck wrote no report")

counts = collections.Counter()
for path in reports:
    report = rdb.ReportDatabase("")
    report.load(path)
    for item in report.each_item():
        counts[report.category_by_id(item.category_id()).name()] += 1

for rule, count in sorted(counts.items()):
    print(f"{rule}: {count}")
print(f"DRC of {sys.argv[1]}: {sum(counts.values())} violations of {len(counts)} rules")
sys.exit(1 if counts else 0)
