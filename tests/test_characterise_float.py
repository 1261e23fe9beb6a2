# ----------------------------------------------------------------------------
# test_characterise_float.py  Y floats with A and AD apart, and its capacitance
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from imsep.characterise import config, cwsp
from imsep.characterise.decks import RELEASE
from imsep.characterise.runner import RunError, Wave

TT    = config.load_corners()["tt"]
LIMIT = cwsp.FLOAT_CURRENT


def run(charge: float, standing: float, column: str = "i(vy)") -> Wave:
    """A source on Y that delivers charge in a 100 ps pulse after the release, then a standing current."""
    time = np.linspace(0, 4e-9, 4001)
    start = RELEASE[1] + 0.1e-9
    pulse = np.where((time >= start) & (time < start + 0.1e-9), charge / 0.1e-9, 0.0)
    current = -(pulse + standing)
    return Wave(time, {"v(y)": 0 * time, column: current})


# 100 fF moved by 1.2 V takes 120 fC, in either sense
@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_by_hand(sign):
    found = cwsp.floated(run(sign * 100e-15 * TT.vdd, 0.0), TT)
    assert found == pytest.approx(100e-15, rel=2e-3)


@pytest.mark.parametrize("standing", [0.999 * LIMIT, -0.999 * LIMIT])
def test_standing_current_just_inside(standing):
    found = cwsp.floated(run(50e-15 * TT.vdd, standing), TT)
    assert found == pytest.approx(50e-15, rel=2e-3)


@pytest.mark.parametrize("standing", [1.001 * LIMIT, -1.001 * LIMIT, 1e-3, float("nan")])
def test_driven_output_fails(standing):
    with pytest.raises(cwsp.CwspError, match="does not float"):
        cwsp.floated(run(50e-15 * TT.vdd, standing), TT)


def test_missing_current_fails():
    with pytest.raises(RunError, match="no vector i\\(vy\\)"):
        cwsp.floated(run(50e-15 * TT.vdd, 0.0, column="i(va)"), TT)
