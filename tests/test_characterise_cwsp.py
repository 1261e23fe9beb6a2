# ----------------------------------------------------------------------------
# test_characterise_cwsp.py  CWSP recipe on hand waves
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from imsep import verilog
from imsep.characterise import config, cwsp, decks, liberty
from imsep.characterise.decks import EDGE, Point
from imsep.characterise.runner import Wave

from approx import near

HAND  = Path(__file__).resolve().parent / "cases" / "hand"
GRID  = config.load_grid()
TT    = config.load_corners()["tt"]
VDD   = TT.vdd
CELL  = "hand_held"
SHAPE = (len(GRID.slews), len(GRID.loads))
PS    = 1e-12
FF    = 1e-15


# ----------------------------------------------------------------------------
# Benches, leakage states and decks
# ----------------------------------------------------------------------------

def test_benches():
    found = {bench.name: bench for bench in cwsp.benches(CELL, GRID)}
    assert sorted(found) == sorted([f"{pin}_{kind}_{edge}" for pin in ("A", "AD") for kind in ("enable", "toggle")
                                    for edge in ("rise", "fall")] +
                                   [f"float_{state}_{edge}" for state in ("01", "10") for edge in ("rise", "fall")])
    assert found["AD_enable_rise"].levels == {"AD": 1, "A": 0}
    assert found["AD_enable_rise"].pull == 0
    assert len(found["AD_enable_rise"].points) == SHAPE[0] * SHAPE[1]
    assert found["float_10_fall"].levels == {"A": 1, "AD": 0, "Y": 1}
    assert (found["float_10_fall"].moving, found["float_10_fall"].output) == ("Y", None)


def test_leakage_states():
    states = cwsp.leakage_states()
    assert states == [{"A": 0, "AD": 0}, {"A": 1, "AD": 1}, {"A": 0, "AD": 1}, {"A": 1, "AD": 0}]


def test_leakage_deck_leaves_y_undriven():
    deck = decks.leakage(CELL, cwsp.leakage_states(), TT, HAND)
    assert re.findall(r"(?m)^va_(\d) a_\d 0 (\S+)$", deck) == [("0", "0"), ("1", f"{VDD:g}"), ("2", "0"), ("3", f"{VDD:g}")]
    assert re.findall(r"(?m)^vad_(\d) ad_\d 0 (\S+)$", deck) == [("0", "0"), ("1", f"{VDD:g}"), ("2", f"{VDD:g}"), ("3", "0")]
    assert not re.search(r"(?m)^vy_", deck)
    assert "i(vy_" not in deck


# ----------------------------------------------------------------------------
# Model from hand waves
# ----------------------------------------------------------------------------

# Every figure moves by unequal steps along slew and load, and differs
# between pins and edges, so an exchanged axis, pin or edge shows. Edges
# are those of Y.
def wanted(pin: str, edge: str, slew: int, load: int) -> dict:
    base = {("A", "rise"): 300, ("A", "fall"): 400, ("AD", "rise"): 350, ("AD", "fall"): 450}[pin, edge]
    return {"delay": (base + 20 * slew + 3 * load) * PS, "slew": (base / 5 + 2 * slew + 7 * load) * PS,
            "energy": (base / 20 + 0.5 * slew + 0.1 * load) * FF}


# Input charge over the swing by input edge: the move that joins A and AD,
# and the one that parts them
JOIN = {("A", "rise"): 11 * FF, ("A", "fall"): 12 * FF, ("AD", "rise"): 13 * FF, ("AD", "fall"): 14 * FF}
PART = {("A", "rise"): 21 * FF, ("A", "fall"): 22 * FF, ("AD", "rise"): 23 * FF, ("AD", "fall"): 24 * FF}
TOGGLE_ENERGY = {("A", "rise"): 5 * FF, ("A", "fall"): 6 * FF, ("AD", "rise"): 7 * FF, ("AD", "fall"): 8 * FF}


def pulse(time, start: float, width: float, charge: float) -> np.ndarray:
    """A triangle of current that carries the charge between start and start plus width."""
    return np.interp(time, [start, start + width / 2, start + width], [0, 2 * charge / width, 0])


def hand_wave(bench: decks.Bench, point: Point, index: int, standing: float = 0.5e-6) -> Wave:
    stop = decks.stop(point, GRID)
    corners = [EDGE, EDGE + 10 * PS, EDGE + 50 * PS, EDGE + 110 * PS, EDGE + 210 * PS, EDGE + 250 * PS, EDGE + 450 * PS]

    # Float runs: only the source on Y counts
    if bench.output is None:
        time = np.linspace(0, stop, 2001)
        quiet = {name: 0 * time for name in ("v(a)", "v(ad)", "v(y)", "i(va)", "i(vad)", "i(vvdd)")}
        return Wave(time, {**quiet, "i(vy)": np.full_like(time, standing)})

    pin = bench.moving
    start = VDD * bench.levels[pin]
    ramp = decks.ramp(point.slew, GRID)
    input_edge = "fall" if bench.levels[pin] else "rise"
    sign = 1 if input_edge == "rise" else -1

    # Enable runs move Y by the figures, toggle runs leave it standing
    if bench.pull is not None:
        edge = "rise" if bench.pull == 0 else "fall"
        figure = wanted(pin, edge, *divmod(index, SHAPE[1]))
        low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
        length = decks.ramp(figure["slew"], GRID)
        middle = EDGE + ramp / 2 + figure["delay"]
        corners += [middle - length / 2, middle + length / 2]
        output = ([0, middle - length / 2, middle + length / 2, stop], [low, low, high, high])
        supply = (figure["energy"] + (point.load * VDD ** 2 if edge == "rise" else 0.0)) / VDD
        charge = JOIN[pin, input_edge] * VDD
    else:
        held = VDD * (1 - bench.levels[pin])
        output = ([0, stop], [held, held])
        supply = TOGGLE_ENERGY[pin, input_edge] / VDD
        charge = PART[pin, input_edge] * VDD

    # Sample every corner, so the trapezoid sums are exact
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001), corners, [EDGE + ramp]]))
    other = cwsp.other(pin)
    return Wave(time, {
        f"v({pin.lower()})":   np.interp(time, [0, EDGE, EDGE + ramp, stop], [start, start, VDD - start, VDD - start]),
        f"v({other.lower()})": np.full_like(time, VDD * bench.levels[other]),
        "v(y)":                np.interp(time, *output),
        f"i(v{pin.lower()})":  -sign * pulse(time, EDGE + 10 * PS, 200 * PS, charge),
        f"i(v{other.lower()})": 0 * time,
        "i(vvdd)":             standing - pulse(time, EDGE + 50 * PS, 400 * PS, supply),
    })


def hand_runs() -> dict:
    return {bench.name: (bench, [hand_wave(bench, point, index) for index, point in enumerate(bench.points)])
            for bench in cwsp.benches(CELL, GRID)}


# Unequal states, so that a swapped when shows
LEAKAGE = [{"VDD": 300e-12, "VSS": 0.0, "A": 0.0, "AD": 0.0}, {"VDD": 500e-12, "VSS": 0.0, "A": 20e-12, "AD": 10e-12},
           {"VDD": 100e-12, "VSS": 0.0, "A": 0.0, "AD": 5e-12}, {"VDD": 150e-12, "VSS": 0.0, "A": 7e-12, "AD": 0.0}]


@pytest.fixture(scope="module")
def hand_model() -> liberty.Cell:
    return cwsp.model(CELL, 12.5, hand_runs(), LEAKAGE, TT, GRID)


def grid_of(pin: str, edge: str, key: str) -> np.ndarray:
    return np.array([[wanted(pin, edge, slew, load)[key] for load in range(SHAPE[1])] for slew in range(SHAPE[0])])


@pytest.mark.parametrize("pin", ["A", "AD"])
@pytest.mark.parametrize("table, edge, key", [
    ("cell_rise",       "rise", "delay"),
    ("rise_transition", "rise", "slew"),
    ("cell_fall",       "fall", "delay"),
    ("fall_transition", "fall", "slew"),
])
def test_negative_unate_arcs(hand_model, pin, table, edge, key):
    output = hand_model.pins[-1]
    timing = {timing.related: timing for timing in output.timings}[pin]
    assert (timing.kind, timing.sense) == ("combinational", "negative_unate")
    assert timing.tables[table].values == near(grid_of(pin, edge, key))


def test_output_holds_and_carries_no_capacitance(hand_model):
    output = hand_model.pins[-1]
    assert (output.name, output.direction) == ("Y", "output")
    assert (output.function, output.state_function, output.capacitance) == (None, cwsp.STATE, None)
    assert hand_model.statetable == cwsp.STATETABLE
    assert [timing.related for timing in output.timings] == ["A", "AD"]


@pytest.mark.parametrize("pin", ["A", "AD"])
def test_internal_energy(hand_model, pin):
    power = {power.related: power for power in hand_model.pins[-1].powers}[pin]
    assert power.rise.values == near(grid_of(pin, "rise", "energy"))
    assert power.fall.values == near(grid_of(pin, "fall", "energy"))


@pytest.mark.parametrize("index, pin", [(0, "A"), (1, "AD")])
def test_input_capacitance_and_energy(hand_model, index, pin):
    source = hand_model.pins[index]
    rise, fall = ((JOIN[pin, edge] + PART[pin, edge]) / 2 for edge in ("rise", "fall"))
    assert source.name == pin
    assert source.capacitance == near(((rise + fall) / 2, rise, fall))
    assert source.powers[0].rise.values == near(np.full(SHAPE[0], TOGGLE_ENERGY[pin, "rise"]))
    assert source.powers[0].fall.values == near(np.full(SHAPE[0], TOGGLE_ENERGY[pin, "fall"]))


def test_leakage_by_state(hand_model):
    named = ["&".join(("" if level else "!") + pin for pin, level in state.items()) for state in cwsp.leakage_states()]
    assert [when for when, _ in hand_model.leakage] == named
    assert [watts for _, watts in hand_model.leakage] == near([300e-12, 530e-12, 105e-12, 157e-12])


# The written Liberty reads back with its statetable, and the specify
# writer takes both arcs
def test_liberty_and_specify_of_the_model(hand_model):
    cell = liberty.read(liberty.library(TT, GRID, [hand_model])).one("cell", CELL)
    assert cell.one("statetable").names == ["A AD", "IQ"]
    output = cell.one("pin", "Y")
    assert output.attributes["state_function"] == "IQ"
    assert not {"function", "three_state", "capacitance"} & set(output.attributes)
    assert {timing.attributes["timing_type"] for timing in output.all("timing")} == {"combinational"}
    lines = verilog.paths(cell, GRID)
    assert [line.split("=")[0].strip() for line in lines] == ["(A", "(AD"]
    slew, load = GRID.specify_slew, GRID.specify_load
    rise, fall = (wanted("A", edge, slew, load)["delay"] / 1e-9 for edge in ("rise", "fall"))
    assert lines[0] == f"        (A => Y) = ({rise:.3f}, {fall:.3f});"


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["float_01_rise", "float_10_fall"])
@pytest.mark.parametrize("standing", [1.001 * cwsp.FLOAT_CURRENT, -1.001 * cwsp.FLOAT_CURRENT])
def test_driven_float_run_names_cell_and_bench(name, standing):
    runs = hand_runs()
    bench, waves = runs[name]
    runs[name] = (bench, [hand_wave(bench, point, 0, standing) for point in bench.points])
    with pytest.raises(cwsp.CwspError, match=f"^{CELL} at tt, {name}: Y still draws .* does not hold its state"):
        cwsp.model(CELL, 12.5, runs, LEAKAGE, TT, GRID)


def without(wave: Wave, name: str) -> Wave:
    return Wave(wave.time, {key: value for key, value in wave.values.items() if key != name})


GARBLES = {
    "no run":         (lambda bench, waves: None, "no run"),
    "one wave short": (lambda bench, waves: (bench, waves[:-1]), r"\d+ waves for \d+ points"),
    "no Y current":   (lambda bench, waves: (bench, [without(wave, "i(vy)") for wave in waves]), r"no vector i\(vy\)"),
    "no supply":      (lambda bench, waves: (bench, [without(wave, "i(vvdd)") for wave in waves]), r"no vector i\(vvdd\)"),
}


@pytest.mark.parametrize("name, garble", [
    ("float_10_rise",  "no run"),
    ("AD_toggle_fall", "no run"),
    ("A_enable_rise",  "no run"),
    ("A_enable_fall",  "one wave short"),
    ("AD_toggle_rise", "one wave short"),
    ("float_01_fall",  "no Y current"),
    ("AD_enable_fall", "no supply"),
])
def test_garbled_run_names_cell_and_bench(name, garble):
    change, message = GARBLES[garble]
    runs = hand_runs()
    found = change(*runs[name])
    if found is None:
        del runs[name]
    else:
        runs[name] = found
    with pytest.raises(cwsp.CwspError, match=f"^{CELL} at tt, {name}: .*{message}"):
        cwsp.model(CELL, 12.5, runs, LEAKAGE, TT, GRID)


@pytest.mark.parametrize("states", [LEAKAGE[:3], LEAKAGE + LEAKAGE[:1], []])
def test_leakage_state_count(states):
    with pytest.raises(cwsp.CwspError, match=f"^{CELL} at tt: {len(states)} leakage states, expected 4$"):
        cwsp.model(CELL, 12.5, hand_runs(), states, TT, GRID)
