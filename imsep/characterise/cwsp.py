# ----------------------------------------------------------------------------
# cwsp.py                  Runs and tables of the CWSP element
# ----------------------------------------------------------------------------

import numpy as np

from imsep.characterise import measure
from imsep.characterise.config import Corner, Grid
from imsep.characterise.decks import EDGE, RELEASE, Bench, Point
from imsep.characterise.liberty import Cell, Pin, Power, Statetable, Table, Timing
from imsep.characterise.runner import RunError, Wave

INPUTS  = ("A", "AD")
OUTPUT  = "Y"
EDGES   = ("rise", "fall")
STATE   = "IQ"

# Y = !A while A and AD agree, and keeps its value while they differ
STATETABLE = Statetable("A AD", STATE, ("L L : - : H", "H H : - : L", "L H : - : N", "H L : - : N"))

# Largest current that the source on Y may still draw at the end of a float
# run. With A and AD apart only leakage and the charging of the middle nodes
# flow: at most 0.52 uA in the runs of both cells at commit 4c1a62f. A stack
# that drove Y would draw its drive current, near a milliampere.
FLOAT_CURRENT = 10e-6


class CwspError(RuntimeError):
    pass


def other(pin: str) -> str:
    return INPUTS[1 - INPUTS.index(pin)]


def level(edge: str) -> int:
    return int(edge == "rise")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def benches(cell: str, grid: Grid) -> list[Bench]:
    """Every run of one cell at one corner.

    enable: A and AD end equal, the output starts at the other rail. The
    inputs walk there from both low, as the output then holds high and the
    inner nodes carry the charge that this history leaves.
    toggle: one input moves so that A and AD differ, at a light load, for
    the input's own energy.
    float: the output driven by a source while A and AD differ, which must
    draw no drive current, as Y then holds its state.
    """
    table = tuple(Point(slew, load) for slew in grid.slews for load in grid.loads)
    light = tuple(Point(slew, grid.loads[grid.quick_load]) for slew in grid.slews)
    found = []
    for pin in INPUTS:
        for edge in EDGES:
            found.append(Bench(f"{pin}_enable_{edge}", cell, {pin: level(edge), other(pin): 1 - level(edge)},
                               pin, OUTPUT, table, pull=1 - level(edge), start={"A": 0, "AD": 0}))
            start = 1 - level(edge)
            found.append(Bench(f"{pin}_toggle_{edge}", cell, {pin: start, other(pin): start}, pin, OUTPUT, light))
    for state in ((0, 1), (1, 0)):
        for edge in EDGES:
            levels = dict(zip(INPUTS, state)) | {OUTPUT: 1 - level(edge)}
            found.append(Bench(f"float_{state[0]}{state[1]}_{edge}", cell, levels, OUTPUT, None,
                               (Point(grid.slews[grid.quick_slew], 0.0),)))
    return found


# With A and AD apart Y is left to its DC operating point, where its
# leakage balances, because a held Y drifts there long before a leakage
# figure matters (0.15 pF and a few nA give volts in about 100 us)
def leakage_states() -> list[dict]:
    return [{"A": 0, "AD": 0}, {"A": 1, "AD": 1}, {"A": 0, "AD": 1}, {"A": 1, "AD": 0}]


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def moved(bench: Bench) -> str:
    return "fall" if bench.levels[bench.moving] else "rise"


def charge(wave: Wave, pin: str) -> float:
    return measure.delivered(wave.time, wave[f"i(v{pin.lower()})"], start=RELEASE[1])


def supply(wave: Wave, vdd: float) -> float:
    return vdd * measure.delivered(wave.time, wave["i(vvdd)"], start=RELEASE[1])


def enabled(bench: Bench, point: Point, wave: Wave, corner: Corner, grid: Grid) -> dict:
    """Delay, slew and internal energy of an output edge that an input enables."""
    edge = "rise" if bench.pull == 0 else "fall"
    vdd, output = corner.vdd, wave[f"v({OUTPUT.lower()})"]
    measure.settled(wave.time, output, vdd * level(edge), vdd)
    energy = supply(wave, vdd) - (point.load * vdd ** 2 if edge == "rise" else 0.0)
    return {"delay": measure.delay(wave.time, wave[f"v({bench.moving.lower()})"], output, vdd, moved(bench), edge, grid.delay_pct),
            "slew": measure.slew(wave.time, output, vdd, edge, grid.slew_lower_pct, grid.slew_upper_pct),
            "energy": energy}


def floated(wave: Wave) -> float:
    """Current that a source moving Y still draws at the end, with A and AD
    apart; raises unless Y is left to hold its state."""
    standing = wave[f"i(v{OUTPUT.lower()})"][-1]
    if not abs(standing) <= FLOAT_CURRENT:
        raise CwspError(f"{OUTPUT} still draws {standing:.3g} A at the end, more than "
                        f"{FLOAT_CURRENT:g} A, so it is driven and does not hold its state")
    return float(abs(standing))


def toggled(bench: Bench, wave: Wave, corner: Corner) -> float:
    """Supply energy of an input move that leaves the output standing."""
    output = wave[f"v({OUTPUT.lower()})"]
    start = output[wave.time <= EDGE][-1]
    if (start > corner.vdd / 2) != (output[-1] > corner.vdd / 2):
        raise CwspError(f"{OUTPUT} moves from {start:.3g} V to {output[-1]:.3g} V, past half the supply")
    return supply(wave, corner.vdd)


# ----------------------------------------------------------------------------
# Cell model
# ----------------------------------------------------------------------------

def model(cell: str, area: float, runs: dict, leakage: list, corner: Corner, grid: Grid) -> Cell:
    """runs maps each bench name to (bench, waves)."""
    shape = (len(grid.slews), len(grid.loads))
    slew_at, load_at = grid.quick_slew, grid.quick_load

    def each(name, figure):
        try:
            if name not in runs:
                raise CwspError("no run")
            bench, waves = runs[name]
            if len(waves) != len(bench.points):
                raise CwspError(f"{len(waves)} waves for {len(bench.points)} points")
            return [figure(bench, point, wave) for point, wave in zip(bench.points, waves)]
        except (measure.MeasureError, RunError, CwspError, KeyError) as error:
            raise CwspError(f"{cell} at {corner.name}, {name}: {error}") from error

    enables = {(pin, edge): each(f"{pin}_enable_{edge}", lambda b, p, w: enabled(b, p, w, corner, grid))
               for pin in INPUTS for edge in EDGES}
    output_pin = Pin(OUTPUT, "output", None, state_function=STATE)
    pins = []
    for pin in INPUTS:
        timing = {}
        for edge in EDGES:
            figures = enables[pin, edge]
            timing[f"cell_{edge}"] = Table(np.array([f["delay"] for f in figures]).reshape(shape))
            timing[f"{edge}_transition"] = Table(np.array([f["slew"] for f in figures]).reshape(shape))
        output_pin.timings.append(Timing(pin, "combinational", "negative_unate",
                                         {key: timing[key] for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}))
        output_pin.powers.append(Power(pin, *(Table(np.array([f["energy"] for f in enables[pin, edge]]).reshape(shape))
                                              for edge in EDGES)))

        # Pin capacitance from the move that joins A and AD and the move that parts them
        toggles = {edge: each(f"{pin}_toggle_{edge}", lambda b, p, w: (toggled(b, w, corner), charge(w, b.moving)))
                   for edge in EDGES}
        caps = {}
        for edge in EDGES:
            joining = each(f"{pin}_enable_{'fall' if edge == 'rise' else 'rise'}",
                           lambda b, p, w: measure.capacitance(charge(w, b.moving), corner.vdd))
            parting = measure.capacitance(toggles[edge][slew_at][1], corner.vdd)
            caps[edge] = (joining[slew_at * len(grid.loads) + load_at] + parting) / 2
        power = Power(None, *(Table(np.array([energy for energy, _ in toggles[edge]]), loads=False) for edge in EDGES))
        pins.append(Pin(pin, "input", ((caps["rise"] + caps["fall"]) / 2, caps["rise"], caps["fall"]), powers=[power]))

    # Y holds with A and AD apart; its own load is in the tables, as for a
    # driven output, so it carries no capacitance
    for state in ("01", "10"):
        for edge in EDGES:
            each(f"float_{state}_{edge}", lambda b, p, w: floated(w))
    pins.append(output_pin)

    states = leakage_states()
    if len(leakage) != len(states):
        raise CwspError(f"{cell} at {corner.name}: {len(leakage)} leakage states, expected {len(states)}")
    watts = [sum(powers.values()) for powers in leakage]
    when = list(zip(("!A&!AD", "A&AD", "!A&AD", "A&!AD"), watts))
    return Cell(cell, area, when, pins, STATETABLE)
