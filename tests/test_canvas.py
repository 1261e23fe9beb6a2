# ----------------------------------------------------------------------------
# test_canvas.py           Canvas grid, cut fitting and finger rows
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from imsep.layout import layers
from imsep.layout.canvas import (Box, Canvas, FingerRow, LayoutError, fit, snap_down,
                                 snap_up)

CUT   = 0.16
SPACE = 0.18


def boxes(canvas, spec):
    return [shape.box for shape in canvas.cell.shapes(canvas.layer(spec)).each()]


# ----------------------------------------------------------------------------
# 5 nm grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, down, up", [
    (1.235,  1.235,  1.235),
    (1.236,  1.235,  1.24),
    (1.234,  1.23,   1.235),
    (0.0,    0.0,    0.0),
    (-0.001, -0.005, 0.0),
    (0.015,  0.015,  0.015),
    (0.1 + 0.2, 0.3, 0.3),
])
def test_snap(value, down, up):
    assert snap_down(value) == down
    assert snap_up(value) == up


# ----------------------------------------------------------------------------
# Cuts in a span
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 2, 3, 4])
@pytest.mark.parametrize("low", [0.0, 0.55, 2.13])
def test_fit_exact_span(low, count):
    span = count * CUT + (count - 1) * SPACE
    starts = fit(low, round(low + span, 3), CUT, SPACE)
    assert starts == [round(low + index * (CUT + SPACE), 3) for index in range(count)]


@pytest.mark.parametrize("count", [2, 3, 4])
def test_fit_span_short(count):
    span = count * CUT + (count - 1) * SPACE
    assert len(fit(0.0, round(span - 0.005, 3), CUT, SPACE)) == count - 1


def test_fit_centres():
    assert fit(0.0, 0.61, CUT, SPACE) == [0.055, 0.395]
    assert fit(1.0, 1.165, CUT, SPACE) == [1.0]


@pytest.mark.parametrize("low, high", [(0.0, 0.155), (1.0, 0.9)])
def test_fit_nothing(low, high):
    with pytest.raises(LayoutError):
        fit(low, high, CUT, SPACE)


def test_contact_column(template, rules):
    canvas = Canvas("column", 0.96, template, rules)
    cuts = canvas.contact_column(0.48, 1.0, 1.5)
    assert cuts == [Box(0.4, 1.0, 0.56, 1.16), Box(0.4, 1.34, 0.56, 1.5)]
    assert boxes(canvas, layers.CONT) == [db.Box(400, 1000, 560, 1160),
                                          db.Box(400, 1340, 560, 1500)]


# ----------------------------------------------------------------------------
# Canvas limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.0, 0.47, 8.645, -0.48])
def test_width_off_sites(template, rules, width):
    with pytest.raises(LayoutError):
        Canvas("odd", width, template, rules)


def test_box_limits(template, rules):
    canvas = Canvas("limits", 0.48, template, rules)
    canvas.box(layers.METAL1, 0.0, 0.0, 0.005, 0.005)
    with pytest.raises(LayoutError):
        canvas.box(layers.METAL1, 0.0, 0.0, 0.0, 0.2)
    with pytest.raises(LayoutError):
        canvas.box(layers.METAL1, 0.1, 0.0, 0.0, 0.2)
    with pytest.raises(LayoutError):
        canvas.box(layers.METAL1, 0.0, 0.0, 0.101, 0.2)
    assert boxes(canvas, layers.METAL1) == [db.Box(0, 0, 5, 5)]


# ----------------------------------------------------------------------------
# Two-finger row by hand
# ----------------------------------------------------------------------------

def test_finger_row(template, rules):
    row = FingerRow(1.0, 2, rules)
    assert row.length == 0.13
    assert row.pitch == 0.51
    assert [row.gate_x(index) for index in range(2)] == [1.0, 1.51]
    assert [row.strip_x(index) for index in range(3)] == [0.81, 1.32, 1.83]
    assert row.diffusion_end() == 0.15

    canvas = Canvas("row", 4.8, template, rules)
    assert row.active(canvas, 0, 2, 0.5, 1.5) == Box(0.66, 0.5, 1.98, 1.5)
    assert row.gate(canvas, 1, 0.3, 1.7) == Box(1.51, 0.3, 1.64, 1.7)
    assert boxes(canvas, layers.ACTIV) == [db.Box(660, 500, 1980, 1500)]
    assert boxes(canvas, layers.GATPOLY) == [db.Box(1510, 300, 1640, 1700)]


def test_strip_clears_gates(rules):
    row = FingerRow(1.0, 2, rules)
    half = rules["Cnt_a"] / 2
    assert round(row.strip_x(1) - half - (row.gate_x(0) + row.length), 3) == rules["Cnt_f"]
    assert round(row.gate_x(1) - (row.strip_x(1) + half), 3) == rules["Cnt_f"]
