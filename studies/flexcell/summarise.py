# ----------------------------------------------------------------------------
# summarise.py             Violated DRC rule classes per cell
# ----------------------------------------------------------------------------
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path


def summarise(folder):
    # run_drc.py writes the merged *_full.lyrdb only when both the main and
    # the extra deck produced a report, so a missing one is an error.
    reports = sorted(Path(folder).glob("*_full.lyrdb"))
    if len(reports) != 1:
        sys.exit(f"ERROR: {folder}: expected one *_full.lyrdb, found {len(reports)}")
    root = ET.parse(reports[0]).getroot()
    checked = root.findall("categories/category")
    items = root.find("items")
    if root.tag != "report-database" or not checked or items is None:
        sys.exit(f"ERROR: {reports[0]}: not a KLayout report database")

    # Markers per rule
    counts = Counter(i.findtext("category", "").strip("'") for i in items.findall("item"))
    print(f"{Path(folder).name}: {len(checked)} rules checked, "
          f"{len(counts)} violated, {sum(counts.values())} markers ({reports[0].name})")
    for rule, n in sorted(counts.items()):
        print(f"  {rule:10} {n}")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: summarise.py DRCDIR...")
    for folder in sys.argv[1:]:
        summarise(folder)


if __name__ == "__main__":
    main()
