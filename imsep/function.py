# ----------------------------------------------------------------------------
# function.py              Recompute flip-flop function beside sg13g2_dfrbp_1
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from imsep.characterise.decks import OPTIONS
from imsep.strike import delta
from imsep.strike.delta import (RAMP_20_80, STEP, DeltaError, Waveforms, command, crossings, instance, read_vectors,
                               subcircuit_ports, waveforms)

CELL           = "imsep_rdff_1"
KIT            = "sg13g2_dfrbp_1"
TAGS           = {CELL: "rdff", KIT: "kit"}
PORTS = {
    CELL: ["D", "CWS", "EQGLB", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS"],
    KIT:  ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
}

# Clock, inputs and samples
PERIOD         = 4e-9
FIRST_EDGE     = 2e-9
INPUT_LEAD     = 1.5e-9
SAMPLE_LEAD    = 0.25e-9
LOAD           = 8e-15
LEVEL_SHARE    = 0.10

# CWS moves in the high phase, a period less INPUT_LEAD ahead of D, so that
# no CWS edge falls in the window of a D charge.
CWS_LEAD       = 3e-9

# Windows before and after their edge
CHARGE_WINDOW  = (0.1e-9, 1.2e-9)
ENERGY_WINDOW  = (0.1e-9, 1.5e-9)
QUIET          = 0.3e-9
SWING_SHARE    = 0.9


class FunctionError(DeltaError):
    pass


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cycle:
    d: int
    cws: int
    eqglb: int


# D, CWS and EQGLB as each rising CLK edge finds them
SEQUENCE = tuple(Cycle(*row) for row in (
    # D path, CWS opposite
    (0, 1, 1), (1, 0, 1), (1, 0, 1), (1, 0, 1), (0, 1, 1),
    (0, 1, 1), (0, 1, 1), (1, 0, 1), (0, 1, 1), (1, 0, 1),
    # CWS path, D opposite
    (1, 0, 0), (0, 1, 0), (0, 1, 0), (1, 0, 0), (0, 1, 0), (1, 0, 0),
    # reset with D high
    (1, 0, 1), (1, 0, 1), (1, 0, 1), (1, 0, 1), (1, 0, 1), (1, 0, 1), (0, 1, 1),
))

# RESET_B changes a quarter period after ("high") or before ("low") a rising edge
RESETS = (
    (16, "high", 0),
    (18, "low",  1),
    (20, "low",  0),
    (20, "high", 1),
)

# Q rises at the first edge and falls at the second
DELAY_EDGES    = {"rise": 1, "fall": 4}

# D moves with CLK low before these edges
CHARGE_EDGES   = {"rise": 1, "fall": 4}

# D held at 1, then at 0, from one period before these edges to one after
ENERGY_EDGES   = (2, 5)

# The capture of each cell at a rising edge
CAPTURE = {
    CELL: lambda cycle: cycle.d if cycle.eqglb else cycle.cws,
    KIT:  lambda cycle: cycle.d,
}


def rising(edge: int) -> float:
    return FIRST_EDGE + edge * PERIOD


def falling(edge: int) -> float:
    return rising(edge) + PERIOD / 2


def stop() -> float:
    return rising(len(SEQUENCE))


def ramp() -> float:
    return RAMP_20_80 / 0.6


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

SIGNALS = ("clk", "d", "cws", "eqglb", "reset_b")


def initial() -> dict[str, int]:
    first = SEQUENCE[0]
    return {"clk": 0, "d": first.d, "cws": first.cws, "eqglb": first.eqglb, "reset_b": 1}


def reset_time(edge: int, phase: str) -> float:
    if phase not in ("high", "low"):
        raise FunctionError(f"RESET_B change at edge {edge}: phase {phase!r} is neither high nor low")
    return rising(edge) + (PERIOD if phase == "high" else -PERIOD) / 4


def changes() -> dict[str, list[tuple[float, int]]]:
    """Each signal's level changes, as (start of its edge, new level), in time order."""
    found = {name: [] for name in SIGNALS}
    for edge, cycle in enumerate(SEQUENCE):
        found["clk"] += [(rising(edge), 1), (falling(edge), 0)]
        found["d"].append((rising(edge) - INPUT_LEAD, cycle.d))
        found["eqglb"].append((rising(edge) - INPUT_LEAD, cycle.eqglb))
        found["cws"].append((rising(edge) - CWS_LEAD, cycle.cws))
    found["reset_b"] = [(reset_time(edge, phase), level) for edge, phase, level in RESETS]

    kept = {}
    for name, steps in found.items():
        now, kept[name] = initial()[name], []
        for time, new in sorted(steps):
            if new != now:
                kept[name].append((time, new))
                now = new
    return kept


def pwl(name: str, vdd: float) -> str:
    level = initial()[name]
    points = [(0.0, level)]
    for time, new in changes()[name]:
        if time < points[-1][0] + ramp():
            raise FunctionError(f"{name} changes at {time * 1e9:.3f} ns, before its edge at "
                                f"{points[-1][0] * 1e9:.3f} ns has ended")
        points += [(time, level), (time + ramp(), new)]
        level = new
    return "PWL(" + " ".join(f"{time:.12g} {value * vdd:.6g}" for time, value in points) + ")"


def level(name: str, time: float) -> int:
    found = initial()[name]
    for start, new in changes()[name]:
        if start <= time:
            found = new
    return found


# ----------------------------------------------------------------------------
# Expected states
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    time: float
    level: int
    edge: int
    eqglb: int


def expected(capture) -> list[Sample]:
    """Q before each rising edge after the first, with RESET_B clearing it at once."""
    events = [(rising(edge), "edge", edge) for edge in range(len(SEQUENCE))]
    events += [(time, "reset_b", new) for time, new in changes()["reset_b"]]
    events += [(rising(edge) - SAMPLE_LEAD, "sample", edge) for edge in range(1, len(SEQUENCE) + 1)]

    state, reset_b, last, found = None, initial()["reset_b"], None, []
    for time, kind, value in sorted(events):
        if kind == "reset_b":
            reset_b = value
            if not reset_b:
                state = 0
        elif kind == "edge":
            state = capture(SEQUENCE[value]) if reset_b else 0
            last = value
        else:
            found.append(Sample(time, state, last, SEQUENCE[last].eqglb))
    return found


def samples(cell: str) -> list[Sample]:
    """The samples judged for a cell: all for imsep_rdff_1, the D path alone for the kit."""
    found = expected(CAPTURE[cell])
    return found if cell == CELL else [sample for sample in found if sample.eqglb]


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def columns() -> list[str]:
    names = ["v(clk)"]
    for tag in TAGS.values():
        names += [f"v(d_{tag})", f"v(q_{tag})", f"v(q_n_{tag})", f"i(vd_{tag})", f"i(vvdd_{tag})"]
    return names


def read_columns(path: Path, names: list[str], stop: float) -> Waveforms:
    """The vectors that wrdata wrote, by their full names."""
    return read_vectors(path, names, names, stop, FunctionError)


def results(text: str, path: Path, names: list[str], stop: float) -> Waveforms:
    return waveforms(text, path, names, stop, read_columns, FunctionError)


def simulate(folder: Path, name: str, deck: str, names: list[str], stop: float) -> Waveforms:
    return delta.simulate(folder, name, deck, names, stop, read_columns, FunctionError)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def check_ports(netlist: Path) -> dict[str, list[str]]:
    found = subcircuit_ports(netlist)
    for cell, ports in PORTS.items():
        if cell not in found:
            raise FunctionError(f"{netlist} defines no {cell}")
        if sorted(port.upper() for port in found[cell]) != sorted(ports):
            raise FunctionError(f"{netlist}: {cell} has ports {' '.join(found[cell])}, expected {' '.join(ports)}")
    return {cell: found[cell] for cell in PORTS}


def deck(title: str, name: str, header: Path, netlist: Path, vdd: float) -> str:
    ports = check_ports(netlist)
    lines = [
        f"* {title}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".option {OPTIONS}",
        "Vss vss 0 0",
        "",
        f"* shared inputs, straight edges of {RAMP_20_80 * 1e12:g} ps from 20 to 80%",
        *(f"V{signal} {signal} 0 {pwl(signal, vdd)}" for signal in ("clk", "reset_b", "cws", "eqglb")),
    ]

    # Each cell has a D source and a supply of its own, so that their
    # currents are the cell's alone.
    for cell, tag in TAGS.items():
        nets = {"D": f"d_{tag}", "CLK": "clk", "RESET_B": "reset_b", "Q": f"q_{tag}", "Q_N": f"q_n_{tag}",
                "VDD": f"vdd_{tag}", "VSS": "vss"}
        if cell == CELL:
            nets |= {"CWS": "cws", "EQGLB": "eqglb"}
        lines += [
            "",
            f"* {cell}",
            f"Vvdd_{tag} vdd_{tag} 0 {vdd:.6g}",
            f"Vd_{tag} d_{tag} 0 {pwl('d', vdd)}",
            instance(tag, cell, ports[cell], **nets),
            f"Cload_{tag} q_{tag} 0 {LOAD:g}",
        ]

    # wrdata's default of nine digits repeats the times of the femtosecond
    # steps that ngspice takes at a sharp edge, so fifteen are written.
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"tran {STEP:g} {stop():g} 0 {STEP:g}",
        f"wrdata {name}.txt {' '.join(columns())}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def window(time: np.ndarray, values: np.ndarray, start: float, end: float) -> tuple[np.ndarray, np.ndarray]:
    """The points between start and end, with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise FunctionError(f"window {start:.4g} s to {end:.4g} s lies outside the run, "
                            f"{time[0]:.4g} s to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def integral(time: np.ndarray, values: np.ndarray, start: float, end: float) -> float:
    t, v = window(time, values, start, end)
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)))


def wrong_samples(time: np.ndarray, q: np.ndarray, q_n: np.ndarray, judged: list[Sample], vdd: float,
                  name: str) -> list[str]:
    """One line for each of Q and Q_N that lies more than LEVEL_SHARE of VDD from its rail."""
    found = []
    for sample in judged:
        if not time[0] <= sample.time <= time[-1]:
            raise FunctionError(f"{name}: sample at {sample.time:.4g} s lies outside the run")
        for pin, volts, high in (("Q", q, sample.level), ("Q_N", q_n, 1 - sample.level)):
            value = float(np.interp(sample.time, time, volts))
            rail = vdd * high

            # A level exactly LEVEL_SHARE from its rail passes; the slack
            # only absorbs the rounding of VDD times the share.
            if abs(value - rail) > LEVEL_SHARE * vdd * (1 + 1e-9):
                found.append(f"{name} {pin} at {sample.time * 1e9:.3f} ns is {value:.3f} V, "
                             f"expected {rail:g} V (edge {sample.edge})")
    return found


def clock_to_q(time: np.ndarray, clk: np.ndarray, q: np.ndarray, vdd: float, edge: int, rising_q: bool,
               name: str) -> float:
    """From CLK to Q at VDD/2, in the high phase of the given edge."""
    start, end = rising(edge) - ENERGY_WINDOW[0], falling(edge)
    sense = "rising" if rising_q else "falling"
    clocks = crossings(*window(time, clk, start, end), vdd / 2, True)
    outputs = crossings(*window(time, q, start, end), vdd / 2, rising_q)
    if len(clocks) != 1:
        raise FunctionError(f"CLK rises through VDD/2 {len(clocks)} times at edge {edge}, expected once")
    if len(outputs) != 1:
        raise FunctionError(f"{name} Q has {len(outputs)} {sense} crossings of VDD/2 after edge {edge}, "
                            "expected one")
    if outputs[0] <= clocks[0]:
        raise FunctionError(f"{name} Q crosses VDD/2 {sense} at {outputs[0]:.4g} s, before CLK at {clocks[0]:.4g} s")
    return float(outputs[0] - clocks[0])


def d_capacitance(time: np.ndarray, d: np.ndarray, current: np.ndarray, vdd: float, edge: int,
                  name: str) -> float:
    """Charge from the D source over its edge before the given CLK edge, over the swing."""
    at = rising(edge) - INPUT_LEAD
    start, end = at - CHARGE_WINDOW[0], at + CHARGE_WINDOW[1]
    swing = float(np.diff(np.interp([start, end], time, d))[0])
    if abs(swing) < SWING_SHARE * vdd:
        raise FunctionError(f"{name} D moves {swing * 1e3:.0f} mV before edge {edge}, not a full edge")

    # ngspice counts a source's current through it from its positive node,
    # so charge delivered into the cell is the negative integral.
    capacitance = -integral(time, current, start, end) / swing
    if capacitance <= 0:
        raise FunctionError(f"{name} D takes {capacitance * 1e15:.3f} fF before edge {edge}, not a positive load")
    return capacitance


def clock_energy(time: np.ndarray, current: np.ndarray, vdd: float, at: float) -> float:
    """Supply energy over ENERGY_WINDOW around a CLK edge, less the standing current on both sides."""
    start, end = at - ENERGY_WINDOW[0], at + ENERGY_WINDOW[1]
    supplied = -vdd * integral(time, current, start, end)
    standing = -vdd * (integral(time, current, start - QUIET, start) + integral(time, current, end, end + QUIET))
    return supplied - standing / (2 * QUIET) * (end - start)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Measured:
    wrong: tuple[str, ...]
    clk_q_rise: float
    clk_q_fall: float
    d_cap_rise: float
    d_cap_fall: float
    clk_rise_energy: tuple[float, ...]
    clk_fall_energy: tuple[float, ...]


def measure_cell(found: Waveforms, vdd: float, cell: str) -> Measured:
    tag = TAGS[cell]
    time, clk = found.time, found["v(clk)"]
    q, d = found[f"v(q_{tag})"], found[f"v(d_{tag})"]
    wrong = wrong_samples(time, q, found[f"v(q_n_{tag})"], samples(cell), vdd, cell)
    try:
        supply, source = found[f"i(vvdd_{tag})"], found[f"i(vd_{tag})"]
        return Measured(
            wrong=tuple(wrong),
            clk_q_rise=clock_to_q(time, clk, q, vdd, DELAY_EDGES["rise"], True, cell),
            clk_q_fall=clock_to_q(time, clk, q, vdd, DELAY_EDGES["fall"], False, cell),
            d_cap_rise=d_capacitance(time, d, source, vdd, CHARGE_EDGES["rise"], cell),
            d_cap_fall=d_capacitance(time, d, source, vdd, CHARGE_EDGES["fall"], cell),
            clk_rise_energy=tuple(clock_energy(time, supply, vdd, rising(edge)) for edge in ENERGY_EDGES),
            clk_fall_energy=tuple(clock_energy(time, supply, vdd, falling(edge)) for edge in ENERGY_EDGES),
        )
    except FunctionError as error:
        raise FunctionError(f"{error}; {len(wrong)} samples of {cell} were wrong") from error


def figures(cell: Measured, kit: Measured) -> dict[str, float]:
    found = {"errors": len(cell.wrong), "kit_errors": len(kit.wrong)}
    for prefix, measured in (("", cell), ("kit_", kit)):
        found |= {
            f"{prefix}clk_q_rise_ps":   measured.clk_q_rise * 1e12,
            f"{prefix}clk_q_fall_ps":   measured.clk_q_fall * 1e12,
            f"{prefix}d_cap_ff":        (measured.d_cap_rise + measured.d_cap_fall) / 2 * 1e15,
            f"{prefix}clk_rise_fj":     float(np.mean(measured.clk_rise_energy)) * 1e15,
            f"{prefix}clk_fall_fj":     float(np.mean(measured.clk_fall_energy)) * 1e15,
        }
    return found


def measure(folder: Path, header: Path, netlist: Path, vdd: float, where: str) -> dict[str, float]:
    title = f"{CELL} beside {KIT} {where}"
    found = simulate(folder, "function", deck(title, "function", header, netlist, vdd), columns(), stop())
    cell, kit = measure_cell(found, vdd, CELL), measure_cell(found, vdd, KIT)
    for line in cell.wrong + kit.wrong:
        print(line, file=sys.stderr)
    return figures(cell, kit)


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------

def main() -> int:
    def work(bench):
        where = f"at {bench.corner}, {bench.vdd:g} V, {bench.temp} C"
        return measure(bench.folder, bench.header, bench.netlist, bench.vdd, where)

    return command("rdff_function", work)


if __name__ == "__main__":
    sys.exit(main())
