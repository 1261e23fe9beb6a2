# ----------------------------------------------------------------------------
# spice.py                 ngspice runs in their own folders
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from imsep.paths import kit_root


class SpiceError(RuntimeError):
    pass


ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (command|vector|variable)|is not available|is not a valid|undefined parameter|"
    r"unable to open|could not find|cannot|can't|singular matrix|gmin stepping failed",
    re.I)
FAILED = re.compile(r"\bfailed\b", re.I)


def spiceinit(folder: Path) -> None:
    osdi = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError("the kit holds no OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder: Path, name: str, deck: str) -> str:
    """Run one deck in its own folder. Returns stdout followed by stderr."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}

    # stdout and stderr are kept apart because the progress lines on
    # stderr can otherwise split a printed number.
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    text = done.stdout + "\n" + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exit code {done.returncode}, see {folder / name}.log")
    return text


def check(text: str) -> None:
    """Raises on any error line or failed measure of an ngspice log."""
    for line in text.splitlines():
        if FAILED.search(line):
            raise SpiceError(f"failed measure in ngspice output: {line.strip()}")
        if ERROR.search(line):
            raise SpiceError(f"ngspice error: {line.strip()}")
