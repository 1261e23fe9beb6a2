# ----------------------------------------------------------------------------
# run.py                   CWSP hold probe with MOS capacitors on Y
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
import time

from imsep.characterise import config, decks
from imsep.paths import ROOT, kit_root
from imsep.strike import hold

OUT    = ROOT / "build" / "probe-hold"
REPORT = ROOT / "reports" / "probe_hold.md"
KIT    = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LENGTH = 1.0

# Gate area in um2 of the NMOS (Y high) and PMOS (Y low) capacitor on Y of each element
VARIANTS = {
    "as drawn":       {"imsep_cwsp_1": (0, 0),     "imsep_cwsp_2": (0, 0)},
    "capacitors A":   {"imsep_cwsp_1": (2.0, 5.0), "imsep_cwsp_2": (3.0, 6.0)},
    "capacitors B":   {"imsep_cwsp_1": (2.5, 6.0), "imsep_cwsp_2": (4.0, 8.0)},
}


class ProbeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def capacitors(areas: tuple[float, float]) -> list[str]:
    nmos, pmos = areas
    lines = []
    if nmos:
        lines.append(f"XCN VSS Y VSS VSS sg13_lv_nmos w={nmos / LENGTH:.3f}u l={LENGTH:g}u ng=1")
    if pmos:
        lines.append(f"XCP VDD Y VDD VDD sg13_lv_pmos w={pmos / LENGTH:.3f}u l={LENGTH:g}u ng=1")
    return lines


def element(cell: str, areas: tuple[float, float]) -> str:
    """The extracted element with the capacitors added before its .ends."""
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise ProbeError(f"{path} is missing (make extract)")
    text = path.read_text()
    ends = list(re.finditer(r"(?im)^\.ends\b.*$", text))
    if len(ends) != 1 or not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
        raise ProbeError(f"{path} does not hold exactly one subcircuit {cell}")
    return text[:ends[0].start()] + "\n".join(capacitors(areas) + [""]) + text[ends[0].start():]


def netlist(folder, variant: dict) -> str:
    kit = kit_root() / KIT
    delay = ROOT / "build" / "extracted" / "imsep_dly_1.spice"
    for path in (kit, delay):
        if not path.is_file():
            raise ProbeError(f"{path} is missing")
    parts = [f"* cells of the hold probe", delay.read_text(), *(element(cell, areas) for cell, areas in variant.items()),
             kit.read_text()]
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def header(folder, corner: config.Corner):
    path = folder / "header.spice"
    path.write_text("\n".join([f"* {corner.name}", *decks.models(corner)]) + "\n")
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def job(name: str, corner: config.Corner) -> dict:
    slug = re.sub(r"\W+", "_", name)
    folder = OUT / f"{slug}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    result = hold.calibrate(folder, header(folder, corner), netlist(folder, VARIANTS[name]), corner.vdd,
                            f"at {corner.name}, {name}")
    return hold.figures(result)


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise ProbeError("git gives no commit")
    return head.stdout.strip() + (", uncommitted changes" if status.stdout.strip() else ", clean tree")


def report(found: dict, started: str, seconds: float, workers: int, state: str) -> str:
    rows = []
    for name, variant in VARIANTS.items():
        for corner in ("tt", "ss"):
            figures = found[name, corner]
            rows.append("| " + " | ".join([
                name, corner,
                *(f"{variant[cell][0]:g} / {variant[cell][1]:g}" for cell in hold.ELEMENTS.values()),
                *(f"{figures[f'droop_{index}_high_pct']:.1f} / {figures[f'droop_{index}_low_pct']:.1f}"
                  for index in hold.ELEMENTS)]) + " |")
    return "\n".join([
        "# Probe: CWSP hold with capacitors on Y",
        "",
        "This file is written by `make probe-hold` (`probes/hold/run.py`). Do not edit it.",
        "",
        "The probe runs the measurement of the `cwsp_hold` bench (`imsep.strike.hold`) on the extracted",
        "elements with MOS capacitors added on Y: an NMOS with its source, drain and bulk on VSS, which holds",
        "charge while Y is high, and a PMOS on VDD, which holds it while Y is low. Both have a channel length",
        f"of {LENGTH:g} um and are schematic devices, so their wiring and diffusion are not extracted. The kit",
        "cells are the kit's schematics, where the bench uses their extracted layouts. Each glitch on A is as",
        "wide as the delay of its leading edge through the extracted imsep_dly_1, as in the bench.",
        "",
        "## 1. Run",
        "",
        f"The run started on {started}, at commit {state}, with {workers} ngspice processes at a time, and",
        f"took {seconds:.0f} s.",
        "",
        "## 2. Droops",
        "",
        "The droops of Y in percent of VDD, Y held high / Y held low, are given in the following table, with",
        "the gate areas in um2 of the NMOS / PMOS capacitors of each element. The limit is 10%.",
        "",
        "| Variant | Corner | imsep_cwsp_1 capacitors | imsep_cwsp_2 capacitors | imsep_cwsp_1 droop | imsep_cwsp_2 droop |",
        "| --- | --- | --- | --- | --- | --- |",
        *rows,
        "",
    ])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="probes/hold/run.py")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corners = config.load_corners()
    started, state, start = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC"), commit(), time.monotonic()
    work = [(name, corners[corner]) for name in VARIANTS for corner in ("tt", "ss")]
    found = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(job, name, corner): (name, corner.name) for name, corner in work}
            for future in concurrent.futures.as_completed(futures):
                found[futures[future]] = future.result()
                print(f"probe-hold: {futures[future][0]} at {futures[future][1]} done", flush=True)
    except (ProbeError, hold.HoldError, decks.DeckError) as error:
        print(f"probe-hold: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(report(found, started, time.monotonic() - start, args.jobs, state))
    print(f"probe-hold: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
