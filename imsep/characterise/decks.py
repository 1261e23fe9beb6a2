# ----------------------------------------------------------------------------
# decks.py                 ngspice decks of characterisation runs
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from imsep.characterise.config import Corner, Grid
from imsep.paths import ROOT, kit_root

EXTRACTED = ROOT / "build" / "extracted"

# Inputs walk from the operating point to their levels at WALK, the output
# is pulled from PULL until RELEASE, and the measured edge starts at EDGE
WALK     = 0.2e-9
PULL     = 0.6e-9
RELEASE  = (2.16e-9, 2.18e-9)
EDGE     = 2.2e-9
PULL_S   = 0.01
OPTIONS  = "klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13 vntol=1e-7"


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Bench:
    """Runs of one cell in one ngspice process: inputs at levels, one input moving, one output loaded.

    start gives input levels at the operating point, from which the inputs
    walk to their levels first. pull forces the output to a level until the
    release, for an output that floats before the edge.
    """

    name: str
    cell: str
    levels: dict
    moving: str
    output: str | None
    points: tuple
    pull: int | None = None
    start: dict | None = None


# ----------------------------------------------------------------------------
# Kit models and netlists
# ----------------------------------------------------------------------------

def models(corner: Corner) -> list[str]:
    folder = kit_root() / "libs.tech" / "ngspice" / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", f"dio_{diode}")]
    lines = []
    for name, section in sections:
        if not (folder / name).is_file():
            raise DeckError(f"kit model library {folder / name} is missing")
        lines.append(f".lib {folder / name} {section}")
    return [*lines, f".include {folder / 'sg13g2_bondpad.lib'}",
            ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def netlist(cell: str, folder: Path = EXTRACTED) -> tuple[Path, list[str]]:
    """The extracted netlist and its ports, in order."""
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise DeckError(f"extracted netlist {path} is missing (make extract)")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text())
    if not found:
        raise DeckError(f"{path} defines no subcircuit {cell}")
    return path.resolve(), found[1].split()


def node(port: str) -> str:
    return port.lower()


def supplies(ports: list[str], vdd: float) -> dict[str, float]:
    found = {port: vdd for port in ports if port.upper() == "VDD"} | {port: 0.0 for port in ports if port.upper() == "VSS"}
    if len(found) != 2:
        raise DeckError(f"ports {' '.join(ports)} need one VDD and one VSS")
    return found


# ----------------------------------------------------------------------------
# Transient benches
# ----------------------------------------------------------------------------

def ramp(slew: float, grid: Grid) -> float:
    """Length of a straight input edge whose slew between the thresholds is slew."""
    return slew * 100 / (grid.slew_upper_pct - grid.slew_lower_pct)


def stop(point: Point, grid: Grid) -> float:
    return EDGE + ramp(point.slew, grid) + grid.settle + grid.settle_ohms * point.load


def columns(bench: Bench, ports: list[str]) -> list[str]:
    signals = [port for port in ports if port.upper() not in ("VDD", "VSS")]
    sources = [f"i(v{node(port)})" for port in ports if port.upper() == "VDD" or port in bench.levels]
    return ["time", *(f"v({node(port)})" for port in signals), *sources]


def transient(bench: Bench, corner: Corner, grid: Grid, folder: Path = EXTRACTED) -> str:
    path, ports = netlist(bench.cell, folder)
    if bench.moving not in bench.levels:
        raise DeckError(f"{bench.name}: the moving pin {bench.moving} has no start level")
    missing = [pin for pin in [*bench.levels, bench.output] if pin is not None and pin not in ports]
    if missing:
        raise DeckError(f"{bench.name}: {bench.cell} has no port {' '.join(missing)}")
    if bench.output is None and bench.pull is not None:
        raise DeckError(f"{bench.name}: only a loaded output can be pulled")
    vdd = corner.vdd
    lines = [f"* {bench.cell} at {corner.name}: {bench.name}", *models(corner), f".option {OPTIONS}",
             f".include {path}", ".param slew=1e-10 load=1e-15",
             f"xdut {' '.join(node(port) for port in ports)} {bench.cell}"]
    lines += [f"v{node(port)} {node(port)} 0 {volts:g}" for port, volts in supplies(ports, vdd).items()]

    # Inputs: a quick walk to the levels, then the moving one by a straight edge
    start = bench.start or {}
    if any(pin not in bench.levels for pin in start):
        raise DeckError(f"{bench.name}: start names a pin that has no level")
    walk_end = WALK + ramp(grid.slews[grid.quick_slew], grid)
    edge_end = f"{{{EDGE:g}+slew*{100 / (grid.slew_upper_pct - grid.slew_lower_pct):.12g}}}"
    for pin, level in bench.levels.items():
        first, volts = vdd * start.get(pin, level), vdd * level
        points = [f"0 {first:g}"]
        if first != volts:
            points += [f"{WALK:g} {first:g}", f"{walk_end:g} {volts:g}"]
        if pin == bench.moving:
            points += [f"{EDGE:g} {volts:g}", f"{edge_end} {vdd - volts:g}"]
        lines.append(f"v{node(pin)} {node(pin)} 0 " + (f"pwl({' '.join(points)})" if len(points) > 1 else f"{first:g}"))

    # Output load and pull
    out = node(bench.output or "")
    if bench.output is not None:
        lines.append(f"cload {out} 0 {{load}}")
    if bench.pull is not None:
        lines += [f"vpull pull 0 pwl(0 0 {PULL:g} 0 {PULL + RELEASE[1] - RELEASE[0]:g} {PULL_S:g} "
                  f"{RELEASE[0]:g} {PULL_S:g} {RELEASE[1]:g} 0)",
                  f"bpull {out} 0 i=v(pull)*(v({out})-{vdd * bench.pull:g})"]

    names = columns(bench, ports)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    for index, point in enumerate(bench.points):
        end = stop(point, grid)
        lines += [f"* point {index}: slew {point.slew:g} s, load {point.load:g} F",
                  f"alterparam slew={point.slew:.9g}", f"alterparam load={point.load:.9g}", "reset",
                  f"tran {end / grid.points / 10:.6g} {end:.9g} 0 {end / grid.points:.6g}",
                  f"wrdata point{index}.txt {' '.join(names[1:])}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def leakage(cell: str, states: list[dict], corner: Corner, folder: Path = EXTRACTED) -> str:
    """One instance per state, each with sources of its own. A pin that a state leaves out is not driven."""
    path, ports = netlist(cell, folder)
    power = supplies(ports, corner.vdd)
    lines = [f"* {cell} at {corner.name}: leakage", *models(corner), f".option {OPTIONS}", f".include {path}"]
    prints = []
    for index, state in enumerate(states):
        missing = [pin for pin in state if pin not in ports]
        if missing:
            raise DeckError(f"leakage state {index}: {cell} has no port {' '.join(missing)}")
        lines.append(f"xs{index} {' '.join(f'{node(port)}_{index}' for port in ports)} {cell}")
        for port in ports:
            volts = power.get(port, corner.vdd * state[port] if port in state else None)
            if volts is not None:
                lines.append(f"v{node(port)}_{index} {node(port)}_{index} 0 {volts:g}")
                prints.append(f"i(v{node(port)}_{index})")
    lines += ["", ".control", "set numdgt=10", "op", *(f"print {name}" for name in prints), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
