# ----------------------------------------------------------------------------
# test_rdff_separation.py  Least distance between the rdff input stages
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from imsep.layout import layers
from imsep.layout.canvas import LayoutError, nm
from imsep.layout.separation import separation

MEMBERS = ("imsep_rdff_1_d", "imsep_rdff_1_cws")


def box(cell, layout, spec, x0, y0, x1, y1):
    cell.shapes(layout.layer(*spec)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def stages(gap: float, dx: float = 0.0, p_second: bool = False, rail_second: bool = False,
           members=MEMBERS) -> db.Layout:
    """Two member subcells, each one diffusion piece 1 um wide, the second gap um right of the first
    and dx um above it; pSD over the second piece when p_second."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("imsep_rdff_1")
    for index, name in enumerate(members):
        child = layout.create_cell(name)
        box(child, layout, layers.ACTIV, 0, 0, 1, 0.5)
        box(child, layout, layers.CONT, 0.42, 0.17, 0.58, 0.33)
        x, y = (0.0, 0.0) if index == 0 else (1 + gap, dx)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(nm(x), nm(y))))
    if p_second:
        box(top, layout, layers.PSD, 1 + gap - 0.1, dx - 0.1, 2 + gap + 0.1, dx + 0.6)
    if rail_second:
        box(top, layout, layers.METAL1, 1 + gap, dx, 2 + gap, dx + 0.5)
        top.shapes(layout.layer(*layers.METAL1_LBL)).insert(db.Text("VSS", db.Trans(nm(1.5 + gap), nm(dx + 0.25))))
    return layout


@pytest.mark.parametrize("gap", [2.495, 2.5, 2.505, 0.8, 12.0])
def test_facing_pieces(gap):
    assert separation(stages(gap)) == pytest.approx(gap, abs=1e-9)


@pytest.mark.parametrize("members", [MEMBERS, MEMBERS[::-1]])
def test_either_order(members):
    assert separation(stages(3.0, members=members), members=members) == pytest.approx(3.0)
    assert separation(stages(3.0, members=members), members=members[::-1]) == pytest.approx(3.0)


# Corner to corner, 3 um across and 4 um up: 5 um, not 3 or 4
def test_diagonal_is_euclidean():
    assert separation(stages(3.0, dx=4.5)) == pytest.approx(5.0)


# Closest pair set by the nearer of two pieces, whichever member holds it
@pytest.mark.parametrize("near_first", [True, False])
def test_least_of_unequal_pairs(near_first):
    layout = stages(6.0)
    top = layout.cell("imsep_rdff_1")
    extra = layout.cell(MEMBERS[0] if near_first else MEMBERS[1])
    offset = 5.0 if near_first else -5.0
    box(extra, layout, layers.ACTIV, offset, 0, offset + 1, 0.5)
    assert separation(layout) == pytest.approx(1.0)


def test_opposite_polarity_not_counted():
    layout = stages(0.8, p_second=True)
    with pytest.raises(LayoutError, match="share no polarity"):
        separation(layout)


def test_rail_piece_not_counted():
    with pytest.raises(LayoutError, match="no source or drain off the rails"):
        separation(stages(0.8, rail_second=True))


def test_missing_member_fails():
    layout = stages(3.0)
    with pytest.raises(LayoutError, match="places no subcell imsep_rdff_1_cws"):
        separation(layout, members=("imsep_rdff_1_d", "imsep_rdff_1_cws_x"))
