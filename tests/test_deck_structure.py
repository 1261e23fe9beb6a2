# ----------------------------------------------------------------------------
# test_deck_structure.py   Structure deck on drawn cells and imsep_rdff_1
# ----------------------------------------------------------------------------

import json
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import klayout.rdb as rdb
import pytest

from imsep.decks import extraction, output, structure
from imsep.decks.lefread import read_lef
from imsep.layout import layers
from imsep.layout.canvas import Canvas, nm
from imsep.paths import ROOT
from imsep.template import load_template

DOUBLE    = load_template(height="double")
SINGLE    = load_template(height="single")
WIDTH     = 1.92
NARROW    = 0.96
CASE      = "imsep_dhcase_1"
SITE_LEF  = ROOT / "lef" / "imsep_dh.lef"
CELLS_LEF = Path(__file__).resolve().parent / "cases" / "decks" / "structure_cells.lef"
RDFF      = "imsep_rdff_1"
FIGURE    = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------

def add(canvas: Canvas, spec, x0, y0, x1, y1) -> None:
    """A box off the 5 nm grid if need be, which Canvas.box refuses."""
    canvas.cell.shapes(canvas.layer(spec)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def cut(canvas: Canvas, spec, x0, y0, x1, y1) -> None:
    shapes = canvas.cell.shapes(canvas.layer(spec))
    kept = db.Region(shapes) - db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    shapes.clear()
    shapes.insert(kept)


@pytest.fixture
def make(rules):
    """A cell on the template frame with one NMOS and one PMOS at its middle.
    crossing takes the PMOS gate up over the VDD rail, through an opening."""

    def draw(name: str = CASE, template=DOUBLE, width: float = WIDTH, openings=(),
             crossing: bool = False, devices: bool = True) -> Canvas:
        # Canvas refuses a width of no whole sites, so it is set after
        sites = max(1, round(width / template.site_width))
        canvas = Canvas(name, sites * template.site_width, template, rules)
        canvas.width = width
        canvas.frame(openings)
        if not devices:
            return canvas

        middle = round(width / 2, 3)
        gate = round(middle - 0.065, 3)
        add(canvas, layers.ACTIV, middle - 0.34, 0.60, middle + 0.34, 1.20)
        add(canvas, layers.GATPOLY, gate, 0.42, gate + 0.13, 1.38)
        add(canvas, layers.ACTIV, middle - 0.34, 2.30, middle + 0.34, 3.10)
        add(canvas, layers.GATPOLY, gate, 2.12, gate + 0.13, 4.30 if crossing else 3.28)
        return canvas

    return draw


def write(canvas: Canvas, folder: Path) -> Path:
    path = folder / f"{canvas.name}.gds"
    canvas.write(path)
    return path


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------

class Result(NamedTuple):
    status: int
    figures: dict[str, int]
    categories: dict[str, dict[str, int]]
    texts: dict[str, list[str]]
    notes: list[str]
    error: str


def marker_texts(path: Path) -> dict[str, list[str]]:
    database = rdb.ReportDatabase("structure")
    database.load(str(path))
    texts: dict[str, list[str]] = {}
    for item in database.each_item():
        cell = database.cell_by_id(item.cell_id()).name()
        texts.setdefault(cell, []).extend(value.string() for value in item.each_value() if value.is_string())
    return texts


# One openroad run for each set of LEF texts, for the whole session
READS: dict = {}


def read_once(paths: list[Path]) -> dict:
    key = tuple((path.name, path.read_text()) for path in paths)
    if key not in READS:
        READS[key] = read_lef(paths)
    return READS[key]


# The drawn GDS differ in their time stamps on every run, so their
# extractions are kept in tmp_path instead of the shared cache in build.
@pytest.fixture(autouse=True)
def quick(monkeypatch, tmp_path):
    extract = extraction.extract
    monkeypatch.setattr(structure, "read_lef", read_once)
    monkeypatch.setattr(extraction, "extract",
                        lambda gds, cell, cache=None: extract(gds, cell, tmp_path / "extraction"))


@pytest.fixture
def deck(tmp_path, capsys):
    def run(*cells: str, lef=(SITE_LEF, CELLS_LEF), template: Path | None = None) -> Result:
        config = tmp_path / "imsep.toml"
        config.write_text("[library]\n"
                          f"layout = {json.dumps(str(tmp_path / '{cell}.gds'))}\n"
                          f"lef    = {json.dumps([str(path) for path in lef])}\n")
        out = tmp_path / "out"
        argv = [*cells, "--out", str(out), "--config", str(config)]
        if template is not None:
            argv += ["--template", str(template)]

        capsys.readouterr()
        status = output.main("structure", structure.run, argv)
        printed = capsys.readouterr()
        figures = {name: int(value) for name, value in FIGURE.findall(printed.out)}
        if status != 0:
            assert figures == {}, f"a failed run printed {figures}"
            assert not (out / "structure.json").exists()
            return Result(status, figures, {}, {}, [], printed.err)

        summary = json.loads((out / "structure.json").read_text())
        assert summary["figures"] == figures
        categories = {name: entry["categories"] for name, entry in summary["cells"].items()}
        texts = marker_texts(out / "structure.lyrdb")
        return Result(status, figures, categories, texts, summary["notes"], printed.err)

    return run


# ----------------------------------------------------------------------------
# Clean double-height cell
# ----------------------------------------------------------------------------

def test_clean(make, deck, tmp_path):
    write(make(), tmp_path)
    result = deck(CASE)
    assert result.status == 0, result.error
    assert result.figures == {"dhcase_faults": 0}
    assert result.categories == {CASE: {}}
    assert result.notes == []


def test_clean_parts(make, tmp_path):
    """The drawn frame is what the deck reads: both device kinds, rails on
    their nets, and every band of the template over the full width."""
    path = write(make(), tmp_path)
    found = extraction.extract(path, CASE)
    devices = found.devices()
    assert devices.get("sg13_lv_nmos") == 1
    assert devices.get("sg13_lv_pmos") == 1

    layout = structure.read_layout(path, CASE)
    cell = structure.find_cell(layout, CASE)
    outline, height, row = structure.frame(cell)
    assert (height, outline.width(), outline.height()) == ("double", nm(WIDTH), nm(DOUBLE.height))
    for band in row.bands.values():
        drawn = structure.flat(cell, band.layer)
        strip = db.Box(nm(-band.overhang), nm(band.low), nm(WIDTH + band.overhang), nm(band.high))
        assert structure.covered(drawn, strip), band


# ----------------------------------------------------------------------------
# One fault each in a double-height cell
# ----------------------------------------------------------------------------

def rail_missing(make):
    canvas = make()
    cut(canvas, layers.METAL1, 0, 3.56, WIDTH, 4.00)
    return canvas


def rail_wide(make):
    canvas = make()
    add(canvas, layers.METAL1, 0, 4.00, WIDTH, 4.005)
    return canvas


def rail_narrow(make):
    canvas = make()
    cut(canvas, layers.METAL1, 0, 3.995, WIDTH, 4.00)
    return canvas


# As in tests/faults/vdd_outer_rail.patch: the top ptap loses its contacts,
# or the VDD rail above it would be shorted to VSS through the substrate
def rail_swapped(make):
    low, middle, top = DOUBLE.rails
    canvas = make(template=replace(DOUBLE, rails=(low, (middle[0], top[1]), (top[0], middle[1]))))
    band = DOUBLE.bands["ptap1"]
    cut(canvas, layers.CONT, -1, band.low, WIDTH + 1, band.high)
    return canvas


def nwell_moved(make):
    canvas = make()
    cut(canvas, layers.NWELL, WIDTH - 0.48, 1.75, WIDTH + 0.24, 5.81)
    add(canvas, layers.NWELL, WIDTH - 0.48, 1.76, WIDTH + 0.24, 5.82)
    return canvas


def psd_moved(make):
    canvas = make()
    cut(canvas, layers.PSD, -0.07, 1.76, 0.48, 3.60)
    add(canvas, layers.PSD, -0.07, 1.77, 0.48, 3.61)
    return canvas


def nwell_overhang(make):
    canvas = make()
    add(canvas, layers.NWELL, -0.30, 1.75, 0, 5.81)
    return canvas


def ptap_open(make):
    canvas = make()
    for spec in (layers.ACTIV, layers.CONT):
        cut(canvas, spec, 0.60, -0.15, 0.84, 0.15)
    return canvas


def opening_at_limit(make):
    return make(openings=((0.46, 1.46),), crossing=True)


def opening_past_limit(make):
    return make(openings=((0.455, 1.465),), crossing=True)


def contact_in_opening(make):
    canvas = make(openings=((0.46, 1.46),), crossing=True)
    add(canvas, layers.CONT, 1.20, 3.70, 1.36, 3.86)
    return canvas


def metal2_inside(make):
    canvas = make()
    add(canvas, layers.METAL2, 0.50, 3.78 + 0.354, 1.00, 3.78 + 0.854)
    return canvas


def metal2_at(make):
    canvas = make()
    add(canvas, layers.METAL2, 0.50, 3.78 + 0.355, 1.00, 3.78 + 0.855)
    return canvas


FAULTS = [
    (rail_missing,       {"rail": 1},          "no whole Metal1 rail 0.44 um wide along y = 3.78 um"),
    (rail_wide,          {"rail": 1},          "rail along y = 3.78 um is wider than 0.44 um"),
    (rail_narrow,        {"rail": 1},          "no whole Metal1 rail 0.44 um wide along y = 3.78 um"),
    (rail_swapped,       {"rail net": 2},      "is on net"),
    (nwell_moved,        {"edge zone": 2},     "NWell in the right edge zone differs"),
    (psd_moved,          {"edge zone": 2},     "pSD in the left edge zone differs"),
    (nwell_overhang,     {"edge zone": 1},     "NWell in the left edge zone differs"),
    (ptap_open,          {"tap strip": 1},     "ptap0 strip -0.15..0.15 um is open at 0.600..0.840 um"),
    (opening_at_limit,   {},                   None),
    (opening_past_limit, {"ntap opening": 1},  "opening 0.455..1.465 um is wider than 1.00 um"),
    (contact_in_opening, {"ntap opening": 1},  "Cont in opening 0.460..1.460 um"),
    (metal2_inside,      {"rail keep-out": 1}, "Metal2 within the keep-out"),
    (metal2_at,          {},                   None),
]


@pytest.mark.parametrize("fault, expected, text", FAULTS, ids=[fault.__name__ for fault, _, _ in FAULTS])
def test_layout_fault(fault, expected, text, make, deck, tmp_path):
    write(fault(make), tmp_path)
    result = deck(CASE)
    assert result.status == 0, result.error
    assert result.categories == {CASE: expected}
    assert result.figures == {"dhcase_faults": sum(expected.values())}
    for found in result.texts.get(CASE, []):
        assert text in found


def test_swapped_nets(make, deck, tmp_path):
    write(rail_swapped(make), tmp_path)
    assert sorted(deck(CASE).texts[CASE]) == ["rail along y = 3.78 um is on net VSS, not VDD",
                                              "rail along y = 7.56 um is on net VDD, not VSS"]


# Each macro of structure_cells.lef against a GDS drawn to its own width
ABSTRACTS = [
    ("imsep_dhswap_1",  WIDTH, {"rail pin": 4}),
    ("imsep_dhextra_1", WIDTH, {"rail pin": 1}),
    ("imsep_dhsize_1",  WIDTH, {"abstract": 1}),
    ("imsep_dhwidth_1", 1.20,  {"size": 1}),
]


@pytest.mark.parametrize("name, width, expected", ABSTRACTS, ids=[name for name, _, _ in ABSTRACTS])
def test_abstract_fault(name, width, expected, make, deck, tmp_path):
    write(make(name, width=width), tmp_path)
    result = deck(name)
    assert result.status == 0, result.error
    assert result.categories == {name: expected}
    assert result.figures == {f"{output.short(name)}_faults": sum(expected.values())}


@pytest.mark.parametrize("old, new", [("BY 7.560", "BY 3.780"), ("CLASS CORE", "CLASS PAD")],
                         ids=["height", "class"])
def test_site_fault(old, new, make, deck, tmp_path):
    text = SITE_LEF.read_text()
    assert old in text
    site = tmp_path / "imsep_dh.lef"
    site.write_text(text.replace(old, new))
    write(make(), tmp_path)
    result = deck(CASE, lef=(site, CELLS_LEF))
    assert result.status == 0, result.error
    assert result.categories == {CASE: {"site": 1}}
    assert result.figures == {"dhcase_faults": 1}


# The site's width and symmetry are taken from a dict shaped like read_lef's
# output, which saves an openroad run each
@pytest.mark.parametrize("key, value", [("width", 0.96), ("symmetry", ["X", "Y"])], ids=["width", "symmetry"])
def test_site_dict(key, value, make, tmp_path):
    canvas = make()
    outline = canvas.cell.bbox_per_layer(canvas.layer(layers.BOUNDARY))
    lef = read_once([SITE_LEF, CELLS_LEF])
    lef = {**lef, "sites": {DOUBLE.site: {**lef["sites"][DOUBLE.site], key: value}}}
    report = output.Report("structure", tmp_path)
    structure.abstract(report, canvas.cell, outline, DOUBLE, lef)
    assert report.summary[CASE]["categories"] == {"site": 1}


@pytest.mark.parametrize("drop, expected", [("site", {"site": 1}), ("macro", {"abstract": 1})], ids=["site", "macro"])
def test_abstract_missing(drop, expected, make, tmp_path):
    canvas = make()
    outline = canvas.cell.bbox_per_layer(canvas.layer(layers.BOUNDARY))
    lef = read_once([SITE_LEF, CELLS_LEF])
    if drop == "site":
        lef = {**lef, "sites": {}}
    else:
        lef = {**lef, "macros": {}}
    report = output.Report("structure", tmp_path)
    structure.abstract(report, canvas.cell, outline, DOUBLE, lef)
    assert report.summary[CASE]["categories"] == expected


# frame() knows a row only by its height, so a cell of neither height stops
# the deck before size() is reached
def test_height_not_two_rows(make, deck, tmp_path):
    canvas = make()
    cut(canvas, layers.BOUNDARY, -1, -1, WIDTH + 1, 8)
    add(canvas, layers.BOUNDARY, 0, 0, WIDTH, DOUBLE.height + 0.005)
    write(canvas, tmp_path)
    result = deck(CASE)
    assert result.status == 1
    assert "is 7.565 um high, neither a single nor a double row" in result.error


def test_size_height(make, tmp_path):
    canvas = make()
    outline = db.Box(0, 0, nm(WIDTH), nm(DOUBLE.height + 0.005))
    report = output.Report("structure", tmp_path)
    structure.size(report, canvas.cell, outline, DOUBLE, SINGLE)
    assert report.summary[CASE]["categories"] == {"size": 1}


# ----------------------------------------------------------------------------
# Template given on the command line
# ----------------------------------------------------------------------------

# A template that widens the limit must pass a cell that the kit template
# fails, in the keep-out and ntap checks as in the others
@pytest.mark.parametrize("fault, old, new", [
    (metal2_inside, "keepout_um       = 0.355", "keepout_um       = 0.350"),
    (opening_past_limit, "ntap_gap_max_um  = 1.00", "ntap_gap_max_um  = 1.05"),
], ids=["keepout", "ntap-gap"])
def test_template_option(fault, old, new, make, deck, variant, tmp_path):
    write(fault(make), tmp_path)
    result = deck(CASE, template=variant(old, new))
    assert result.status == 0, result.error
    assert result.figures == {"dhcase_faults": 0}


# ----------------------------------------------------------------------------
# Single-height cells
# ----------------------------------------------------------------------------

SINGLE_CASE = "imsep_shcase_1"


def single(make, name: str = SINGLE_CASE) -> Canvas:
    return make(name, template=SINGLE, width=NARROW)


def test_single_clean(make, deck, tmp_path):
    write(single(make), tmp_path)
    result = deck(SINGLE_CASE)
    assert result.status == 0, result.error
    assert result.figures == {"single_faults": 0}
    assert result.categories == {SINGLE_CASE: {}}
    assert len(result.notes) == 1
    assert result.notes[0].startswith(f"{SINGLE_CASE} is single height")
    assert "edge zones are checked on double-height cells only" in result.notes[0]


def single_rail_missing(canvas):
    cut(canvas, layers.METAL1, 0, 3.56, NARROW, 4.00)


def single_ntap_open(canvas):
    for spec in (layers.ACTIV, layers.CONT):
        cut(canvas, spec, 0.12, 3.63, 0.36, 3.93)


def single_keepout(canvas):
    add(canvas, layers.METAL2, 0.20, 0.354, 0.70, 0.854)


SINGLE_FAULTS = [
    (single_rail_missing, {"rail": 1}),
    (single_ntap_open,    {"tap strip": 1}),
    (single_keepout,      {"rail keep-out": 1}),
]


@pytest.mark.parametrize("fault, expected", SINGLE_FAULTS, ids=[fault.__name__ for fault, _ in SINGLE_FAULTS])
def test_single_fault(fault, expected, make, deck, tmp_path):
    canvas = single(make)
    fault(canvas)
    write(canvas, tmp_path)
    result = deck(SINGLE_CASE)
    assert result.status == 0, result.error
    assert result.categories == {SINGLE_CASE: expected}
    assert result.figures == {"single_faults": sum(expected.values())}


# ----------------------------------------------------------------------------
# Several cells in one run, in both orders
# ----------------------------------------------------------------------------

@pytest.fixture
def several(make, tmp_path):
    """Clean cells of each height and faulty ones: imsep_shbad_2 has a
    tap strip fault and a keep-out fault, imsep_dhswap_1 four pin faults."""
    write(single(make), tmp_path)
    bad = single(make, "imsep_shbad_2")
    single_ntap_open(bad)
    single_keepout(bad)
    write(bad, tmp_path)
    write(make(), tmp_path)
    write(make("imsep_dhswap_1"), tmp_path)


@pytest.mark.parametrize("cells, expected", [
    (["imsep_shcase_1", "imsep_shbad_2"], {"single_faults": 2}),
    (["imsep_shbad_2", "imsep_shcase_1"], {"single_faults": 2}),
    ([CASE, "imsep_dhswap_1"], {"dhcase_faults": 0, "dhswap_faults": 4}),
    (["imsep_dhswap_1", CASE], {"dhcase_faults": 0, "dhswap_faults": 4}),
    ([CASE, "imsep_shbad_2"], {"dhcase_faults": 0, "single_faults": 2}),
    (["imsep_shbad_2", CASE], {"dhcase_faults": 0, "single_faults": 2}),
], ids=["single-clean-first", "single-bad-first", "double-clean-first", "double-bad-first",
        "mixed-double-first", "mixed-single-first"])
def test_order(cells, expected, several, deck):
    result = deck(*cells)
    assert result.status == 0, result.error
    assert result.figures == expected


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_gds_missing(deck):
    result = deck(CASE)
    assert result.status == 1
    assert f"{CASE}.gds is missing" in result.error


def test_gds_garbled(deck, tmp_path):
    (tmp_path / f"{CASE}.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream\n" * 4)
    result = deck(CASE)
    assert result.status == 1
    assert "can't be read" in result.error


def test_gds_truncated(make, deck, tmp_path):
    path = write(make(), tmp_path)
    path.write_bytes(path.read_bytes()[:300])
    result = deck(CASE)
    assert result.status == 1
    assert "can't be read" in result.error


# The first cell is clean, so this also shows that no figure is printed
# once a later cell stops the run
def test_second_gds_missing(make, deck, tmp_path):
    write(make(), tmp_path)
    result = deck(CASE, "imsep_dhswap_1")
    assert result.status == 1
    assert "imsep_dhswap_1.gds is missing" in result.error


# Tap strips alone are no device
def test_no_device(make, deck, tmp_path):
    write(make(devices=False), tmp_path)
    result = deck(CASE)
    assert result.status == 1
    assert "finds no device" in result.error


def test_lef_missing(make, deck, tmp_path):
    write(make(), tmp_path)
    result = deck(CASE, lef=(SITE_LEF, tmp_path / "absent.lef"))
    assert result.status == 1
    assert "absent.lef is missing" in result.error


def test_lef_garbled(make, deck, cases, tmp_path):
    write(make(), tmp_path)
    garbled = cases / "decks" / "garbled.lef"
    result = deck(CASE, lef=(SITE_LEF, CELLS_LEF, garbled))
    assert result.status == 1
    assert "garbled.lef" in result.error


@pytest.mark.parametrize("old, new", [
    ("[double]", "[double"),
    ("ptap      = [{", "ptaps     = [{"),
    ("width_um         = 0.44", 'width_um         = "0.44"'),
], ids=["syntax", "no-double-ptap", "width-text"])
def test_template_garbled(old, new, make, deck, variant, tmp_path):
    write(make(), tmp_path)
    result = deck(CASE, template=variant(old, new))
    assert result.status == 1
    assert "template" in result.error


def test_template_missing(make, deck, tmp_path):
    write(make(), tmp_path)
    result = deck(CASE, template=tmp_path / "absent.toml")
    assert result.status == 1
    assert "absent.toml is missing" in result.error


# ----------------------------------------------------------------------------
# Built imsep_rdff_1
# ----------------------------------------------------------------------------

# The command as the sign-off bench runs it, against the netlist's devices
def test_rdff(built, root, tmp_path):
    built(RDFF)
    netlist = root / "cells" / RDFF / f"{RDFF}.spice"
    command = [sys.executable, "-m", "imsep.decks.structure", RDFF,
               "--netlist", str(netlist), "--out", str(tmp_path)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert dict(FIGURE.findall(done.stdout)) == {"rdff_faults": "0"}
    summary = json.loads((tmp_path / "structure.json").read_text())
    assert summary["cells"][RDFF]["markers"] == 0
