# ----------------------------------------------------------------------------
# test_rdff_layout.py      Recompute flip-flop drawing tests
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from imsep.layout import layers
from imsep.layout.canvas import nm
from imsep.decks import extraction, output, separation
from imsep.decks.structure import ntap_openings, rail_keepout
from imsep.template import load_template

from drawn import Drawn

NAME    = "imsep_rdff_1"
HEIGHT  = 7.56
SIGNALS = ("CLK", "CWS", "D", "EQGLB", "Q", "Q_N", "RESET_B")
MEMBERS = (f"{NAME}_d", f"{NAME}_cws")


@pytest.fixture(scope="module")
def drawn(built):
    return Drawn(built(NAME))


def width(cell) -> int:
    return cell.region(layers.BOUNDARY).bbox().width()


# ----------------------------------------------------------------------------
# Outline and boundary
# ----------------------------------------------------------------------------

def test_outline(drawn):
    assert drawn.cell.name == NAME
    box = drawn.region(layers.BOUNDARY).bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, nm(HEIGHT))
    assert box.width() % 480 == 0


# Wells, implants and tap strips reach the sides; nothing else may.
def test_inside_sides(drawn, rules):
    right = width(drawn)
    double = load_template(height="double")
    taps = db.Region([db.Box(-nm(1), nm(band.low), right + nm(1), nm(band.high))
                      for name, band in double.bands.items() if name.startswith(("ptap", "ntap"))])
    for spec, space in ((layers.ACTIV, rules["Act_b"]), (layers.GATPOLY, rules["Gat_b"]),
                        (layers.CONT, rules["Cnt_b"]), (layers.METAL2, 0.21)):
        box = (drawn.region(spec) - taps).bbox()
        assert nm(space / 2) <= box.left and box.right <= right - nm(space / 2), spec
    rails = db.Region([polygon.bbox() for polygon in drawn.region(layers.METAL1_PIN).each()
                       if polygon.bbox().width() == right])
    box = (drawn.region(layers.METAL1) - rails).bbox()
    assert nm(rules["M1_b"] / 2) <= box.left and box.right <= right - nm(rules["M1_b"] / 2)


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_pin_labels(drawn):
    labels = drawn.labels()
    assert sorted(labels) == sorted(SIGNALS + ("VDD", "VSS"))
    assert len(labels["VSS"]) == 2
    assert all(len(labels[name]) == 1 for name in SIGNALS + ("VDD",))


def test_rail_pins(drawn, template):
    half = nm(template.rail_width / 2)
    rails = sorted((point.y, name) for name, points in drawn.labels().items()
                   for point in points if name in ("VDD", "VSS"))
    assert [(y, name) for y, name in rails] == [(0, "VSS"), (nm(3.78), "VDD"), (nm(HEIGHT), "VSS")]
    pins = [polygon.bbox() for polygon in drawn.region(layers.METAL1_PIN).each()
            if polygon.bbox().width() == width(drawn)]
    assert sorted(box.center().y for box in pins) == [0, nm(3.78), nm(HEIGHT)]
    assert all(box.height() == 2 * half for box in pins)


def test_signal_pins_on_tracks(drawn, template, rules):
    half_x = nm(rules["V1_a"] / 2 + rules["V1_c1"])
    half_y = nm(rules["V1_a"] / 2 + rules["V1_c"])
    metal2 = drawn.region(layers.METAL2)
    for name in SIGNALS:
        point = drawn.labels()[name][0]
        assert point.x % nm(template.track_x) == 0, name
        assert point.y % nm(template.track_y) == 0, name
        landing = db.Box(point.x - half_x, point.y - half_y, point.x + half_x, point.y + half_y)
        assert landing.inside(drawn.pin(name)), name
        assert (metal2 & db.Region(landing.enlarged(nm(0.21), nm(0.21)))).is_empty(), name


def test_pins_not_shorted(drawn):
    metal = list(drawn.region(layers.METAL1).merged().each())
    owners = {}
    for name, points in drawn.labels().items():
        for point in points:
            hits = [index for index, polygon in enumerate(metal) if polygon.inside(point)]
            assert len(hits) == 1, name
            assert owners.setdefault(hits[0], name) == name
    assert len(set(owners.values())) == len(SIGNALS) + 2


# ----------------------------------------------------------------------------
# Input stages
# ----------------------------------------------------------------------------

def test_stages_are_subcells(drawn):
    placed = {instance.cell.name for instance in drawn.cell.each_inst()}
    assert placed == set(MEMBERS)


def test_stages_apart(built, tmp_path):
    found = extraction.extract(built(NAME), NAME, cache=None)
    limit = separation.limits().minimum_um
    least = separation.check(found, MEMBERS, limit, {"VDD", "VSS"}, output.Report("separation", tmp_path))
    assert least >= limit


# ----------------------------------------------------------------------------
# Double-height structure
# ----------------------------------------------------------------------------

def test_rail_keepout(drawn):
    assert rail_keepout(drawn.layout, NAME) == []


# Raises with every opening that is too wide or crossed by more than GatPoly
def test_ntap_openings(drawn):
    ntap_openings(drawn.layout, NAME)
