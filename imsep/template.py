# ----------------------------------------------------------------------------
# template.py              Cell template from spec/template.toml
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from imsep.paths import ROOT


BANDS = ("nwell", "psd_pmos", "psd_ptap", "ptap", "ntap")


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    layer: tuple[int, int]
    low: float
    high: float
    overhang: float


@dataclass(frozen=True)
class Template:
    height: float
    site: str
    site_width: float
    rail_width: float
    rails: tuple[tuple[float, str], ...]
    rail_keepout: float
    ntap_gap_max: float
    edge_zone: float
    track_x: float
    track_x_offset: float
    track_y: float
    track_y_offset: float
    bands: dict[str, Band]
    layers: dict[str, tuple[int, int]]
    site_class: str = "CORE"
    site_symmetry: str = "Y"

    def horizontal_tracks(self, low: float, high: float) -> list[float]:
        first = int((low - self.track_y_offset) // self.track_y)
        tracks = []
        for index in range(first, first + int((high - low) / self.track_y) + 3):
            y = round(self.track_y_offset + index * self.track_y, 3)
            if low <= y <= high:
                tracks.append(y)
        return tracks


def _layer(value, what: str) -> tuple[int, int]:
    if (not isinstance(value, list) or len(value) != 2
            or any(isinstance(part, bool) or not isinstance(part, int) for part in value)):
        raise TemplateError(f"{what} {value!r} is not a GDS layer and datatype pair")
    return (value[0], value[1])


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"{what} {value!r} is not a number")
    return float(value)


def _positive(value, what: str) -> float:
    number = _number(value, what)
    if number <= 0:
        raise TemplateError(f"{what} {value!r} is not a positive length")
    return number


def _band(entry) -> Band:
    try:
        return Band(_layer(entry["layer"], "layer"), _number(entry["from_um"], "from_um"),
                    _number(entry["to_um"], "to_um"),
                    _number(entry["overhang_um"], "overhang_um"))
    except (KeyError, TypeError) as error:
        raise TemplateError(f"band entry {entry!r} is incomplete") from error


def load_template(path: Path | None = None, height: str = "single") -> Template:
    path = path or ROOT / "spec" / "template.toml"
    if not path.is_file():
        raise TemplateError(f"template {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template {path} can't be read: {error}") from error

    if height not in ("single", "double"):
        raise TemplateError(f"unknown row height {height!r}")
    try:
        row = data["row"] if height == "single" else data["double"]
        rails = data["rails"]
        tracks = data["tracks"]
        missing = [name for name in BANDS if name not in data["bands"][height]]
        if missing:
            raise TemplateError(f"template {path} has no {height} band {', '.join(missing)}")
        bands = {}
        for name, entry in data["bands"][height].items():
            if isinstance(entry, list):
                for index, part in enumerate(entry):
                    bands[f"{name}{index}"] = _band(part)
            else:
                bands[name] = _band(entry)
        return Template(
            height=_number(row["height_um"], "height_um"),
            site=row["site"],
            site_width=_number(row["site_width_um"], "site_width_um"),
            rail_width=_number(rails["width_um"], "width_um"),
            rails=tuple((_number(r["y_um"], "y_um"), r["net"]) for r in rails[height]),
            rail_keepout=_positive(rails["keepout_um"], "keepout_um"),
            ntap_gap_max=_positive(data["double"]["ntap_gap_max_um"], "ntap_gap_max_um"),
            edge_zone=_number(data["edges"]["zone_um"], "zone_um"),
            track_x=_number(tracks["vertical_pitch_um"], "vertical_pitch_um"),
            track_x_offset=_number(tracks["vertical_offset_um"], "vertical_offset_um"),
            track_y=_number(tracks["horizontal_pitch_um"], "horizontal_pitch_um"),
            track_y_offset=_number(tracks["horizontal_offset_um"], "horizontal_offset_um"),
            bands=bands,
            layers={name: _layer(value, name) for name, value in data["layers"].items()},
            site_class=row.get("site_class", "CORE"),
            site_symmetry=row.get("site_symmetry", "Y"),
        )
    except KeyError as error:
        raise TemplateError(f"template {path} has no {error}") from error
