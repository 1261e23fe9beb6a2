# ----------------------------------------------------------------------------
# test_template.py         Cell template loader tests
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from imsep.template import Band, TemplateError, load_template

NWELL_LINE = ("nwell     = { layer = [31, 0], from_um = 1.75,  to_um = 4.17, "
              "overhang_um = 0.24 }\n")
NTAP_LINE = ("ntap      = { layer = [1, 0],  from_um = 3.63,  to_um = 3.93, "
             "overhang_um = 0.00 }\n")


# ----------------------------------------------------------------------------
# Values of the real template
# ----------------------------------------------------------------------------

def test_single_row(template):
    assert template.height == 3.78
    assert template.site == "CoreSite"
    assert template.site_width == 0.48
    assert template.rail_width == 0.44
    assert template.rails == ((0.0, "VSS"), (3.78, "VDD"))
    assert template.rail_keepout == 0.355
    assert template.ntap_gap_max == 1.00
    assert template.edge_zone == 0.48
    assert (template.track_x, template.track_x_offset) == (0.48, 0.0)
    assert (template.track_y, template.track_y_offset) == (0.42, 0.0)


def test_single_bands(template):
    assert template.bands == {
        "nwell":    Band((31, 0), 1.75,  4.17, 0.24),
        "psd_pmos": Band((14, 0), 1.76,  3.60, 0.07),
        "psd_ptap": Band((14, 0), -0.18, 0.18, 0.07),
        "ptap":     Band((1, 0),  -0.15, 0.15, 0.00),
        "ntap":     Band((1, 0),  3.63,  3.93, 0.00),
    }


def test_layers(template):
    assert template.layers == {
        "boundary":     (189, 4),
        "metal1":       (8, 0),
        "metal1_pin":   (8, 2),
        "metal1_label": (8, 25),
    }


def test_double_row(root):
    double = load_template(height="double")
    assert double.height == 7.56
    assert double.site == "imsep_dh"
    assert double.rails == ((0.0, "VSS"), (3.78, "VDD"), (7.56, "VSS"))
    assert double.rail_keepout == 0.355
    assert double.ntap_gap_max == 1.00
    assert double.bands["nwell"] == Band((31, 0), 1.75, 5.81, 0.24)
    assert double.bands["psd_pmos1"] == Band((14, 0), 3.96, 5.80, 0.07)
    assert double.bands["ptap1"] == Band((1, 0), 7.41, 7.71, 0.00)


def test_unknown_height():
    with pytest.raises(TemplateError):
        load_template(height="triple")


# ----------------------------------------------------------------------------
# Horizontal tracks at the span ends
# ----------------------------------------------------------------------------

def test_tracks_on_span_ends(template):
    assert template.horizontal_tracks(0.42, 0.84) == [0.42, 0.84]
    assert template.horizontal_tracks(0.425, 0.835) == []
    assert template.horizontal_tracks(-0.005, 0.005) == [0.0]


def test_tracks_with_offset(template):
    shifted = dataclasses.replace(template, track_y_offset=0.21)
    assert shifted.horizontal_tracks(0.0, 1.0) == [0.21, 0.63]


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(TemplateError):
        load_template(tmp_path / "template.toml")


def test_garbled_file(cases):
    with pytest.raises(TemplateError):
        load_template(cases / "layout" / "garbled.toml")


@pytest.mark.parametrize("line", [NWELL_LINE, NTAP_LINE], ids=["nwell", "ntap"])
def test_band_missing(line, variant):
    with pytest.raises(TemplateError):
        load_template(variant(line, ""))


def test_band_field_missing(variant):
    path = variant(", overhang_um = 0.24 }", " }")
    with pytest.raises(TemplateError):
        load_template(path)


def test_track_pitch_missing(variant):
    path = variant("horizontal_pitch_um = 0.42\n", "")
    with pytest.raises(TemplateError):
        load_template(path)


@pytest.mark.parametrize("height", ["single", "double"])
@pytest.mark.parametrize("line", ["keepout_um       = 0.355\n", "ntap_gap_max_um  = 1.00\n"],
                         ids=["keepout", "ntap-gap"])
def test_limit_missing(line, height, variant):
    with pytest.raises(TemplateError, match=line.split()[0]):
        load_template(variant(line, ""), height)


@pytest.mark.parametrize("height", ["single", "double"])
@pytest.mark.parametrize("old, new", [
    ("keepout_um       = 0.355", 'keepout_um       = "0.355"'),
    ("keepout_um       = 0.355", "keepout_um       = nan"),
    ("keepout_um       = 0.355", "keepout_um       = 0"),
    ("keepout_um       = 0.355", "keepout_um       = -0.355"),
    ("ntap_gap_max_um  = 1.00", "ntap_gap_max_um  = true"),
    ("ntap_gap_max_um  = 1.00", "ntap_gap_max_um  = inf"),
    ("ntap_gap_max_um  = 1.00", "ntap_gap_max_um  = 0.0"),
    ("ntap_gap_max_um  = 1.00", "ntap_gap_max_um  = [1.00]"),
], ids=["keepout-text", "keepout-nan", "keepout-zero", "keepout-negative",
        "gap-flag", "gap-inf", "gap-zero", "gap-list"])
def test_limit_not_a_length(old, new, height, variant):
    with pytest.raises(TemplateError, match=old.split()[0]):
        load_template(variant(old, new), height)


@pytest.mark.parametrize("old, new", [
    ("from_um = 1.75,", 'from_um = "1.75",'),
    ("from_um = 1.75,", "from_um = true,"),
    ("height_um        = 3.78", 'height_um        = "3.78"'),
    ("horizontal_pitch_um = 0.42", "horizontal_pitch_um = false"),
], ids=["band-text", "band-flag", "height-text", "pitch-flag"])
def test_not_a_number(old, new, variant):
    with pytest.raises(TemplateError):
        load_template(variant(old, new))


@pytest.mark.parametrize("new", ["layer = [31]", "layer = [31, 0, 1]", 'layer = ["31", 0]',
                                 "layer = [31.0, 0]", "layer = 31"],
                         ids=["one", "three", "text", "float", "scalar"])
def test_layer_not_a_pair(new, variant):
    with pytest.raises(TemplateError):
        load_template(variant("layer = [31, 0]", new))
