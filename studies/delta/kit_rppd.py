# ----------------------------------------------------------------------------
# kit_rppd.py              One kit rppd pcell, for the drawing check
# ----------------------------------------------------------------------------
# Run by `klayout -b -r kit_rppd.py -rd out=GDS -rd w=0.5u -rd l=20u -rd b=1`.
# The kit's pcell library loads only inside KLayout, not from the venv, and
# registers the SG13_dev library on import. w, l, b and out are set by -rd.

import os
import sys

import pya

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [tech, os.path.join(tech, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib

library = pya.Library.library_by_name("SG13_dev")
if library is None or library.layout().pcell_declaration("rppd") is None:
    sys.exit("ERROR: the kit's SG13_dev library has no rppd pcell")

declaration = library.layout().pcell_declaration("rppd")
values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
values.update({"w": w, "l": l, "b": b})

layout = pya.Layout()
top = layout.create_cell("kit_rppd")
device = layout.create_cell("rppd", "SG13_dev", values)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.write(out)
print(f"kit rppd w={w} l={l} b={b} written to {out}")
