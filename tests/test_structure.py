# ----------------------------------------------------------------------------
# test_structure.py        Rail keep-out and ntap opening checks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from imsep.layout import layers
from imsep.layout.canvas import LayoutError, nm
from imsep.decks.structure import UPPER, Intrusion, ntap_openings, rail_keepout, read_layout
from imsep.template import TemplateError

WIDTH  = 9.6
SINGLE = 3.78
DOUBLE = 7.56
NTAP   = (3.63, 3.93)
RAILS  = {SINGLE: (0.0, 3.78), DOUBLE: (0.0, 3.78, 7.56)}
RDFF   = "imsep_rdff_1"
PROBE  = "imsep_probe"


def box(cell, spec, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*spec)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def cell(height: float = DOUBLE, openings=(), boundary: bool = True) -> tuple[db.Layout, db.Cell]:
    """Boundary, Metal1 rails and, when double, the middle ntap strip open
    over each (x0, x1) of openings."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(PROBE)
    if boundary:
        box(top, layers.BOUNDARY, 0, 0, WIDTH, height)
    for y in RAILS.get(height, (0.0, height)):
        box(top, layers.METAL1, 0, y - 0.22, WIDTH, y + 0.22)
    if height == DOUBLE:
        edges = [0.0] + [x for opening in openings for x in opening] + [WIDTH]
        for x0, x1 in zip(edges[::2], edges[1::2]):
            if x1 > x0:
                box(top, layers.ACTIV, x0, NTAP[0], x1, NTAP[1])
    return layout, top


# ----------------------------------------------------------------------------
# Keep-out about each rail
# ----------------------------------------------------------------------------

# Rail centre, and +1 for a shape above it or -1 below
SIDES = [(0.0, 1), (3.78, -1), (3.78, 1), (7.56, -1)]
SIDE_IDS = ["vss-low", "vdd-below", "vdd-above", "vss-high"]

# Gap from the rail centre line, and whether the shape is inside the keep-out
GAPS = [(0.350, True), (0.354, True), (0.355, False), (0.356, False), (0.360, False)]


def near(rail: float, side: int, gap: float) -> tuple[float, float]:
    if side > 0:
        return round(rail + gap, 3), round(rail + gap + 0.5, 3)
    return round(rail - gap - 0.5, 3), round(rail - gap, 3)


@pytest.mark.parametrize("gap, inside", GAPS, ids=[f"{gap:.3f}" for gap, _ in GAPS])
@pytest.mark.parametrize("rail, side", SIDES, ids=SIDE_IDS)
def test_metal2_near_rail(rail, side, gap, inside):
    layout, top = cell()
    y0, y1 = near(rail, side, gap)
    box(top, layers.METAL2, 1.0, y0, 1.5, y1)
    expected = [Intrusion("Metal2", db.DBox(1.0, y0, 1.5, y1))] if inside else []
    assert rail_keepout(layout, PROBE) == expected


@pytest.mark.parametrize("name", list(UPPER))
def test_upper_layers(name):
    layout, top = cell()
    box(top, (UPPER[name], 0), 2.0, 4.13, 2.4, 4.6)
    box(top, (UPPER[name], 0), 3.0, 4.135, 3.4, 4.6)
    assert rail_keepout(layout, PROBE) == [Intrusion(name, db.DBox(2.0, 4.13, 2.4, 4.6))]


def test_metal3_beside_clean_metal2():
    layout, top = cell()
    box(top, layers.METAL2, 1.0, 0.355, 1.5, 1.0)
    box(top, (30, 0), 2.0, 0.350, 2.5, 1.0)
    assert rail_keepout(layout, PROBE) == [Intrusion("Metal3", db.DBox(2.0, 0.35, 2.5, 1.0))]


def test_metal1_and_via1_not_judged():
    layout, top = cell()
    box(top, layers.METAL1, 1.0, 3.9, 1.5, 4.5)
    box(top, layers.VIA1, 1.1, 4.0, 1.29, 4.19)
    assert rail_keepout(layout, PROBE) == []


@pytest.mark.parametrize("datatype", [2, 4, 22], ids=["pin", "obstruction", "fill"])
def test_other_datatypes_judged(datatype):
    layout, top = cell()
    box(top, (10, datatype), 1.0, 0.30, 1.5, 0.9)
    assert rail_keepout(layout, PROBE) == [Intrusion(f"Metal2 10/{datatype}", db.DBox(1.0, 0.30, 1.5, 0.9))]


def test_shape_across_rail():
    layout, top = cell()
    box(top, (30, 0), 1.0, 1.0, 1.2, 6.0)
    assert [found.layer for found in rail_keepout(layout, PROBE)] == ["Metal3"]


def test_shape_past_side():
    layout, top = cell()
    box(top, layers.METAL2, WIDTH + 0.5, 3.5, WIDTH + 1.0, 4.0)
    assert rail_keepout(layout, PROBE) == [Intrusion("Metal2", db.DBox(WIDTH + 0.5, 3.5, WIDTH + 1.0, 4.0))]


def test_polygon_kept():
    layout, top = cell()
    corner = db.Polygon([db.Point(*point) for point in
                         ((1000, 4100), (1000, 5000), (2000, 5000), (2000, 4600), (1500, 4600), (1500, 4100))])
    top.shapes(layout.layer(*layers.METAL2)).insert(corner)
    assert rail_keepout(layout, PROBE) == [Intrusion("Metal2", corner.to_dtype(0.001))]


def test_in_subcell():
    layout, top = cell()
    child = layout.create_cell("imsep_probe_via")
    box(child, layers.METAL2, 0, 0, 0.5, 0.5)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(nm(4.0), nm(7.56 - 0.35 - 0.5))))
    assert rail_keepout(layout, PROBE) == [Intrusion("Metal2", db.DBox(4.0, 6.71, 4.5, 7.21))]


@pytest.mark.parametrize("y0, count", [(0.350, 2), (0.355, 0)], ids=["inside", "at"])
def test_single_height(y0, count):
    layout, top = cell(SINGLE)
    box(top, layers.METAL2, 1.0, y0, 1.5, 1.0)
    box(top, layers.METAL2, 2.0, 1.0, 2.5, round(3.78 - y0, 3))
    assert len(rail_keepout(layout, PROBE)) == count


def test_keepout_from_template(variant):
    layout, top = cell()
    box(top, layers.METAL2, 1.0, 4.13, 1.5, 4.6)
    assert len(rail_keepout(layout, PROBE)) == 1
    path = variant("keepout_um       = 0.355", "keepout_um       = 0.350")
    assert rail_keepout(layout, PROBE, path) == []


# ----------------------------------------------------------------------------
# Openings of the middle ntap strip
# ----------------------------------------------------------------------------

def test_whole_strip():
    assert ntap_openings(cell()[0], PROBE) == []


def test_opening_at_limit():
    layout, top = cell(openings=[(2.0, 3.0)])
    box(top, layers.GATPOLY, 2.435, 2.5, 2.565, 5.0)
    assert ntap_openings(layout, PROBE) == [(2.0, 3.0)]


def test_opening_past_limit():
    layout, top = cell(openings=[(2.0, 3.005)])
    box(top, layers.GATPOLY, 2.435, 2.5, 2.565, 5.0)
    with pytest.raises(LayoutError, match="opening 2.000..3.005 um is wider than 1.00 um"):
        ntap_openings(layout, PROBE)


@pytest.mark.parametrize("openings", [[(1.0, 1.8), (4.0, 5.005)], [(1.0, 2.005), (4.0, 4.8)]],
                         ids=["wide-second", "wide-first"])
def test_unequal_openings(openings):
    wide = max(openings, key=lambda opening: opening[1] - opening[0])
    narrow = min(openings, key=lambda opening: opening[1] - opening[0])
    with pytest.raises(LayoutError, match=f"{wide[0]:.3f}..{wide[1]:.3f} um is wider") as raised:
        ntap_openings(cell(openings=openings)[0], PROBE)
    assert f"{narrow[0]:.3f}..{narrow[1]:.3f}" not in str(raised.value)


@pytest.mark.parametrize("openings", [[(1.0, 1.8), (4.0, 5.0)], [(1.0, 2.0), (4.0, 4.8)]],
                         ids=["wide-second", "wide-first"])
def test_unequal_openings_within(openings):
    assert ntap_openings(cell(openings=openings)[0], PROBE) == openings


# Half the limit at a side, so that the cell beside its mirror image keeps it
@pytest.mark.parametrize("opening, fails", [
    ((0.0, 0.5), False), ((0.0, 0.505), True),
    ((WIDTH - 0.5, WIDTH), False), ((round(WIDTH - 0.505, 3), WIDTH), True),
], ids=["left-half", "left-past", "right-half", "right-past"])
def test_opening_at_side(opening, fails):
    layout, top = cell(openings=[opening])
    if fails:
        with pytest.raises(LayoutError, match="at the cell side, doubled by a mirrored neighbour"):
            ntap_openings(layout, PROBE)
    else:
        assert ntap_openings(layout, PROBE) == [opening]


def test_strip_missing():
    layout, top = cell()
    layout.clear_layer(layout.find_layer(*layers.ACTIV))
    box(top, layers.ACTIV, 1.0, 1.0, 2.0, 1.5)
    with pytest.raises(LayoutError, match="opening 0.000..9.600 um at the cell side"):
        ntap_openings(layout, PROBE)


# A notch short of the whole strip height opens the strip over its width
@pytest.mark.parametrize("x1, fails", [(3.0, False), (3.005, True)], ids=["at-limit", "past-limit"])
def test_notch_is_an_opening(x1, fails):
    layout, top = cell(openings=[(2.0, x1)])
    box(top, layers.ACTIV, 2.0, 3.78, x1, NTAP[1])
    box(top, layers.CONT, 2.42, 3.80, 2.58, 3.91)
    if fails:
        with pytest.raises(LayoutError, match=f"opening 2.000..{x1:.3f} um is wider"):
            ntap_openings(layout, PROBE)
    else:
        assert ntap_openings(layout, PROBE) == [(2.0, x1)]


# Cont over the strip end, its right edge on the opening or 5 nm into it
@pytest.mark.parametrize("x1, fails", [(2.0, False), (2.005, True)], ids=["edge", "inside"])
def test_contact_in_opening(x1, fails):
    layout, top = cell(openings=[(2.0, 3.0)])
    box(top, layers.CONT, round(x1 - 0.16, 3), 3.70, x1, 3.86)
    if fails:
        with pytest.raises(LayoutError, match="Cont in opening 2.000..3.000"):
            ntap_openings(layout, PROBE)
    else:
        assert ntap_openings(layout, PROBE) == [(2.0, 3.0)]


@pytest.mark.parametrize("y1, fails", [(3.63, False), (3.635, True)], ids=["touching", "entering"])
def test_gate_over_strip(y1, fails):
    layout, top = cell()
    box(top, layers.GATPOLY, 2.0, 2.5, 2.13, y1)
    if fails:
        with pytest.raises(LayoutError, match="GatPoly over ntap Activ at 2.000..2.130"):
            ntap_openings(layout, PROBE)
    else:
        assert ntap_openings(layout, PROBE) == []


def test_gate_across_unopened_strip():
    layout, top = cell(openings=[(5.0, 5.5)])
    box(top, layers.GATPOLY, 2.0, 2.5, 2.13, 5.0)
    with pytest.raises(LayoutError, match="GatPoly over ntap Activ at 2.000..2.130"):
        ntap_openings(layout, PROBE)


def test_gate_wider_than_opening():
    layout, top = cell(openings=[(2.0, 2.5)])
    box(top, layers.GATPOLY, 1.95, 2.5, 2.55, 5.0)
    with pytest.raises(LayoutError, match="GatPoly over ntap Activ at 1.950..2.000") as raised:
        ntap_openings(layout, PROBE)
    assert "2.500..2.550" in str(raised.value)


def test_strip_in_subcell():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(PROBE)
    strip = layout.create_cell("imsep_probe_strip")
    box(top, layers.BOUNDARY, 0, 0, WIDTH, DOUBLE)
    box(strip, layers.ACTIV, 0, 0, 4.0, 0.3)
    for x in (0.0, 4.9):
        top.insert(db.CellInstArray(strip.cell_index(), db.Trans(nm(x), nm(NTAP[0]))))
    box(top, layers.ACTIV, 8.9, NTAP[0], WIDTH, NTAP[1])
    assert ntap_openings(layout, PROBE) == [(4.0, 4.9)]


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("check", [rail_keepout, ntap_openings])
def test_no_boundary(check):
    with pytest.raises(LayoutError, match="no prBoundary"):
        check(cell(boundary=False)[0], PROBE)


@pytest.mark.parametrize("check", [rail_keepout, ntap_openings])
def test_height_of_no_row(check):
    with pytest.raises(LayoutError, match="neither a single nor a double row"):
        check(cell(5.04)[0], PROBE)


def test_ntap_on_single_height():
    with pytest.raises(LayoutError, match="not a double-height cell"):
        ntap_openings(cell(SINGLE)[0], PROBE)


def test_ntap_without_activ():
    layout, top = cell()
    layout.clear_layer(layout.find_layer(*layers.ACTIV))
    with pytest.raises(LayoutError, match="holds no Activ"):
        ntap_openings(layout, PROBE)


@pytest.mark.parametrize("check", [rail_keepout, ntap_openings])
def test_boundary_not_one_box(check):
    layout, top = cell()
    box(top, layers.BOUNDARY, 12.0, 0, 13.0, DOUBLE)
    with pytest.raises(LayoutError, match="not one rectangle"):
        check(layout, PROBE)


@pytest.mark.parametrize("check", [rail_keepout, ntap_openings])
def test_cell_not_in_layout(check):
    with pytest.raises(LayoutError, match="holds no cell imsep_rdff_1"):
        check(cell()[0], RDFF)


def test_missing_rail():
    layout, top = cell()
    layout.clear_layer(layout.find_layer(*layers.METAL1))
    box(top, layers.METAL1, 0, -0.22, WIDTH, 0.22)
    box(top, layers.METAL1, 0, 7.34, WIDTH, 7.78)
    with pytest.raises(LayoutError, match="no Metal1 VDD rail along y = 3.78"):
        rail_keepout(layout, PROBE)


def test_read_missing(tmp_path):
    with pytest.raises(LayoutError, match="imsep_rdff_1.gds is missing"):
        read_layout(tmp_path / "imsep_rdff_1.gds", RDFF)


def test_read_garbled(tmp_path):
    path = tmp_path / "imsep_rdff_1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream\n" * 4)
    with pytest.raises(LayoutError, match="can't be read"):
        read_layout(path, RDFF)


def test_read_truncated(tmp_path):
    path = tmp_path / "imsep_probe.gds"
    cell(openings=[(2.0, 3.0)])[0].write(str(path))
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(LayoutError, match="can't be read"):
        read_layout(path, PROBE)


def test_read_without_cell(tmp_path):
    path = tmp_path / "imsep_rdff_1.gds"
    cell()[0].write(str(path))
    with pytest.raises(LayoutError, match="holds no cell imsep_rdff_1"):
        read_layout(path, RDFF)


def test_read_back(tmp_path):
    layout, top = cell(openings=[(2.0, 3.0)])
    box(top, layers.METAL2, 1.0, 4.13, 1.5, 4.6)
    path = tmp_path / "imsep_probe.gds"
    layout.write(str(path))
    back = read_layout(path, PROBE)
    assert ntap_openings(back, PROBE) == [(2.0, 3.0)]
    assert rail_keepout(back, PROBE) == [Intrusion("Metal2", db.DBox(1.0, 4.13, 1.5, 4.6))]


@pytest.mark.parametrize("old, new", [
    ("keepout_um       = 0.355\n", ""),
    ("ntap_gap_max_um  = 1.00\n", ""),
    ("keepout_um       = 0.355", 'keepout_um       = "0.355"'),
], ids=["no-keepout", "no-gap", "keepout-text"])
@pytest.mark.parametrize("check", [rail_keepout, ntap_openings])
def test_template_garbled(old, new, check, variant):
    path = variant(old, new)
    with pytest.raises(TemplateError):
        check(cell()[0], PROBE, path)

