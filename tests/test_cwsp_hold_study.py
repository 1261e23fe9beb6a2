# ----------------------------------------------------------------------------
# test_cwsp_hold_study.py  Split and inputs of the CWSP hold study
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from study_module import load

study = load("cwsp_hold_study", "cwsp_hold", "study.py")
hold = study.hold

VDD = 1.2


def wave(peaks):
    """Y from 0 to 5 ns, with (time, volts) points after the glitch starts."""
    time = np.linspace(0, 5e-9, 501)
    points = [(0.0, peaks[0][1])] + [(hold.GLITCH_ONSET, peaks[0][1])] + peaks[1:]
    return time, np.interp(time, *zip(*points))


# ----------------------------------------------------------------------------
# Split of the largest move
# ----------------------------------------------------------------------------

# Y held high: 0.096 V over VDD is 8%, 0.036 V under is 3%; and the reverse
@pytest.mark.parametrize("over, under", [(0.096, 0.036), (0.036, 0.096)])
def test_held_high(over, under):
    time, y = wave([(0, VDD), (2.0e-9, VDD + over), (2.5e-9, VDD - under), (4e-9, VDD)])
    past, toward = study.split(time, y, VDD, VDD)
    assert (past, toward) == (pytest.approx(over / VDD * 100), pytest.approx(under / VDD * 100))


@pytest.mark.parametrize("below, above", [(0.06, 0.024), (0.024, 0.06)])
def test_held_low(below, above):
    time, y = wave([(0, 0.0), (2.0e-9, -below), (2.5e-9, above), (4e-9, 0.0)])
    past, toward = study.split(time, y, 0.0, VDD)
    assert (past, toward) == (pytest.approx(below / VDD * 100), pytest.approx(above / VDD * 100))


# A move before the glitch starts is not the glitch's
def test_before_onset_ignored():
    time = np.linspace(0, 5e-9, 501)
    y = np.where(time < hold.GLITCH_ONSET - 0.2e-9, VDD + 0.2, VDD)
    assert study.split(time, y, VDD, VDD) == (0.0, 0.0)


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

def test_bench_figures(tmp_path):
    (tmp_path / "command.log").write_text("droop_2_pct = 8.075\nruns = 3.000\n")
    (tmp_path / "hold_3.txt").write_text("")
    figures, last = study.bench(tmp_path)
    assert figures["droop_2_pct"] == 8.075
    assert last == tmp_path / "hold_3.txt"


def test_bench_missing(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.bench(tmp_path)


def test_bench_without_runs(tmp_path):
    (tmp_path / "command.log").write_text("cwsp_hold bench: no figures\n")
    with pytest.raises(study.StudyError, match="runs"):
        study.bench(tmp_path)


def test_bench_last_run_missing(tmp_path):
    (tmp_path / "command.log").write_text("runs = 2.000\n")
    with pytest.raises(study.StudyError, match="hold_2.txt"):
        study.bench(tmp_path)
