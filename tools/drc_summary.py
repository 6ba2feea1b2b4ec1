import collections
import sys
from pathlib import Path

import klayout.rdb as rdb

if len(sys.argv) != 3:
    sys.exit("usage: drc_summary.py GDS RUN_FOLDER")
gds, folder = sys.argv[1], Path(sys.argv[2])
reports = sorted(folder.glob("*.lyrdb"))
if not reports:
    sys.exit(f"make drc: the deck wrote no report in {folder}")

counts = collections.Counter()
for path in reports:
    report = rdb.ReportDatabase("")
    report.load(str(path))
    for item in report.each_item():
        counts[report.category_by_id(item.category_id()).name()] += 1

for rule, count in sorted(counts.items()):
    print(f"{rule}: {count}")
print(f"DRC of {gds}: {sum(counts.values())} violations of {len(counts)} rules")
sys.exit(1 if counts else 0)
