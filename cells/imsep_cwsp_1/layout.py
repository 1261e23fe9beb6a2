# ----------------------------------------------------------------------------
# layout.py                imsep_cwsp_1 layout
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from imsep.layout.cwsp import CwspCell, Sizing

SIZING = Sizing(pmos_fingers=7, nmos_fingers=6, pmos_finger_um=1.145, nmos_finger_um=0.67,
                cap_fingers=3, cap_length_um=1.1, cap_pmos_um=1.24, cap_nmos_um=0.96)

if __name__ == "__main__":
    CwspCell("imsep_cwsp_1", SIZING).draw().write(Path(sys.argv[1]))
