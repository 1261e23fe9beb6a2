# ----------------------------------------------------------------------------
# test_lefread.py          LEF abstracts read through OpenDB
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from imsep.decks import lefread
from imsep.decks.lefread import LefError, read_lef

SITE = 0.48
ROW = 3.78


def text_size(path: Path, macro: str) -> tuple[float, float]:
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            return float(words[1]), float(words[3])
    raise AssertionError(f"{path} has no SIZE for {macro}")


def text_rects(path: Path, pin: str) -> list[tuple]:
    """RECTs of one PIN block, read straight from the LEF text."""
    rects, inside, layer = [], False, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["PIN", pin]:
            inside = True
        elif inside and words[:2] == ["END", pin]:
            return rects
        elif inside and words[:1] == ["LAYER"]:
            layer = words[1]
        elif inside and words[:1] == ["RECT"]:
            rects.append((layer, *map(float, words[1:5])))
    raise AssertionError(f"{path} has no PIN {pin}")


def boxes(shapes: list[dict]) -> list[tuple]:
    return sorted((shape["layer"], shape["x0"], shape["y0"], shape["x1"], shape["y1"])
                  for shape in shapes)


# ----------------------------------------------------------------------------
# Committed abstracts and the small macro
# ----------------------------------------------------------------------------

# One openroad run serves every test of a good file.
@pytest.fixture(scope="session")
def abstracts(root, cases, kit):
    return read_lef([root / "lef" / "imsep_dh.lef",
                     root / "lef" / "imsep_rdff_1.lef",
                     cases / "decks" / "small_macro.lef"])


def test_units(abstracts, kit):
    assert abstracts["tech"] == str((kit / lefread.TECH).absolute())
    assert abstracts["dbu_per_micron"] == 1000


def test_site(abstracts, root):
    site = abstracts["sites"]["imsep_dh"]
    assert (site["width"], site["height"]) == (SITE, 2 * ROW)
    assert site["class"] == "CORE"
    assert site["symmetry"] == ["Y"]
    assert site["file"] == str(root / "lef" / "imsep_dh.lef")


def test_rdff_size(abstracts, root):
    macro = abstracts["macros"]["imsep_rdff_1"]
    assert macro["size"] == [9.12, 7.56]
    assert tuple(macro["size"]) == text_size(root / "lef" / "imsep_rdff_1.lef", "imsep_rdff_1")
    assert macro["site"] == "imsep_dh"
    assert macro["class"] == "CORE"
    assert macro["origin"] == [0.0, 0.0]
    assert round(macro["size"][0] * 1000) % round(SITE * 1000) == 0


def test_rdff_supplies(abstracts, root):
    pins = abstracts["macros"]["imsep_rdff_1"]["pins"]
    lef = root / "lef" / "imsep_rdff_1.lef"
    for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        assert pins[name]["use"] == use
        assert pins[name]["direction"] == "INOUT"
        assert pins[name]["shapes"]
        assert boxes(pins[name]["shapes"]) == sorted(text_rects(lef, name))

    # Rails as written in the LEF
    assert ("Metal1", 0.0, -0.22, 9.12, 0.22) in boxes(pins["VSS"]["shapes"])
    assert ("Metal1", 0.0, 7.34, 9.12, 7.78) in boxes(pins["VSS"]["shapes"])
    assert ("Metal1", 0.0, 3.56, 9.12, 4.0) in boxes(pins["VDD"]["shapes"])


def test_rdff_signals(abstracts):
    pins = abstracts["macros"]["imsep_rdff_1"]["pins"]
    assert set(pins) == {"VDD", "VSS", "D", "EQGLB", "CLK", "Q", "Q_N", "RESET_B", "CWS"}
    assert pins["Q"]["direction"] == "OUTPUT"
    assert {shape["layer"] for shape in pins["EQGLB"]["shapes"]} == {"Metal1", "Metal2", "Metal3", "Metal4"}
    obstructions = abstracts["macros"]["imsep_rdff_1"]["obstructions"]
    assert set(obstructions) == {"Metal1", "Metal2", "Metal3", "Metal4"}


# Via1_XX in the kit's technology LEF is Metal1 0.29 x 0.21, Via1 0.19 x 0.19
# and Metal2 0.29 x 0.20, each centred on the via point (0.66, 5.80).
def test_small_macro(abstracts, cases):
    macro = abstracts["macros"]["imsep_case_2"]
    assert macro["size"] == [0.96, 7.56]
    assert macro["site"] == "imsep_dh"
    assert macro["symmetry"] == ["X", "Y"]
    assert macro["file"] == str(cases / "decks" / "small_macro.lef")

    pins = macro["pins"]
    assert (pins["A"]["use"], pins["A"]["direction"]) == ("SIGNAL", "INPUT")
    assert boxes(pins["A"]["shapes"]) == [("Metal1", 0.2, 1.2, 0.4, 1.6)]
    assert boxes(pins["Y"]["shapes"]) == sorted([
        ("Metal2", 0.56, 5.4, 0.76, 6.2),
        ("Metal1", 0.515, 5.695, 0.805, 5.905),
        ("Via1", 0.565, 5.705, 0.755, 5.895),
        ("Metal2", 0.515, 5.7, 0.805, 5.9),
    ])
    assert boxes(pins["VDD"]["shapes"]) == [("Metal1", 0.0, 3.56, 0.96, 4.0)]
    assert boxes(pins["VSS"]["shapes"]) == [("Metal1", 0.0, -0.22, 0.96, 0.22),
                                            ("Metal1", 0.0, 7.34, 0.96, 7.78)]
    assert macro["obstructions"] == {"Metal1": [{"x0": 0.2, "y0": 4.4, "x1": 0.76, "y1": 4.8}]}


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_garbled(root, cases, kit):
    garbled = cases / "decks" / "garbled.lef"
    with pytest.raises(LefError, match=rf"{re.escape(str(garbled))}.*LEFPARS"):
        read_lef([root / "lef" / "imsep_dh.lef", garbled])


# The reader only warns about these and goes on without the data, so one run
# holds them all and every file must be named in the error.
def test_dropped_data(root, cases, kit):
    decks = cases / "decks"
    with pytest.raises(LefError) as caught:
        read_lef([decks / "small_macro.lef",
                  root / "lef" / "imsep_dh.lef",
                  decks / "no_macro.lef",
                  decks / "unknown_layer.lef",
                  decks / "unknown_site.lef"])
    message = str(caught.value)
    assert f"{decks / 'small_macro.lef'}: [WARNING ODB-0186] macro imsep_case_2 references unknown site imsep_dh" in message
    assert f"{decks / 'no_macro.lef'}: defines no SITE or MACRO" in message
    assert f"{decks / 'unknown_layer.lef'}: [WARNING ODB-0176] error: undefined layer (Metal9)" in message
    assert f"{decks / 'unknown_site.lef'}: [WARNING ODB-0186] macro imsep_case_site references unknown site imsep_nosite" in message
    assert "imsep_dh.lef:" not in message


def test_missing_file(root, cases, kit):
    absent = cases / "decks" / "absent.lef"
    assert not absent.exists()
    with pytest.raises(LefError, match=re.escape(f"LEF file {absent} is missing")):
        read_lef([root / "lef" / "imsep_dh.lef", absent])


def test_no_files(kit):
    with pytest.raises(LefError, match="no LEF files"):
        read_lef([])


def test_shared_name(root, cases, tmp_path):
    copy = tmp_path / "imsep_dh.lef"
    copy.write_text((root / "lef" / "imsep_dh.lef").read_text())
    with pytest.raises(LefError, match="share a name"):
        read_lef([root / "lef" / "imsep_dh.lef", copy])


def test_missing_tech(root, tmp_path):
    tech = tmp_path / "nokit" / "sg13g2_tech.lef"
    with pytest.raises(LefError, match=re.escape(f"technology LEF {tech} is missing")):
        read_lef([root / "lef" / "imsep_dh.lef"], tech=tech)


def test_no_kit(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LefError, match="no ihp-sg13g2 kit"):
        read_lef([root / "lef" / "imsep_dh.lef"])


# ----------------------------------------------------------------------------
# OpenROAD failures
# ----------------------------------------------------------------------------

def test_no_openroad(root, kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LefError, match="openroad is not on PATH"):
        read_lef([root / "lef" / "imsep_dh.lef"])


def test_timeout(root, kit):
    with pytest.raises(LefError, match="did not finish"):
        read_lef([root / "lef" / "imsep_dh.lef"], timeout=0.01)


def test_unparsed_dump(root, kit, tmp_path, monkeypatch):
    script = tmp_path / "dump.py"
    script.write_text("import sys\nopen(sys.argv[1], 'w').write('{not json')\n")
    monkeypatch.setattr(lefread, "DUMP", script)
    with pytest.raises(LefError, match="can't be parsed"):
        read_lef([root / "lef" / "imsep_dh.lef"])


def test_script_failure(root, kit, tmp_path, monkeypatch):
    script = tmp_path / "dump.py"
    script.write_text("raise RuntimeError('dump broke')\n")
    monkeypatch.setattr(lefread, "DUMP", script)
    with pytest.raises(LefError, match="stopped with exit 1 .*dump broke"):
        read_lef([root / "lef" / "imsep_dh.lef"])
