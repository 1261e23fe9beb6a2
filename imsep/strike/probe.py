# ----------------------------------------------------------------------------
# probe.py                 Critical-charge strike probe in ngspice
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from imsep import spice
from imsep.characterise.config import Corner, load_corners
from imsep.characterise.decks import DeckError, netlist
from imsep.paths import ROOT, kit_root
from imsep.strike.charge import StrikeSpec, exp_sources

START = 0.5e-9
STOP  = 3.0e-9
STEP  = 2e-12

EXTRACTED = ROOT / "build" / "extracted"
PORTS     = ["A", "AD", "Y", "VDD", "VSS"]


class ProbeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners and states
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    name: str
    level: int
    junction: str


# A held-high Y is struck on the n+ drain of its off pull-down stack, a
# held-low Y on the p+ drain of its off pull-up stack.
STATES = {
    "high": State("high", 0, "n+"),
    "low":  State("low",  1, "p+"),
}


def corner(name: str) -> Corner:
    corners = load_corners()
    if name not in corners:
        raise ProbeError(f"no corner {name!r}, only {', '.join(corners)}")
    return corners[name]


def upset(junction: str, extreme: float, vdd: float) -> bool:
    if junction == "n+":
        return extreme < vdd / 2
    if junction == "p+":
        return extreme > vdd / 2
    raise ProbeError(f"no junction {junction!r}, only n+ or p+")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def models(point: Corner) -> list[str]:
    library = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise ProbeError(f"kit model library {library} is missing")
    return [f".lib {library} mos_{point.process}", f".temp {point.temp:g}"]


def extracted(cell: str) -> Path:
    try:
        path, ports = netlist(cell, EXTRACTED)
    except DeckError as error:
        raise ProbeError(str(error)) from error
    if ports != PORTS:
        raise ProbeError(f"{path}: {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return path


def cell_circuit(cell: str, point: Corner, state: State) -> list[str]:
    level = "vdd" if state.level else "vss"
    return [
        f".include {extracted(cell)}",
        f"Vdd vdd 0 {point.vdd:g}",
        "Vss vss 0 0",
        f"Va  a  {level} 0",
        f"Vad ad {level} 0",
        f"Xcell a ad y vdd vss {cell}",
    ]


def strike_deck(title: str, header: list[str], circuit: list[str], node: str, junction: str,
                vdd: float, spec: StrikeSpec) -> str:
    # The struck n+ drain sinks current from the node to vss, the p+ drain
    # sources it from vdd into the node.
    if junction == "n+":
        source, sink, extreme, beyond = node, "vss", "min", "<"
    elif junction == "p+":
        source, sink, extreme, beyond = "vdd", node, "max", ">"
    else:
        raise ProbeError(f"no junction {junction!r}, only n+ or p+")

    # ngspice returns 0 rather than failing when a measure window lies past
    # the end of the transient, so the window is checked here.
    if not 0 < START < STOP:
        raise ProbeError(f"strike at {START} s lies outside the transient to {STOP} s")

    measure = f"meas tran vext {extreme} v({node}) from={START:g} to={STOP:g}"
    transient = f"tran {STEP:g} {STOP:g} 0 {STEP:g}"
    lines = [
        f"* {title}",
        *header,
        ".option seed=1",
        *circuit,
        ".param strike_q=0",
        *exp_sources("strike", source, sink, "strike_q", START, spec.tau_alpha, spec.tau_beta),
        "",
        ".control",
        "",
        "* design charge",
        f"alterparam strike_q = {spec.design_charge:.9g}",
        "reset",
        transient,
        measure,
        f'echo "DESIGN Q {spec.design_charge:.9g} VEXT $&vext"',
        "destroy all",
        "",
        # Every bisection step runs in this one process, as a foreach loop
        # of alterparam and reset that the control script decides. Python
        # checks each decision again from the echoed steps.
        "* geometric bisection",
        f"set low = {spec.bisection_low_fc * 1e-15:.9g}",
        f"set high = {spec.bisection_high_fc * 1e-15:.9g}",
        f"foreach n {' '.join(str(n) for n in range(1, spec.bisection_steps + 1))}",
        "  let q = sqrt($low * $high)",
        "  alterparam strike_q = $&q",
        "  reset",
        f"  {transient}",
        f"  {measure}",
        '  echo "STEP $n Q $&q VEXT $&vext"',
        f"  if vext {beyond} {vdd / 2:.9g}",
        '    set high = "$&q"',
        "  else",
        '    set low = "$&q"',
        "  end",
        "  destroy all",
        "end",
        'echo "BRACKET $low $high"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_deck(cell: str, point: Corner) -> str:
    """Y of one instance per state forced to VDD/2, to read the holding stack's current."""
    lines = [
        f"* {cell} holding current at {point.name}",
        *models(point),
        ".option seed=1",
        f".include {extracted(cell)}",
        f"Vdd vdd 0 {point.vdd:g}",
        "Vss vss 0 0",
        f"Xhigh vss vss y_high vdd vss {cell}",
        f"Xlow  vdd vdd y_low  vdd vss {cell}",
        f"Vforce_high y_high 0 {point.vdd / 2:g}",
        f"Vforce_low  y_low  0 {point.vdd / 2:g}",
        "",
        ".control",
        "op",
        "let hold_high = vforce_high#branch",
        "let hold_low = vforce_low#branch",
        'echo "HOLD high $&hold_high"',
        'echo "HOLD low $&hold_low"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def run(folder: Path, name: str, deck: str) -> str:
    """Run one deck in its own folder. Returns stdout followed by stderr."""
    try:
        return spice.run(folder, name, deck)
    except spice.SpiceError as error:
        raise ProbeError(str(error)) from error


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TAGS = {
    "DESIGN":  re.compile(rf"DESIGN Q ({NUMBER}) VEXT ({NUMBER})"),
    "STEP":    re.compile(rf"STEP (\d+) Q ({NUMBER}) VEXT ({NUMBER})"),
    "BRACKET": re.compile(rf"BRACKET ({NUMBER}) ({NUMBER})"),
    "HOLD":    re.compile(rf"HOLD (high|low) ({NUMBER})"),
}


def number(text: str) -> float:
    if not re.fullmatch(NUMBER, text):
        raise ProbeError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ProbeError(f"not a finite number: {text!r}")
    return value


def tagged(text: str) -> dict[str, list[tuple[str, ...]]]:
    """Tagged lines of a log by tag. Any error line, failed measure or garbled tagged line raises."""
    try:
        spice.check(text)
    except spice.SpiceError as error:
        raise ProbeError(str(error)) from error
    found = {tag: [] for tag in TAGS}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in TAGS:
            match = TAGS[words[0]].fullmatch(line.strip())
            if not match:
                raise ProbeError(f"garbled line in ngspice output: {line.strip()!r}")
            found[words[0]].append(match.groups())
    return found


@dataclass(frozen=True)
class Parsed:
    design_charge: float
    design_extreme: float
    steps: list[tuple[float, float]]
    bracket: tuple[float, float]


def parse_strike(text: str, steps: int) -> Parsed:
    found = tagged(text)
    if len(found["DESIGN"]) != 1:
        raise ProbeError(f"expected one design-charge line, found {len(found['DESIGN'])}")
    if len(found["BRACKET"]) != 1:
        raise ProbeError(f"expected one bracket line, found {len(found['BRACKET'])}")
    if [int(n) for n, _, _ in found["STEP"]] != list(range(1, steps + 1)):
        raise ProbeError(f"expected bisection steps 1 to {steps}, found {[n for n, _, _ in found['STEP']]}")
    charge, extreme = map(number, found["DESIGN"][0])
    return Parsed(
        design_charge=charge,
        design_extreme=extreme,
        steps=[(number(q), number(v)) for _, q, v in found["STEP"]],
        bracket=tuple(map(number, found["BRACKET"][0])),
    )


def parse_hold(text: str) -> dict[str, float]:
    found = tagged(text)
    states = [state for state, _ in found["HOLD"]]
    if sorted(states) != ["high", "low"]:
        raise ProbeError(f"expected one holding current per state, found {states}")
    return {state: number(value) for state, value in found["HOLD"]}


# ----------------------------------------------------------------------------
# Bisection and verdicts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bracket:
    """The critical charge lies in (low, high], in C."""

    low: float
    high: float
    held: bool
    upset: bool


def bisect(steps: list[tuple[float, float]], junction: str, vdd: float, spec: StrikeSpec) -> Bracket:
    low, high = spec.bisection_low_fc * 1e-15, spec.bisection_high_fc * 1e-15
    held = hit = False
    if len(steps) != spec.bisection_steps:
        raise ProbeError(f"{len(steps)} bisection steps, expected {spec.bisection_steps}")
    for index, (charge, extreme) in enumerate(steps, 1):
        middle = math.sqrt(low * high)

        # Echoed charges carry six digits
        if abs(charge / middle - 1) > 1e-5:
            raise ProbeError(f"step {index} struck {charge:.6g} C, the bisection called for {middle:.6g} C")
        if upset(junction, extreme, vdd):
            high, hit = charge, True
        else:
            low, held = charge, True
    return Bracket(low, high, held, hit)


@dataclass(frozen=True)
class StrikeResult:
    junction: str
    vdd: float
    design_charge: float
    design_extreme: float
    design_upset: bool
    bracket: Bracket
    steps: list[tuple[float, float]]


def evaluate(parsed: Parsed, junction: str, vdd: float, spec: StrikeSpec) -> StrikeResult:
    if abs(parsed.design_charge / spec.design_charge - 1) > 1e-6:
        raise ProbeError(f"design strike of {parsed.design_charge:.6g} C, expected {spec.design_charge:.6g} C")
    bracket = bisect(parsed.steps, junction, vdd, spec)
    for mine, theirs in zip((bracket.low, bracket.high), parsed.bracket):
        if abs(theirs / mine - 1) > 1e-5:
            raise ProbeError(f"ngspice bracket {parsed.bracket} differs from the steps' ({bracket.low:.6g}, {bracket.high:.6g})")
    return StrikeResult(junction, vdd, parsed.design_charge, parsed.design_extreme,
                        upset(junction, parsed.design_extreme, vdd), bracket, parsed.steps)


def holds(result: StrikeResult, limit: float) -> bool:
    """True when the critical charge lies above the limit (C)."""
    bracket = result.bracket
    verdicts = set()
    if bracket.upset and bracket.high <= limit:
        verdicts.add(False)
    if bracket.held and bracket.low >= limit:
        verdicts.add(True)
    if abs(result.design_charge / limit - 1) <= 1e-6:
        verdicts.add(not result.design_upset)
    if not verdicts:
        raise ProbeError(f"neither the bracket ({bracket.low:.4g}, {bracket.high:.4g}] nor a strike at {limit:.4g} C decides")
    if len(verdicts) > 1:
        raise ProbeError(f"strike at {limit:.4g} C and the bracket ({bracket.low:.4g}, {bracket.high:.4g}] disagree, "
                         "so the response is not monotonic in charge")
    return verdicts.pop()


def least(results: dict[str, StrikeResult]) -> str:
    """The state of least critical charge, by the upper end of its bracket and then the lower."""
    if not results:
        raise ProbeError("no states to choose from")
    return min(results, key=lambda state: (results[state].bracket.high, results[state].bracket.low))


def probe(folder: Path, name: str, title: str, header: list[str], circuit: list[str], node: str,
          junction: str, vdd: float, spec: StrikeSpec) -> StrikeResult:
    text = run(folder, name, strike_deck(title, header, circuit, node, junction, vdd, spec))
    return evaluate(parse_strike(text, spec.bisection_steps), junction, vdd, spec)


def probe_cell(folder: Path, cell: str, corner_name: str, state_name: str, spec: StrikeSpec) -> StrikeResult:
    point, state = corner(corner_name), STATES[state_name]
    title = f"{cell} strike on Y held {state.name} at {point.name}"
    return probe(folder, "strike", title, models(point), cell_circuit(cell, point, state), "y",
                 state.junction, point.vdd, spec)


def hold_current(folder: Path, cell: str, corner_name: str) -> dict[str, float]:
    """Magnitude of the current (A) the holding stack drives through Y at VDD/2, by state."""
    found = parse_hold(run(folder, "hold", hold_deck(cell, corner(corner_name))))

    # The branch current enters the forcing source at Y, so a pull-up
    # holding Y high reads positive and a pull-down negative.
    if not (found["high"] > 0 > found["low"]):
        raise ProbeError(f"holding currents of {cell} at {corner_name} have the wrong sense: {found}")
    return {state: abs(value) for state, value in found.items()}


def wiring_capacitance(cell: str, node: str = "Y") -> float:
    """Sum (F) of the extracted wiring capacitors on one node of a cell."""
    total, found = 0.0, False
    for line in extracted(cell).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise ProbeError(f"{cell}: capacitor line not understood: {line.strip()}")
        if node in words[1:3]:
            total += number(words[3])
            found = True
    if not found:
        raise ProbeError(f"{cell}: no extracted capacitor on {node}")
    return total
