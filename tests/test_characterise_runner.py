# ----------------------------------------------------------------------------
# test_characterise_runner.py  ngspice output files and failing runs
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from imsep.characterise import config, cwsp, runner
from imsep.characterise.decks import Bench, DeckError, Point, transient
from imsep.characterise.runner import RunError, Wave, read_printed, read_wave

RUNS  = Path(__file__).resolve().parent / "cases" / "runs"
NAMES = ["time", "v(a)", "v(y)", "i(vvdd)"]
GRID  = config.load_grid()
TT    = config.load_corners()["tt"]


# ----------------------------------------------------------------------------
# Wave files
# ----------------------------------------------------------------------------

def test_good_wave():
    wave = read_wave(RUNS / "good.txt", NAMES, 2e-9)
    assert wave.time.tolist() == [0, 1e-9, 2e-9]
    assert wave["v(y)"].tolist() == [1.2, 0, 0]
    with pytest.raises(RunError, match="no vector"):
        wave["v(ad)"]


def test_wave_just_reaches_stop():
    read_wave(RUNS / "good.txt", NAMES, 2e-9 * (1 + 1e-7))
    with pytest.raises(RunError, match="before the stop time"):
        read_wave(RUNS / "good.txt", NAMES, 2e-9 * (1 + 1e-5))


@pytest.mark.parametrize("name, message", [
    ("nan.txt",       "not finite|not a number"),
    ("short_row.txt", "not rows|not a number"),
    ("cut.txt",       "before the stop time"),
    ("swapped.txt",   "has columns"),
    ("garbled.txt",   "not a number"),
    ("absent.txt",    "is missing"),
])
def test_bad_wave_fails(name, message):
    with pytest.raises(RunError, match=message):
        read_wave(RUNS / name, NAMES, 2e-9)


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def test_printed_values():
    found = read_printed((RUNS / "printed.txt").read_text(), ["i(vvdd_0)", "i(va_0)"])
    assert found == {"i(vvdd_0)": -1e-6, "i(va_0)": 0.0}


@pytest.mark.parametrize("name, wanted, message", [
    ("printed_twice.txt", "i(vvdd_0)", "2 times"),
    ("printed_nan.txt",   "i(vvdd_0)", "not a number"),
    ("printed.txt",       "i(vad_0)",  "0 times"),
])
def test_bad_printed_values_fail(name, wanted, message):
    with pytest.raises(RunError, match=message):
        read_printed((RUNS / name).read_text(), [wanted])


# ----------------------------------------------------------------------------
# A failed figure stops the build with its cell, arc and corner
# ----------------------------------------------------------------------------

def test_flat_output_names_cell_arc_and_corner():
    bench = cwsp.benches("imsep_cwsp_2", GRID)[0]
    time = np.linspace(0, 5e-9, 50)
    flat = Wave(time, {"v(a)": np.where(time > 2.5e-9, 0.0, TT.vdd), "v(ad)": 0 * time, "v(y)": 0 * time,
                       "i(va)": 0 * time, "i(vad)": 0 * time, "i(vvdd)": 0 * time})
    runs = {bench.name: (bench, [flat] * len(bench.points))}
    with pytest.raises(cwsp.CwspError, match=f"imsep_cwsp_2 at tt, {bench.name}: "):
        cwsp.model("imsep_cwsp_2", 85.28, runs, [], TT, GRID)


def test_failed_job_is_named():
    def broken():
        raise RunError("no crossing")

    jobs = [("imsep_cwsp_1 at ss, A_enable_rise", broken, ())]
    with pytest.raises(RunError, match="imsep_cwsp_1 at ss, A_enable_rise: no crossing"):
        runner.run_all(jobs, 2)


def test_missing_netlist_fails(tmp_path):
    bench = Bench("A_enable_rise", "imsep_cwsp_2", {"A": 1, "AD": 0}, "A", "Y", (Point(5e-11, 2e-15),), pull=0)
    with pytest.raises(DeckError, match="is missing"):
        transient(bench, TT, GRID, tmp_path)


def test_pull_without_a_loaded_output_refused(cases):
    bench = Bench("unloaded", "hand_cap", {"A": 0, "Y": 0}, "Y", None, (Point(5e-11, 0.0),), pull=0)
    with pytest.raises(DeckError, match="only a loaded output can be pulled"):
        transient(bench, TT, GRID, cases / "hand")
