# ----------------------------------------------------------------------------
# conftest.py              Shared fixtures for the layout tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from imsep.paths import ROOT, kit_root
from imsep.rules import load_rules
from imsep.template import load_template

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT


@pytest.fixture(scope="session")
def cases() -> Path:
    return CASES


# A missing kit must fail these tests, so kit_root() is called bare and
# KitMissing propagates as a setup error instead of a skip.
@pytest.fixture(scope="session")
def kit() -> Path:
    return kit_root()


@pytest.fixture(scope="session")
def template():
    return load_template()


@pytest.fixture(scope="session")
def rules(kit):
    return load_rules()
