# ----------------------------------------------------------------------------
# paths.py                 Project and kit locations
# ----------------------------------------------------------------------------

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class KitMissing(RuntimeError):
    pass


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitMissing("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitMissing(f"no ihp-sg13g2 kit under {pdk_root}")
    return kit
