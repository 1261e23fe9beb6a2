# ----------------------------------------------------------------------------
# test_characterise_float.py  Y left to hold with A and AD apart
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from imsep.characterise import cwsp
from imsep.characterise.decks import RELEASE
from imsep.characterise.runner import RunError, Wave

LIMIT = cwsp.FLOAT_CURRENT


def run(standing: float, charge: float = 60e-15, column: str = "i(vy)") -> Wave:
    """A source on Y that delivers charge in a 100 ps pulse after the release, then a standing current."""
    time = np.linspace(0, 4e-9, 4001)
    start = RELEASE[1] + 0.1e-9
    pulse = np.where((time >= start) & (time < start + 0.1e-9), charge / 0.1e-9, 0.0)
    return Wave(time, {"v(y)": 0 * time, column: -(pulse + standing)})


# The charge of the move itself is no drive current: only the end counts
@pytest.mark.parametrize("standing", [0.999 * LIMIT, -0.999 * LIMIT, 0.0])
def test_standing_current_just_inside(standing):
    assert cwsp.floated(run(standing)) == pytest.approx(abs(standing), rel=1e-9, abs=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_pulse_alone_passes(sign):
    assert cwsp.floated(run(0.0, sign * 1e-12)) == 0.0


@pytest.mark.parametrize("standing", [1.001 * LIMIT, -1.001 * LIMIT, 1e-3, float("nan")])
def test_driven_output_fails(standing):
    with pytest.raises(cwsp.CwspError, match="does not hold its state"):
        cwsp.floated(run(standing))


def test_missing_current_fails():
    with pytest.raises(RunError, match="no vector i\\(vy\\)"):
        cwsp.floated(run(0.0, column="i(va)"))
