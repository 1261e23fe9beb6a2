# ----------------------------------------------------------------------------
# test_site.py             Double-height site LEF
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from imsep.layout.site import site_lef
from imsep.template import TemplateError, load_template


@pytest.fixture(scope="module")
def double():
    return load_template(height="double")


def test_site_from_template(double):
    text = site_lef(double)
    assert "SITE imsep_dh\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 7.560 ;\nEND imsep_dh\n" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_single_row_is_twice_as_low(double):
    single = load_template()
    assert round(double.height / single.height, 9) == 2
    assert double.site_width == single.site_width


@pytest.mark.parametrize("change", [
    {"height": 0.0},
    {"site_width": -0.48},
    {"height": 7.562},
    {"site_class": "BLOCK"},
    {"site_symmetry": "R180"},
], ids=["no-height", "negative-width", "off-grid", "class", "symmetry"])
def test_bad_site_fails(double, change):
    with pytest.raises(TemplateError):
        site_lef(dataclasses.replace(double, **change))
