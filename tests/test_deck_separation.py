# ----------------------------------------------------------------------------
# test_deck_separation.py  Separation deck on small drawn cells
# ----------------------------------------------------------------------------

import functools
import json
import math
import re

import klayout.db as db
import klayout.rdb as rdb
import pytest

from deck_cases import FOLDER, draw, top
from imsep.decks import extraction, output, separation
from imsep.decks.kitdeck import DeckError
from imsep.hardening import SpecError
from imsep.layout import layers

MEMBERS = ("imsep_rdff_1_d", "imsep_rdff_1_cws")
TRIO    = ("imsep_tmrdff_1_xa", "imsep_tmrdff_1_xb", "imsep_tmrdff_1_xc")
RAILS   = {"VDD", "VSS"}
LIMIT   = 2.50
NM      = 1e-3

# Figure lines of Report.finish(), e.g. "rdff_min_um = 2.510"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def measure(tmp_path, case, members=MEMBERS, moves=None, variants=(), rails=RAILS):
    gds = draw(case, tmp_path / "gds", moves, variants)
    found = extraction.extract(gds, top(case), cache=None)
    report = output.Report("separation", tmp_path / "out")
    least = separation.check(found, members, LIMIT, rails, report)
    return least, report.summary[top(case)]


def closer(summary) -> int:
    return summary["categories"].get("drains closer than the limit", 0)


def test_limit_from_spec():
    spec = separation.limits()
    assert spec.minimum_um == LIMIT
    assert spec.groups["imsep_rdff_1"] == MEMBERS
    assert spec.groups["imsep_tmrdff_1"] == TRIO


# ----------------------------------------------------------------------------
# Distances
# ----------------------------------------------------------------------------

# Second member at x = gap + 0.47 um
@pytest.mark.parametrize("gap, clears", [(2.49, False), (2.51, True)], ids=["inside", "outside"])
def test_row_gap(tmp_path, gap, clears):
    least, summary = measure(tmp_path, "nmos_row", moves={"imsep_rdff_1_cws": (gap + 0.47, 0.00)})
    assert least == pytest.approx(gap, abs=NM)
    assert (least >= LIMIT) is clears
    assert (closer(summary) > 0) is not clears


# Review case U4: the drains lie diagonally across the VDD rail, 1.76 um
# apart in y. At dx = 1.775 um the distance is 2.49964 um, below the limit
# though it would print as 2.500; at 1.785 um it is 2.50676 um.
@pytest.mark.parametrize("dx, clears", [(1.775, False), (1.785, True)], ids=["u4-inside", "u4-outside"])
def test_across_vdd(tmp_path, dx, clears):
    least, summary = measure(tmp_path, "pmos_across_vdd", moves={"imsep_rdff_1_cws": (dx + 0.47, 5.16)})
    assert least == pytest.approx(math.hypot(dx, 1.76), abs=NM)
    assert (least >= LIMIT) is clears
    assert (closer(summary) > 0) is not clears


def test_across_vdd_not_rounded(tmp_path):
    least, _ = measure(tmp_path, "pmos_across_vdd", moves={"imsep_rdff_1_cws": (2.245, 5.16)})
    assert least < LIMIT
    assert least == pytest.approx(2.49964, abs=1e-5)


@pytest.mark.parametrize("members", [MEMBERS, MEMBERS[::-1]], ids=["d-cws", "cws-d"])
def test_either_order(tmp_path, members):
    least, _ = measure(tmp_path, "nmos_row", members=members)
    assert least == pytest.approx(2.51, abs=NM)


# Unequal pairs, the nearer one first or second, members in either order
@pytest.mark.parametrize("members", [TRIO, TRIO[::-1]], ids=["abc", "cba"])
@pytest.mark.parametrize("first, second", [(2.60, 3.00), (3.00, 2.60)], ids=["ab-nearer", "bc-nearer"])
def test_least_of_unequal_pairs(tmp_path, members, first, second):
    xb = first + 0.47
    xc = xb + 0.47 + second
    least, summary = measure(tmp_path, "nmos_trio", members=members,
                             moves={"imsep_tmrdff_1_xb": (xb, 0.00), "imsep_tmrdff_1_xc": (xc, 0.00)})
    assert least == pytest.approx(2.60, abs=NM)
    gaps = sorted(pair["least_um"] for pair in summary["pairs"])
    assert gaps == pytest.approx([2.60, 3.00, first + second + 0.47], abs=NM)


# The drains are 1.20 um apart in x and 1.60 um in y:
# sqrt(1.20^2 + 1.60^2) = 2.00 um, where either axis alone gives less
def test_diagonal_is_euclidean(tmp_path):
    least, _ = measure(tmp_path, "nmos_across_vss")
    assert least == pytest.approx(math.sqrt(1.20 ** 2 + 1.60 ** 2), abs=NM)
    assert least == pytest.approx(2.00, abs=NM)


# The PMOS drain of the second member is sqrt(1.08^2 + 1.00^2) = 1.47 um
# from the NMOS drain of the first, and is not counted
def test_opposite_polarity_not_counted(tmp_path):
    least, summary = measure(tmp_path, "mixed_polarity")
    assert least == pytest.approx(3.00, abs=NM)
    assert [pair["polarity"] for pair in summary["pairs"]] == ["nsd_fet"]
    assert math.hypot(1.08, 1.00) < LIMIT


def test_opposite_polarity_extracted(tmp_path):
    found = extraction.extract(draw("mixed_polarity", tmp_path), top("mixed_polarity"), cache=None)
    assert found.devices() == {"sg13_lv_nmos": 2, "sg13_lv_pmos": 1}


# The NMOS tied to VSS at both ends sits 0.80 um from the first drain
def test_rail_tie_not_counted(tmp_path):
    least, _ = measure(tmp_path, "rail_tie")
    assert least == pytest.approx(3.00, abs=NM)


def test_rail_tie_counted_without_rails(tmp_path):
    least, _ = measure(tmp_path, "rail_tie", rails=set())
    assert least == pytest.approx(0.80, abs=NM)


# The second drain ends at x 6.50, past the prBoundary at 6.00
def test_drain_outside_boundary(tmp_path):
    least, summary = measure(tmp_path, "nmos_row", moves={"imsep_rdff_1_cws": (5.50, 0.00)})
    assert least == 0.0
    assert summary["categories"]["drain outside the cell"] == 1


# A stack's middle node is a sensitive drain too. In the shared variant the
# outer drain runs on into Activ of the top cell, as the built cells draw
# it, so the extraction places the stack's devices in the top cell.
@pytest.mark.parametrize("variants", [(), ("shared",)], ids=["member", "shared"])
def test_stack_node(tmp_path, variants):
    least, _ = measure(tmp_path, "pmos_stack", variants=variants)
    assert least == pytest.approx(2.00, abs=NM)


# ----------------------------------------------------------------------------
# Failures of the check
# ----------------------------------------------------------------------------

def test_missing_member(tmp_path):
    with pytest.raises(DeckError, match="places no member subcell imsep_rdff_1_cwz"):
        measure(tmp_path, "nmos_row", members=("imsep_rdff_1_d", "imsep_rdff_1_cwz"))


def test_spec_garbled():
    with pytest.raises(SpecError, match="can't be read"):
        separation.limits(FOLDER / "spec_garbled.toml")


def test_spec_polarity():
    with pytest.raises(SpecError, match="polarity 'opposite'"):
        separation.limits(FOLDER / "spec_polarity.toml")


def test_spec_missing(tmp_path):
    with pytest.raises(SpecError, match="is missing"):
        separation.limits(tmp_path / "hardening.toml")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

@pytest.fixture
def command(tmp_path, capsys, monkeypatch):
    """Runs the deck as its command line would, with no cache, and gives
    the exit status, stdout and stderr."""
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(extraction, "extract", functools.partial(extraction.extract, cache=None))

    def run(*arguments, layouts=None):
        argv = [*arguments, "--out", str(tmp_path / "out")]
        if layouts is not None:
            config = tmp_path / "imsep.toml"
            config.write_text(f'[library]\nlayout = "{layouts}/{{cell}}.gds"\n')
            argv += ["--config", str(config)]
        status = output.main("separation", separation.run, argv)
        captured = capsys.readouterr()
        return status, captured.out, captured.err

    return run


def summary(tmp_path) -> dict:
    return json.loads((tmp_path / "out" / "separation.json").read_text())


def test_command_small_cell(tmp_path, command):
    draw("nmos_row", tmp_path / "gds")
    status, out, _ = command("imsep_rdff_1", layouts=tmp_path / "gds")
    assert status == 0
    assert FIGURE.findall(out) == [("rdff_min_um", "2.510")]
    assert out.rstrip().splitlines()[-1] == "rdff_min_um = 2.510"
    assert summary(tmp_path)["cells"]["imsep_rdff_1"]["least_um"] == pytest.approx(2.51, abs=NM)
    assert (tmp_path / "out" / "separation.lyrdb").is_file()


def test_command_marker_file(tmp_path, command):
    draw("nmos_row", tmp_path / "gds", moves={"imsep_rdff_1_cws": (2.96, 0.00)})
    status, out, _ = command("imsep_rdff_1", layouts=tmp_path / "gds")
    assert status == 0
    assert FIGURE.findall(out) == [("rdff_min_um", "2.490")]
    markers = rdb.ReportDatabase("check")
    markers.load(str(tmp_path / "out" / "separation.lyrdb"))
    categories = {category.name(): category.num_items() for category in markers.each_category()}
    assert categories == {"drains closer than the limit": 1}


def test_command_missing_gds(tmp_path, command):
    status, out, err = command("imsep_rdff_1", layouts=tmp_path / "gds")
    assert status == 1
    assert "is missing" in err
    assert FIGURE.findall(out) == []


@pytest.mark.parametrize("spec, message", [("spec_garbled", "can't be read"),
                                           ("spec_polarity", "is not 'same'"),
                                           ("spec_member", "places no member subcell imsep_rdff_1_cwz")])
def test_command_bad_spec(tmp_path, command, spec, message):
    draw("nmos_row", tmp_path / "gds")
    status, out, err = command("imsep_rdff_1", "--spec", str(FOLDER / f"{spec}.toml"), layouts=tmp_path / "gds")
    assert status == 1
    assert message in err
    assert FIGURE.findall(out) == []


def test_command_no_group(command):
    status, out, _ = command("imsep_cwsp_1")
    assert status == 0
    assert "note: imsep_cwsp_1 holds no redundant group" in out
    assert FIGURE.findall(out) == []


# ----------------------------------------------------------------------------
# Built imsep_rdff_1 against a count by hand
# ----------------------------------------------------------------------------

def sensitive_pieces(gds, members) -> dict[tuple[str, str], list[db.Polygon]]:
    """Source and drain pieces of each member, found from the drawn layers
    alone: Activ less GatPoly beside a gate, p+ under pSD in NWell, n+ out
    of both, less the pieces whose Cont lands on a labelled rail's Metal1."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("imsep_rdff_1")

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    activ, poly, cont = region(layers.ACTIV), region(layers.GATPOLY), region(layers.CONT)
    psd, nwell = region(layers.PSD), region(layers.NWELL)
    diffusion = (activ - poly).interacting(activ & poly)
    polarity = {"psd_fet": diffusion & psd & nwell, "nsd_fet": diffusion - psd - nwell}

    labels = db.Region()
    for shape in cell.shapes(layout.find_layer(*layers.METAL1_LBL)).each():
        if shape.text.string in RAILS:
            labels.insert(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
    tied = cont.interacting(region(layers.METAL1).merged().interacting(labels))

    placed = {}
    for instance in cell.each_inst():
        if instance.cell.name in members:
            shapes = instance.cell.begin_shapes_rec(layout.find_layer(*layers.ACTIV))
            placed[instance.cell.name] = db.Region(shapes).transformed(instance.cplx_trans)

    pieces = {}
    for name, shapes in polarity.items():
        for member in members:
            pieces[(member, name)] = [piece for piece in shapes.merged().each()
                                      if not db.Region(piece).interacting(placed[member]).is_empty()
                                      and db.Region(piece).interacting(tied).is_empty()]
    return pieces


def apart(first: db.Polygon, second: db.Polygon) -> float:
    """Least edge-to-edge distance in um of two pieces that don't touch."""
    return min(min(one.euclidian_distance(other.p1), one.euclidian_distance(other.p2),
                   other.euclidian_distance(one.p1), other.euclidian_distance(one.p2))
               for one in first.to_dtype(0.001).each_edge() for other in second.to_dtype(0.001).each_edge())


@pytest.fixture(scope="module")
def rdff(built, tmp_path_factory):
    gds = built("imsep_rdff_1")
    found = extraction.extract(gds, "imsep_rdff_1", cache=None)
    report = output.Report("separation", tmp_path_factory.mktemp("rdff"))
    least = separation.check(found, MEMBERS, LIMIT, RAILS, report)
    return gds, found, least, report.summary["imsep_rdff_1"]


# The least pair is the PMOS drain of imsep_rdff_1_d at x 2.18 to 2.56 um,
# whose notched corner is at (2.56, 2.70), and the PMOS drain of
# imsep_rdff_1_cws at x 7.28 to 7.66, y 4.66 to 5.50:
# sqrt((7.28 - 2.56)^2 + (4.66 - 2.70)^2) = sqrt(4.72^2 + 1.96^2) = 5.111 um
def test_built_rdff_by_hand(rdff):
    gds, _, least, summary = rdff
    pieces = sensitive_pieces(gds, MEMBERS)
    pairs = [(apart(one, other), one, other) for polarity in ("nsd_fet", "psd_fet")
             for one in pieces[(MEMBERS[0], polarity)] for other in pieces[(MEMBERS[1], polarity)]]
    distance, one, other = min(pairs, key=lambda pair: pair[0])

    assert least == pytest.approx(distance, abs=NM)
    assert least == pytest.approx(math.hypot(4.72, 1.96), abs=NM)
    assert one.bbox() == db.Box(2180, 2060, 2560, 2900)
    assert db.Point(2560, 2700) in list(one.each_point_hull())
    assert other.bbox() == db.Box(7280, 4660, 7660, 5500)
    assert summary["least_um"] == least


def test_built_rdff_pairs(rdff):
    _, _, least, summary = rdff
    by_polarity = {pair["polarity"]: pair["least_um"] for pair in summary["pairs"]}
    assert set(by_polarity) == {"nsd_fet", "psd_fet"}
    assert least == min(by_polarity.values()) == by_polarity["psd_fet"]


# Every sensitive piece drawn in a member must reach the deck, whether or not
# it sets the least distance
def test_built_rdff_every_piece_seen(rdff):
    gds, found, _, _ = rdff
    layout = db.Layout()
    layout.read(str(gds))
    placed = separation.member_activ(layout, layout.cell("imsep_rdff_1"), MEMBERS)
    seen = {(member, polarity): db.Region() for member in MEMBERS for polarity in separation.POLARITY}
    for drain in separation.drains(found):
        for member in MEMBERS:
            if drain.net not in RAILS and not (drain.shape & placed[member]).is_empty():
                seen[(member, drain.polarity)] += drain.shape

    missed = [(key, piece.bbox().to_s()) for key, pieces in sensitive_pieces(gds, MEMBERS).items()
              for piece in pieces if not (db.Region(piece) - seen[key]).is_empty()]
    assert missed == []


def test_command_built_rdff(tmp_path, command, rdff):
    status, out, _ = command("imsep_rdff_1")
    assert status == 0
    ((name, value),) = FIGURE.findall(out)
    assert name == "rdff_min_um"
    assert float(value) == pytest.approx(rdff[2], abs=0.0005)
    assert summary(tmp_path)["cells"]["imsep_rdff_1"]["least_um"] == pytest.approx(rdff[2], abs=1e-9)
