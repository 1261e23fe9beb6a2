# ----------------------------------------------------------------------------
# test_rules.py            Kit rule value loader tests
# ----------------------------------------------------------------------------

import pytest

from imsep.paths import KitMissing, kit_root
from imsep.rules import DECK_SETTINGS, RuleError, load_rules

# ----------------------------------------------------------------------------
# Values of the kit deck
# ----------------------------------------------------------------------------

KNOWN = {
    "Act_a": 0.15,
    "Act_b": 0.21,
    "Gat_a": 0.13,
    "Gat_b": 0.18,
    "Cnt_a": 0.16,
    "Cnt_b": 0.18,
    "M1_a":  0.16,
    "M1_b":  0.18,
    "V1_a":  0.19,
}


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_value(rules, name):
    assert rules[name] == KNOWN[name]


def test_deck_source(rules, kit):
    assert rules.source == kit / DECK_SETTINGS


def test_unknown_rule(rules):
    with pytest.raises(RuleError):
        rules["Cnt_zz"]


# ----------------------------------------------------------------------------
# Missing and garbled deck
# ----------------------------------------------------------------------------

def test_integer_value(cases):
    assert load_rules(cases / "layout" / "rule_values.json")["Gat_a"] == 1.0


@pytest.mark.parametrize("name", ["Cnt_b", "M1_a", "Act_a"])
def test_not_a_number(cases, name):
    rules = load_rules(cases / "layout" / "rule_values.json")
    with pytest.raises(RuleError):
        rules[name]


def test_missing_deck(tmp_path):
    with pytest.raises(RuleError):
        load_rules(tmp_path / "sg13g2_tech_default.json")


def test_garbled_deck(cases):
    with pytest.raises(RuleError):
        load_rules(cases / "layout" / "garbled.json")


def test_deck_without_rules(cases):
    with pytest.raises(RuleError):
        load_rules(cases / "layout" / "no_drc_rules.json")


def test_kit_without_deck(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError):
        load_rules()


# ----------------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitMissing):
        kit_root()
    with pytest.raises(KitMissing):
        load_rules()


def test_pdk_root_empty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitMissing):
        load_rules()


def test_other_kit_only(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitMissing):
        load_rules()


def test_kit_name_is_a_file(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitMissing):
        kit_root()
