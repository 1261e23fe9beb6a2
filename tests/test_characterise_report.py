# ----------------------------------------------------------------------------
# test_characterise_report.py  Table lookup of the kit comparison
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from imsep.characterise.liberty import read
from imsep.characterise.report import ReportError, figures, lookup, shape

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

def test_shape_of_buffer_and_held_cell():
    buffer = read((CHARACTERISE / "buffer.lib").read_text()).one("cell", "small_buf")
    held = read((CHARACTERISE / "held.lib").read_text()).one("cell", "small_cwsp")
    assert shape(buffer) == ((), "X")
    assert shape(held) == (("A", "AD"), "Y")


@pytest.mark.parametrize("change", [
    ("direction : output;", "direction : input;"),
    ("pin (X) {", "pin (W) {\n      direction : output;\n    }\n    pin (X) {"),
], ids=["no output", "two outputs"])
def test_shape_needs_one_output(change):
    text = (CHARACTERISE / "buffer.lib").read_text().replace(*change)
    with pytest.raises(ReportError, match="output pins, expected one"):
        shape(read(text).one("cell", "small_buf"))


# ----------------------------------------------------------------------------
# Figures of a held cell
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def held():
    return figures(read((CHARACTERISE / "held.lib").read_text()).one("cell", "small_cwsp"), ("A", "AD"), "Y", 0.05, 0.025)


def test_held_arcs(held):
    assert held["arcs"] == {
        "A":  pytest.approx({"cell_rise": 31, "cell_fall": 42, "rise_transition": 51, "fall_transition": 62}),
        "AD": pytest.approx({"cell_rise": 33, "cell_fall": 44, "rise_transition": 53, "fall_transition": 64}),
    }


def test_held_output_has_no_capacitance(held):
    assert held["caps"] == pytest.approx({"A": 1.5, "AD": 2.5})


def test_held_energy_and_leakage(held):
    assert held["energy"] == pytest.approx({"Y from A": 90, "Y from AD": 110})
    assert held["leakage"] == {"!A&!AD": 210, "A&AD": 70, "!A&AD": 30, "A&!AD": 40}


# A held output still needs a combinational arc from each input
def test_held_cell_with_a_three_state_arc_fails():
    text = (CHARACTERISE / "held.lib").read_text().replace("timing_type : combinational", "timing_type : three_state_enable", 1)
    with pytest.raises(ReportError, match="has 0 combinational arcs from A"):
        figures(read(text).one("cell", "small_cwsp"), ("A", "AD"), "Y", 0.05, 0.025)
