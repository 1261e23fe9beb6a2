# ----------------------------------------------------------------------------
# draw.py                  c4m-flexcell inverter on two canvases
# ----------------------------------------------------------------------------
import sys
import traceback
from pathlib import Path

from c4m import flexcell
from c4m.pdk.ihpsg13g2 import pdkmaster as pdk, stdcell
from pdkmaster.design import library
from pdkmaster.io.klayout import export2db, merge


def coresite_canvas():
    # The row is the kit's CoreSite, and the rail and well values match the
    # kit's sg13g2_inv_1. The rail width is only the 0.22 um inside the cell,
    # because abutting rows share one 0.44 um Metal1 rail. Transistor minimum
    # widths match the library's own canvas.
    prims = pdk.tech.primitives
    return flexcell.StdCellCanvas(
        tech=pdk.tech,
        nmos=prims["sg13g2_lv_nmos"], nmos_min_w=0.78,
        pmos=prims["sg13g2_lv_pmos"], pmos_min_w=0.78,
        cell_height=3.78, cell_horplacement_grid=0.48,
        m1_vssrail_width=0.22, m1_vddrail_width=0.22,
        well_edge_height=1.75,
    )


def make_inv(canvas, name):
    # Same factory calls as c4m-pdk-ihpsg13g2
    lib = library.RoutingGaugeLibrary(
        name=name, tech=pdk.tech, routinggauge=canvas.routinggauge,
    )
    fab = flexcell.StdCellFactory(
        lib=lib, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab, canvas=canvas,
    )
    cell = fab.inv(drive=1)
    return lib, cell, cell.layout.boundary


def write_gds(lib, cell, bnd, canvas, path):
    merge(lib)
    layout = export2db(
        lib, gds_layers=pdk.gds_layers, textgds_layers=pdk.textgds_layers,
        add_pin_label=True,
    )
    layout.write(str(path))
    print(
        f"{path.name}: {cell.name} {bnd.right - bnd.left:.2f} x {bnd.top - bnd.bottom:.2f} um"
        f" (canvas height {canvas._cell_height} um, pitch {canvas._cell_horplacement_grid} um)"
    )


def main():
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)

    # CoreSite canvas
    # Exit 3 tells run.sh that the library refused the canvas, which is a
    # result of the study and not a failure.
    try:
        canvas = coresite_canvas()
        drawn = make_inv(canvas, "coresite")
    except Exception:
        print("RESULT: c4m-flexcell cannot make the 3.78 um canvas or its inverter:")
        traceback.print_exc(file=sys.stdout)
        sys.exit(3)
    write_gds(*drawn, canvas, out / "inv_x1_coresite.gds")

    # Own canvas
    canvas = stdcell.stdcellcanvas
    write_gds(*make_inv(canvas, "own"), canvas, out / "inv_x1_own.gds")


if __name__ == "__main__":
    main()
