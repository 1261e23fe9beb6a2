# ----------------------------------------------------------------------------
# test_deck_report.py      reports/decks.md from a sign-off run
# ----------------------------------------------------------------------------

import json
import shutil

import pytest

from imsep.decks import report


@pytest.fixture
def run(cases, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(cases / "decks" / "report" / "run", folder)
    return folder


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_rows_and_markers(run):
    text = report.write(run, "a test run")
    assert "(a test run), verdict OPEN" in text
    assert "| sep_rdff         | pass: 5.111 um" in text
    assert "| structure_tmrdff | fail:" in text
    assert "| structure  | imsep_rdff_1  |       2 | rail net 1, rail pin 1 |" in text
    assert "- pairs of opposite polarity are not checked." in text


# The extraction is timed where it was made, at whichever corner
def test_extraction_corner(run):
    text = report.write(run, "a test run")
    assert "| separation | imsep_rdff_1  |       0 | none | 0.09 s (tt) |" in text
    assert "| structure  | imsep_dly_1   |       0 | none | 0.04 s (tt) |" in text
    assert "| structure  | imsep_rdff_1  |       2 | rail net 1, rail pin 1 | earlier, read from the cache |" in text

    for corner, cached in (("tt", True), ("ss", False)):
        edit(run / "spec" / "separation" / corner / "separation.json",
             lambda data: data["cells"]["imsep_rdff_1"].update(extraction_cached=cached))
    assert "| separation | imsep_rdff_1  |       0 | none | 0.09 s (ss) |" in report.write(run, "a test run")


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_corners_disagree(run):
    edit(run / "spec" / "structure" / "ss" / "structure.json",
         lambda data: data["figures"].update(rdff_faults=3))
    with pytest.raises(report.ReportError, match="at ss"):
        report.write(run, "a test run")


def test_missing_report(run):
    (run / "report.json").unlink()
    with pytest.raises(report.ReportError, match="missing"):
        report.write(run, "a test run")


def test_garbled_report(run):
    (run / "report.json").write_text("{ not json")
    with pytest.raises(report.ReportError, match="can't be read"):
        report.write(run, "a test run")


def test_missing_row(run):
    edit(run / "report.json",
         lambda data: data["checks"]["spec"]["items"].pop(0))
    with pytest.raises(report.ReportError, match="sep_rdff"):
        report.write(run, "a test run")


def test_missing_deck_summary(run):
    (run / "spec" / "separation" / "ss" / "separation.json").unlink()
    with pytest.raises(report.ReportError, match="missing"):
        report.write(run, "a test run")


def test_command_fails_without_run(tmp_path, capsys):
    assert report.main(["--run", str(tmp_path / "none"), "--label", "x",
                        "--out", str(tmp_path / "decks.md")]) == 1
    assert not (tmp_path / "decks.md").exists()
    assert "missing" in capsys.readouterr().err
