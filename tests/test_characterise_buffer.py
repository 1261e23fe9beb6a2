# ----------------------------------------------------------------------------
# test_characterise_buffer.py  Buffer recipe on hand waves and switches
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from imsep.characterise import buffer, config, decks, liberty, runner
from imsep.characterise.buffer import BufferError
from imsep.characterise.decks import EDGE, Point
from imsep.characterise.runner import Wave

from approx import near
from opensta import dcalc

CASES = Path(__file__).resolve().parent / "cases" / "buffer"
GRID  = config.load_grid()
TT    = config.load_corners()["tt"]
VDD   = TT.vdd
CELL  = "hand_buffer"
SHAPE = (len(GRID.slews), len(GRID.loads))
PS    = 1e-12
FF    = 1e-15


# ----------------------------------------------------------------------------
# Benches and decks
# ----------------------------------------------------------------------------

def test_benches():
    rise, fall = buffer.benches(CELL, GRID)
    assert (rise.name, rise.levels, fall.name, fall.levels) == ("A_rise", {"A": 0}, "A_fall", {"A": 1})
    for bench in (rise, fall):
        assert (bench.cell, bench.moving, bench.output) == (CELL, "A", "X")
        assert (bench.pull, bench.start) == (None, None)
        assert bench.points == tuple(Point(slew, load) for slew in GRID.slews for load in GRID.loads)


def test_leakage_states():
    assert buffer.leakage_states() == [{"A": 0}, {"A": 1}]


@pytest.mark.parametrize("index, start, end", [(0, 0, VDD), (1, VDD, 0)])
def test_transient_deck(index, start, end):
    bench = buffer.benches(CELL, GRID)[index]
    deck = decks.transient(bench, TT, GRID, CASES)
    assert deck.startswith(f"* {CELL} at tt: {bench.name}\n")
    assert "xdut a x vdd vss hand_buffer" in deck
    assert re.search(rf"(?m)^va a 0 pwl\(0 {start:g} {EDGE:g} {start:g} \{{\S+\}} {end:g}\)$", deck)
    assert "cload x 0 {load}" in deck
    assert not re.search(r"(?m)^(vpull|bpull) ", deck)
    assert deck.count("\ntran ") == SHAPE[0] * SHAPE[1]
    assert decks.columns(bench, ["A", "X", "VDD", "VSS"]) == ["time", "v(a)", "v(x)", "i(va)", "i(vvdd)"]


def test_leakage_deck():
    deck = decks.leakage(CELL, buffer.leakage_states(), TT, CASES)
    assert "va_0 a_0 0 0\n" in deck
    assert f"va_1 a_1 0 {VDD:g}\n" in deck
    assert "vx_0" not in deck and "vx_1" not in deck


# ----------------------------------------------------------------------------
# Model from hand waves
# ----------------------------------------------------------------------------

# Every figure moves by unequal steps along slew and load, and differs
# between the edges, so an exchanged axis or a swapped edge shows
def wanted(edge: str, slew: int, load: int) -> dict:
    if edge == "rise":
        return {"delay": (300 + 20 * slew + 3 * load) * PS, "slew": (40 + 2 * slew + 7 * load) * PS,
                "energy": (15 + 0.5 * slew + 0.1 * load) * FF, "cap": (10 + 1.0 * slew + 0.1 * load) * FF}
    return {"delay": (400 + 30 * slew + 5 * load) * PS, "slew": (60 + 3 * slew + 11 * load) * PS,
            "energy": (25 + 0.7 * slew + 0.3 * load) * FF, "cap": (12 + 1.5 * slew + 0.2 * load) * FF}


def pulse(time, start: float, width: float, charge: float) -> np.ndarray:
    """A triangle of current that carries the charge between start and start plus width."""
    return np.interp(time, [start, start + width / 2, start + width], [0, 2 * charge / width, 0])


def hand_wave(edge: str, point: Point, figure: dict, standing: float = 3e-9) -> Wave:
    """A straight A edge, a straight X edge with the figure's delay and slew, and triangles of supply and input current."""
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    ramp = decks.ramp(point.slew, GRID)
    length = decks.ramp(figure["slew"], GRID)
    middle = EDGE + ramp / 2 + figure["delay"]
    stop = decks.stop(point, GRID)
    supply = (figure["energy"] + (point.load * VDD ** 2 if edge == "rise" else 0.0)) / VDD
    sign = 1 if edge == "rise" else -1

    # Sample every corner, so the trapezoid sums are exact
    corners = [EDGE, EDGE + ramp, middle - length / 2, middle + length / 2, EDGE + 50 * PS, EDGE + 450 * PS,
               EDGE + 250 * PS, EDGE + 10 * PS, EDGE + 210 * PS, EDGE + 110 * PS]
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001), corners]))
    return Wave(time, {
        "v(a)":    np.interp(time, [0, EDGE, EDGE + ramp, stop], [low, low, high, high]),
        "v(x)":    np.interp(time, [0, middle - length / 2, middle + length / 2, stop], [low, low, high, high]),
        "i(va)":   -sign * pulse(time, EDGE + 10 * PS, 200 * PS, figure["cap"] * VDD),
        "i(vvdd)": standing - pulse(time, EDGE + 50 * PS, 400 * PS, supply),
    })


def hand_runs() -> dict:
    runs = {}
    for bench in buffer.benches(CELL, GRID):
        edge = bench.name.split("_")[1]
        waves = [hand_wave(edge, point, wanted(edge, *divmod(index, SHAPE[1])))
                 for index, point in enumerate(bench.points)]
        runs[bench.name] = (bench, waves)
    return runs


# Unequal states, so that a swapped when shows
LEAKAGE = [{"VDD": 300e-12, "VSS": 0.0, "A": 0.0}, {"VDD": 500e-12, "VSS": 0.0, "A": 20e-12}]


@pytest.fixture(scope="module")
def hand_model() -> liberty.Cell:
    return buffer.model(CELL, 7.5, hand_runs(), LEAKAGE, TT, GRID)


def grid_of(edge: str, key: str) -> np.ndarray:
    return np.array([[wanted(edge, slew, load)[key] for load in range(SHAPE[1])] for slew in range(SHAPE[0])])


@pytest.mark.parametrize("table, edge, key", [
    ("cell_rise",       "rise", "delay"),
    ("rise_transition", "rise", "slew"),
    ("cell_fall",       "fall", "delay"),
    ("fall_transition", "fall", "slew"),
])
def test_timing_tables(hand_model, table, edge, key):
    source, output = hand_model.pins
    assert (source.name, output.name) == ("A", "X")
    timing = output.timings[0]
    assert (timing.related, timing.kind, timing.sense) == ("A", "combinational", "positive_unate")
    assert list(timing.tables) == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert timing.tables[table].values == near(grid_of(edge, key))


def test_internal_energy(hand_model):
    power = hand_model.pins[1].powers[0]
    assert power.related == "A"
    assert power.rise.values == near(grid_of("rise", "energy"))
    assert power.fall.values == near(grid_of("fall", "energy"))


def test_input_capacitance_at_the_quick_point(hand_model):
    rise = wanted("rise", GRID.quick_slew, GRID.quick_load)["cap"]
    fall = wanted("fall", GRID.quick_slew, GRID.quick_load)["cap"]
    assert rise != fall
    assert hand_model.pins[0].capacitance == near(((rise + fall) / 2, rise, fall))


def test_leakage_by_input_state(hand_model):
    assert [when for when, _ in hand_model.leakage] == ["!A", "A"]
    assert [watts for _, watts in hand_model.leakage] == near([300e-12, 520e-12])


def test_liberty_of_the_arc(hand_model):
    library = liberty.read(liberty.library(TT, GRID, [hand_model]))
    cell = library.one("cell", CELL)
    assert float(cell.attributes["cell_leakage_power"]) == near(410.0)
    assert {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")} == \
        near({"!A": 300.0, "A": 520.0})
    source, output = cell.one("pin", "A"), cell.one("pin", "X")
    assert source.attributes["direction"] == "input"
    assert float(source.attributes["rise_capacitance"]) == near(wanted("rise", GRID.quick_slew, GRID.quick_load)["cap"] / 1e-12)
    assert output.attributes["direction"] == "output"
    assert output.attributes["function"] == "A"
    assert "state_function" not in output.attributes and "capacitance" not in output.attributes
    timing = output.one("timing")
    assert timing.attributes == {"related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational"}
    assert timing.one("cell_fall").numbers("values") == near(grid_of("fall", "delay") / 1e-9)
    assert timing.one("rise_transition").numbers("values") == near(grid_of("rise", "slew") / 1e-9)
    power = output.one("internal_power")
    assert power.attributes == {"related_pin": "A"}
    assert power.one("rise_power").numbers("values") == near(grid_of("rise", "energy") / 1e-12)


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------

def changed(wave: Wave, **values) -> Wave:
    return Wave(wave.time, {**wave.values, **values})


def without(wave: Wave, name: str) -> Wave:
    return Wave(wave.time, {key: value for key, value in wave.values.items() if key != name})


def flat(wave: Wave) -> Wave:
    return changed(wave, **{"v(x)": np.full_like(wave.time, wave["v(x)"][0])})


def inverted(wave: Wave) -> Wave:
    return changed(wave, **{"v(x)": VDD - wave["v(x)"]})


def short_of_the_rail(wave: Wave) -> Wave:
    start = wave["v(x)"][0]
    return changed(wave, **{"v(x)": start + 0.95 * (wave["v(x)"] - start)})


def early(wave: Wave) -> Wave:
    return changed(wave, **{"v(x)": np.full_like(wave.time, wave["v(x)"][-1])})


def not_a_number(wave: Wave) -> Wave:
    values = wave["v(x)"].copy()
    values[len(values) // 2] = math.nan
    return changed(wave, **{"v(x)": values})


GARBLES = {
    "no run":            (lambda bench, waves: None, "no run"),
    "one wave short":    (lambda bench, waves: (bench, waves[:-1]), "24 waves for 25 points"),
    "another grid":      (lambda bench, waves: (dataclasses.replace(bench, points=bench.points[:-1]), waves[:-1]),
                          "not the grid's 5 x 5"),
    "no input current":  (lambda bench, waves: (bench, [without(wave, "i(va)") for wave in waves]), "no vector i\\(va\\)"),
    "no supply current": (lambda bench, waves: (bench, [without(wave, "i(vvdd)") for wave in waves]), "no vector i\\(vvdd\\)"),
    "flat output":       (lambda bench, waves: (bench, [flat(wave) for wave in waves]), "not within 2%"),
    "inverted output":   (lambda bench, waves: (bench, [inverted(wave) for wave in waves]), "not within 2%"),
    "short of the rail": (lambda bench, waves: (bench, [short_of_the_rail(wave) for wave in waves]), "not within 2%"),
    "switched early":    (lambda bench, waves: (bench, [early(wave) for wave in waves]), "not within 2%"),
    "not a number":      (lambda bench, waves: (bench, [not_a_number(wave) for wave in waves]), "not a finite number"),
}


@pytest.mark.parametrize("bench", ["A_rise", "A_fall"])
@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_run_names_cell_bench_and_corner(bench, garble):
    change, message = GARBLES[garble]
    runs = hand_runs()
    found = change(*runs[bench])
    if found is None:
        del runs[bench]
    else:
        runs[bench] = found
    with pytest.raises(BufferError, match=f"^{CELL} at tt, {bench}: .*{message}"):
        buffer.model(CELL, 7.5, runs, LEAKAGE, TT, GRID)


def test_garbled_run_names_its_own_corner():
    runs = hand_runs()
    bench, waves = runs["A_fall"]
    runs["A_fall"] = (bench, [flat(wave) for wave in waves])
    with pytest.raises(BufferError, match=f"^{CELL} at ss, A_fall: "):
        buffer.model(CELL, 7.5, runs, LEAKAGE, dataclasses.replace(TT, name="ss"), GRID)


@pytest.mark.parametrize("states", [LEAKAGE[:1], LEAKAGE * 2, []])
def test_leakage_state_count(states):
    with pytest.raises(BufferError, match=f"^{CELL} at tt, leakage: {len(states)} states, expected 2$"):
        buffer.model(CELL, 7.5, hand_runs(), states, TT, GRID)


# ----------------------------------------------------------------------------
# Ideal-switch buffer against R C per stage
# ----------------------------------------------------------------------------

# hand_buffer: stage one 20k up and 10k down into 10 fF, stage two 2k up and
# 4k down into the load, 5 fF charged beside stage two as X rises, 15 fF on A
R_UP_1, R_DOWN_1, C_INNER = 20e3, 10e3, 10 * FF
R_UP_2, R_DOWN_2, C_BESIDE = 2e3, 4e3, 5 * FF
C_INPUT = 15 * FF
LOADS = np.array(GRID.loads)[np.newaxis, :] + np.zeros((SHAPE[0], 1))


@pytest.fixture(scope="module")
def switched(tmp_path_factory):
    """The switches jump, so a trapezoid step across a jump is off by up to half the step times the full
    current. The runs take ten times the spec's points to keep that under 1% of the energies."""
    folder = tmp_path_factory.mktemp("buffer")
    grid = dataclasses.replace(GRID, points=10 * GRID.points)
    plans = buffer.benches(CELL, grid)
    jobs = [(bench.name, runner.run_bench, (bench, TT, grid, folder / bench.name, CASES)) for bench in plans]
    jobs.append(("leakage", runner.run_leakage, (CELL, buffer.leakage_states(), TT, folder / "leakage", CASES)))
    results = runner.run_all(jobs, len(jobs))
    runs = {bench.name: (bench, waves) for bench, waves in zip(plans, results)}
    cell = buffer.model(CELL, 7.5, runs, results[-1], TT, grid)
    text = liberty.library(TT, grid, [cell])
    return folder, cell, liberty.read(text).one("cell", CELL).one("pin", "X").one("timing"), text


# Each switch turns as its input passes half the supply, so each stage adds
# R C ln 2 to the delay, and X is a plain RC step from there
def test_delay_per_stage(switched):
    _, cell, _, _ = switched
    tables = cell.pins[1].timings[0].tables
    assert tables["cell_rise"].values == near(math.log(2) * (R_DOWN_1 * C_INNER + R_UP_2 * LOADS), rel=0.01)
    assert tables["cell_fall"].values == near(math.log(2) * (R_UP_1 * C_INNER + R_DOWN_2 * LOADS), rel=0.01)


def test_slew_of_the_last_stage(switched):
    _, cell, _, _ = switched
    tables = cell.pins[1].timings[0].tables
    assert tables["rise_transition"].values == pytest.approx(math.log(4) * R_UP_2 * LOADS, rel=0.01, abs=0.5 * PS)
    assert tables["fall_transition"].values == pytest.approx(math.log(4) * R_DOWN_2 * LOADS, rel=0.01, abs=0.5 * PS)


# Less the load's C V2, a rise leaves the charge of the capacitor beside
# stage two and a fall that of the capacitor inside stage one
def test_energy_of_the_inner_capacitors(switched):
    _, cell, _, _ = switched
    power = cell.pins[1].powers[0]
    assert power.rise.values == near(np.full(SHAPE, C_BESIDE * VDD ** 2), rel=0.02)
    assert power.fall.values == near(np.full(SHAPE, C_INNER * VDD ** 2), rel=0.02)


def test_input_capacitance(switched):
    _, cell, _, _ = switched
    assert cell.pins[0].capacitance == near((C_INPUT,) * 3, rel=0.01)


def test_leakage_of_the_resistors(switched):
    _, cell, _, _ = switched
    low = VDD ** 2 / 240e6
    assert [when for when, _ in cell.leakage] == ["!A", "A"]
    assert [watts for _, watts in cell.leakage] == near([low, low + VDD ** 2 / 120e6], rel=1e-3)


def test_tables_read_back(switched):
    _, cell, timing, _ = switched
    assert timing.one("cell_rise").numbers("values") == near(cell.pins[1].timings[0].tables["cell_rise"].values / 1e-9, rel=1e-5)


# OpenSTA must take A rising to X rising from cell_rise, at a grid point
# where no interpolation blurs the figure
def test_opensta_reads_the_arc(switched):
    folder, _, _, text = switched
    slew, load = GRID.slews[2], GRID.loads[2]
    output = dcalc(folder, text, CELL, "X", (f"set_input_transition {slew / 1e-9:g} [get_ports in]",
                                              f"set_load {load / 1e-12:g} [get_ports out]"))
    assert "Arc sense: positive_unate" in output and "Arc type: combinational" in output
    found = {}
    for edge, mark in (("rise", r"\^"), ("fall", "v")):
        match = re.search(rf"A {mark} -> X {mark}\n.*?Delay = (\S+)\n.*?Slew = (\S+)\n", output, re.S)
        assert match, output
        found[edge] = (float(match[1]) * 1e-9, float(match[2]) * 1e-9)
    assert found["rise"][0] == near(math.log(2) * (R_DOWN_1 * C_INNER + R_UP_2 * load), rel=0.01)
    assert found["fall"][0] == near(math.log(2) * (R_UP_1 * C_INNER + R_DOWN_2 * load), rel=0.01)
    assert found["rise"][1] == near(math.log(4) * R_UP_2 * load, rel=0.01)
    assert found["fall"][1] == near(math.log(4) * R_DOWN_2 * load, rel=0.01)
