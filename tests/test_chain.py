# ----------------------------------------------------------------------------
# test_chain.py            Inverter chain drawing tests
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from imsep.layout import layers
from imsep.layout.canvas import LayoutError, nm
from imsep.layout.chain import ChainCell, Stage
from imsep.decks.structure import rail_keepout

from drawn import Drawn

NAME    = "imsep_dly_1"
WIDTH   = 5.76
HEIGHT  = 3.78
PINS    = ("A", "VDD", "VSS", "X")
SIGNALS = ("A", "X")

# Channel length, PMOS and NMOS finger widths and fingers of each stage, in nm
STAGES = [(650, 1200, 300, 1), (650, 1200, 300, 1), (130, 1000, 500, 1), (130, 1200, 600, 2)]


@pytest.fixture(scope="module")
def drawn(built):
    return Drawn(built(NAME))


# ----------------------------------------------------------------------------
# Outline and pins
# ----------------------------------------------------------------------------

def test_outline(drawn):
    assert drawn.cell.name == NAME
    assert [polygon.bbox() for polygon in drawn.region(layers.BOUNDARY).each()] == \
        [db.Box(0, 0, nm(WIDTH), nm(HEIGHT))]
    for spec in (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.METAL1):
        box = drawn.region(spec).bbox()
        assert 0 <= box.left and box.right <= nm(WIDTH), spec


def test_pins(drawn, template, rules):
    labels = drawn.labels()
    assert sorted(labels) == sorted(PINS)
    metal = drawn.region(layers.METAL1)
    half_x = nm(rules["V1_a"] / 2 + rules["V1_c1"])
    half_y = nm(rules["V1_a"] / 2 + rules["V1_c"])
    for name in PINS:
        assert (db.Region(drawn.pin(name)) - metal).is_empty(), name
    for name in SIGNALS:
        point = labels[name][0]
        assert point.x % nm(template.track_x) == 0 and point.y % nm(template.track_y) == 0, name
        landing = db.Box(point.x - half_x, point.y - half_y, point.x + half_x, point.y + half_y)
        assert landing.inside(drawn.pin(name)), name


def test_pins_not_shorted(drawn):
    metal = list(drawn.region(layers.METAL1).merged().each())
    owners = set()
    for name, points in drawn.labels().items():
        hits = [index for index, polygon in enumerate(metal) if polygon.inside(points[0])]
        assert len(hits) == 1, name
        owners.add(hits[0])
    assert len(owners) == len(PINS)


def test_rail_keepout(drawn):
    assert rail_keepout(drawn.layout, NAME) == []


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def test_stage_channels(drawn):
    """Each stage's poly drives its fingers with the channel length and widths of the schematic."""
    poly = sorted(drawn.region(layers.GATPOLY).merged().each(), key=lambda polygon: polygon.bbox().left)
    assert len(poly) == len(STAGES)
    nwell = drawn.region(layers.NWELL)
    for (length, pmos, nmos, fingers), gate in zip(STAGES, poly):
        channels = db.Region(gate) & drawn.region(layers.ACTIV)
        for kind, found, width in (("pmos", channels.interacting(nwell), pmos),
                                   ("nmos", channels.not_interacting(nwell), nmos)):
            boxes = [channel.bbox() for channel in found.each()]
            assert len(boxes) == fingers, kind
            assert all(box.width() == length and box.height() == width for box in boxes), (kind, boxes)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [
    Stage(1.24, 0.3, 0.13),
    Stage(1.2, 0.96, 0.13),
    Stage(0.3, 0.3, 0.13),
    Stage(2.48, 1.2, 0.13, fingers=2),
], ids=["p-tall", "n-tall", "narrowest", "two-tall"])
def test_stage_fits(template, rules, stage):
    canvas = ChainCell("fits", [stage, stage], template=template, rules=rules).draw()
    assert nm(canvas.width) % nm(template.site_width) == 0


@pytest.mark.parametrize("stage", [
    Stage(1.245, 0.3, 0.13),
    Stage(1.2, 0.965, 0.13),
    Stage(0.295, 0.3, 0.13),
    Stage(0.3, 0.295, 0.13),
    Stage(0.3, 0.3, 0.125),
    Stage(0.302, 0.3, 0.13),
    Stage(1.2, 0.9, 0.13, fingers=3),
    Stage(1.2, 0.9, 0.13, fingers=0),
], ids=["p-tall", "n-tall", "p-narrow", "n-narrow", "short", "off-grid", "3-fingers", "0-fingers"])
def test_stage_refused(template, rules, stage):
    with pytest.raises(LayoutError):
        ChainCell("refused", [stage, stage], template=template, rules=rules).draw()


def test_empty_chain_refused(template, rules):
    with pytest.raises(LayoutError):
        ChainCell("refused", [], template=template, rules=rules)
