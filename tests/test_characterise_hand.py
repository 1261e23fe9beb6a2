# ----------------------------------------------------------------------------
# test_characterise_hand.py  Characteriser runs against hand figures
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from imsep import spice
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
# Pin capacitance, release and leakage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, sign", [(0, 1), (1, -1)])
def test_charge_over_swing_of_capacitor(tmp, start, sign):
    bench = Bench(f"cap_{start}", "hand_cap", {"A": start}, "A", "Y", (Point(50e-12, 2e-15),))
    wave = bench_run(tmp, bench)
    charge = measure.delivered(wave.time, wave["i(va)"], start=decks.RELEASE[1])
    assert sign * charge > 0
    assert measure.capacitance(charge, VDD) == pytest.approx(20e-15, rel=0.005)


# The driver's current falls linearly with A, so it drops through 10% of its
# start at 90% of the input ramp, 0.4 ramps after A's midpoint, and from 80%
# to 20% in 0.6 ramps, which is the input slew itself.
def test_release_of_linear_driver(tmp):
    slew = 100e-12
    bench = Bench("release", "hand_release", {"A": 0}, "A", "Y", (Point(slew, 2e-15),), hold=GRID.held_share)
    found = cwsp.disabled(bench, bench_run(tmp, bench), TT, GRID)
    assert found["delay"] == pytest.approx(0.4 * decks.ramp(slew, GRID), rel=0.01)
    assert found["slew"] == pytest.approx(slew, rel=0.01)


def test_leakage_of_resistors(tmp):
    states = runner.run_leakage("hand_leak", [{"A": 0}, {"A": 1}], TT, tmp / "leakage", HAND)
    assert states[0]["VDD"] == pytest.approx(VDD ** 2 / 1.2e6, rel=1e-3)
    assert abs(states[0]["A"]) < 1e-15
    assert states[1]["A"] == pytest.approx(VDD ** 2 / 2.4e6, rel=1e-3)


# ----------------------------------------------------------------------------
# Kit cells: a second simulation and the kit's own tables
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_netlists(tmp, kit):
    folder = tmp / "kit"
    folder.mkdir()
    source = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for cell in ("sg13g2_einvn_2", "sg13g2_inv_1"):
        shutil.copy(source, folder / f"{cell}.spice")
    return folder


# Charge over the whole swing against the small-signal capacitance at half
# the supply, from an AC run of the same disabled driver. Junction
# capacitance falls with reverse bias, so the two agree only to about 20%.
def test_floating_output_capacitance_against_ac(tmp, kit_netlists):
    swing = []
    for start in (0, 1):
        bench = Bench(f"float_{start}", "sg13g2_einvn_2", {"A": 0, "TE_B": 1, "Z": start}, "Z", None, (Point(50e-12, 0.0),))
        wave = bench_run(tmp, bench, kit_netlists)
        swing.append(measure.capacitance(measure.delivered(wave.time, wave["i(vz)"], start=decks.RELEASE[1]), VDD))
    path, _ = decks.netlist("sg13g2_einvn_2", kit_netlists)
    deck = "\n".join(["* sg13g2_einvn_2 disabled, small-signal output capacitance", *decks.models(TT), f".include {path}",
                      "xdut z a te_b vdd vss sg13g2_einvn_2", f"vvdd vdd 0 {VDD}", "vvss vss 0 0", "va a 0 0",
                      f"vte_b te_b 0 {VDD}", f"vz z 0 dc {VDD / 2} ac 1", ".control", "ac lin 1 1meg 1meg",
                      "let c = -imag(i(vz))/(2*pi*1e6)", "print c", "quit", ".endc", ".end"])
    text = spice.run(tmp / "ac", "ac", deck)
    spice.check(text)
    small = runner.read_printed(text, ["c"])["c"]
    assert sum(swing) / 2 == pytest.approx(small, rel=0.2)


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
