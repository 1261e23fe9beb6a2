# ----------------------------------------------------------------------------
# output.py                Markers, summary and figures of a deck
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from imsep.decks import extraction
from imsep.decks.kitdeck import DeckError
from imsep.paths import ROOT

CONFIG = ROOT / "signoff" / "imsep.toml"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


# ----------------------------------------------------------------------------
# Report of one deck run
# ----------------------------------------------------------------------------

class Report:
    """Markers go to NAME.lyrdb, the summary to NAME.json; figures are printed
    last, so that a deck that stops on an error prints none."""

    def __init__(self, name: str, out: Path):
        self.name = name
        self.out = Path(out)
        self.database = rdb.ReportDatabase(name)
        self.database.description = f"Imsep {name} deck"
        self.categories: dict[str, rdb.RdbCategory] = {}
        self.cells: dict[str, rdb.RdbCell] = {}
        self.summary: dict[str, dict] = {}
        self.figures: dict[str, float] = {}
        self.notes: list[str] = []

    def cell(self, name: str) -> dict:
        if name not in self.cells:
            self.cells[name] = self.database.create_cell(name)
            self.summary[name] = {"markers": 0, "categories": {}}
        return self.summary[name]

    def marker(self, cell: str, category: str, shape, text: str) -> None:
        summary = self.cell(cell)
        if category not in self.categories:
            self.categories[category] = self.database.create_category(category)
        item = self.database.create_item(self.cells[cell].rdb_id(), self.categories[category].rdb_id())
        if isinstance(shape, db.DEdgePair):
            item.add_value(shape)
        elif isinstance(shape, db.DBox):
            item.add_value(db.DPolygon(shape))
        else:
            item.add_value(shape)
        item.add_value(text)
        summary["markers"] += 1
        summary["categories"][category] = summary["categories"].get(category, 0) + 1

    def note(self, text: str) -> None:
        self.notes.append(text)

    def figure(self, name: str, value: float) -> None:
        self.figures[name] = value

    def finish(self) -> None:
        self.out.mkdir(parents=True, exist_ok=True)
        self.database.save(str(self.out / f"{self.name}.lyrdb"))
        summary = {"deck": self.name, "cells": self.summary, "figures": self.figures, "notes": self.notes}
        (self.out / f"{self.name}.json").write_text(json.dumps(summary, indent=2) + "\n")
        for text in self.notes:
            print(f"note: {text}")
        for name, value in self.figures.items():
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


# ----------------------------------------------------------------------------
# Cells and their views
# ----------------------------------------------------------------------------

def short(cell: str) -> str:
    """Figure stem of a cell: imsep_rdff_1 gives rdff."""
    match = re.fullmatch(r"imsep_(\w+?)_\d+", cell)
    if not match:
        raise DeckError(f"{cell} is not an Imsep cell name")
    return match.group(1)


def configuration(path: Path = CONFIG) -> dict:
    if not path.is_file():
        raise DeckError(f"sign-off configuration {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"sign-off configuration {path} can't be read: {error}") from error


def views(cell: str, config: dict) -> tuple[Path, list[Path]]:
    """GDS and LEF files of a cell as the sign-off configuration names them."""
    library = config.get("library", {})
    if "layout" not in library:
        raise DeckError("sign-off configuration names no [library] layout")
    lef = library.get("lef", [])
    for entry in config.get("cell", []):
        if entry.get("name") == cell and "lef" in entry:
            lef = entry["lef"]
    gds = ROOT / library["layout"].replace("{cell}", cell)
    return gds, [ROOT / path.replace("{cell}", cell) for path in lef]


def netlist_cells(path: Path) -> dict[str, dict[str, int]]:
    """MOS count by model of each subcircuit of a SPICE netlist."""
    if not path.is_file():
        raise DeckError(f"netlist {path} is missing")
    cells: dict[str, dict[str, int]] = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise DeckError(f"netlist {path} has a .subckt line without a name")
            current = cells.setdefault(words[1], {})
        elif keyword == ".ends":
            current = None
        elif current is not None:
            for model in MODELS:
                if model in words:
                    current[model] = current.get(model, 0) + 1
    if not cells:
        raise DeckError(f"netlist {path} holds no subcircuit")
    return cells


def same_circuit(found: extraction.Extraction, counts: dict[str, int]) -> None:
    """The GDS that a deck reads must hold the devices that sign-off extracted."""
    devices = found.devices()
    mos = {model: number for model, number in devices.items() if model in MODELS}
    if mos != counts:
        raise DeckError(f"{found.cell}: the deck's extraction of {found.gds} finds {mos}, "
                        f"while the sign-off netlist holds {counts}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(name: str, argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=f"python -m imsep.decks.{name}")
    parser.add_argument("cells", nargs="*", help="cells to check (default: those of the netlist)")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="sign-off netlist of the cells ($SIGNOFF_NETLIST)")
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decks"),
                        help="folder for the markers and the summary")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--spec", type=Path, default=None, help="hardening specification")
    parser.add_argument("--template", type=Path, default=None, help="cell template")
    return parser.parse_args(argv)


def cells(options: argparse.Namespace) -> tuple[list[str], dict[str, dict[str, int]] | None]:
    counts = netlist_cells(options.netlist) if options.netlist else None
    names = options.cells or (sorted(counts) if counts else [])
    if not names:
        raise DeckError("no cell given and no netlist to take them from")
    if counts is not None:
        missing = [name for name in names if name not in counts]
        if missing:
            raise DeckError(f"netlist {options.netlist} holds no subcircuit {', '.join(missing)}")
    return names, counts


def main(name: str, run, argv=None) -> int:
    """Runs a deck; any failure to read or extract exits 1 with its reason."""
    from imsep.hardening import SpecError
    from imsep.layout.canvas import LayoutError
    try:
        options = arguments(name, argv)
        report = Report(name, options.out)
        run(options, report)
        report.finish()
    except (DeckError, SpecError, LayoutError, OSError, RuntimeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
