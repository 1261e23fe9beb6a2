# ----------------------------------------------------------------------------
# test_characterise_report.py  Table lookup of the kit comparison
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from imsep.characterise.liberty import read
from imsep.characterise.report import ReportError, lookup, shape

CASES        = Path(__file__).resolve().parent / "cases" / "report"
CHARACTERISE = Path(__file__).resolve().parent / "cases" / "characterise"


@pytest.fixture(scope="module")
def timing():
    return read((CASES / "table.lib").read_text()).one("cell", "one").one("pin", "Y").one("timing")


def test_grid_points(timing):
    assert lookup(timing.one("cell_rise"), 0.1, 0.01) == pytest.approx(1.0)
    assert lookup(timing.one("cell_rise"), 0.3, 0.04) == pytest.approx(12.0)
    assert lookup(timing.one("cell_fall"), 0.7) == pytest.approx(9.0)


# Slew and load pull the value apart by unequal steps, so that an exchanged
# axis or a reversed share shows
def test_between_points(timing):
    assert lookup(timing.one("cell_rise"), 0.15, 0.01) == pytest.approx(1.5)
    assert lookup(timing.one("cell_rise"), 0.1, 0.015) == pytest.approx(1.5)
    assert lookup(timing.one("cell_rise"), 0.2, 0.03) == pytest.approx(0.5 * (3.0 + 9.0))
    assert lookup(timing.one("cell_rise"), 0.25, 0.0125) == pytest.approx(0.25 * 1.25 + 0.75 * 3.75)


def test_falling_then_rising_row(timing):
    assert lookup(timing.one("cell_fall"), 0.2) == pytest.approx(3.0)
    assert lookup(timing.one("cell_fall"), 0.5) == pytest.approx(5.0)


@pytest.mark.parametrize("slew, load", [(0.099, 0.01), (0.301, 0.01), (0.1, 0.0099), (0.1, 0.0401)])
def test_outside_the_table_fails(timing, slew, load):
    with pytest.raises(ReportError, match="outside"):
        lookup(timing.one("cell_rise"), slew, load)


def test_two_axis_table_needs_a_load(timing):
    with pytest.raises(ReportError, match="needs a load"):
        lookup(timing.one("cell_rise"), 0.2)


# ----------------------------------------------------------------------------
# Cell shapes
# ----------------------------------------------------------------------------

def test_shape_of_buffer_and_three_state():
    buffer = read((CHARACTERISE / "buffer.lib").read_text()).one("cell", "small_buf")
    tristate = read((CHARACTERISE / "tristate.lib").read_text()).one("cell", "small_tinv")
    assert shape(buffer) == ((), "X", "combinational")
    assert shape(tristate) == ((), "Y", "three_state_enable")


@pytest.mark.parametrize("change", [
    ("direction : output;", "direction : input;"),
    ("pin (X) {", "pin (W) {\n      direction : output;\n    }\n    pin (X) {"),
], ids=["no output", "two outputs"])
def test_shape_needs_one_output(change):
    text = (CHARACTERISE / "buffer.lib").read_text().replace(*change)
    with pytest.raises(ReportError, match="output pins, expected one"):
        shape(read(text).one("cell", "small_buf"))
