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

CASES    = Path(__file__).resolve().parent / "cases" / "characterise"
TRISTATE = (CASES / "tristate.lib").read_text()
BUFFER   = (CASES / "buffer.lib").read_text()
SOURCE   = "lib/tristate.lib"

# 01, 10, 0z, z1, 1z, z0 at slew index 1 and load index 2
EXPECTED = "        (EN => Y) = (0.031, 0.042, 0.013, 0.031, 0.024, 0.042);"

HAND = """\
`timescale 1ns/10ps
module small_tinv (A, EN, Y);

    input  A;
    input  EN;
    output Y;

    notif1 (Y, A, EN);

endmodule
"""


@pytest.fixture(scope="module")
def grid() -> config.Grid:
    return dataclasses.replace(config.load_grid(), specify_slew=1, specify_load=2)


def cell(text: str = TRISTATE):
    return read(text).one("cell", "small_tinv")


def timings(text: str = TRISTATE) -> dict:
    return {timing.attributes["timing_type"]: timing for timing in cell(text).one("pin", "Y").all("timing")}


# ----------------------------------------------------------------------------
# Delays and paths
# ----------------------------------------------------------------------------

def test_delay_at_the_specify_point():
    found = timings()
    assert delay(found["three_state_enable"], "cell_rise", 1, 2) == 0.031
    assert delay(found["three_state_enable"], "cell_fall", 0, 1) == 0.202
    assert delay(found["three_state_disable"], "cell_rise", 1, 2) == 0.013
    assert delay(found["three_state_disable"], "cell_fall", 0, 2) == 0.401


@pytest.mark.parametrize("entry", ["0.0", "-0.031"])
def test_non_positive_delay_raises(entry):
    found = timings(TRISTATE.replace("0.031", entry))
    with pytest.raises(VerilogError, match="must be positive"):
        delay(found["three_state_enable"], "cell_rise", 1, 2)


def test_six_delays_in_order(grid):
    assert paths(cell(), grid) == [EXPECTED]


@pytest.mark.parametrize("text", [
    pytest.param(TRISTATE.replace("three_state_disable", "combinational"), id="combinational"),
    pytest.param(TRISTATE.replace("three_state_disable", "three_state_enable"), id="two enables"),
    pytest.param(TRISTATE.replace('related_pin : "EN";\n        timing_type : three_state_disable',
                                  'related_pin : "A";\n        timing_type : three_state_disable'), id="split pair"),
])
def test_timing_that_is_no_enable_disable_pair_raises(grid, text):
    with pytest.raises(VerilogError, match="only positive unate combinational arcs and three-state"):
        paths(cell(text), grid)


def test_buffer_gives_rise_then_fall(grid):
    buffer = read(BUFFER).one("cell", "small_buf")
    assert paths(buffer, grid) == ["        (A => X) = (0.471, 0.493);"]


@pytest.mark.parametrize("text", [
    pytest.param(BUFFER.replace("positive_unate", "negative_unate"), id="negative unate"),
    pytest.param(BUFFER.replace("        timing_sense : positive_unate;\n", ""), id="no sense"),
    pytest.param(BUFFER.replace("timing_type : combinational", "timing_type : rising_edge"), id="edge"),
])
def test_other_buffer_arcs_raise(grid, text):
    with pytest.raises(VerilogError, match="only positive unate combinational arcs"):
        paths(read(text).one("cell", "small_buf"), grid)


def test_block(grid):
    lines = block(cell(), grid, SOURCE).splitlines()
    assert SOURCE in lines[0] and "do not edit" in lines[0]
    assert "slew index 1 and load index 2" in lines[1]
    assert lines[2:] == ["    specify", EXPECTED, "    endspecify"]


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
    generated = block(cell(TRISTATE.replace("0.031", "0.035")), grid, SOURCE)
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
