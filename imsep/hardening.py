# ----------------------------------------------------------------------------
# hardening.py             Reading the hardening specification
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

from imsep.paths import ROOT

SPEC = ROOT / "spec" / "hardening.toml"


class SpecError(ValueError):
    pass


def read(path: Path | None = None) -> tuple[Path, dict]:
    """The specification's path and its tables; a missing or garbled file fails."""
    path = Path(path or SPEC)
    if not path.is_file():
        raise SpecError(f"{path} is missing")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} can't be read: {error}") from error
