# ----------------------------------------------------------------------------
# conftest.py              Shared fixtures for the layout tests
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from imsep.paths import ROOT, kit_root
from imsep.rules import load_rules
from imsep.template import load_template

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT


@pytest.fixture
def variant(root, tmp_path):
    """A copy of the template with one piece of text replaced."""

    def make(old: str, new: str) -> Path:
        text = (root / "spec" / "template.toml").read_text()
        assert old in text
        path = tmp_path / "template.toml"
        path.write_text(text.replace(old, new, 1))
        return path

    return make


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


# The layout tests read the GDS that make draws. A missing or stale file
# fails them: a skip would pass a cell nobody drew, and an old file would
# pass the cell as it was.
@pytest.fixture(scope="session")
def built(root):
    def path(name: str) -> Path:
        gds = root / "build" / "gds" / f"{name}.gds"
        if not gds.is_file():
            pytest.fail(f"{gds} is missing; run make gds first", pytrace=False)
        if shutil.which("make") is None:
            pytest.fail(f"make is not on PATH, so {gds} can't be checked for staleness", pytrace=False)
        target = str(gds.relative_to(root))
        status = subprocess.run(["make", "--no-print-directory", "-q", target], cwd=root,
                                stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL).returncode
        if status == 1:
            pytest.fail(f"{gds} is older than its sources; run make gds first", pytrace=False)
        if status != 0:
            pytest.fail(f"make can't tell whether {gds} is up to date (exit {status})", pytrace=False)
        return gds
    return path
