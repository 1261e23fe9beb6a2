# ----------------------------------------------------------------------------
# __main__.py              Liberty of every cell at each corner
# ----------------------------------------------------------------------------

import argparse
import datetime
import json
import re
import shutil
import subprocess
import sys
import time

from imsep.characterise import buffer, config, cwsp, liberty, runner
from imsep.paths import ROOT

RECIPES = {"imsep_cwsp_1": cwsp, "imsep_cwsp_2": cwsp, "imsep_dly_1": buffer}
RUNS    = ROOT / "build" / "characterise"
LIB     = ROOT / "build" / "lib"
LEF     = ROOT / "build" / "lef"


class CharacteriseError(RuntimeError):
    pass


def area(cell: str) -> float:
    path = LEF / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing (make lef)")
    found = re.findall(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text())
    if len(found) != 1:
        raise CharacteriseError(f"{path} gives {len(found)} SIZE lines, expected one")
    width, height = map(float, found[0])
    return width * height


def chosen(cells: list[str]) -> tuple[list[str], list[str]]:
    """The cells to characterise, and a line for each one left out."""
    kept = [cell for cell in cells if cell not in config.DEFERRED]
    if not kept:
        raise CharacteriseError("every cell of the library is deferred, so no Liberty can be written")
    return kept, [f"{cell} is left out: {config.DEFERRED[cell]}" for cell in cells if cell in config.DEFERRED]


def characterise(corner: config.Corner, cells: list[str], grid: config.Grid, workers: int) -> tuple[str, int]:
    """The corner's Liberty text and its count of transient and operating-point runs."""
    folder = RUNS / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    jobs, plans = [], {}
    for cell in cells:
        if cell not in RECIPES:
            raise CharacteriseError(f"no characterisation recipe for {cell}")
        recipe = RECIPES[cell]
        plans[cell] = recipe.benches(cell, grid)
        jobs += [(f"{cell} at {corner.name}, {bench.name}", runner.run_bench, (bench, corner, grid, folder / cell / bench.name))
                 for bench in plans[cell]]
        jobs.append((f"{cell} at {corner.name}, leakage", runner.run_leakage,
                     (cell, recipe.leakage_states(), corner, folder / cell / "leakage")))
    results = iter(runner.run_all(jobs, workers))
    models = []
    for cell in cells:
        runs = {bench.name: (bench, next(results)) for bench in plans[cell]}
        models.append(RECIPES[cell].model(cell, area(cell), runs, next(results), corner, grid))
    count = sum(len(bench.points) for benches in plans.values() for bench in benches) + len(cells)
    return liberty.library(corner, grid, models), count


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        return "no git state"
    return head.stdout.strip() + (", uncommitted changes" if status.stdout.strip() else "")


def main(argv=None) -> int:
    corners = config.load_corners()
    parser = argparse.ArgumentParser(prog="python -m imsep.characterise")
    parser.add_argument("corners", nargs="*", default=list(corners), help="corners of the locked limits")
    parser.add_argument("--jobs", type=int, default=runner.workers(), help="ngspice runs at once")
    args = parser.parse_args(argv)
    unknown = [name for name in args.corners if name not in corners]
    if unknown:
        parser.error(f"no corner {' '.join(unknown)}; the limits give {' '.join(corners)}")
    grid = config.load_grid()
    try:
        cells, notes = chosen(config.load_cells())
    except (CharacteriseError, config.ConfigError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"characterise: {note}")
    LIB.mkdir(parents=True, exist_ok=True)
    for name in args.corners:
        corner, start = corners[name], time.monotonic()
        try:
            text, count = characterise(corner, cells, grid, args.jobs)
        except (CharacteriseError, runner.RunError, cwsp.CwspError, buffer.BufferError, liberty.LibertyError,
                config.ConfigError) as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        path, seconds = LIB / corner.lib.name, time.monotonic() - start
        path.write_text(text)
        record = {"corner": corner.name, "cells": cells, "runs": count, "seconds": round(seconds, 1), "workers": args.jobs,
                  "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC"), "commit": commit()}
        (LIB / f"{corner.name}.run.json").write_text(json.dumps(record, indent=2) + "\n")
        print(f"characterise: {corner.name}, {len(cells)} cells, {count} runs, {seconds:.1f} s "
              f"on {args.jobs} workers, wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
