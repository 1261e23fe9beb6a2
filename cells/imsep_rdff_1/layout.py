# ----------------------------------------------------------------------------
# layout.py                imsep_rdff_1 layout
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from imsep.layout.rdff import RdffCell

if __name__ == "__main__":
    RdffCell().draw().write(Path(sys.argv[1]))
