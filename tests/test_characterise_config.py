# ----------------------------------------------------------------------------
# test_characterise_config.py  Grid, corner and cell list loaders
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from imsep.characterise.config import ConfigError, load_cells, load_corners, load_grid
from imsep.paths import ROOT

CASES   = Path(__file__).resolve().parent / "cases" / "characterise"
MISSING = CASES / "no_such_file.toml"


# ----------------------------------------------------------------------------
# Project files
# ----------------------------------------------------------------------------

def test_project_grid():
    grid = load_grid()
    assert (grid.delay_pct, grid.slew_lower_pct, grid.slew_upper_pct) == (50, 20, 80)
    assert grid.slews[0] == pytest.approx(0.02e-9)
    assert grid.loads[-1] == pytest.approx(0.2e-12)
    assert len(grid.slews) == len(grid.loads) == 5
    assert grid.specify_corner == "tt"
    assert grid.settle == pytest.approx(1.5e-9)
    assert grid.settle_ohms == pytest.approx(25e3)


def test_project_corners():
    corners = load_corners()
    assert {"tt", "ss"} <= set(corners)
    assert (corners["tt"].vdd, corners["tt"].temp, corners["tt"].res) == (1.2, 25, "typ")
    assert (corners["ss"].process, corners["ss"].vdd, corners["ss"].cap) == ("ss", 1.08, "wcs")
    assert corners["tt"].lib == ROOT / "lib" / "imsep_tt_1p20V_25C.lib"


def test_project_cells():
    cells = load_cells()
    assert "imsep_cwsp_1" in cells and "imsep_cwsp_2" in cells


# ----------------------------------------------------------------------------
# Small files that load
# ----------------------------------------------------------------------------

def test_small_grid():
    grid = load_grid(CASES / "grid.toml")
    assert grid.slews == pytest.approx((0.01e-9, 0.1e-9, 1e-9))
    assert grid.loads == pytest.approx((1e-15, 10e-15, 100e-15))
    assert (grid.quick_slew, grid.quick_load)     == (0, 2)
    assert (grid.specify_slew, grid.specify_load) == (2, 1)
    assert (grid.slew_lower_pct, grid.slew_upper_pct) == (30, 70)
    assert grid.points == 200


def test_small_corners():
    corners = load_corners(CASES / "corners.toml")
    assert list(corners) == ["tt", "ff"]
    assert corners["ff"].temp == -40
    assert (corners["ff"].res, corners["ff"].cap, corners["ff"].hbt) == ("bcs", "typ", "typ")
    assert corners["ff"].lib == ROOT / "lib" / "small_ff.lib"


# ----------------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("grid_no_transient.toml", "has no 'transient'"),
    ("grid_word.toml",         "delay_pct = 'half' is not a number"),
    ("grid_bool.toml",         "settle_ns = True is not a number"),
    ("grid_falling_axis.toml", "slew_ns must rise"),
    ("grid_one_point.toml",    "load_pf needs two values"),
    ("grid_index.toml",        "specify.load_index = 3"),
    ("grid_thresholds.toml",   "slew_upper_pct = 30"),
    ("not_toml.txt",           "can't be read"),
])
def test_broken_grid_raises(name, message):
    with pytest.raises(ConfigError, match=message):
        load_grid(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("corner_no_lib.toml", "has no 'lib'"),
    ("corner_nokit.toml",  "process 'nokit'"),
    ("corner_none.toml",   "names no corner"),
    ("not_toml.txt",       "can't be read"),
])
def test_broken_corners_raise(name, message):
    with pytest.raises(ConfigError, match=message):
        load_corners(CASES / name)


@pytest.mark.parametrize("name", ["cells_missing.toml", "cells_empty.toml", "cells_string.toml", "not_toml.txt"])
def test_broken_cells_raise(name):
    with pytest.raises(ConfigError):
        load_cells(CASES / name)


@pytest.mark.parametrize("loader", [load_grid, load_corners, load_cells])
def test_missing_file_raises(loader):
    with pytest.raises(ConfigError, match="is missing"):
        loader(MISSING)


# ----------------------------------------------------------------------------
# Cells left out of the Liberty
# ----------------------------------------------------------------------------

def test_deferred_cell_is_named():
    from imsep.characterise.__main__ import chosen
    kept, notes = chosen(["imsep_cwsp_1", "imsep_rdff_1", "imsep_dly_1"])
    assert kept == ["imsep_cwsp_1", "imsep_dly_1"]
    assert len(notes) == 1 and notes[0].startswith("imsep_rdff_1 is left out: ")


# A cell with no recipe is kept, so that characterise() refuses it
def test_unknown_cell_is_kept():
    from imsep.characterise.__main__ import chosen
    kept, notes = chosen(["nokit_inv_1"])
    assert kept == ["nokit_inv_1"] and notes == []


def test_only_deferred_cells_fail():
    from imsep.characterise.__main__ import CharacteriseError, chosen
    with pytest.raises(CharacteriseError, match="every cell"):
        chosen(["imsep_rdff_1"])
