# ----------------------------------------------------------------------------
# test_rdff_separation.py  Least distance between the rdff input stages
# ----------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from imsep.layout import layers
from imsep.layout.canvas import LayoutError, nm
from imsep.layout.separation import minimum_um, separated, separation
from imsep.hardening import SpecError

MEMBERS = ("imsep_rdff_1_d", "imsep_rdff_1_cws")
VDD     = 3.78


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


# An NMOS pair and a PMOS pair, the nearer one listed first or second
@pytest.mark.parametrize("n_gap, p_gap", [(3.0, 2.6), (2.6, 3.0)], ids=["pmos-nearer", "nmos-nearer"])
def test_least_over_polarities(n_gap, p_gap):
    layout = stages(n_gap)
    for index, name in enumerate(MEMBERS):
        member = layout.cell(name)
        x = 0.0 if index == 0 else 1 + p_gap - (1 + n_gap)
        box(member, layout, layers.ACTIV, x, 3.0, x + 1, 3.5)
    box(layout.cell("imsep_rdff_1"), layout, layers.PSD, -0.5, 2.9, 2 + max(n_gap, p_gap) + 0.5, 3.6)
    assert separation(layout) == pytest.approx(min(n_gap, p_gap))


def test_overlapping_pieces():
    assert separation(stages(-0.2)) == 0.0


def test_touching_pieces():
    assert separation(stages(0.0)) == 0.0


def test_missing_member_fails():
    layout = stages(3.0)
    with pytest.raises(LayoutError, match="places no subcell imsep_rdff_1_cws_x"):
        separation(layout, members=("imsep_rdff_1_d", "imsep_rdff_1_cws_x"))


def test_missing_top_fails():
    with pytest.raises(LayoutError, match="holds no cell imsep_rdff_2"):
        separation(stages(3.0), top="imsep_rdff_2")


def test_member_array_refused():
    layout = stages(3.0)
    top = layout.cell("imsep_rdff_1")
    member = layout.cell(MEMBERS[1])
    top.insert(db.CellInstArray(member.cell_index(), db.Trans(nm(20.0), 0),
                                db.Vector(nm(5.0), 0), db.Vector(0, nm(5.0)), 2, 1))
    with pytest.raises(LayoutError, match="places imsep_rdff_1_cws as an array"):
        separation(layout)


# ----------------------------------------------------------------------------
# PMOS pieces facing across the VDD rail
# ----------------------------------------------------------------------------

def across_vdd(width: float, dx: float) -> db.Layout:
    """One PMOS piece 1 um long and width um high in each member, the second
    placed mirrored about the VDD rail as in the cell and dx um right of the first."""
    gap = round(3.44 - 2 * width, 3)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("imsep_rdff_1")
    for index, name in enumerate(MEMBERS):
        child = layout.create_cell(name)
        box(child, layout, layers.ACTIV, 0, 0, 1, width)
        box(child, layout, layers.CONT, 0.42, round(width / 2 - 0.08, 3), 0.58, round(width / 2 + 0.08, 3))
        if index == 0:
            place = db.Trans(0, nm(VDD - gap / 2 - width))
        else:
            place = db.Trans(db.Trans.M0, nm(1 + dx), nm(VDD + gap / 2 + width))
        top.insert(db.CellInstArray(child.cell_index(), place))
    for low, high in ((1.76, 3.60), (3.96, 5.80)):
        box(top, layout, layers.PSD, -0.07, low, 6.07, high)
    box(top, layout, layers.METAL1, 0, VDD - 0.22, 6.0, VDD + 0.22)
    top.shapes(layout.layer(*layers.METAL1_LBL)).insert(db.Text("VDD", db.Trans(nm(3.0), nm(VDD))))
    return layout


# Width, x offset, and whether the pair clears the limit
ACROSS = [(0.84, 1.775, False), (0.84, 1.780, True), (0.84, 1.785, True),
          (1.12, 2.185, False), (1.12, 2.190, False), (1.12, 2.195, True)]


@pytest.mark.parametrize("width, dx, clears", ACROSS, ids=[f"w{w}-dx{dx}" for w, dx, _ in ACROSS])
def test_across_vdd(width, dx, clears):
    layout = across_vdd(width, dx)
    hand = math.hypot(dx, 3.44 - 2 * width)
    assert separation(layout) == pytest.approx(hand, abs=1e-9)
    assert (hand >= minimum_um()) is clears
    assert separated(layout) is clears


# 1.775 by 1.76 is 2.49964 um: below the limit, though it rounds to 2.500
def test_across_vdd_not_rounded():
    distance = separation(across_vdd(0.84, 1.775))
    assert distance < 2.50
    assert distance == pytest.approx(2.49964, abs=1e-5)


@pytest.mark.parametrize("gap, clears", [(2.5, True), (2.495, False)], ids=["at", "inside"])
def test_separated_at_limit(gap, clears):
    assert separated(stages(gap)) is clears


def test_separated_given_limit():
    layout = across_vdd(0.84, 1.775)
    assert separated(layout, limit=2.49)
    assert not separated(layout, limit=2.50)


# ----------------------------------------------------------------------------
# Limit from spec/hardening.toml
# ----------------------------------------------------------------------------

def test_minimum_from_spec():
    assert minimum_um() == 2.50


def test_minimum_file_missing(tmp_path):
    with pytest.raises(SpecError, match="missing"):
        minimum_um(tmp_path / "hardening.toml")


@pytest.mark.parametrize("text", ["[taps]\nreach_um = 2.00\n", "[separation]\npolarity = \"same\"\n",
                                  "separation = 2.50\n"],
                         ids=["no-table", "no-key", "not-a-table"])
def test_minimum_key_missing(tmp_path, text):
    path = tmp_path / "hardening.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match="minimum_um"):
        minimum_um(path)


def test_minimum_garbled(tmp_path):
    path = tmp_path / "hardening.toml"
    path.write_text("[separation\nminimum_um = 2.50\n")
    with pytest.raises(SpecError, match="can't be read"):
        minimum_um(path)


@pytest.mark.parametrize("value", ['"2.50"', "true", "nan", "0", "-2.5", "[2.5]"])
def test_minimum_not_a_length(tmp_path, value):
    path = tmp_path / "hardening.toml"
    path.write_text(f"[separation]\nminimum_um = {value}\n")
    with pytest.raises(SpecError, match="minimum_um"):
        minimum_um(path)
