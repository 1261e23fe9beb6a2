# ----------------------------------------------------------------------------
# test_liberty_read.py     Liberty reader and a writer round trip
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from imsep.characterise import config, liberty
from imsep.characterise.liberty import Group, LibertyError, read

from opensta import dcalc

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
SMALL = (CASES / "small.lib").read_text()


@pytest.fixture(scope="module")
def small() -> Group:
    return read(SMALL)


# ----------------------------------------------------------------------------
# Small library
# ----------------------------------------------------------------------------

def test_library_attributes(small):
    assert (small.kind, small.names) == ("library", ["small"])
    assert small.attributes["time_unit"] == "1ns"
    assert small.attributes["nom_voltage"] == "1.2"
    assert ("capacitive_load_unit", ["1", "pf"]) in small.complex


def test_groups(small):
    assert [group.names for group in small.all("lu_table_template")] == [["delay_2x3"], ["slew_2"]]
    assert small.all("pin") == []
    cell = small.one("cell")
    assert cell.names == ["small_buf"]
    assert cell.attributes["area"] == "10.5"


def test_comment_is_skipped(small):
    pins = small.one("cell").all("pin")
    assert [pin.names for pin in pins] == [["Y"]]


def test_timing_group(small):
    timing = small.one("cell", "small_buf").one("pin", "Y").one("timing")
    assert timing.names == []
    assert timing.attributes == {"related_pin": "A", "timing_sense": "positive_unate"}
    table = timing.one("cell_rise")
    assert table.names == ["delay_2x3"]
    assert table.numbers("values").tolist() == [[0.011, 0.014, 0.022], [0.015, 0.019, 0.027]]
    assert table.numbers("index_1").tolist() == [[0.02, 0.05]]
    assert table.numbers("index_2").shape == (1, 3)


def test_one_by_name(small):
    assert small.one("lu_table_template", "slew_2").numbers("index_1").tolist() == [[0.02, 0.05]]
    with pytest.raises(LibertyError, match="holds 2 lu_table_template"):
        small.one("lu_table_template")
    with pytest.raises(LibertyError, match="holds 0 cell other"):
        small.one("cell", "other")


def test_value_that_is_not_a_number_raises():
    timing = read(SMALL.replace('"0.015, 0.019, 0.027"', '"0.015, slow, 0.027"')).one("cell").one("pin").one("timing")
    with pytest.raises(LibertyError, match="not a number"):
        timing.one("cell_rise").numbers("values")


@pytest.mark.parametrize("text", [
    pytest.param(SMALL.rstrip()[:-1],                             id="never closed"),
    pytest.param(SMALL + "junk\n",                                id="word after the library"),
    pytest.param(SMALL + "}\n",                                   id="brace after the library"),
    pytest.param(SMALL + "cell (extra) {\n}\n",                   id="group after the library"),
    pytest.param(SMALL.replace("(1, pf);", "(1, pf;"),            id="open parenthesis"),
    pytest.param(SMALL.replace("(1, pf);", "(1, pf));"),          id="extra parenthesis"),
    pytest.param(SMALL.replace("(slew_2) {", "(slew_2 {"),        id="open group name"),
    pytest.param(SMALL.replace("area : 10.5;", "area : 10.5"),    id="attribute without semicolon"),
])
def test_garbled_text_raises(text):
    with pytest.raises(LibertyError):
        read(text)


# ----------------------------------------------------------------------------
# Writer round trip
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def grid() -> config.Grid:
    return config.load_grid()


ROWS = ("L L : - : H", "H H : - : L", "L H : - : N", "H L : - : N")


def held_cell(output: liberty.Pin, rows: tuple = ROWS, inputs: str = "A AD") -> liberty.Cell:
    sources = [liberty.Pin("A", "input", (2.1e-15, 2.0e-15, 2.2e-15)), liberty.Pin("AD", "input", (3e-15,) * 3)]
    return liberty.Cell("small_cwsp", 12.34, [("!A&!AD", 1.5e-12), ("A&AD", 2.5e-12)], [*sources, output],
                        liberty.Statetable(inputs, "IQ", rows))


@pytest.fixture(scope="module")
def corner() -> config.Corner:
    return config.Corner("tt", "tt", 1.2, 25.0, "typ", "typ", "typ", Path("lib/small_tt.lib"))


@pytest.fixture(scope="module")
def written(grid, corner):
    shape  = (len(grid.slews), len(grid.loads))
    delays = (20 + np.arange(shape[0] * shape[1]).reshape(shape)) * 1e-12
    energy = (3 + np.arange(shape[0] * shape[1]).reshape(shape)) * 1e-15
    output = liberty.Pin("Y", "output", None, state_function="IQ")
    output.timings.append(liberty.Timing("A", "combinational", "negative_unate", {
        "cell_rise":       liberty.Table(delays),
        "rise_transition": liberty.Table(2 * delays),
        "cell_fall":       liberty.Table(delays + 5e-12),
        "fall_transition": liberty.Table(2 * delays + 5e-12),
    }))
    output.powers.append(liberty.Power("A", liberty.Table(energy), liberty.Table(2 * energy)))
    return read(liberty.library(corner, grid, [held_cell(output)])), delays, energy


def test_round_trip_header(written, grid):
    library, _, _ = written
    assert library.names == ["small_tt"]
    assert ("capacitive_load_unit", ["1", "pf"]) in library.complex
    template = library.one("lu_table_template", f"delay_{len(grid.slews)}x{len(grid.loads)}")
    assert template.numbers("index_1")[0] == pytest.approx(np.array(grid.slews) / 1e-9, rel=1e-6)
    assert template.numbers("index_2")[0] == pytest.approx(np.array(grid.loads) / 1e-12, rel=1e-6)


def test_round_trip_tables(written):
    library, delays, energy = written
    pin = library.one("cell", "small_cwsp").one("pin", "Y")
    timing = pin.one("timing")
    assert timing.attributes == {"related_pin": "A", "timing_sense": "negative_unate", "timing_type": "combinational"}
    assert timing.one("cell_rise").numbers("values") == pytest.approx(delays / 1e-9, rel=1e-6)
    assert timing.one("cell_fall").numbers("values") == pytest.approx((delays + 5e-12) / 1e-9, rel=1e-6)
    assert pin.one("internal_power").one("fall_power").numbers("values") == pytest.approx(2 * energy / 1e-12, rel=1e-6)


def test_round_trip_statetable(written):
    library, _, _ = written
    cell = library.one("cell", "small_cwsp")
    table = cell.one("statetable")
    assert table.names == ["A AD", "IQ"]
    assert [row.strip() for row in table.attributes["table"].split(",")] == list(ROWS)
    output = cell.one("pin", "Y")
    assert output.attributes["state_function"] == "IQ"
    assert not {"function", "three_state", "capacitance"} & set(output.attributes)


def test_round_trip_capacitance_and_leakage(written):
    library, _, _ = written
    cell = library.one("cell", "small_cwsp")
    assert float(cell.attributes["area"]) == pytest.approx(12.34, rel=1e-9)
    assert float(cell.one("pin", "A").attributes["capacitance"]) == pytest.approx(0.0021, rel=1e-9)
    assert float(cell.one("pin", "A").attributes["fall_capacitance"]) == pytest.approx(0.0022, rel=1e-9)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(2.0, rel=1e-9)
    leakage = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert leakage == pytest.approx({"!A&!AD": 1.5, "A&AD": 2.5}, rel=1e-9)


# OpenSTA must take the statetable and the negative-unate arc without a
# warning, with A rising to Y falling
def test_opensta_reads_the_held_cell(written, grid, corner, tmp_path):
    library, _, _ = written
    output = liberty.Pin("Y", "output", None, state_function="IQ")
    output.timings.append(liberty.Timing("A", "combinational", "negative_unate", {
        kind: liberty.Table(np.full((len(grid.slews), len(grid.loads)), 30e-12))
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}))
    found = dcalc(tmp_path, liberty.library(corner, grid, [held_cell(output)]), "small_cwsp", "Y")
    assert "Arc sense: negative_unate" in found and "Arc type: combinational" in found
    assert "A ^ -> Y v" in found and "A v -> Y ^" in found


# ----------------------------------------------------------------------------
# Writer refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("logic", [{}, {"function": "!A", "state_function": "IQ"}], ids=["neither", "both"])
def test_output_needs_one_function(grid, corner, logic):
    with pytest.raises(LibertyError, match="exactly one of function and state_function"):
        liberty.library(corner, grid, [held_cell(liberty.Pin("Y", "output", None, **logic))])


@pytest.mark.parametrize("rows", [
    pytest.param((), id="no rows"),
    pytest.param(ROWS[:3] + ("L : - : N",), id="one input short"),
    pytest.param(ROWS[:3] + ("H L H : - : N",), id="one input over"),
    pytest.param(ROWS[:3] + ("H L : N",), id="no next state"),
    pytest.param(ROWS[:3] + ("H L : - : N : N",), id="extra field"),
])
def test_garbled_statetable_raises(grid, corner, rows):
    output = liberty.Pin("Y", "output", None, state_function="IQ")
    with pytest.raises(LibertyError, match="statetable"):
        liberty.library(corner, grid, [held_cell(output, rows)])


@pytest.mark.parametrize("inputs", ["A B", "A Y"])
def test_statetable_of_a_pin_that_is_no_input_raises(grid, corner, inputs):
    output = liberty.Pin("Y", "output", None, state_function="IQ")
    with pytest.raises(LibertyError, match="statetable input .* is no input pin"):
        liberty.library(corner, grid, [held_cell(output, inputs=inputs)])
