# ----------------------------------------------------------------------------
# canvas.py                Cell canvas, contacts, taps, rails and pins
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from imsep.layout import layers
from imsep.rules import Rules
from imsep.template import Template

GRID_NM = 5


class LayoutError(ValueError):
    pass


def nm(value: float) -> int:
    return int(round(value * 1000))


def snap_down(value: float) -> float:
    return math.floor(round(value * 1000, 3) / GRID_NM) * GRID_NM / 1000


def snap_up(value: float) -> float:
    return math.ceil(round(value * 1000, 3) / GRID_NM) * GRID_NM / 1000


def fit(low: float, high: float, size: float, space: float, where: str = "") -> list[float]:
    """Starts of as many cuts as fit in [low, high], centred in it."""
    count = (nm(high) - nm(low) + nm(space)) // nm(size + space)
    if count < 1:
        raise LayoutError(f"{where}: no cut of {size} um fits in {low}..{high}")
    used = count * size + (count - 1) * space
    first = snap_down(low + (high - low - used) / 2)
    return [round(first + index * (size + space), 3) for index in range(count)]


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2


class Canvas:
    """One cell on the template, drawn in um with the kit's rule values."""

    def __init__(self, name: str, width: float, template: Template, rules: Rules):
        pitch = nm(template.site_width)
        if nm(width) <= 0 or nm(width) % pitch:
            raise LayoutError(f"{name}: width {width} is no whole number of sites")
        self.name = name
        self.width = width
        self.template = template
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, spec: tuple[int, int]) -> int:
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def box(self, spec, x0, y0, x1, y1) -> Box:
        if nm(x1) <= nm(x0) or nm(y1) <= nm(y0):
            raise LayoutError(f"{self.name}: empty box on {spec} at {x0},{y0}")
        for value in (x0, y0, x1, y1):
            if nm(value) % GRID_NM:
                raise LayoutError(f"{self.name}: {value} um is off the {GRID_NM} nm grid")
        self.cell.shapes(self.layer(spec)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        return Box(x0, y0, x1, y1)

    def label(self, spec, text: str, x: float, y: float):
        self.cell.shapes(self.layer(spec)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # ------------------------------------------------------------------------
    # Contacts and vias
    # ------------------------------------------------------------------------

    def contact_column(self, x: float, y0: float, y1: float) -> list[Box]:
        """As many Cont as fit in [y0, y1], centred in it, at x."""
        size = self.rules["Cnt_a"]
        left = snap_down(x - size / 2)
        return [self.box(layers.CONT, left, low, round(left + size, 3), round(low + size, 3))
                for low in fit(y0, y1, size, self.rules["Cnt_b"], self.name)]

    def contact_row(self, y: float, x0: float, x1: float) -> list[Box]:
        """As many Cont as fit in [x0, x1], centred in it, at y."""
        size = self.rules["Cnt_a"]
        low = snap_down(y - size / 2)
        return [self.box(layers.CONT, left, low, round(left + size, 3), round(low + size, 3))
                for left in fit(x0, x1, size, self.rules["Cnt_b"], self.name)]

    def contact(self, x: float, y: float) -> Box:
        size = self.rules["Cnt_a"]
        left, low = snap_down(x - size / 2), snap_down(y - size / 2)
        return self.box(layers.CONT, left, low, round(left + size, 3), round(low + size, 3))

    def strap(self, contacts: list[Box], y0: float | None = None,
              y1: float | None = None) -> Box:
        """Metal1 over a contact column, with the end cap on both sides."""
        cap = self.rules["M1_c1"]
        low = min(c.y0 for c in contacts) if y0 is None else min(y0, *(c.y0 for c in contacts))
        high = max(c.y1 for c in contacts) if y1 is None else max(y1, *(c.y1 for c in contacts))
        left = min(c.x0 for c in contacts) - cap
        right = max(c.x1 for c in contacts) + cap
        return self.box(layers.METAL1, round(left, 3), low, round(right, 3), high)

    def via1(self, x: float, y: float) -> Box:
        """Via1 centred at (x, y) with Metal1 and Metal2 landings."""
        size = self.rules["V1_a"]
        side, cap = self.rules["V1_c"], self.rules["V1_c1"]
        half = size / 2
        self.box(layers.METAL1, snap_down(x - half - cap), snap_down(y - half - side),
                 snap_up(x + half + cap), snap_up(y + half + side))
        self.box(layers.METAL2, snap_down(x - half - cap), snap_down(y - half - side),
                 snap_up(x + half + cap), snap_up(y + half + side))
        return self.box(layers.VIA1, snap_down(x - half), snap_down(y - half),
                        snap_down(x - half) + size, snap_down(y - half) + size)

    def via1_landing(self, y: float) -> tuple[float, float, float]:
        """Half width and half height of the Metal1 that a Via1 needs, and y."""
        half = self.rules["V1_a"] / 2
        return half + self.rules["V1_c1"], half + self.rules["V1_c"], y

    # ------------------------------------------------------------------------
    # Template frame: wells, implants, taps, rails, boundary
    # ------------------------------------------------------------------------

    def frame(self, openings: tuple = ()):
        """Wells, implants, taps, rails and boundary. The ntap strip is left
        open over each (x0, x1) of openings, where poly crosses the VDD rail."""
        template = self.template
        for name, band in template.bands.items():
            if name == "ntap" and openings:
                continue
            self.box(band.layer, -band.overhang, band.low,
                     self.width + band.overhang, band.high)

        sites = int(round(self.width / template.site_width))
        for name, band in template.bands.items():
            if not (name.startswith("ptap") or name.startswith("ntap")):
                continue
            y = round((band.low + band.high) / 2, 3)
            if not (name == "ntap" and openings):
                for site in range(sites):
                    self.contact_row(y, site * template.site_width, (site + 1) * template.site_width)
                continue

            # Contacts keep their Activ enclosure at the edge of an opening
            pieces = self._pieces(openings)
            for x0, x1 in pieces:
                self.box(band.layer, x0, band.low, x1, band.high)
            # A site cut by an opening must not crowd its neighbour's contacts
            edge, last = self.rules["Cnt_c"], None
            for site in range(sites):
                x0, x1 = site * template.site_width, (site + 1) * template.site_width
                for low, high in pieces:
                    start, stop = max(x0, round(low + edge, 3)), min(x1, round(high - edge, 3))
                    if last is not None:
                        start = max(start, round(last + self.rules["Cnt_b"], 3))
                    if stop - start >= self.rules["Cnt_a"] - 1e-9:
                        last = self.contact_row(y, start, stop)[-1].x1

        half = template.rail_width / 2
        for y, net in template.rails:
            self.box(layers.METAL1, 0, y - half, self.width, y + half)
            self.pin(net, Box(0, y - half, self.width, y + half), self.width / 2, y)

        self.box(layers.BOUNDARY, 0, 0, self.width, template.height)

    def _pieces(self, openings: tuple) -> list[tuple[float, float]]:
        pieces, start = [], 0.0
        for x0, x1 in sorted(openings):
            if x0 - start < self.rules["Act_a"] - 1e-9 and start > 0:
                raise LayoutError(f"{self.name}: ntap piece {start}..{x0} is too narrow")
            if x0 > start:
                pieces.append((start, x0))
            start = x1
        if start < self.width:
            pieces.append((start, self.width))
        return pieces

    def pin(self, net: str, shape: Box, x: float, y: float):
        self.box(layers.METAL1_PIN, shape.x0, shape.y0, shape.x1, shape.y1)
        self.label(layers.METAL1_LBL, net, x, y)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def write(self, path: Path):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)


@dataclass(frozen=True)
class FingerRow:
    """Gates at the contacted pitch with shared, contacted diffusion strips.

    Strip j lies left of gate j, so a row of n gates has strips 0 to n. The
    gate length is the kit's least unless the row is given one.
    """

    origin: float
    gates: int
    rules: Rules
    gate_length: float | None = None

    @property
    def length(self) -> float:
        return self.rules["Gat_a"] if self.gate_length is None else self.gate_length

    @property
    def pitch(self) -> float:
        rules = self.rules
        return round(self.length + 2 * rules["Cnt_f"] + rules["Cnt_a"], 3)

    def gate_x(self, index: int) -> float:
        return round(self.origin + index * self.pitch, 3)

    def strip_x(self, index: int) -> float:
        return round(self.origin + index * self.pitch
                     - self.rules["Cnt_f"] - self.rules["Cnt_a"] / 2, 3)

    def diffusion_end(self) -> float:
        return round(self.rules["Cnt_a"] / 2 + self.rules["Cnt_c"], 3)

    def active(self, canvas: Canvas, first: int, last: int, y0: float, y1: float) -> Box:
        end = self.diffusion_end()
        return canvas.box(layers.ACTIV, round(self.strip_x(first) - end, 3), y0,
                          round(self.strip_x(last) + end, 3), y1)

    def gate(self, canvas: Canvas, index: int, y0: float, y1: float) -> Box:
        x = self.gate_x(index)
        return canvas.box(layers.GATPOLY, x, y0, round(x + self.length, 3), y1)
