# ----------------------------------------------------------------------------
# rules.py                 Kit rule values from the KLayout DRC deck
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from imsep.paths import kit_root

DECK_SETTINGS = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(KeyError):
    pass


class Rules:
    """Rule values in um, by the deck's names (Cnt_a, M1_b, ...)."""

    def __init__(self, values: dict[str, float], source: Path):
        self.values = values
        self.source = source

    def __getitem__(self, name: str) -> float:
        if name not in self.values:
            raise RuleError(f"rule {name} is not in {self.source}")
        value = self.values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} in {self.source} has no number: {value!r}")
        return float(value)


def load_rules(path: Path | None = None) -> Rules:
    path = path or kit_root() / DECK_SETTINGS
    if not path.is_file():
        raise RuleError(f"kit rule settings {path} are missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RuleError(f"kit rule settings {path} can't be read: {error}") from error
    if not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"kit rule settings {path} hold no drc_rules table")
    return Rules(data["drc_rules"], path)
