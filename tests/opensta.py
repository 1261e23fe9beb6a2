# ----------------------------------------------------------------------------
# opensta.py               One-cell delay calculation in OpenSTA
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path


def dcalc(folder: Path, library: str, cell: str, output: str, setup: tuple = ()) -> str:
    """report_dcalc from A to the output of one instance of cell, driven from
    port in; the run must end cleanly and print no warning or error."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    (folder / "cell.lib").write_text(library)
    (folder / "top.v").write_text("module top (in, out);\n  input in;\n  output out;\n"
                                  f"  {cell} u1 (.A(in), .{output}(out));\nendmodule\n")
    (folder / "arc.tcl").write_text("\n".join([
        "read_liberty cell.lib", "read_verilog top.v", "link_design top", *setup,
        f"report_dcalc -from u1/A -to u1/{output} -digits 6", ""]))
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "arc.tcl"], cwd=folder,
                          capture_output=True, text=True)
    found = done.stdout + done.stderr
    assert done.returncode == 0, found
    assert not re.search(r"(?i)warning|error", found), found
    return found
