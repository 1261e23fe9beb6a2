# ----------------------------------------------------------------------------
# test_characterise_hand.py  Characteriser runs against hand figures
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from imsep.characterise import config, cwsp, decks, liberty, measure, runner
from imsep.characterise.decks import Bench, Point

HAND = Path(__file__).resolve().parent / "cases" / "hand"
GRID = config.load_grid()
TT   = config.load_corners()["tt"]
VDD  = TT.vdd

# hand_inverter: 20k up, 10k down, 10 fF charged from VDD inside
R_UP, R_DOWN, C_INNER = 20e3, 10e3, 10e-15
LOAD = 10e-15


def bench_run(tmp, bench, netlists=HAND):
    return runner.run_bench(bench, TT, GRID, tmp / bench.name, netlists)[0]


@pytest.fixture(scope="module")
def tmp(tmp_path_factory):
    return tmp_path_factory.mktemp("hand")


# ----------------------------------------------------------------------------
# Delay, slew and internal energy of ideal switches
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(tmp):
    found = {}
    for start, edge in ((1, "rise"), (0, "fall")):
        bench = Bench(f"inverter_{edge}", "hand_inverter", {"A": start}, "A", "Y", (Point(20e-12, LOAD),), pull=1 - start)
        found[edge] = cwsp.enabled(bench, bench.points[0], bench_run(tmp, bench), TT, GRID)
    return found


# The switches close as A passes half the supply, so Y is a plain RC step
# from there: delay R C ln 2 and a 20-80% slew of R C ln 4.
@pytest.mark.parametrize("edge, ohms", [("rise", R_UP), ("fall", R_DOWN)])
def test_delay_and_slew_of_rc(inverter, edge, ohms):
    assert inverter[edge]["delay"] == pytest.approx(ohms * LOAD * math.log(2), rel=0.01)
    assert inverter[edge]["slew"] == pytest.approx(ohms * LOAD * math.log(4), rel=0.01)


# The supply gives C V2 to each of the load and the inner capacitor as Y
# rises, and nothing as it falls. Less the load's C V2, the internal energy
# is the inner capacitor's alone.
def test_internal_energy_of_inner_capacitor(inverter):
    assert inverter["rise"]["energy"] == pytest.approx(C_INNER * VDD ** 2, rel=0.02)
    assert abs(inverter["fall"]["energy"]) < 0.02 * C_INNER * VDD ** 2


# ----------------------------------------------------------------------------
# Pin capacitance and leakage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, sign", [(0, 1), (1, -1)])
def test_charge_over_swing_of_capacitor(tmp, start, sign):
    bench = Bench(f"cap_{start}", "hand_cap", {"A": start}, "A", "Y", (Point(50e-12, 2e-15),))
    wave = bench_run(tmp, bench)
    charge = measure.delivered(wave.time, wave["i(va)"], start=decks.RELEASE[1])
    assert sign * charge > 0
    assert measure.capacitance(charge, VDD) == pytest.approx(20e-15, rel=0.005)


def test_leakage_of_resistors(tmp):
    states = runner.run_leakage("hand_leak", [{"A": 0}, {"A": 1}], TT, tmp / "leakage", HAND)
    assert states[0]["VDD"] == pytest.approx(VDD ** 2 / 1.2e6, rel=1e-3)
    assert abs(states[0]["A"]) < 1e-15
    assert states[1]["A"] == pytest.approx(VDD ** 2 / 2.4e6, rel=1e-3)


# hand_held: Y on a 1.2 Meg and 2.4 Meg divider, so a floating Y sits at two
# thirds of the supply. A source holding Y low would triple the supply's
# power and one holding it high would zero it. A and AD see unequal loads,
# so that a swapped state shows.
def test_leakage_with_y_floating(tmp):
    states = runner.run_leakage("hand_held", cwsp.leakage_states(), TT, tmp / "held", HAND)
    for index, (levels, found) in enumerate(zip(cwsp.leakage_states(), states)):
        assert sorted(found) == ["A", "AD", "VDD", "VSS"], index
        assert found["VDD"] == pytest.approx(VDD ** 2 / 3.6e6, rel=1e-3), index
        assert found["A"] == pytest.approx(levels["A"] * VDD ** 2 / 1e6, rel=1e-3, abs=1e-15), index
        assert found["AD"] == pytest.approx(levels["AD"] * VDD ** 2 / 3e6, rel=1e-3, abs=1e-15), index


# ----------------------------------------------------------------------------
# Kit inverter against the kit's own tables
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_netlists(tmp, kit):
    folder = tmp / "kit"
    folder.mkdir()
    source = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    shutil.copy(source, folder / "sg13g2_inv_1.spice")
    return folder


# The kit's tables come from its own netlist and input edge, so only a
# factor of about 1.2 is expected.
@pytest.mark.parametrize("start, edge, index", [(1, "rise", "cell_rise"), (0, "fall", "cell_fall")])
def test_kit_inverter_against_kit_tables(tmp, kit, kit_netlists, start, edge, index):
    library = liberty.read((kit / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text())
    arc = library.one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing")
    table = arc.one(index)
    slew, load = float(table.numbers("index_1")[0, 1]), float(table.numbers("index_2")[0, 1])
    bench = Bench(f"inv_{edge}", "sg13g2_inv_1", {"A": start}, "A", "Y", (Point(slew * 1e-9, load * 1e-12),), pull=1 - start)
    found = cwsp.enabled(bench, bench.points[0], bench_run(tmp, bench, kit_netlists), TT, GRID)
    assert found["delay"] == pytest.approx(table.numbers("values")[1, 1] * 1e-9, rel=0.2)
