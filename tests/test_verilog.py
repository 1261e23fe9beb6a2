# ----------------------------------------------------------------------------
# test_verilog.py          Specify blocks from Liberty into models
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from imsep.characterise import config
from imsep.characterise.liberty import read
from imsep.verilog import VerilogError, block, delay, model, paths

CASES  = Path(__file__).resolve().parent / "cases" / "characterise"
HELD   = (CASES / "held.lib").read_text()
BUFFER = (CASES / "buffer.lib").read_text()
SOURCE = "lib/held.lib"

# Rise then fall at slew index 1 and load index 2
EXPECTED = ["        (A => Y) = (0.031, 0.042);", "        (AD => Y) = (0.033, 0.044);"]

HAND = """\
`timescale 1ns/10ps
module small_cwsp (A, AD, Y);

    input  A;
    input  AD;
    output Y;

    reg    state;

    always @(A or AD)
        if (A === AD)
            state = !A;

    buf    (Y, state);

endmodule
"""


@pytest.fixture(scope="module")
def grid() -> config.Grid:
    return dataclasses.replace(config.load_grid(), specify_slew=1, specify_load=2)


def cell(text: str = HELD):
    return read(text).one("cell", "small_cwsp")


def timings(text: str = HELD) -> dict:
    return {timing.attributes["related_pin"]: timing for timing in cell(text).one("pin", "Y").all("timing")}


# ----------------------------------------------------------------------------
# Delays and paths
# ----------------------------------------------------------------------------

def test_delay_at_the_specify_point():
    found = timings()
    assert delay(found["A"], "cell_rise", 1, 2) == 0.031
    assert delay(found["A"], "cell_fall", 0, 1) == 0.202
    assert delay(found["AD"], "cell_rise", 1, 2) == 0.033
    assert delay(found["AD"], "cell_fall", 0, 2) == 0.223


@pytest.mark.parametrize("entry", ["0.0", "-0.031"])
def test_non_positive_delay_raises(entry):
    found = timings(HELD.replace("0.031", entry))
    with pytest.raises(VerilogError, match="must be positive"):
        delay(found["A"], "cell_rise", 1, 2)


def test_negative_unate_arcs_give_rise_then_fall(grid):
    assert paths(cell(), grid) == EXPECTED


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_buffer_gives_rise_then_fall(grid, sense):
    buffer = read(BUFFER.replace("positive_unate", sense)).one("cell", "small_buf")
    assert paths(buffer, grid) == ["        (A => X) = (0.471, 0.493);"]


ONE_ARC = '        related_pin : "AD";\n        timing_sense : negative_unate;\n        timing_type : combinational;'


@pytest.mark.parametrize("text", [
    pytest.param(HELD.replace("timing_type : combinational", "timing_type : three_state_enable", 1), id="enable"),
    pytest.param(HELD.replace("timing_type : combinational", "timing_type : three_state_disable", 1), id="disable"),
    pytest.param(HELD.replace("timing_type : combinational", "timing_type : rising_edge", 1), id="edge"),
    pytest.param(HELD.replace("negative_unate", "non_unate", 1), id="non unate"),
    pytest.param(HELD.replace("        timing_sense : negative_unate;\n", "", 1), id="no sense"),
    pytest.param(HELD.replace(ONE_ARC, ONE_ARC.replace('"AD"', '"A"')), id="two arcs from A"),
])
def test_other_arcs_raise(grid, text):
    with pytest.raises(VerilogError, match="only one unate combinational arc per pin pair"):
        paths(cell(text), grid)


def test_cell_without_arcs_raises(grid):
    bare = read(BUFFER).one("cell", "small_buf")
    bare.one("pin", "X").groups.clear()
    with pytest.raises(VerilogError, match="has no timing arc"):
        paths(bare, grid)


def test_block(grid):
    lines = block(cell(), grid, SOURCE).splitlines()
    assert SOURCE in lines[0] and "do not edit" in lines[0]
    assert "slew index 1 and load index 2" in lines[1]
    assert lines[2:] == ["    specify", *EXPECTED, "    endspecify"]


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def test_block_goes_before_endmodule(grid):
    generated = block(cell(), grid, SOURCE)
    text = model(HAND, generated)
    assert text.startswith(HAND.split("endmodule")[0].rstrip("\n") + "\n\n")
    assert text.endswith(generated + "\nendmodule\n")
    assert text.count("endspecify") == 1


def test_model_twice_gives_the_same_text(grid):
    generated = block(cell(), grid, SOURCE)
    once = model(HAND, generated)
    assert model(once, generated) == once


def test_new_block_replaces_the_old(grid):
    old = model(HAND, block(cell(), grid, SOURCE))
    generated = block(cell(HELD.replace("0.031", "0.035")), grid, SOURCE)
    new = model(old, generated)
    assert new == model(HAND, generated)
    assert "0.035" in new and "0.031" not in new


@pytest.mark.parametrize("text, message", [
    pytest.param(HAND.replace("endmodule", "    specify\n        (A => Y) = 0.1;\n    endspecify\n\nendmodule"),
                 "not generated", id="hand specify"),
    pytest.param(HAND + "\nmodule spare (A);\n    input A;\nendmodule\n", "2 endmodule", id="two endmodules"),
    pytest.param(HAND.replace("endmodule\n", ""), "0 endmodule", id="no endmodule"),
])
def test_model_refused(grid, text, message):
    with pytest.raises(VerilogError, match=message):
        model(text, block(cell(), grid, SOURCE))


def test_two_generated_blocks_refused(grid):
    generated = block(cell(), grid, SOURCE)
    twice = model(HAND, generated).replace("endmodule", generated + "\nendmodule")
    assert len(re.findall(r"\bendspecify\b", twice)) == 2
    with pytest.raises(VerilogError, match="more than one generated"):
        model(twice, generated)
