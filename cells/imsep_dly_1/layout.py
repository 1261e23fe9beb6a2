# ----------------------------------------------------------------------------
# layout.py                imsep_dly_1 layout
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from imsep.layout.chain import ChainCell, Stage

LONG = 0.65

STAGES = [
    Stage(pmos_um=1.2, nmos_um=0.3, length_um=LONG),
    Stage(pmos_um=1.2, nmos_um=0.3, length_um=LONG),
    Stage(pmos_um=1.0, nmos_um=0.5, length_um=0.13),
    Stage(pmos_um=2.4, nmos_um=1.2, length_um=0.13, fingers=2),
]

if __name__ == "__main__":
    ChainCell("imsep_dly_1", STAGES).draw().write(Path(sys.argv[1]))
