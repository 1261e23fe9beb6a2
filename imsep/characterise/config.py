# ----------------------------------------------------------------------------
# config.py                Grids, corners and cells to characterise
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from imsep.paths import ROOT

GRIDS  = ROOT / "spec" / "characterisation.toml"
LIMITS = ROOT / "signoff" / "imsep.limits.toml"
SIGNOFF = ROOT / "signoff" / "imsep.toml"


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    delay_pct: float
    slew_lower_pct: float
    slew_upper_pct: float
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    quick_slew: int
    quick_load: int
    specify_corner: str
    specify_slew: int
    specify_load: int
    settle: float
    settle_ohms: float
    points: int


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    lib: Path


def _read(path: Path) -> dict:
    if not path.is_file():
        raise ConfigError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} can't be read: {error}") from error


def _number(value, what: str, low: float = -float("inf"), high: float = float("inf")) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{what} = {value!r} is not a number")
    if not low < value < high:
        raise ConfigError(f"{what} = {value} lies outside {low:g} to {high:g}")
    return float(value)


def _axis(values, what: str, scale: float) -> tuple[float, ...]:
    if not isinstance(values, list) or len(values) < 2:
        raise ConfigError(f"{what} needs two values or more")
    numbers = [_number(value, what, 0) for value in values]
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ConfigError(f"{what} must rise from one value to the next")
    return tuple(number * scale for number in numbers)


def _index(value, axis: tuple, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < len(axis):
        raise ConfigError(f"{what} = {value!r} is no index of a grid of {len(axis)} points")
    return value


def load_grid(path: Path = GRIDS) -> Grid:
    data = _read(path)
    try:
        thresholds, grid, quick = data["thresholds"], data["grid"], data["quick"]
        slews = _axis(grid["slew_ns"], "grid.slew_ns", 1e-9)
        loads = _axis(grid["load_pf"], "grid.load_pf", 1e-12)
        lower = _number(thresholds["slew_lower_pct"], "slew_lower_pct", 0, 100)
        upper = _number(thresholds["slew_upper_pct"], "slew_upper_pct", lower, 100)
        specify = data["specify"]
        quick_slew = _index(quick["slew_index"], slews, "quick.slew_index")
        quick_load = _index(quick["load_index"], loads, "quick.load_index")
        points = data["transient"]["points"]
        if isinstance(points, bool) or not isinstance(points, int) or points < 10:
            raise ConfigError(f"transient.points = {points!r} is not a count of 10 or more")
        return Grid(
            delay_pct=_number(thresholds["delay_pct"], "delay_pct", 0, 100),
            slew_lower_pct=lower,
            slew_upper_pct=upper,
            slews=slews,
            loads=loads,
            quick_slew=quick_slew,
            quick_load=quick_load,
            specify_corner=str(specify["corner"]),
            specify_slew=_index(specify["slew_index"], slews, "specify.slew_index"),
            specify_load=_index(specify["load_index"], loads, "specify.load_index"),
            settle=_number(data["transient"]["settle_ns"], "transient.settle_ns", 0) * 1e-9,
            settle_ohms=_number(data["transient"]["settle_kohm"], "transient.settle_kohm", 0) * 1e3,
            points=points,
        )
    except KeyError as error:
        raise ConfigError(f"{path} has no {error}") from error


def load_corners(path: Path = LIMITS) -> dict[str, Corner]:
    corners = {}
    for entry in _read(path).get("corner", []):
        try:
            libs = entry["lib"]
            if not isinstance(libs, list) or len(libs) != 1:
                raise ConfigError(f"corner {entry.get('name')} needs exactly one lib")
            corner = Corner(entry["name"], entry["process"], _number(entry["vdd"], "vdd", 0),
                            _number(entry["temp"], "temp"), entry.get("res", "typ"), entry.get("cap", "typ"),
                            entry.get("hbt", "typ"), ROOT / libs[0])
        except KeyError as error:
            raise ConfigError(f"a corner of {path} has no {error}") from error
        if corner.process not in ("tt", "ss", "ff"):
            raise ConfigError(f"corner {corner.name}: process {corner.process!r} is not tt, ss or ff")
        corners[corner.name] = corner
    if not corners:
        raise ConfigError(f"{path} names no corner")
    return corners


# Cells of the library without Liberty yet, each with its reason; signoff's
# logic, liberty and arcs items of these cells stand in signoff/pending
DEFERRED = {"imsep_rdff_1": "its sequential Liberty, with constraints by bisection, comes in a later issue"}


def load_cells(path: Path = SIGNOFF) -> list[str]:
    try:
        cells = _read(path)["library"]["cells"]
    except KeyError as error:
        raise ConfigError(f"{path} has no library cells") from error
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{path} lists no cells")
    return cells
