# ----------------------------------------------------------------------------
# hold.py                  CWSP element hold through an A glitch
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from imsep.strike.delta import (RAMP_20_80, SETTLE, DeltaError, Waveforms, check_ports, command, control, delay,
                                glitch_width, head, instance, on_rail, simulate)

ELEMENTS       = {"1": "imsep_cwsp_1", "2": "imsep_cwsp_2"}
STATES         = ["high", "low"]

STEP_FALL      = 1e-9
STEP_RISE      = 3e-9
GLITCH_ONSET   = 1.5e-9
STOP           = 5e-9

RUNS           = 4
WIDTH_SLACK    = 0.5e-12

CELLS = ("imsep_cwsp_1", "imsep_cwsp_2", "imsep_dly_1", "sg13g2_inv_4", "sg13g2_xnor2_1")


class HoldError(DeltaError):
    pass


@dataclass(frozen=True)
class Step:
    rise: float
    fall: float
    star_fall: float
    star_rise: float


@dataclass(frozen=True)
class Held:
    width: float
    droop_pct: float


# ----------------------------------------------------------------------------
# Glitch targets
# ----------------------------------------------------------------------------

def targets(steps: dict[str, Step]) -> dict[tuple[str, str], float]:
    """Width (s) at A of each glitch that the element must hold Y through."""
    found = {}
    for index in ELEMENTS:
        # Y held high has A low, so its glitch opens with a rise of A
        found[index, "high"] = steps[index].rise
        found[index, "low"] = steps[index].fall
    return found


def first_input(state: str, width: float, step: Step) -> float:
    """Input pulse (s) at the P* inverter that should give a glitch of width at A."""
    # A rises one P* rise delay after the input falls and falls one P* fall
    # delay after it rises back, so a high glitch on A gains their difference.
    offset = step.star_fall - step.star_rise
    return width - offset if state == "high" else width + offset


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def step_nodes(index: str) -> list[str]:
    return [f"in_{index}_step", f"a_{index}_step", f"ad_{index}_step"]


def held_nodes(index: str, state: str) -> list[str]:
    return [f"a_{index}_{state}", f"ad_{index}_{state}", f"y_{index}_{state}"]


def nodes(held: bool) -> list[str]:
    found = [node for index in ELEMENTS for node in step_nodes(index)]
    if held:
        found += [node for index in ELEMENTS for state in STATES for node in held_nodes(index, state)]
    return found


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def step_source(vdd: float) -> str:
    ramp = RAMP_20_80 / 0.6
    return pwl([(0, 0), (STEP_FALL, 0), (STEP_FALL + ramp, vdd), (STEP_RISE, vdd), (STEP_RISE + ramp, 0)])


def glitch_source(vdd: float, state: str, width: float) -> str:
    """Input of the P* inverter, pulsed away from its rest level for width (s) at 50%."""
    ramp = RAMP_20_80 / 0.6
    if width <= ramp:
        raise HoldError(f"input pulse of {width * 1e12:.1f} ps is no longer than its {ramp * 1e12:.1f} ps edge")
    rest, pulse = (vdd, 0.0) if state == "high" else (0.0, vdd)
    start = GLITCH_ONSET
    return pwl([(0, rest), (start, rest), (start + ramp, pulse), (start + width, pulse),
                (start + width + ramp, rest)])


def assembly(ports: dict[str, list[str]], cell: str, tag: str, source: str) -> list[str]:
    net = {name: f"{name}_{tag}" for name in ("in", "a", "ad", "y", "cw")}
    return [
        f"Vin_{tag} {net['in']} 0 {source}",
        instance(f"star_{tag}", "sg13g2_inv_4", ports["sg13g2_inv_4"],
                 A=net["in"], Y=net["a"], VDD="vdd", VSS="vss"),
        instance(f"delay_{tag}", "imsep_dly_1", ports["imsep_dly_1"],
                 A=net["a"], X=net["ad"], VDD="vdd", VSS="vss"),
        instance(f"cwsp_{tag}", cell, ports[cell],
                 A=net["a"], AD=net["ad"], Y=net["y"], VDD="vdd", VSS="vss"),
        instance(f"load_{tag}", "sg13g2_xnor2_1", ports["sg13g2_xnor2_1"],
                 A=net["y"], B="vss", Y=net["cw"], VDD="vdd", VSS="vss"),
    ]


def deck(title: str, name: str, header: Path, netlist: Path, vdd: float,
         inputs: dict[tuple[str, str], float] | None) -> str:
    """Step copies of every element, and its held copies when inputs gives their pulses."""
    ports = check_ports(netlist, CELLS)
    lines = head(title, header, netlist, vdd)
    for index, cell in ELEMENTS.items():
        lines += ["", f"* {cell}, full step for the imsep_dly_1 delays",
                  *assembly(ports, cell, f"{index}_step", step_source(vdd))]
        if inputs is None:
            continue
        for state in STATES:
            lines += ["", f"* {cell}, Y held {state}",
                      *assembly(ports, cell, f"{index}_{state}", glitch_source(vdd, state, inputs[index, state]))]
    lines += ["", *control(name, nodes(inputs is not None), STOP)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def step(found: Waveforms, vdd: float, index: str) -> Step:
    """imsep_dly_1 delays from A to X, and P* delays from its input to A."""
    time = found.time
    source, a, ad = (found[node] for node in step_nodes(index))
    cell = ELEMENTS[index]
    names = (f"A of {cell} (imsep_dly_1 A)", f"AD of {cell} (imsep_dly_1 X)")
    rise = delay(time, a, ad, vdd, True, names)
    fall = delay(time, a, ad, vdd, False, names)

    # The P* output falls while its input rises, so the input is compared
    # upside down to find both edges with one sense.
    upside_down = (f"P* input of {cell}, inverted", f"A of {cell}")
    star_fall = delay(time, vdd - source, a, vdd, False, upside_down)
    star_rise = delay(time, vdd - source, a, vdd, True, upside_down)

    # rails around the edges
    for voltage, name in zip((a, ad), names):
        on_rail(time, voltage, vdd, vdd, 0.0, STEP_FALL, f"{name} before the falling edge")
        on_rail(time, voltage, 0.0, vdd, STEP_RISE - SETTLE, STEP_RISE, f"{name} before the rising edge")
        on_rail(time, voltage, vdd, vdd, time[-1] - SETTLE, time[-1], f"{name} at the end of the run")
    return Step(rise, fall, star_fall, star_rise)


def droop(time: np.ndarray, voltage: np.ndarray, rail: float, vdd: float, onset: float,
          name: str = "node") -> float:
    """Largest deviation from rail after onset, in percent of VDD."""
    if rail not in (0.0, vdd):
        raise HoldError(f"{name}: rail {rail:g} V is neither 0 nor VDD {vdd:g} V")
    on_rail(time, voltage, rail, vdd, onset - SETTLE, onset, f"{name} before the glitch")
    after = time >= onset
    return float(np.max(np.abs(voltage[after] - rail))) / vdd * 100


def held(found: Waveforms, vdd: float, index: str, state: str) -> Held:
    time = found.time
    a, ad, y = (found[node] for node in held_nodes(index, state))
    cell = ELEMENTS[index]
    rail = 0.0 if state == "high" else vdd
    width = glitch_width(time, a, rail, vdd, GLITCH_ONSET, f"A of {cell} with Y held {state}", "glitch")
    if width <= 0:
        raise HoldError(f"A of {cell} with Y held {state} never reaches VDD/2")
    on_rail(time, ad, rail, vdd, 0.0, GLITCH_ONSET, f"AD of {cell} with Y held {state} before the glitch")
    on_rail(time, ad, rail, vdd, time[-1] - SETTLE, time[-1],
            f"AD of {cell} with Y held {state} at the end of the run")
    return Held(width, droop(time, y, vdd - rail, vdd, GLITCH_ONSET, f"Y of {cell} held {state}"))


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    steps: dict[str, Step]
    inputs: dict[tuple[str, str], float]
    targets: dict[tuple[str, str], float]
    held: dict[tuple[str, str], Held]
    runs: int


def calibrate(folder: Path, header: Path, netlist: Path, vdd: float, where: str) -> Result:
    """Input pulses that give glitches at A within WIDTH_SLACK of their targets, in at most RUNS runs."""
    title = f"CWSP element held through an A glitch {where}"
    found = simulate(folder, "step", deck(title, "step", header, netlist, vdd, None), nodes(False), STOP)
    steps = {index: step(found, vdd, index) for index in ELEMENTS}
    inputs = {(index, state): first_input(state, width, steps[index])
              for (index, state), width in targets(steps).items()}

    for run in range(2, RUNS + 1):
        name = f"hold_{run}"
        found = simulate(folder, name, deck(title, name, header, netlist, vdd, inputs), nodes(True), STOP)
        steps = {index: step(found, vdd, index) for index in ELEMENTS}
        widths = targets(steps)
        measured = {key: held(found, vdd, *key) for key in inputs}
        misses = {key: widths[key] - measured[key].width for key in inputs}
        if all(abs(miss) <= WIDTH_SLACK for miss in misses.values()):
            return Result(steps, dict(inputs), widths, measured, run)
        inputs = {key: inputs[key] + misses[key] for key in inputs}

    worst = max(misses, key=lambda key: abs(misses[key]))
    raise HoldError(f"after {RUNS} runs the A glitch of {ELEMENTS[worst[0]]} with Y held {worst[1]} is "
                    f"{measured[worst].width * 1e12:.2f} ps against {widths[worst] * 1e12:.2f} ps, "
                    f"more than {WIDTH_SLACK * 1e12:g} ps off")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def droop_figures(droops: dict[tuple[str, str], float]) -> dict[str, float]:
    """Droop of each element in each state, and of its worse state."""
    found = {}
    for index in ELEMENTS:
        for state in STATES:
            found[f"droop_{index}_{state}_pct"] = droops[index, state]
        found[f"droop_{index}_pct"] = max(droops[index, state] for state in STATES)
    return found


def figures(result: Result) -> dict[str, float]:
    found = droop_figures({key: measured.droop_pct for key, measured in result.held.items()})
    for index in ELEMENTS:
        found[f"delay_{index}_rise_ps"] = result.steps[index].rise * 1e12
        found[f"delay_{index}_fall_ps"] = result.steps[index].fall * 1e12
        for state in STATES:
            found[f"width_{index}_{state}_ps"] = result.held[index, state].width * 1e12
            found[f"input_{index}_{state}_ps"] = result.inputs[index, state] * 1e12
    found["runs"] = result.runs
    return found


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------

def main() -> int:
    def work(bench):
        where = f"at {bench.corner}, {bench.vdd:g} V, {bench.temp} C"
        return figures(calibrate(bench.folder, bench.header, bench.netlist, bench.vdd, where))

    return command("cwsp_hold", work)


if __name__ == "__main__":
    sys.exit(main())
