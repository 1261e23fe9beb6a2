# ----------------------------------------------------------------------------
# buffer.py                Runs and tables of a non-inverting buffer
# ----------------------------------------------------------------------------

import numpy as np

from imsep.characterise import measure
from imsep.characterise.config import Corner, Grid
from imsep.characterise.decks import EDGE, Bench, Point
from imsep.characterise.liberty import Cell, Pin, Power, Table, Timing
from imsep.characterise.runner import RunError, Wave

INPUT   = "A"
OUTPUT  = "X"
EDGES   = ("rise", "fall")


class BufferError(RuntimeError):
    pass


def level(edge: str) -> int:
    return int(edge == "rise")


def name(edge: str) -> str:
    return f"{INPUT}_{edge}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def points(grid: Grid) -> tuple:
    return tuple(Point(slew, load) for slew in grid.slews for load in grid.loads)


def benches(cell: str, grid: Grid) -> list[Bench]:
    """One run of each input edge over the whole grid. X is driven throughout, so it is neither pulled nor held."""
    return [Bench(name(edge), cell, {INPUT: 1 - level(edge)}, INPUT, OUTPUT, points(grid)) for edge in EDGES]


def leakage_states() -> list[dict]:
    return [{INPUT: 0}, {INPUT: 1}]


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def switched(edge: str, point: Point, wave: Wave, corner: Corner, grid: Grid) -> dict:
    """Delay, slew and internal energy of X following A, and the charge that A's source delivers."""
    vdd = corner.vdd
    source, output = wave[f"v({INPUT.lower()})"], wave[f"v({OUTPUT.lower()})"]

    # X must stand at A's old level before the edge and at its new one after,
    # or the swing behind the slew and the energy is not a full one
    before = wave.time <= EDGE
    measure.settled(wave.time[before], output[before], vdd * (1 - level(edge)), vdd)
    measure.settled(wave.time, output, vdd * level(edge), vdd)

    supply = vdd * measure.delivered(wave.time, wave["i(vvdd)"], start=EDGE)
    return {"delay":  measure.delay(wave.time, source, output, vdd, edge, edge, grid.delay_pct),
            "slew":   measure.slew(wave.time, output, vdd, edge, grid.slew_lower_pct, grid.slew_upper_pct),
            "energy": supply - (point.load * vdd ** 2 if edge == "rise" else 0.0),
            "charge": measure.delivered(wave.time, wave[f"i(v{INPUT.lower()})"], start=EDGE)}


# ----------------------------------------------------------------------------
# Cell model
# ----------------------------------------------------------------------------

def figures(cell: str, runs: dict, edge: str, corner: Corner, grid: Grid) -> list[dict]:
    bench_name = name(edge)
    try:
        if bench_name not in runs:
            raise BufferError("no run")
        bench, waves = runs[bench_name]
        if bench.points != points(grid):
            raise BufferError(f"{len(bench.points)} points that are not the grid's {len(grid.slews)} x {len(grid.loads)}")
        if len(waves) != len(bench.points):
            raise BufferError(f"{len(waves)} waves for {len(bench.points)} points")
        return [switched(edge, point, wave, corner, grid) for point, wave in zip(bench.points, waves)]
    except (measure.MeasureError, RunError, BufferError) as error:
        raise BufferError(f"{cell} at {corner.name}, {bench_name}: {error}") from error


def model(cell: str, area: float, runs: dict, leakage: list, corner: Corner, grid: Grid) -> Cell:
    """runs maps each bench name to (bench, waves)."""
    shape = (len(grid.slews), len(grid.loads))
    found = {edge: figures(cell, runs, edge, corner, grid) for edge in EDGES}

    def table(edge: str, key: str) -> Table:
        return Table(np.array([figure[key] for figure in found[edge]]).reshape(shape))

    # Arc and internal energy of X
    output = Pin(OUTPUT, "output", None, function=INPUT)
    output.timings.append(Timing(INPUT, "combinational", "positive_unate", {
        "cell_rise":       table("rise", "delay"),
        "rise_transition": table("rise", "slew"),
        "cell_fall":       table("fall", "delay"),
        "fall_transition": table("fall", "slew"),
    }))
    output.powers.append(Power(INPUT, table("rise", "energy"), table("fall", "energy")))

    # Input capacitance at the quick point of each edge
    quick = grid.quick_slew * len(grid.loads) + grid.quick_load
    caps = {edge: measure.capacitance(found[edge][quick]["charge"], corner.vdd) for edge in EDGES}
    source = Pin(INPUT, "input", ((caps["rise"] + caps["fall"]) / 2, caps["rise"], caps["fall"]))

    # Leakage
    states = leakage_states()
    if len(leakage) != len(states):
        raise BufferError(f"{cell} at {corner.name}, leakage: {len(leakage)} states, expected {len(states)}")
    watts = [sum(powers.values()) for powers in leakage]
    when = [(f"!{INPUT}", watts[0]), (INPUT, watts[1])]
    return Cell(cell, area, when, [source, output])
