# ----------------------------------------------------------------------------
# report.py                reports/decks.md from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

from imsep.paths import ROOT

RUN     = ROOT / "build" / "signoff" / "imsep"
DECKS   = ("separation", "structure")
ROWS    = ("sep_rdff", "sep_tmr", "structure_rdff", "structure_tmrdff", "structure_single")
CORNERS = ("tt", "ss")


class ReportError(RuntimeError):
    pass


def load(path: Path) -> dict:
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} can't be read: {error}") from error


def commit() -> str:
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ReportError(f"git can't name the commit: {result.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if changed else "")


def summaries(run: Path) -> dict[str, dict[str, dict]]:
    """Deck summaries of each corner's run; the corners must agree."""
    found = {}
    for deck in DECKS:
        corners = {corner: load(run / "spec" / deck / corner / f"{deck}.json") for corner in CORNERS}
        first = corners[CORNERS[0]]
        for corner, summary in corners.items():
            if summary["figures"] != first["figures"]:
                raise ReportError(f"{deck} gave {summary['figures']} at {corner} and "
                                  f"{first['figures']} at {CORNERS[0]}")
        found[deck] = corners
    return found


def extraction(corners: dict[str, dict], cell: str) -> str:
    """Where the cell's extraction was made in this run, and its time."""
    for corner, summary in corners.items():
        entry = summary["cells"].get(cell, {})
        if "extraction_s" in entry and not entry.get("extraction_cached"):
            return f"{entry['extraction_s']:.2f} s ({corner})"
    if any("extraction_s" in summary["cells"].get(cell, {}) for summary in corners.values()):
        return "earlier, read from the cache"
    return "none"


def write(run: Path, label: str) -> str:
    report = load(run / "report.json")
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise ReportError(f"{run / 'report.json'} has no spec check")
    items = {item["name"]: item for item in spec["items"]}
    decks = summaries(run)

    lines = [
        "# Hardening decks",
        "",
        "The separation and structure decks read each cell's GDS and LEF, start from one extraction "
        "with the kit's LVS derivations, and mark every violation in a KLayout marker database. "
        f"The figures below are from `signoff run signoff/imsep.toml` ({label}), verdict "
        f"{report.get('verdict', 'unknown')}. This file is written by `make report-decks` "
        "(`imsep/decks/report.py`) from that run's report.json and the decks' summaries.",
        "",
        "## 1. Figures",
        "",
        "The specification rows of the decks are given in the following table.",
        "",
        "| Row              | Result                                                     |",
        "|------------------|------------------------------------------------------------|",
    ]
    for row in ROWS:
        item = items.get(row)
        if item is None:
            raise ReportError(f"{run / 'report.json'} has no spec row {row}")
        lines.append(f"| {row:<16} | {item['status']}: {item['text']} |")

    lines += [
        "",
        "## 2. Markers",
        "",
        "The markers of each cell are given in the following table, from the run at tt (the run at ss "
        "gives the same figures). Each deck writes `NAME.lyrdb` and `NAME.json` beside its log.",
        "",
        "| Deck       | Cell          | Markers | Categories | Extraction made |",
        "|------------|---------------|---------|------------|-----------------|",
    ]
    for deck, corners in decks.items():
        for cell, entry in corners[CORNERS[0]]["cells"].items():
            categories = ", ".join(f"{name} {count}" for name, count in entry["categories"].items()) or "none"
            lines.append(f"| {deck:<10} | {cell:<13} | {entry['markers']:>7} | {categories} | "
                         f"{extraction(corners, cell)} |")

    notes = [note for corners in decks.values() for note in corners[CORNERS[0]]["notes"]]
    if notes:
        lines += ["", "## 3. Not checked", "", "The decks state what they did not check:", ""]
        lines += [f"- {note}." for note in notes]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m imsep.decks.report")
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--label", default=None, help="the run, as the report names it")
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "decks.md")
    options = parser.parse_args(argv)
    try:
        text = write(options.run, options.label or f"commit {commit()}")
    except (ReportError, KeyError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
