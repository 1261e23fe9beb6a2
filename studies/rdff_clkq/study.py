# ----------------------------------------------------------------------------
# study.py                 CLK to Q of imsep_rdff_1, stage by stage
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from imsep import function
from imsep.characterise.config import load_corners
from imsep.characterise.decks import OPTIONS, models
from imsep.function import (CHARGE_EDGES, DELAY_EDGES, ENERGY_EDGES, FunctionError, clock_energy, clock_to_q,
                            d_capacitance, falling, rising, samples, window, wrong_samples)
from imsep.paths import ROOT, kit_root
from imsep.strike.delta import RAMP_20_80, STEP, crossings, instance

OUT           = ROOT / "build" / "study_clkq"
EXTRACTED     = OUT / "extracted"
SCHEMATIC     = Path(__file__).resolve().parent / "imsep_rdff_1.spice"
CELL          = "imsep_rdff_1"
KIT           = "sg13g2_dfrbp_1"
LAYOUTS       = {"old": "3e3b90a", "new": "1210302"}
KIT_EXTRACTED = EXTRACTED / "old" / f"{KIT}.spice"
CORNERS       = ("tt", "ss")
LOAD          = function.LOAD
SUPPLIES      = ("vdd", "vss")

CELL_PORTS    = ("D", "CWS", "EQGLB", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS")
KIT_PORTS     = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")

# Lumped wiring of the sizing copy, in F, near the extracted nets of the
# same role in sg13g2_dfrbp_1 (results.md, section 4.2). clkn reaches both
# rows, so it takes the larger of the kit's two clock nets, and clkpl and
# clkpu share the other between them. D takes the figure of the 3e3b90a
# layout, whose D stage the sizing copy keeps.
WIRING = {
    "clkn":  2.2e-15,
    "clkpl": 1.1e-15,
    "clkpu": 1.1e-15,
    "ma":    2.0e-15,
    "mb":    0.6e-15,
    "mt":    0.6e-15,
    "sa":    1.8e-15,
    "sb":    1.0e-15,
    "eqnl":  0.6e-15,
    "eqnu":  0.6e-15,
    "D":     0.3e-15,
    "CLK":   0.4e-15,
    "Q":     0.6e-15,
    "Q_N":   0.6e-15,
}

# Widths of one finger in the rows of the 3e3b90a layout, in um
PMOS_MAX      = 1.24
NMOS_STAGE    = 0.55
NMOS_INV      = 0.74
GRID          = 0.005
INVERTERS     = ("XNC0", "XNC1", "XNC2", "XNE0", "XNE1", "XNM0", "XNM1", "XNB", "XNQ", "XNQN")
FIXED         = {"XPD0": 0.84, "XND0": 0.55}


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: float


def spice_number(text: str) -> float:
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    found = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[afpnumkg])[a-z]*)?", text.strip())
    if not found:
        raise StudyError(f"{text!r} is not a number")
    unit = (found[2] or "").lower()
    return float(found[1]) * (1e6 if unit == "meg" else scale.get(unit, 1.0))


def subcircuit(path: Path, cell: str) -> list[str]:
    """The lines of one subcircuit, .subckt and .ends included, continuations joined."""
    if not path.is_file():
        raise StudyError(f"{path} is missing (studies/rdff_clkq/run.sh extracts it)")
    lines, inside = [], False
    for line in path.read_text(errors="replace").replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        if inside:
            lines.append(line)
            if words[0].lower() == ".ends":
                return lines
    raise StudyError(f"{path} holds no complete subcircuit {cell}")


def parameter(line: str, name: str) -> str | None:
    found = re.search(rf"(?i)(?:^|\s){name}\s*=\s*(\S+)", line)
    return found[1] if found else None


def read_devices(path: Path, cell: str) -> list[Device]:
    """The MOS devices of a subcircuit, net names in lower case, widths in um with m applied."""
    found = []
    for line in subcircuit(path, cell)[1:-1]:
        words = line.split()
        if words[0][0].upper() not in "XM" or len(words) < 6 or "mos" not in words[5].lower():
            continue
        width = parameter(line, "w")
        if width is None:
            raise StudyError(f"{path}: {words[0]} has no width")
        fingers = parameter(line, "m")
        total = spice_number(width) * 1e6 * (spice_number(fingers) if fingers else 1.0)
        drain, gate, source = (word.lower() for word in words[1:4])
        found.append(Device(words[0], drain, gate, source, words[5].lower(), total))
    if not found:
        raise StudyError(f"{path}: {cell} holds no MOS device")
    return found


def capacitors(path: Path, cell: str):
    """Each extracted capacitor of a subcircuit as its two nets and its value in F."""
    for line in subcircuit(path, cell)[1:-1]:
        words = line.split()
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise StudyError(f"{path}: capacitor line not understood: {line.strip()!r}")
        yield words[1].lower(), words[2].lower(), spice_number(words[3].split("=")[-1])


def net_capacitance(path: Path, cell: str) -> dict[str, float]:
    """Extracted capacitance on each net of a subcircuit, ground and coupling alike, in F."""
    found = {}
    for first, second, value in capacitors(path, cell):
        for net in {first, second}:
            found[net] = found.get(net, 0.0) + value
    return found


def couplings(path: Path, cell: str, nets: set[str]) -> dict[str, float]:
    """Extracted capacitance between each of the given nets and every other net, in F, largest first."""
    found = {}
    for first, second, value in capacitors(path, cell):
        ends = sorted({first, second}, key=lambda net: (net not in nets, net))
        if ends[0] in nets and len(ends) == 2:
            key = f"{ends[0]} {ends[1]}"
            found[key] = found.get(key, 0.0) + value
    return dict(sorted(found.items(), key=lambda item: -item[1]))


def gate_width(devices: list[Device]) -> dict[str, float]:
    found = {}
    for device in devices:
        found[device.gate] = found.get(device.gate, 0.0) + device.width
    return found


# ----------------------------------------------------------------------------
# Q path of an extracted cell
# ----------------------------------------------------------------------------

def inverter_outputs(devices: list[Device], net: str) -> set[str]:
    """Nets that a device gated by net pulls straight to a rail."""
    found = set()
    for device in devices:
        if device.gate != net:
            continue
        for inner, outer in ((device.drain, device.source), (device.source, device.drain)):
            if outer in SUPPLIES and inner not in SUPPLIES:
                found.add(inner)
    return found


def driving_gates(devices: list[Device], net: str) -> set[str]:
    """Gates of the devices that pull net straight to a rail."""
    found = set()
    for device in devices:
        ends = {device.drain, device.source}
        if net in ends and ends - {net} <= set(SUPPLIES):
            found.add(device.gate)
    return found


def gates_at(devices: list[Device], net: str) -> set[str]:
    """Gates of the devices with a drain or source on net."""
    return {device.gate for device in devices if net in (device.drain, device.source)}


def only(found: set[str], what: str) -> str:
    if len(found) != 1:
        raise StudyError(f"{what}: found {' '.join(sorted(found)) or 'nothing'}, expected one net")
    return found.pop()


def q_path(devices: list[Device]) -> dict[str, str]:
    """The nets from CLK to Q, by role: the clock once and twice inverted, the slave node and the Q input.

    Where clkn drives more than one inverter, clkp is the one that gates a device on the slave node.
    """
    driver = only(driving_gates(devices, "q"), "input of the Q inverter")
    slave = only(driving_gates(devices, driver) - {"reset_b"}, f"input of the stage driving {driver}")
    clkn = only(inverter_outputs(devices, "clk"), "inverter of CLK")
    clkp = only(inverter_outputs(devices, clkn) & gates_at(devices, slave), f"inverter of {clkn} clocking {slave}")
    return {"clkn": clkn, "clkp": clkp, "slave": slave, "driver": driver}


def clock_nets(devices: list[Device]) -> set[str]:
    clkn = only(inverter_outputs(devices, "clk"), "inverter of CLK")
    return {clkn} | inverter_outputs(devices, clkn)


# ----------------------------------------------------------------------------
# Members of a deck
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Member:
    tag: str
    about: str
    cell: str
    netlist: Path
    ports: tuple
    probes: dict
    kit: bool = False
    widths: dict = field(default_factory=dict)
    wiring: dict = field(default_factory=dict)


def renamed(lines: list[str], cell: str, name: str) -> list[str]:
    words = lines[0].split()
    return [" ".join([words[0], name, *words[2:]]), *lines[1:-1], f".ends {name}"]


def derived(member_tag: str, source: Path, cell: str, dropped: set[str] | None) -> Path:
    """A copy of an extracted subcircuit under its own name, less the capacitors on the dropped nets."""
    lines = subcircuit(source, cell)
    kept = [lines[0]]
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].upper() == "C" and (dropped is None or {words[1].lower(), words[2].lower()} & dropped):
            continue
        kept.append(line)
    path = OUT / "netlists" / f"{cell}_{member_tag}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(renamed([*kept, lines[-1]], cell, f"{cell}_{member_tag}")) + "\n")
    return path


def kit_schematic() -> Path:
    library = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    path = OUT / "netlists" / f"{KIT}_schematic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(renamed(subcircuit(library, KIT), KIT, f"{KIT}_schematic")) + "\n")
    return path


def layout_members(tag: str) -> list[Member]:
    """One layout extracted, without its clock wiring, without any wiring, and its schematic."""
    commit, folder = LAYOUTS[tag], EXTRACTED / tag
    extracted, schematic = folder / f"{CELL}.spice", folder / f"{CELL}_schematic.spice"
    devices = read_devices(extracted, CELL)
    path = q_path(devices)
    return [
        Member(tag, f"layout of {commit}, extracted", f"{CELL}_{tag}",
               derived(tag, extracted, CELL, set()), CELL_PORTS, path),
        Member(f"{tag}_noclock", f"layout of {commit}, less the capacitors on the clock nets",
               f"{CELL}_{tag}_noclock", derived(f"{tag}_noclock", extracted, CELL, clock_nets(devices)),
               CELL_PORTS, path),
        Member(f"{tag}_nowiring", f"layout of {commit}, less every extracted capacitor", f"{CELL}_{tag}_nowiring",
               derived(f"{tag}_nowiring", extracted, CELL, None), CELL_PORTS, path),
        Member(f"{tag}_schematic", f"schematic of {commit}", f"{CELL}_{tag}_schematic",
               derived(f"{tag}_schematic", schematic, CELL, set()), CELL_PORTS, q_path(read_devices(schematic, CELL))),
    ]


def kit_members() -> list[Member]:
    library = kit_schematic()
    return [
        Member("kit", f"{KIT}, extracted", f"{KIT}_kit", derived("kit", KIT_EXTRACTED, KIT, set()),
               KIT_PORTS, q_path(read_devices(KIT_EXTRACTED, KIT)), kit=True),
        Member("kit_schematic", f"{KIT}, schematic of the kit", f"{KIT}_schematic", library,
               KIT_PORTS, q_path(read_devices(library, f"{KIT}_schematic")), kit=True),
    ]


# ----------------------------------------------------------------------------
# Sizing copies
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Copy:
    path: Path
    wiring: dict
    limits: bool = True


SIZING  = Copy(SCHEMATIC, WIRING)
QBUFFER = Copy(SCHEMATIC.with_name(f"{CELL}_qbuffer.spice"), WIRING | {"sb": 0.6e-15, "sq": 1.0e-15})

# The committed schematic of the redraw, whose NMOS are wider than the
# fingers of the first layout, so its widths are taken as they are
REDRAWN = Copy(EXTRACTED / "new" / f"{CELL}_schematic.spice",
               {net: value for net, value in WIRING.items() if net != "mt"}, limits=False)

# Devices of each group, sized as one (PMOS, NMOS) pair
GROUPS = {
    "clk":    ("XPC0", "XNC0"),
    "clkpl":  ("XPC1", "XNC1"),
    "clkpu":  ("XPC2", "XNC2"),
    "mt":     ("XPM1", "XNM1"),
    "tg":     ("XPT0", "XNT0"),
    "keeper": ("XPK0", "XPK1", "XNK1", "XNK0"),
    "nand":   ("XPN0", "XPN1", "XNN1", "XNN0"),
    "buffer": ("XPB", "XNB"),
    "q":      ("XPQ", "XNQ"),
    "qn":     ("XPQN", "XNQN"),
}


def sizes(groups: dict[str, tuple[float, float]]) -> dict[str, float]:
    found = {}
    for group, (pmos, nmos) in groups.items():
        if group not in GROUPS:
            raise StudyError(f"no device group {group}")
        found |= {device: pmos if device.startswith("XP") else nmos for device in GROUPS[group]}
    return found


def first_guess(path: Path) -> dict[str, float]:
    return {device.name.upper(): device.width for device in read_devices(path, CELL)}


def check_widths(name: str, widths: dict[str, float]) -> None:
    for device, width in widths.items():
        if abs(width / GRID - round(width / GRID)) > 1e-6:
            raise StudyError(f"{name}: {device} w={width} um is off the {GRID * 1e3:g} nm grid")
        if device.startswith("XP"):
            limit = PMOS_MAX
        else:
            limit = NMOS_INV if device in INVERTERS else NMOS_STAGE
        if width > limit + 1e-9:
            raise StudyError(f"{name}: {device} w={width} um is over its {limit} um finger")
        if device in FIXED and abs(width - FIXED[device]) > 1e-9:
            raise StudyError(f"{name}: {device} must stay {FIXED[device]} um, so that D keeps its load")


def sizing_netlist(name: str, source: Path, changes: dict[str, float], wiring: dict[str, float],
                   limits: bool = True) -> str:
    """A sizing copy under its own name, with the given widths and lumped wiring."""
    widths = first_guess(source)
    unknown = sorted(set(changes) - set(widths))
    if unknown:
        raise StudyError(f"{name}: no device {' '.join(unknown)} in {source.name}")
    widths |= changes
    if limits:
        check_widths(name, widths)

    lines = renamed(subcircuit(source, CELL), CELL, f"{CELL}_{name}")
    nets = {word.lower() for line in lines[1:-1] for word in line.split()[1:5]}
    missing = sorted(net for net in wiring if net.lower() not in nets)
    if missing:
        raise StudyError(f"{name}: wiring on {' '.join(missing)}, which {source.name} does not hold")
    # The devices are set as extracted (pre_layout=0), because the lumped
    # wiring stands in for the overlap and wiring estimate of pre_layout=1.
    body = []
    for line in lines[1:-1]:
        device = line.split()[0].upper()
        if device in widths:
            line = re.sub(r"(?i)\bw=\S+", f"w={widths[device]:.3f}u", line) + " pre_layout=0"
        body.append(line)
    body += [f"Cwire_{net} {net} VSS {value:g}" for net, value in wiring.items() if value > 0]
    return "\n".join([lines[0], *body, lines[-1]]) + "\n"


def candidate(name: str, about: str, groups: dict, copy: Copy = SIZING, wiring_scale: float = 1.0) -> Member:
    changes = sizes(groups)
    wiring = {net: value * wiring_scale for net, value in copy.wiring.items()}
    path = OUT / "netlists" / f"{CELL}_{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing_netlist(name, copy.path, changes, wiring, copy.limits))
    probes = q_path(read_devices(copy.path, CELL))
    return Member(name, about, f"{CELL}_{name}", path, CELL_PORTS, probes, widths=changes, wiring=wiring)


PROPOSED = {"q": (1.12, 0.74), "qn": (1.12, 0.55), "nand": (0.64, 0.55), "tg": (0.84, 0.55),
            "keeper": (0.64, 0.42)}
CHOSEN   = PROPOSED | {"clk": (1.24, 0.74), "clkpl": (0.64, 0.42), "mt": (1.24, 0.74), "tg": (1.24, 0.55),
                       "qn": (0.64, 0.42), "keeper": (0.42, 0.42)}


def candidates() -> list[Member]:
    return [
        candidate("first", "first guess of the sizing copy", {}),
        candidate("proposed", "Q 1.12/0.74, Q_N 1.12/0.55, NAND 0.64/0.55, TG 0.84/0.55, keeper 0.64/0.42",
                  PROPOSED),
        candidate("clk", "proposed, CLK inverter 1.24/0.74", PROPOSED | {"clk": (1.24, 0.74)}),
        candidate("clkpl", "proposed, clkpl inverter 0.64/0.42", PROPOSED | {"clkpl": (0.64, 0.42)}),
        candidate("clkpu", "proposed, clkpu inverter 1.24/0.74", PROPOSED | {"clkpu": (1.24, 0.74)}),
        candidate("mt", "proposed, mt inverter 1.24/0.74", PROPOSED | {"mt": (1.24, 0.74)}),
        candidate("tg", "proposed, TG 1.24/0.55", PROPOSED | {"tg": (1.24, 0.55)}),
        candidate("keeper", "proposed, keeper 0.42/0.42", PROPOSED | {"keeper": (0.42, 0.42)}),
        candidate("nand", "proposed, NAND 0.84/0.55", PROPOSED | {"nand": (0.84, 0.55)}),
        candidate("q", "proposed, Q 1.24/0.74", PROPOSED | {"q": (1.24, 0.74)}),
        candidate("qn", "proposed, Q_N 0.64/0.42", PROPOSED | {"qn": (0.64, 0.42)}),
        candidate("chosen", "proposed with the changes above that help", CHOSEN),
        candidate("chosen_qn", "chosen, Q_N kept at 1.12/0.55", CHOSEN | {"qn": (1.12, 0.55)}),
        candidate("chosen_nowiring", "chosen, no lumped wiring", CHOSEN, wiring_scale=0.0),
        candidate("chosen_wiring2", "chosen, lumped wiring doubled", CHOSEN, wiring_scale=2.0),
        candidate("qbuffer", "chosen, Q from sa by two inverters, NAND 0.42/0.42, buffer 1.12/0.74",
                  CHOSEN | {"nand": (0.42, 0.42), "buffer": (1.12, 0.74)}, QBUFFER),
        candidate("redrawn", f"schematic of {LAYOUTS['new']} with the same lumped wiring", {}, REDRAWN),
    ]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(title: str, corner, members: list[Member], stop: float, name: str) -> tuple[str, list[str]]:
    vdd = corner.vdd
    lines = [f"* {title}", *models(corner), f".option {OPTIONS}",
             *(f".include {member.netlist.resolve()}" for member in members), "Vss vss 0 0", "",
             f"* shared inputs, straight edges of {RAMP_20_80 * 1e12:g} ps from 20 to 80%",
             *(f"V{signal} {signal} 0 {function.pwl(signal, vdd)}" for signal in ("clk", "reset_b", "cws", "eqglb"))]

    # Each cell has a supply and a D source of its own, so that their
    # currents are the cell's alone.
    columns = ["v(clk)"]
    for member in members:
        tag = member.tag
        nets = {"D": f"d_{tag}", "CLK": "clk", "RESET_B": "reset_b", "Q": f"q_{tag}", "Q_N": f"q_n_{tag}",
                "VDD": f"vdd_{tag}", "VSS": "vss"}
        if not member.kit:
            nets |= {"CWS": "cws", "EQGLB": "eqglb"}
        lines += ["", f"* {member.about}", f"Vvdd_{tag} vdd_{tag} 0 {vdd:.6g}",
                  f"Vd_{tag} d_{tag} 0 {function.pwl('d', vdd)}",
                  instance(tag, member.cell, list(member.ports), **nets), f"Cload_{tag} q_{tag} 0 {LOAD:g}"]
        columns += [f"v(d_{tag})", f"v(q_{tag})", f"v(q_n_{tag})", f"i(vd_{tag})", f"i(vvdd_{tag})"]
        columns += [f"v(x{tag}.{net})" for net in member.probes.values()]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata {name}.txt {' '.join(columns)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def arrivals(time: np.ndarray, clk: np.ndarray, nodes: dict[str, np.ndarray], vdd: float, edge: int) -> dict:
    """When each node first crosses VDD/2 after CLK rises through it at the given edge, in s after CLK."""
    start, end = rising(edge) - function.ENERGY_WINDOW[0], falling(edge)
    clocks = crossings(*window(time, clk, start, end), vdd / 2, True)
    if len(clocks) != 1:
        raise StudyError(f"CLK rises through VDD/2 {len(clocks)} times at edge {edge}, expected once")
    found = {}
    for net, volts in nodes.items():
        times, values = window(time, volts, clocks[0], end)
        cross = crossings(times, values, vdd / 2, values[0] < vdd / 2)
        if not cross:
            raise StudyError(f"{net} does not cross VDD/2 after CLK at edge {edge}")
        found[net] = cross[0] - clocks[0]
    return found


def figures(found, member: Member, vdd: float, stop: float) -> dict:
    tag = member.tag
    time, clk = found.time, found["v(clk)"]
    q, d = found[f"v(q_{tag})"], found[f"v(d_{tag})"]
    judged = [sample for sample in samples(KIT if member.kit else CELL) if sample.time < stop]
    wrong = wrong_samples(time, q, found[f"v(q_n_{tag})"], judged, vdd, member.tag)
    supply, source = found[f"i(vvdd_{tag})"], found[f"i(vd_{tag})"]
    nodes = {role: found[f"v(x{tag}.{net})"] for role, net in member.probes.items()}
    nodes |= {"q": q, "q_n": found[f"v(q_n_{tag})"]}
    return {
        "errors": len(wrong),
        "samples": len(judged),
        "clk_q_rise_ps": clock_to_q(time, clk, q, vdd, DELAY_EDGES["rise"], True, tag) * 1e12,
        "clk_q_fall_ps": clock_to_q(time, clk, q, vdd, DELAY_EDGES["fall"], False, tag) * 1e12,
        "d_cap_ff": float(np.mean([d_capacitance(time, d, source, vdd, edge, tag)
                                   for edge in CHARGE_EDGES.values()])) * 1e15,
        "clk_rise_fj": float(np.mean([clock_energy(time, supply, vdd, rising(edge)) for edge in ENERGY_EDGES])) * 1e15,
        "clk_fall_fj": float(np.mean([clock_energy(time, supply, vdd, falling(edge)) for edge in ENERGY_EDGES])) * 1e15,
        "arrival_rise_ps": {net: value * 1e12 for net, value in
                            arrivals(time, clk, nodes, vdd, DELAY_EDGES["rise"]).items()},
        "arrival_fall_ps": {net: value * 1e12 for net, value in
                            arrivals(time, clk, nodes, vdd, DELAY_EDGES["fall"]).items()},
    }


def excess(cell: dict, kit: dict) -> float:
    """The worst share by which a CLK-to-Q figure lies over the kit's, over both edges and corners."""
    return max(cell[corner][key] / kit[corner][key] - 1 for corner in CORNERS
               for key in ("clk_q_rise_ps", "clk_q_fall_ps"))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_group(name: str, members: list[Member], corner, stop: float) -> dict:
    title = f"{CELL} CLK to Q study, {name}, at {corner.name}"
    text, columns = deck(title, corner, members, stop, name)
    started = clock.time()
    found = function.simulate(OUT / f"{name}_{corner.name}", name, text, columns, stop)
    print(f"{name} at {corner.name}: {clock.time() - started:.0f} s", file=sys.stderr, flush=True)
    return {member.tag: figures(found, member, corner.vdd, stop) for member in members}


def groups(members: list[Member], size: int) -> list[tuple[str, list[Member]]]:
    return [(f"sizing{index // size}", members[index:index + size]) for index in range(0, len(members), size)]


def summary(report: dict) -> list[str]:
    lines = [f"{'member':<16} {'tt rise':>8} {'tt fall':>8} {'ss rise':>8} {'ss fall':>8} {'D fF':>6} "
             f"{'E rise':>7} {'E fall':>7} {'excess':>7} {'wrong':>5}"]
    kit = report["members"].get("kit")
    for tag, entry in report["members"].items():
        tt, ss = entry["tt"], entry["ss"]
        share = f"{excess(entry, kit) * 100:6.1f}%" if kit else ""
        lines.append(f"{tag:<16} {tt['clk_q_rise_ps']:8.1f} {tt['clk_q_fall_ps']:8.1f} {ss['clk_q_rise_ps']:8.1f} "
                     f"{ss['clk_q_fall_ps']:8.1f} {tt['d_cap_ff']:6.2f} {tt['clk_rise_fj']:7.2f} "
                     f"{tt['clk_fall_fj']:7.2f} {share:>7} {tt['errors'] + ss['errors']:5d}")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--quick", action="store_true", help="stop after edge 6, for a sizing search")
    parser.add_argument("--only", nargs="*", default=None, help="candidate names")
    parser.add_argument("--no-old", action="store_true", help="leave out the layouts and the kit")
    parser.add_argument("--per-deck", type=int, default=6, help="candidates in one ngspice run")
    arguments = parser.parse_args()

    started = clock.time()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    corners = load_corners()
    stop = rising(6) if arguments.quick else function.stop()
    chosen = [member for member in candidates() if arguments.only is None or member.tag in arguments.only]
    if arguments.only and len(chosen) != len(arguments.only):
        raise StudyError(f"unknown candidate among {' '.join(arguments.only)}")

    batches = [] if arguments.no_old else [("old", layout_members("old") + kit_members()),
                                           ("new", layout_members("new"))]
    batches += groups(chosen, arguments.per_deck)
    tasks = [(name, members, corners[corner]) for name, members in batches for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as workers:
        futures = [workers.submit(run_group, name, members, corner, stop) for name, members, corner in tasks]
        results = [future.result() for future in futures]

    report = {"date": clock.strftime("%Y-%m-%d %H:%M UTC", clock.gmtime()), "commit": commit.stdout.strip(),
              "stop_ns": stop * 1e9, "runs": len(tasks), "members": {}, "nets": {}}
    for (name, members, corner), found in zip(tasks, results):
        for member in members:
            entry = report["members"].setdefault(member.tag, {"about": member.about, "probes": member.probes,
                                                              "widths_um": member.widths,
                                                              "wiring_ff": {net: value * 1e15 for net, value
                                                                            in member.wiring.items()}})
            entry[corner.name] = found[member.tag]
    if not arguments.no_old:
        layouts = [(tag, EXTRACTED / tag / f"{CELL}.spice", CELL) for tag in LAYOUTS]
        for tag, path, cell in [*layouts, ("kit", KIT_EXTRACTED, KIT)]:
            devices = read_devices(path, cell)
            capacitance, gates = net_capacitance(path, cell), gate_width(devices)
            report["nets"][tag] = {role: {"net": net, "wiring_ff": capacitance.get(net, 0.0) * 1e15,
                                          "gate_um": gates.get(net, 0.0)}
                                   for role, net in (q_path(devices) | {"clk": "clk", "d": "d", "q": "q"}).items()}
            report["nets"][f"{tag}_all_ff"] = {net: value * 1e15 for net, value in
                                               sorted(capacitance.items(), key=lambda item: -item[1])}
            report["nets"][f"{tag}_clock_ff"] = {pair: value * 1e15 for pair, value in
                                                 couplings(path, cell, clock_nets(devices)).items()}
    report["wall_s"] = clock.time() - started

    target = OUT / ("search.json" if arguments.quick else "results.json")
    target.write_text(json.dumps(report, indent=1) + "\n")
    print("\n".join(summary(report)))
    print(f"written {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, FunctionError) as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)
