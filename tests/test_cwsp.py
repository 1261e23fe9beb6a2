# ----------------------------------------------------------------------------
# test_cwsp.py             CWSP cell drawing and sizing tests
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

from imsep.layout import layers
from imsep.layout.canvas import LayoutError, nm
from imsep.layout.cwsp import CwspCell, Sizing
from imsep.decks.structure import rail_keepout

from drawn import Drawn

# Width in um, total gate width in um of each series device, and the gate
# area in um2 of the NMOS and PMOS capacitors on Y with their finger count
CELLS = {
    "imsep_cwsp_1": {"width": 12.96, "pmos": 8.015, "nmos": 4.02,
                     "cap_nmos": 3.168, "cap_pmos": 4.092, "cap_fingers": 3},
    "imsep_cwsp_2": {"width": 22.56, "pmos": 16.03, "nmos": 8.04,
                     "cap_nmos": 5.376, "cap_pmos": 6.944, "cap_fingers": 4},
}
HEIGHT  = 3.78
SIGNALS = ("A", "AD", "Y")
PINS    = ("A", "AD", "VDD", "VSS", "Y")
STEP_NM = 5

BASE = Sizing(pmos_fingers=7, nmos_fingers=6, pmos_finger_um=1.145, nmos_finger_um=0.67,
              cap_fingers=3, cap_length_um=1.1, cap_pmos_um=1.24, cap_nmos_um=0.96)


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request, built):
    return request.param, Drawn(built(request.param))


# ----------------------------------------------------------------------------
# Outline and boundary
# ----------------------------------------------------------------------------

def test_outline(drawn):
    name, cell = drawn
    width = CELLS[name]["width"]
    assert cell.cell.name == name
    assert nm(width) % 480 == 0
    assert [polygon.bbox() for polygon in cell.region(layers.BOUNDARY).each()] == \
        [db.Box(0, 0, nm(width), nm(HEIGHT))]


# Wells and implants overhang the sides by design; everything else must stay
# inside the boundary in x, or abutted cells would touch.
def test_inside_sides(drawn):
    name, cell = drawn
    width = nm(CELLS[name]["width"])
    for spec in (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.METAL1,
                 layers.METAL1_PIN):
        box = cell.region(spec).bbox()
        assert 0 <= box.left and box.right <= width, spec
    metal = cell.region(layers.METAL1).bbox()
    assert (metal.left, metal.right) == (0, width)


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_pin_labels(drawn):
    _, cell = drawn
    labels = cell.labels()
    assert sorted(labels) == sorted(PINS)
    assert all(len(points) == 1 for points in labels.values())


def test_pins_on_metal1(drawn):
    _, cell = drawn
    metal = cell.region(layers.METAL1)
    for name in PINS:
        pin = db.Region(cell.pin(name))
        assert (pin - metal).is_empty(), name


def test_rail_pins(drawn, template):
    name, cell = drawn
    width, half = nm(CELLS[name]["width"]), nm(template.rail_width / 2)
    for y, net in template.rails:
        assert cell.pin(net) == db.Box(0, nm(y) - half, width, nm(y) + half)


def test_signal_pins_on_tracks(drawn, template, rules):
    _, cell = drawn
    half_x = nm(rules["V1_a"] / 2 + rules["V1_c1"])
    half_y = nm(rules["V1_a"] / 2 + rules["V1_c"])
    for name in SIGNALS:
        point = cell.labels()[name][0]
        assert point.x % nm(template.track_x) == 0, name
        assert point.y % nm(template.track_y) == 0, name
        landing = db.Box(point.x - half_x, point.y - half_y,
                         point.x + half_x, point.y + half_y)
        assert landing.inside(cell.pin(name)), name


def test_pins_not_shorted(drawn):
    _, cell = drawn
    metal = list(cell.region(layers.METAL1).merged().each())
    owners = set()
    for name, points in cell.labels().items():
        hits = [index for index, polygon in enumerate(metal) if polygon.inside(points[0])]
        assert len(hits) == 1, name
        owners.add(hits[0])
    assert len(owners) == len(PINS)


def test_rail_keepout(drawn):
    name, cell = drawn
    assert rail_keepout(cell.layout, name) == []


# ----------------------------------------------------------------------------
# Gate width per series device
# ----------------------------------------------------------------------------

def gate_widths(cell, pin: str) -> dict[str, list[int]]:
    """Channel widths in nm of the gates driven from the pin's poly."""
    poly = cell.region(layers.GATPOLY).merged()
    cuts = cell.region(layers.CONT).interacting(db.Region(cell.pin(pin)))
    driven = poly.interacting(cuts)
    assert driven.count() == 1, pin

    channels = driven & cell.region(layers.ACTIV)
    nwell = cell.region(layers.NWELL)
    widths = {}
    for kind, found in (("pmos", channels.interacting(nwell)),
                        ("nmos", channels.not_interacting(nwell))):
        assert all(channel.is_box() for channel in found.each())
        assert all(channel.bbox().width() == 130 for channel in found.each())
        widths[kind] = [channel.bbox().height() for channel in found.each()]
    return widths


@pytest.mark.parametrize("pin", ["A", "AD"])
def test_gate_width(drawn, pin):
    name, cell = drawn
    for kind, widths in gate_widths(cell, pin).items():
        assert widths, kind
        expected = nm(CELLS[name][kind])
        assert abs(sum(widths) - expected) <= STEP_NM * len(widths), (kind, sum(widths))


def driven_poly(cell, pin: str):
    cuts = cell.region(layers.CONT).interacting(db.Region(cell.pin(pin)))
    return cell.region(layers.GATPOLY).merged().interacting(cuts)


def test_inputs_apart(drawn):
    name, cell = drawn
    poly = cell.region(layers.GATPOLY).merged()
    a, ad, y = (driven_poly(cell, pin) for pin in ("A", "AD", "Y"))
    assert (a.count(), ad.count(), y.count()) == (1, 1, CELLS[name]["cap_fingers"])
    assert (a & ad).is_empty() and (a & y).is_empty() and (ad & y).is_empty()
    assert poly.count() == 2 + CELLS[name]["cap_fingers"]


# The capacitors' gates hang on Y and their diffusion lies on the rails, so
# the only poly that Y drives is theirs; LVS checks the rail side.
def test_capacitor_area(drawn):
    name, cell = drawn
    channels = driven_poly(cell, "Y") & cell.region(layers.ACTIV)
    nwell = cell.region(layers.NWELL)
    areas = {"cap_pmos": channels.interacting(nwell).area(),
             "cap_nmos": channels.not_interacting(nwell).area()}
    for kind, area in areas.items():
        assert area == nm(CELLS[name][kind]) * 1000, (kind, area)


# ----------------------------------------------------------------------------
# Sizing limits
# ----------------------------------------------------------------------------

def sized(**change) -> Sizing:
    return dataclasses.replace(BASE, **change)


@pytest.mark.parametrize("change", [
    {"pmos_finger_um": 0.64},
    {"pmos_finger_um": 1.24},
    {"nmos_finger_um": 0.64},
    {"nmos_finger_um": 0.96},
    {"pmos_fingers": 3, "nmos_fingers": 3},
    {"pmos_fingers": 3, "nmos_fingers": 1},
    {"cap_fingers": 1},
    {"cap_length_um": 0.3},
    {"cap_pmos_um": 0.3, "cap_nmos_um": 0.3},
], ids=["p-short", "p-tall", "n-short", "n-tall", "3-3", "3-1", "cap-1", "cap-short", "cap-narrow"])
def test_sizing_fits(template, rules, change):
    canvas = CwspCell("fits", sized(**change), template, rules).draw()
    assert nm(canvas.width) % nm(template.site_width) == 0


@pytest.mark.parametrize("change", [
    {"pmos_finger_um": 0.635},
    {"pmos_finger_um": 1.245},
    {"nmos_finger_um": 0.635},
    {"nmos_finger_um": 0.965},
    {"pmos_fingers": 3, "nmos_fingers": 4},
    {"pmos_fingers": 3, "nmos_fingers": 0},
    {"pmos_fingers": 1, "nmos_fingers": 1},
    {"pmos_fingers": 2, "nmos_fingers": 2},
    {"pmos_fingers": 2, "nmos_fingers": 1},
    {"cap_fingers": 0},
    {"cap_length_um": 0.295},
    {"cap_length_um": 1.102},
    {"cap_pmos_um": 1.245},
    {"cap_pmos_um": 0.295},
    {"cap_nmos_um": 0.965},
    {"cap_nmos_um": 0.295},
], ids=["p-short", "p-tall", "n-short", "n-tall", "3-4", "3-0", "1-1", "2-2", "2-1",
        "cap-none", "cap-short", "cap-off-grid", "cap-p-tall", "cap-p-narrow", "cap-n-tall",
        "cap-n-narrow"])
def test_sizing_refused(template, rules, change):
    with pytest.raises(LayoutError):
        CwspCell("refused", sized(**change), template, rules).draw()
