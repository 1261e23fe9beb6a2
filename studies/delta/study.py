# ----------------------------------------------------------------------------
# study.py                 Delay chains of imsep_dly_1 against the glitch
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import platform
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout as klayout_module
from candidates import LONG_CHAINS, QUICK_SWEEP_UM, RESISTOR_CHAINS, WIRE_F, Inverter

from imsep import spice
from imsep.characterise import measure
from imsep.characterise.config import load_corners, load_grid
from imsep.characterise.decks import OPTIONS, models
from imsep.characterise.runner import RunError, read_printed, read_wave
from imsep.paths import ROOT, kit_root
from imsep.strike.charge import exp_sources, load_strike

OUT         = ROOT / "build" / "study-delta"
README      = ROOT / "studies" / "delta" / "README.md"
CELL        = "imsep_dly_1"
SCHEMATIC   = ROOT / "cells" / CELL / f"{CELL}.spice"
EXTRACTED   = ROOT / "build" / "extracted" / f"{CELL}.spice"
CELL_LEF    = ROOT / "build" / "lef" / f"{CELL}.lef"
KIT_DELAY   = "sg13g2_dlygate4sd3_1"
CORNERS     = ("tt", "ss")

LOAD_F      = 30e-15
RAMP        = 50e-12
EDGES       = (1e-9, 6e-9)
STOP        = 11e-9
STEP        = 1e-12
SEGMENT_V   = 0.1

STRIKE_AT   = 0.5e-9
STRIKE_STOP = 4e-9


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    name: str
    kind: str
    structure: str
    netlist: str
    ports: tuple
    subckt: str
    area_source: str
    chain: object = None


def cell_ports(text: str, name: str, path: Path) -> list[str]:
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not found:
        raise StudyError(f"{path} defines no subcircuit {name}")
    return found[1].split()


def with_wiring(path: Path) -> str:
    """The cell's schematic with WIRE_F on every net inside it, as for the generated chains."""
    text = path.read_text()
    ports = cell_ports(text, CELL, path)
    nets = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 6:
            nets += [net for net in words[1:5] if net not in ports and net not in nets]
    if not nets:
        raise StudyError(f"{path}: no device lines with inner nets")
    caps = [f"Cwire_{net} {net} VSS {WIRE_F:g}" for net in nets]
    return re.sub(r"(?im)^(\.ends\b.*)$", "\n".join(caps) + r"\n\1", text, count=1)


def structure_of(path: Path) -> str:
    """Inverter stages of a schematic in signal order, labelled as the generated chains are."""
    stages, order = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        drain, gate, model = words[1], words[2], words[5]
        if (drain, gate) not in stages:
            stages[drain, gate] = {}
            order.append((drain, gate))
        stages[drain, gate][model] = values
    labels = []
    for key in order:
        found = stages[key]
        if sorted(found) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
            raise StudyError(f"{path}: the devices driving {key[0]} from {key[1]} are not one inverter")
        pmos, nmos = found["sg13_lv_pmos"], found["sg13_lv_nmos"]
        if pmos.get("l") != nmos.get("l") or pmos.get("ng", "1") != nmos.get("ng", "1"):
            raise StudyError(f"{path}: the inverter driving {key[0]} mixes lengths or finger counts")
        labels.append(Inverter(microns(pmos["w"]), microns(nmos["w"]), microns(pmos["l"]),
                               int(pmos.get("ng", "1"))).label())
    return ", ".join(labels)


def microns(text: str) -> float:
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([un]?)", text)
    if not found:
        raise StudyError(f"length {text!r} not understood")
    return round(float(found[1]) * {"u": 1.0, "n": 1e-3, "": 1e6}[found[2]], 4)


def candidates() -> list[Candidate]:
    found = [Candidate(chain.name, "long", chain.describe(), chain.subckt(), ("A", "X", "VDD", "VSS"),
                       chain.name, "drawn", chain) for chain in LONG_CHAINS]

    if not SCHEMATIC.is_file():
        raise StudyError(f"{SCHEMATIC} is missing")
    ports = tuple(cell_ports(SCHEMATIC.read_text(), CELL, SCHEMATIC))
    found.append(Candidate(f"{CELL} schematic", "cell", structure_of(SCHEMATIC), with_wiring(SCHEMATIC), ports,
                           CELL, "lef"))
    if EXTRACTED.is_file():
        ports = tuple(cell_ports(EXTRACTED.read_text(), CELL, EXTRACTED))
        found.append(Candidate(f"{CELL} extracted", "extracted", "as drawn, with the extracted wiring",
                               f".include {EXTRACTED}\n", ports, CELL, "lef"))

    found += [Candidate(chain.name, "rppd", chain.describe(), chain.subckt(), ("A", "X", "VDD", "VSS"),
                        chain.name, "drawn", chain) for chain in RESISTOR_CHAINS]

    library = kit_cells()
    ports = tuple(cell_ports(library.read_text(), KIT_DELAY, library))
    found.append(Candidate(KIT_DELAY, "kit", "kit cell, schematic without wiring", "", ports, KIT_DELAY, "kit"))
    for candidate in found:
        if sorted(candidate.ports) != ["A", "VDD", "VSS", "X"]:
            raise StudyError(f"{candidate.name} has ports {' '.join(candidate.ports)}, expected A X VDD VSS")
    return found


def kit_cells() -> Path:
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise StudyError(f"kit cell netlists {path} are missing")
    return path


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(title: str, corner) -> list[str]:
    return [f"* {title}", *models(corner), f".option {OPTIONS}", f".include {kit_cells()}"]


def instance(candidate: Candidate, name: str, nets: dict) -> str:
    return f"X{name} {' '.join(nets[port] for port in candidate.ports)} {candidate.subckt}"


def chain_deck(candidate: Candidate, corner) -> str:
    vdd = corner.vdd
    ramp = RAMP * 100 / 60
    points = ["0 0"]
    for index, edge in enumerate(EDGES):
        low, high = (0, vdd) if index % 2 == 0 else (vdd, 0)
        points += [f"{edge:g} {low:g}", f"{edge + ramp:.6g} {high:g}"]
    lines = [*header(f"{candidate.name} at {corner.name}: delay, energy and leakage", corner),
             candidate.netlist,
             f"Vdd vdd 0 {vdd:g}", f"Vdut vdut 0 {vdd:g}", "Vss vss 0 0",
             f"Vin in 0 pwl({' '.join(points)})",
             "Xdrv a in vdd vss sg13g2_inv_4",
             instance(candidate, "dut", {"A": "a", "X": "x", "VDD": "vdut", "VSS": "vss"}),
             f"Cload x vss {LOAD_F:g}",
             f"Vleak_low vlow 0 {vdd:g}", f"Vleak_high vhigh 0 {vdd:g}",
             instance(candidate, "low", {"A": "vss", "X": "xlow", "VDD": "vlow", "VSS": "vss"}),
             instance(candidate, "high", {"A": "vdd", "X": "xhigh", "VDD": "vhigh", "VSS": "vss"})]
    prints = ["i(vleak_low)", "i(vleak_high)"]
    if candidate.kind == "rppd":
        chain = candidate.chain
        lines += [f"Vsegment segment 0 {SEGMENT_V:g}", chain.resistor("segment", "segment", "0", "0")]
        prints.append("i(vsegment)")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              "op", *(f"print {name}" for name in prints),
              f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
              "wrdata wave.txt v(a) v(x) i(vdut)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def glitch_deck(corner, state: str, spec) -> str:
    vdd = corner.vdd
    if state == "high":
        level, source, sink = "vss", "y", "vss"
    else:
        level, source, sink = "vdd", "vdd", "y"
    lines = [*header(f"sg13g2_inv_1 loaded by sg13g2_inv_1, Y held {state}, struck at {corner.name}", corner),
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0",
             f"Xdrv y {level} vdd vss sg13g2_inv_1",
             "Xload z y vdd vss sg13g2_inv_1",
             *exp_sources("strike", source, sink, spec.design_charge, STRIKE_AT, spec.tau_alpha, spec.tau_beta),
             "", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
             f"tran {STEP:g} {STRIKE_STOP:g} 0 {STEP:g}", "wrdata wave.txt v(y)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

def folder_name(text: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]+", "_", text)


def glitch(corner, state: str, spec) -> dict:
    folder = OUT / "glitch" / f"{corner.name}_{state}"
    text = spice.run(folder, "glitch", glitch_deck(corner, state, spec))
    spice.check(text)
    wave = read_wave(folder / "wave.txt", ["time", "v(y)"], STRIKE_STOP)
    held = corner.vdd if state == "high" else 0.0
    half = corner.vdd / 2
    falls = measure.crossings(wave.time, wave["v(y)"], half, "fall")
    rises = measure.crossings(wave.time, wave["v(y)"], half, "rise")
    first, second = (falls, rises) if state == "high" else (rises, falls)
    if len(first) != 1 or len(second) != 1 or not first[0] < second[0]:
        raise StudyError(f"glitch at {corner.name}, Y held {state}: crossings {falls} down, {rises} up, "
                         "expected one out and one back")
    measure.settled(wave.time, wave["v(y)"], held, corner.vdd)
    extreme = float(wave["v(y)"].min() if state == "high" else wave["v(y)"].max())
    return {"width": second[0] - first[0], "extreme": extreme, "junction": "n+" if state == "high" else "p+"}


def chain(candidate: Candidate, corner, grid) -> dict:
    folder = OUT / "chains" / f"{folder_name(candidate.name)}_{corner.name}"
    text = spice.run(folder, "chain", chain_deck(candidate, corner))
    spice.check(text)
    names = ["i(vleak_low)", "i(vleak_high)"] + (["i(vsegment)"] if candidate.kind == "rppd" else [])
    printed = read_printed(text, names)
    wave = read_wave(folder / "wave.txt", ["time", "v(a)", "v(x)", "i(vdut)"], STOP)
    vdd, time_ = corner.vdd, wave.time
    found = {}
    for index, edge in enumerate(("fall", "rise")):
        start, end = EDGES[index], EDGES[index + 1] if index + 1 < len(EDGES) else STOP
        keep = (time_ >= start) & (time_ <= end)
        before = time_ <= start
        measure.settled(time_[before], wave["v(x)"][before], vdd if edge == "fall" else 0.0, vdd)
        measure.settled(time_[keep], wave["v(x)"][keep], 0.0 if edge == "fall" else vdd, vdd)
        supply = vdd * measure.delivered(time_[keep], wave["i(vdut)"][keep])
        found[edge] = {
            "delay": measure.delay(time_, wave["v(a)"], wave["v(x)"], vdd, edge, edge, grid.delay_pct),
            "slew": measure.slew(time_, wave["v(x)"], vdd, edge, grid.slew_lower_pct, grid.slew_upper_pct),
            "energy": supply - (LOAD_F * vdd ** 2 if edge == "rise" else 0.0),
            "input_slew": measure.slew(time_, wave["v(a)"], vdd, edge, grid.slew_lower_pct, grid.slew_upper_pct),
        }
    leakage = {state: -vdd * printed[f"i(vleak_{state})"] for state in ("low", "high")}
    if not all(value > 0 for value in leakage.values()):
        raise StudyError(f"{candidate.name} at {corner.name}: leakage {leakage} W is not drawn from VDD")
    found["leakage"] = leakage
    if candidate.kind == "rppd":
        found["segment_ohm"] = abs(SEGMENT_V / printed["i(vsegment)"])
    return found


def run_all(jobs: list, workers: int) -> list:
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Layout results and areas
# ----------------------------------------------------------------------------

def read_layout(path: Path) -> dict:
    """draw.py's results, which must hold its time, one LVS and the kit pcell check."""
    if not path.is_file():
        raise StudyError(f"{path} is missing, so draw.py has not run")
    layout = json.loads(path.read_text())
    lvs = [name for name, entry in layout.items() if isinstance(entry, dict) and "lvs" in entry]
    if len(lvs) != 1:
        raise StudyError(f"{path} holds {len(lvs)} LVS results, expected one")
    if not isinstance(layout.get("seconds"), (int, float)):
        raise StudyError(f"{path} gives no drawing time")
    if not isinstance(layout.get("kit_pcell"), dict):
        raise StudyError(f"{path} holds no kit pcell check")
    return layout


def lef_size(path: Path, macro: str) -> tuple[float, float]:
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = re.search(rf"(?ms)^MACRO\s+{re.escape(macro)}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text())
    if not found:
        raise StudyError(f"{path} gives no SIZE for {macro}")
    return float(found[1]), float(found[2])


def areas(found: list[Candidate], layout: dict) -> dict:
    sizes = {}
    for candidate in found:
        if candidate.area_source == "drawn":
            if candidate.name not in layout:
                raise StudyError(f"{candidate.name} is not in the layout results")
            entry = layout[candidate.name]
            sizes[candidate.name] = (entry["width"], entry["height"], "drawn by this study")
        elif candidate.area_source == "lef":
            width, height = lef_size(CELL_LEF, CELL)
            sizes[candidate.name] = (width, height, f"LEF SIZE of {CELL}")
        else:
            width, height = lef_size(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef",
                                     KIT_DELAY)
            sizes[candidate.name] = (width, height, "kit LEF SIZE")
    return sizes


# ----------------------------------------------------------------------------
# Run description
# ----------------------------------------------------------------------------

def tool_version(command: list[str], pattern: str) -> str:
    if shutil.which(command[0]) is None:
        raise StudyError(f"{command[0]} is not on PATH")
    done = subprocess.run(command, capture_output=True, text=True)
    found = re.search(pattern, done.stdout + done.stderr)
    if done.returncode != 0 or not found:
        raise StudyError(f"{' '.join(command)} gave no version")
    return found[1]


def git_state() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise StudyError(f"git gave no state: {head.stderr.strip()} {status.stderr.strip()}")
    commit = head.stdout.strip()
    return f"{commit}, with uncommitted changes" if status.stdout.strip() else f"{commit}, clean tree"


def processor() -> str:
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    return platform.processor() or "unknown"


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def paragraph(*parts) -> str:
    return textwrap.fill(" ".join(parts), width=78, break_on_hyphens=False)


def table(head: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    line = lambda cells: "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    return "\n".join([line(head), "| " + " | ".join("-" * w for w in widths) + " |", *map(line, rows)])


def ps(value: float) -> str:
    return f"{value * 1e12:.1f}"


def fj(value: float) -> str:
    return f"{value * 1e15:.2f}"


def pw(value: float) -> str:
    return f"{value * 1e12:.0f}"


@dataclass(frozen=True)
class Verdict:
    cover: float
    excess: float
    lands: bool


def judge(figures: dict, width: float, excess_pct: float) -> Verdict:
    least = min(figures["rise"]["delay"], figures["fall"]["delay"])
    most = max(figures["rise"]["delay"], figures["fall"]["delay"])
    excess = (most / width - 1) * 100
    return Verdict(least - width, excess, least >= width and excess <= excess_pct)


def mean_delay(figures: dict) -> float:
    return (figures["rise"]["delay"] + figures["fall"]["delay"]) / 2


def main():
    parser = argparse.ArgumentParser(description="Delay chain study for imsep_dly_1")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    parser.add_argument("--started", type=float, default=None, help="epoch seconds at which run.sh started")
    parser.add_argument("--layout", type=Path, default=OUT / "layout" / "layout.json")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = arguments.started or time.time()
    date = subprocess.run(["date", "-u", "-d", f"@{int(started)}"], capture_output=True, text=True).stdout.strip()
    clock = time.monotonic()

    spec = load_strike()
    hardening = tomllib.loads((ROOT / "spec" / "hardening.toml").read_text())
    excess_pct = float(hardening["delta"]["excess_pct"])
    if hardening["delta"]["cell"] != CELL:
        raise StudyError(f"spec/hardening.toml names {hardening['delta']['cell']} as the delay cell")
    corners = load_corners()
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise StudyError(f"no corner {', '.join(missing)} in the locked limits")
    corners = {name: corners[name] for name in CORNERS}
    grid = load_grid()
    layout = read_layout(arguments.layout)
    found = candidates()
    sizes = areas(found, layout)

    # Runs
    for sub in ("glitch", "chains"):
        shutil.rmtree(OUT / sub, ignore_errors=True)
    glitch_keys = [(corner, state) for corner in CORNERS for state in ("high", "low")]
    chain_keys = [(candidate, corner) for candidate in found for corner in CORNERS]
    jobs = [(glitch, (corners[c], s, spec)) for c, s in glitch_keys] + \
           [(chain, (k, corners[c], grid)) for k, c in chain_keys]
    results = run_all(jobs, arguments.jobs)
    glitches = dict(zip(glitch_keys, results[:len(glitch_keys)]))
    figures = {(k.name, c): r for (k, c), r in zip(chain_keys, results[len(glitch_keys):])}
    simulated = time.monotonic() - clock

    # Windows
    worst = {c: max(glitches[c, s]["width"] for s in ("high", "low")) for c in CORNERS}
    glitch_ratio = worst["ss"] / worst["tt"]
    verdicts = {(k.name, c): judge(figures[k.name, c], worst[c], excess_pct) for k in found for c in CORNERS}
    landing = [k for k in found if all(verdicts[k.name, c].lands for c in CORNERS)]

    # Tables
    glitch_rows = [[c, f"{corners[c].vdd:.2f}", s, glitches[c, s]["junction"],
                    f"{glitches[c, s]['extreme']:.3f}", ps(glitches[c, s]["width"])]
                   for c, s in glitch_keys]
    window_rows = [[c, ps(worst[c]), ps(worst[c] * (1 + excess_pct / 100))] for c in CORNERS]
    structure_rows = [[k.name, k.kind, k.structure] for k in found]
    delay_rows = []
    for k in found:
        row = [k.name]
        for c in CORNERS:
            rise, fall = (figures[k.name, c][edge]["delay"] for edge in ("rise", "fall"))
            verdict = verdicts[k.name, c]
            row += [f"{ps(rise)} / {ps(fall)}", ps(verdict.cover), f"{verdict.excess:.1f}"]
        ratio = mean_delay(figures[k.name, "ss"]) / mean_delay(figures[k.name, "tt"])
        row += [f"{ratio:.3f}", f"{ratio / glitch_ratio:.3f}",
                "yes" if k in landing else "no"]
        delay_rows.append(row)
    figure_rows = {c: [] for c in CORNERS}
    for k in found:
        for c in CORNERS:
            f = figures[k.name, c]
            figure_rows[c].append([k.name, f"{ps(f['rise']['slew'])} / {ps(f['fall']['slew'])}",
                                   f"{fj(f['rise']['energy'])} / {fj(f['fall']['energy'])}",
                                   f"{pw(f['leakage']['low'])} / {pw(f['leakage']['high'])}"])
    area_rows = []
    for k in found:
        width, height, source = sizes[k.name]
        entry = layout.get(k.name, {}) if k.area_source == "drawn" else {}
        if entry:
            drc = entry["drc"]
            checked = f"{drc['rules']} rules, {len(drc['markers'])} violated"
        else:
            checked = "not run here"
        area_rows.append([k.name, f"{width:.2f} x {height:.2f}", f"{width * height:.2f}", source, checked])
    segment_rows = [[k.name, *(f"{figures[k.name, c]['segment_ohm'] / 1e3:.2f}" for c in CORNERS)]
                  for k in found if k.kind == "rppd"]
    input_slew = {c: [figures[k.name, c][e]["input_slew"] for k in found for e in ("rise", "fall")] for c in CORNERS}

    extraction_rows, share = [], {}
    names = [k.name for k in found]
    schematic_name, extracted_name = f"{CELL} schematic", f"{CELL} extracted"
    if extracted_name in names:
        for c in CORNERS:
            for edge in ("rise", "fall"):
                before = figures[schematic_name, c][edge]["delay"]
                after = figures[extracted_name, c][edge]["delay"]
                share[c, edge] = after / before - 1
                extraction_rows.append([c, edge, ps(before), ps(after), f"{share[c, edge] * 100:+.1f}"])

    # Console
    print(table(["Corner", "VDD (V)", "Y held", "Drain", "Extreme (V)", "Width (ps)"], glitch_rows))
    print()
    print(table(["Candidate", "tt rise / fall", "tt cover", "tt excess %", "ss rise / fall", "ss cover",
                 "ss excess %", "ss/tt", "against glitch", "lands"], delay_rows))

    # Report
    wall = time.time() - started
    ngspice = tool_version(["ngspice", "-v"], r"ngspice-(\S+)")
    klayout = tool_version(["klayout", "-b", "-v"], r"KLayout\s+(\S+)")
    drawn = [entry for entry in layout.values() if isinstance(entry, dict) and "drc" in entry]
    lvs_name, lvs_result = next((name, entry["lvs"]) for name, entry in layout.items()
                                if isinstance(entry, dict) and "lvs" in entry)

    context = {
        "found": found, "corners": corners, "spec": spec, "date": date, "worst": worst,
        "excess_pct": excess_pct, "glitch_ratio": glitch_ratio, "figures": figures, "verdicts": verdicts,
        "landing": landing, "sizes": sizes, "pcell": layout["kit_pcell"], "lvs_name": lvs_name,
        "lvs_result": lvs_result, "share": share, "git": git_state(), "cpu": processor(),
        "ngspice": ngspice, "klayout": klayout, "jobs": arguments.jobs, "wall": wall,
        "drc_seconds": sum(entry["drc"]["seconds"] for entry in drawn), "layout_seconds": layout["seconds"],
        "simulated": simulated, "glitch_rows": glitch_rows,
        "window_rows": window_rows, "structure_rows": structure_rows, "delay_rows": delay_rows,
        "extraction_rows": extraction_rows, "figure_rows": figure_rows, "segment_rows": segment_rows,
        "area_rows": area_rows, "input_slew": input_slew,
    }
    text = report(context)
    README.write_text(text)
    results = {"date": date, "wall_s": wall, "glitches": {f"{c}_{s}": v for (c, s), v in glitches.items()},
               "figures": {f"{n}|{c}": v for (n, c), v in figures.items()},
               "verdicts": {f"{n}|{c}": v.__dict__ for (n, c), v in verdicts.items()}}
    (OUT / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    print(f"\nwall time {wall:.1f} s, simulation {simulated:.1f} s with {arguments.jobs} workers")
    print(f"wrote {README.relative_to(ROOT)} and {(OUT / 'results.json').relative_to(ROOT)}")


def report(v: dict) -> str:
    """The README, from the figures of this run only."""
    found, corners, spec, date = v["found"], v["corners"], v["spec"], v["date"]
    worst, excess_pct, glitch_ratio = v["worst"], v["excess_pct"], v["glitch_ratio"]
    figures, sizes, verdicts = v["figures"], v["sizes"], v["verdicts"]
    pcell, lvs_name, lvs_result, share = v["pcell"], v["lvs_name"], v["lvs_result"], v["share"]
    names = {k.name: k for k in found}
    run = f"the run of {date}"
    quick = next(k for k in found if k.kind == "long" and abs(k.chain.length_um - QUICK_SWEEP_UM) < 1e-9)
    schematic, extracted = names.get(f"{CELL} schematic"), names.get(f"{CELL} extracted")
    rppd = [k for k in found if k.kind == "rppd"]
    landed = [k for k in rppd if k in v["landing"]]
    best_rppd = min(landed, key=lambda k: max(verdicts[k.name, c].excess for c in CORNERS)) if landed else None
    long_ratios = [mean_delay(figures[k.name, "ss"]) / mean_delay(figures[k.name, "tt"])
                   for k in found if k.kind in ("long", "cell", "extracted")]
    rppd_ratios = [mean_delay(figures[k.name, "ss"]) / mean_delay(figures[k.name, "tt"]) for k in rppd]

    def area(name):
        width, height, _ = sizes[name]
        return width * height

    sections = [
        f"# Study: delay chain of {CELL}",
        paragraph(
            f"In the protected flip-flop assembly the CWSP element takes A = P* and AD = P, where P is P*",
            f"delayed by {CELL}. Its delay, delta, must cover the widest glitch that the design charge",
            f"makes on the output of the kit's sg13g2_inv_1 driving one sg13g2_inv_1, and exceed it by no",
            f"more than {excess_pct:g}%, because every extra picosecond is added twice to the minimum path",
            "delay of every protected register. A CMOS delay scales with the inverse of the drive current,",
            "while the glitch width grows only with the log of the charge over the restoring current, so the",
            "two scale apart between the corners. This study measures that spread for long-channel inverter",
            "chains and for chains of rppd segments into inverters, and checks the chain that the cell",
            "uses. It is not part of CI."),
        f"## 1. Question",
        paragraph(
            f"Does a chain of two long-channel inverters (PMOS 1.2 um, NMOS 0.3 um, L {QUICK_SWEEP_UM} um),",
            "an edge restoring inverter and an output inverter, chosen by a quick schematic sweep, land in",
            "the delta window at both corners? Which alternative lands with less excess, and at what cost",
            "in area, energy and leakage?"),
        "## 2. Run",
        paragraph(
            "The study is started from the repository root with `bash studies/delta/run.sh`. It draws the",
            "candidates and runs the kit DRC and LVS (`studies/delta/draw.py`), then simulates them and",
            "writes this file (`studies/delta/study.py`). No figure in this file is typed in by hand, and",
            f"every figure comes from {run}, described in the following table."),
        table(["Item", "Value"], [
            ["Date (`date`)", date],
            ["Commit", v["git"]],
            ["Machine", f"{v['cpu']}, {os.cpu_count()} cores (nproc {len(os.sched_getaffinity(0))})"],
            ["ngspice", f"ngspice-{v['ngspice']}, `set num_threads=1`, {v['jobs']} runs at a time"],
            ["KLayout", f"{v['klayout']} for the kit's DRC, LVS and pcell, run by /opt/eda/bin/python3; "
                        f"klayout module {klayout_module.__version__} of the project venv for drawing"],
            ["Wall time", f"{v['wall']:.1f} s in all: drawing, DRC and LVS {v['layout_seconds']:.1f} s "
                          f"(DRC {v['drc_seconds']:.1f} s), simulation {v['simulated']:.1f} s"],
            ["Output", "build/study-delta/ (decks and logs, GDS, DRC and LVS reports, results.json)"],
        ]),
        "## 3. Bench",
        paragraph(
            "The corners are the locked corners of the sign-off limits. Each deck loads the kit's corner",
            "libraries for MOS, resistors, capacitors, HBT and diodes, and the kit's cell netlists."),
        table(["Corner", "MOS", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
              [[c, f"mos_{corners[c].process}", f"{corners[c].vdd:.2f}", f"{corners[c].temp:g}",
                f"res_{corners[c].res}", f"cap_{corners[c].cap}"] for c in CORNERS]),
        paragraph(
            f"The glitch bench strikes the output Y of sg13g2_inv_1, loaded by the input of a second",
            f"sg13g2_inv_1, with the design charge of {spec.design_charge * 1e15:.1f} fC as a double-exponential",
            f"current (tau_alpha {spec.tau_alpha_ps:g} ps, tau_beta {spec.tau_beta_ps:g} ps) starting at",
            f"{STRIKE_AT * 1e9:g} ns. With Y held high the n+ drain sinks the charge, with Y held low the p+",
            "drain sources it. The source is ideal and keeps its current while the struck junction",
            "conducts, so Y is driven past the rails. The width is the time between the two crossings of VDD/2, and the bench",
            f"fails unless there are exactly two and Y returns to its rail. The step limit is {STEP * 1e12:g} ps."),
        paragraph(
            "The chain bench drives the candidate's A from the kit's sg13g2_inv_4, whose input is a straight",
            f"edge of {RAMP * 1e12:g} ps from 20% to 80%, and loads X with {LOAD_F * 1e15:g} fF, about the AD pin",
            "of imsep_cwsp_2. Delays are taken from A to X at 50% of the swing, slews from 20% to 80%. The",
            "candidate has its own supply, and the energy of an edge is the charge that supply delivers",
            "from the edge to the next one, less the standing current, times VDD. The rise energy is then",
            "less C load times VDD squared, which is the load's share. Leakage is the supply power of two",
            "further instances with A held low and high, from the operating point."),
        paragraph(
            f"The generated candidates and the cell's schematic carry {WIRE_F * 1e15:g} fF of wiring on every",
            "inner net, as the quick sweep did. The extracted netlist carries the extracted wiring and",
            "junctions instead, and the kit cell is simulated as the kit's schematic without wiring.",
            "Note that a schematic device (pre_layout=1) includes the kit's estimate of layout parasitics,",
            "which the extracted devices (pre_layout=0) leave to the extraction."),
        "## 4. Glitch widths",
        paragraph(f"The following table gives the glitch of each corner and held state in {run}."),
        table(["Corner", "VDD (V)", "Y held", "Struck drain", "Extreme of Y (V)", "Width (ps)"], v["glitch_rows"]),
        paragraph(
            f"The wider glitch sets the window of each corner, from that width to {100 + excess_pct:g}% of it,",
            f"as the next table shows. The ss/tt ratio of the widths is {glitch_ratio:.3f}."),
        table(["Corner", "Delta at least (ps)", "Delta at most (ps)"], v["window_rows"]),
        "## 5. Candidates",
        paragraph(
            "The candidates are listed in the following table. Long-channel chains differ only in the",
            f"length of their first two stages, on either side of the quick sweep's {QUICK_SWEEP_UM} um. In the",
            "rppd chains the first segment lies over the substrate and the second in the NWell, each folded",
            f"once. The cell's own schematic is read from `cells/{CELL}/{CELL}.spice` as it stands at the run."),
        table(["Candidate", "Kind", "Stages (PMOS/NMOS W in um, L in um)"], v["structure_rows"]),
        "## 6. Delays",
        paragraph(
            f"The following table gives the rise and fall delay from A to X in {run}. Cover is the lesser",
            "delay less the glitch width, excess is the greater delay above the glitch width. The ss/tt",
            "ratio is that of the mean of rise and fall, and it is also given against the glitch's ratio.",
            "A candidate lands when it covers and its excess is within the limit at both corners."),
        table(["Candidate", "tt rise / fall (ps)", "tt cover (ps)", "tt excess (%)", "ss rise / fall (ps)",
               "ss cover (ps)", "ss excess (%)", "ss/tt", "Against glitch", "Lands"], v["delay_rows"]),
        paragraph(
            f"The long-channel chains, the cell and the kit cell give ss/tt ratios of {min(long_ratios):.2f}",
            f"to {max(long_ratios):.2f}, and the rppd chains {min(rppd_ratios):.2f} to {max(rppd_ratios):.2f},",
            f"against {glitch_ratio:.3f} for the glitch. The A edge from sg13g2_inv_4 has a slew of",
            f"{min(min(x) for x in v['input_slew'].values()) * 1e12:.1f} to",
            f"{max(max(x) for x in v['input_slew'].values()) * 1e12:.1f} ps."),
    ]
    if share:
        sections += [
            paragraph(
                f"The extraction's share is the change from the cell's schematic to its extracted netlist,",
                f"as the next table shows for {run}."),
            table(["Corner", "X edge", "Schematic (ps)", "Extracted (ps)", "Change (%)"], v["extraction_rows"]),
        ]
    sections += [
        "## 7. Slew, energy and leakage",
        paragraph(f"The following tables give the output slews, energies and leakage at tt and at ss in {run}.",
                  "Leakage is given with A low and with A high."),
    ]
    for c in CORNERS:
        sections.append(table(["Candidate", f"{c} slew rise / fall (ps)", f"{c} energy rise / fall (fJ)",
                               f"{c} leakage A low / high (pW)"], v["figure_rows"][c]))
    sections += [
        paragraph(f"The resistance of one rppd segment, simulated alone with the kit model, is given below."),
        table(["Candidate", "Segment at tt (kohm)", "Segment at ss (kohm)"], v["segment_rows"]),
        "## 8. Layout",
        paragraph(
            "The long-channel chains are drawn by the cell's own generator (`imsep.layout.chain`) and the",
            "rppd chains by `draw.py` with the project's canvas, template and rule values. Every drawn",
            "candidate was checked with the kit's KLayout DRC, main and extra decks without the density",
            f"rules (`--mp=1 --density_thr=2 --no_density`). The areas and the DRC results of {run} are",
            "given in the following table."),
        table(["Candidate", "Size (um)", "Area (um2)", "Area from", "Kit DRC"], v["area_rows"]),
        paragraph(
            "Each rppd segment has two stripes joined by one bend, heads with a contact bar Sal_e from the",
            "body, SalBlock over the body, and pSD and EXTBlock over it all. The kit's LVS deck recognises",
            "rppd as PolyRes under EXTBlock, touching GatPoly, and inside pSD and SalBlock. Inverters lie",
            "left of the segments, and the four nets between them and the heads run on Metal2.",
            f"The kit's own rppd pcell (w {pcell['w']:g} um, l {pcell['l']:g} um, b {pcell['b']}), made by",
            "the kit's pcell library in KLayout, was laid over the drawn first segment of",
            f"{lvs_name}. {same_shape(pcell['differences_um2'])}"),
        paragraph(
            f"The kit's LVS extracts that pcell with l = {pcell['extracted_l']:g} um, while the pcell and the",
            f"kit's model take l = {pcell['l']:g} um for the same shape, because the extractor adds the stripe",
            "width to the length of a bent segment. The simulations use the model's length. The LVS of",
            f"{lvs_name} against its schematic, with l written as the extractor gives it, gave",
            "a match" if lvs_result["verdict"] == "match" else "no match",
            f"and extracted {len(lvs_result['resistors'])} rppd devices."),
        "## 9. Choice",
    ]
    sections += choice(v, quick, schematic, extracted, best_rppd, area)
    sections += [
        "## 10. Not done",
        paragraph(
            "The rppd chains were not extracted with Magic, which the library's extraction uses, so their",
            "delays carry no extracted wiring or resistor parasitics beyond the kit model's own. Only",
            f"{lvs_name} went through the kit LVS. The long-channel variants other than the cell were drawn",
            "and checked by DRC but neither extracted nor simulated from layout, and none of the candidates",
            "was run at the ff corner, which the locked limits do not name. The bench drives A from",
            "sg13g2_inv_4, the assembly's P* inverter, without the A pin of imsep_cwsp_2 beside it, and loads",
            f"X with {LOAD_F * 1e15:g} fF rather than the AD pin of an extracted imsep_cwsp_2. The sign-off's delta",
            "bench carries that full load. No Monte Carlo or mismatch run was made."),
    ]
    return "\n\n".join(sections) + "\n"


def same_shape(differences: dict) -> str:
    layers_ = list(differences)
    if not any(differences.values()):
        return f"The two are identical on {', '.join(layers_[:-1])} and {layers_[-1]}."
    return "They differ by " + ", ".join(f"{area:g} um2 on {name}" for name, area in differences.items()) + "."


def choice(v: dict, quick, schematic, extracted, best_rppd, area) -> list[str]:
    figures, verdicts, worst, excess_pct = v["figures"], v["verdicts"], v["worst"], v["excess_pct"]
    share, run = v["share"], f"the run of {v['date']}"
    text = []

    def state(k):
        parts = []
        for c in CORNERS:
            verdict = verdicts[k.name, c]
            most = max(figures[k.name, c][e]["delay"] for e in ("rise", "fall"))
            room = worst[c] * (1 + excess_pct / 100) - most
            parts.append(f"at {c} it covers by {ps(verdict.cover)} ps with an excess of {verdict.excess:.1f}%,"
                         f" {ps(abs(room))} ps {'inside' if room >= 0 else 'past'} the limit")
        return ", and ".join(parts)

    def lands(k):
        return all(verdicts[k.name, c].lands for c in CORNERS)

    text.append(paragraph(
        f"The quick sweep's chain ({quick.name}) {'lands' if lands(quick) else 'does not land'} on its",
        f"schematic: {state(quick)}."))
    if share:
        estimate = {c: min(figures[quick.name, c][e]["delay"] * (1 + share[c, e]) for e in ("rise", "fall"))
                    for c in CORNERS}
        text.append(paragraph(
            f"The cell's extraction changed its delays by {min(share.values()) * 100:+.1f}% to",
            f"{max(share.values()) * 100:+.1f}%. Applied to {quick.name}, as an estimate and not a",
            f"simulation, that change leaves a lesser delay of {ps(estimate['tt'])} ps at tt against a glitch",
            f"of {ps(worst['tt'])} ps, a cover of {ps(estimate['tt'] - worst['tt'])} ps.",
            "The chain would then not cover the tt glitch once drawn, so the schematic sweep does not"
            if estimate["tt"] < worst["tt"] else "The margin that is left is small, so the schematic sweep does not",
            "confirm it on its own, and the cell must be judged on its extracted netlist."))
    if extracted is not None:
        text.append(paragraph(
            f"The cell as drawn ({structure_of(SCHEMATIC)}) {'lands' if lands(extracted) else 'does not land'}",
            f"on its extracted netlist: {state(extracted)}."))
    else:
        text.append(paragraph(f"No extracted netlist of {CELL} existed at the run, so the drawn cell is not judged."))
    if best_rppd is None:
        text.append(paragraph("No rppd chain lands at both corners."))
    else:
        text.append(paragraph(
            f"Of the rppd chains, {best_rppd.name} lands with the least excess: {state(best_rppd)}.",
            f"Its ss/tt ratio lies closer to the glitch's, so it leaves less excess at ss, but it takes",
            f"{area(best_rppd.name):.1f} um2 against {area(schematic.name):.1f} um2 for the cell, and its",
            "delay has not been checked on an extracted netlist."))
        if best_rppd.name != v["lvs_name"]:
            text.append(paragraph(f"Note that the kit LVS ran on {v['lvs_name']} and not on {best_rppd.name}."))
    kit = next((k for k in v["found"] if k.kind == "kit"), None)
    if kit is not None:
        text.append(paragraph(
            f"The kit's {kit.name} {'lands' if lands(kit) else 'does not land'} in {area(kit.name):.2f} um2,",
            f"but its schematic covers the tt glitch by only {ps(verdicts[kit.name, 'tt'].cover)} ps, so any",
            "change of load, wiring or process can move it out of the window. It stays a reference."))
    judged = extracted if extracted is not None else schematic
    if lands(judged) and best_rppd is None:
        text.append(paragraph(
            f"The long-channel chain as the cell now draws it is kept, because it lands at both corners",
            f"on its {'extracted netlist' if judged is extracted else 'schematic'}."))
    elif lands(judged):
        saved = max(figures[judged.name, "ss"][e]["delay"] for e in ("rise", "fall")) - \
            max(figures[best_rppd.name, "ss"][e]["delay"] for e in ("rise", "fall"))
        text.append(paragraph(
            f"The long-channel chain as the cell now draws it is kept, because it lands at both corners",
            f"on its {'extracted netlist' if judged is extracted else 'schematic'} in",
            f"{area(judged.name) / area(best_rppd.name) * 100:.0f}% of the area of {best_rppd.name}.",
            f"The rppd chain would save {ps(saved)} ps of delta at ss, which is {ps(2 * saved)} ps of",
            "minimum path delay per protected register. That saving is the case for revisiting the rppd",
            "chain if hold padding at ss turns out to cost more than the area."))
    else:
        others = [k for k in v["landing"] if k.kind != "kit"]
        text.append(paragraph(
            f"The cell as it stands does not land at both corners and must be changed.",
            f"The candidates that land in {run} are {', '.join(k.name for k in others) or 'none'}."))
    return text


if __name__ == "__main__":
    try:
        main()
    except (StudyError, RunError, spice.SpiceError, measure.MeasureError) as error:
        sys.exit(f"ERROR: {error}")
