# ----------------------------------------------------------------------------
# rdff.py                  Double-height recompute flip-flop from fixed lists
# ----------------------------------------------------------------------------
#
# Each row is given in its own coordinates, y measured from its outer VSS
# rail; the upper row is the lower one mirrored about the VDD rail. Columns
# that carry a gate net into both rows cross the rail on GatPoly through an
# opening of the middle ntap strip. Routes are fixed coordinates on the 5 nm
# grid: Metal1 inside the cell, Metal2 for landings and short vertical bars,
# Metal3 tracks along the row, and Metal4 for the two select nets that run
# the length of the upper row. Only the pins sit on routing tracks.

from dataclasses import dataclass

import klayout.db as db

from imsep.layout import layers
from imsep.layout.canvas import Box, Canvas, LayoutError, fit, snap_up
from imsep.rules import Rules, load_rules
from imsep.template import Template, load_template

NAME   = "imsep_rdff_1"
SITES  = 19

# Row coordinates start this far from the cell edge, so that the ntap piece
# left of the first opening keeps the kit's least Activ area
ORIGIN = 0.05

# Diffusion edges next to the rails, row y in um
N_BOTTOM = 0.48
P_BOTTOM = 2.06

# Route levels, row y in um: B to G are Metal3 tracks, C and D the channel
# levels of gate contacts, G the level of gate contacts above the PMOS
B = 0.865
C = 1.275
D = 1.755
E = 2.165
F = 2.575
G = 3.25


@dataclass(frozen=True)
class Strip:
    p: str
    n: str
    p_cut: bool = True
    n_cut: bool = True


@dataclass(frozen=True)
class Gate:
    p: str
    n: str
    p_um: float
    n_um: float
    tall: bool = False


@dataclass(frozen=True)
class Group:
    """Strips and gates along a row, a strip first and last; start is the
    x of the first strip."""

    start: float
    strips: tuple
    gates: tuple
    cell: str = ""


@dataclass(frozen=True)
class Pad:
    """Gate contact at (x, y); via pads take a Via1 landing on Metal1."""

    upper: bool
    x: float
    y: float
    net: str
    via: bool = False


@dataclass(frozen=True)
class Stack:
    """Vias at one point, from the lowest named to the highest. Metal1 lands
    along the column ('v') or across it ('a')."""

    upper: bool
    x: float
    y: float
    vias: str
    m1: str = "v"
    m2: str = "a"


@dataclass(frozen=True)
class Wire:
    upper: bool
    layer: str
    points: tuple


@dataclass(frozen=True)
class Fill:
    """Metal added where a landing alone would be below the least area."""

    upper: bool
    layer: str
    box: tuple


@dataclass(frozen=True)
class Pin:
    upper: bool
    net: str
    box: tuple
    x: float
    y: float


def S(p, n=None, p_cut=True, n_cut=True):
    return Strip(p, p if n is None else n, p_cut, n_cut)


def T(p, n, p_um, n_um, tall=False):
    return Gate(p, n, p_um, n_um, tall)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Lower row: select inverter, D stage, master feedback, clock inverter,
# feedback inverter and positive clock
LOWER = (
    Group(0.28, (S("eqnl"), S("VDD", "VSS")),
          (T("EQGLB", "EQGLB", 0.64, 0.42, True),)),
    Group(0.79, (S("VDD", "VSS"), S("pd0", "nd0", False, False), S("pd1", "nd1", False, False), S("ma")),
          (T("D", "D", 0.74, 0.55), T("eqnl", "EQGLB", 0.84, 0.55), T("clkpl", "clkn", 0.84, 0.55)),
          f"{NAME}_d"),
    Group(2.32, (S("ma"), S("pf0", "nf1", True, False), S("VDD", "nf0", True, False), S("pf0", "VSS")),
          (T("clkn", "clkpl", 0.64, 0.55), T("RESET_B", "RESET_B", 0.64, 0.55, True),
           T("mb", "mb", 0.64, 0.55))),
    Group(4.36, (S("VDD", "VSS"), S("clkn")),
          (T("CLK", "CLK", 1.20, 0.90),)),
    Group(5.38, (S("mb"), S("VDD", "VSS"), S("clkpl")),
          (T("ma", "ma", 0.64, 0.42, True), T("clkn", "clkn", 0.64, 0.42, True))),
)

# Upper row: select inverter, outputs, slave NAND, keeper, clocked inverter
# from the master, positive clock and the CWS stage
UPPER = (
    Group(0.28, (S("eqnu"), S("VDD", "VSS"), S("Q")),
          (T("EQGLB", "EQGLB", 0.64, 0.42, True), T("sb", "sb", 1.20, 0.95))),
    Group(1.81, (S("Q_N"), S("VDD", "VSS"), S("sb", "nn0", True, False), S("VDD", "sb")),
          (T("Q", "Q", 0.64, 0.42), T("sa", "sa", 1.20, 0.80), T("RESET_B", "RESET_B", 0.84, 0.80, True))),
    Group(3.85, (S("VDD", "VSS"), S("pk0", "nk0", False, False), S("sa"), S("pc0", "nc0", False, False),
                 S("VDD", "VSS"), S("clkpu")),
          (T("sb", "sb", 0.42, 0.42), T("clkpu", "clkn", 0.42, 0.42), T("clkn", "clkpu", 0.96, 0.55),
           T("ma", "ma", 0.96, 0.55, True), T("clkn", "clkn", 1.20, 0.90, True))),
    Group(6.91, (S("VDD", "VSS"), S("ps0", "ns0", False, False), S("ps1", "ns1", False, False), S("ma")),
          (T("CWS", "CWS", 0.84, 0.55), T("EQGLB", "eqnu", 0.84, 0.55), T("clkpu", "clkn", 0.64, 0.55)),
          f"{NAME}_cws"),
)


# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

L, U = False, True

PADS = (
    Pad(L, 0.62,  C, "EQGLB"),
    Pad(L, 0.96,  D, "D"),
    Pad(L, 1.46,  C, "EQGLB"),
    Pad(L, 1.555, G, "eqnl", True),
    Pad(L, 1.95,  C, "clkn", True),
    Pad(L, 2.065, G, "clkpl", True),
    Pad(L, 2.575, G, "clkn", True),
    Pad(L, 2.685, C, "clkpl", True),
    Pad(L, 3.595, C, "mb", True),
    Pad(L, 4.505, D, "CLK"),
    Pad(L, 5.745, C, "ma", True),
    Pad(L, 6.035, D, "clkn", True),

    Pad(U, 0.385, G, "EQGLB", True),
    Pad(U, 0.935, D, "sb", True),
    Pad(U, 2.175, D, "Q", True),
    Pad(U, 2.66,  D, "sa", True),
    Pad(U, 3.17,  D, "RESET_B"),
    Pad(U, 4.105, D, "sb"),
    Pad(U, 4.53,  C, "clkn"),
    Pad(U, 4.615, G, "clkpu", True),
    Pad(U, 5.235, C, "clkpu", True),
    Pad(U, 5.235, D, "clkn", True),
    Pad(U, 5.55,  G, "ma"),
    Pad(U, 6.035, D, "clkn", True),
    Pad(U, 7.165, D, "CWS"),
    Pad(U, 7.59,  C, "eqnu", True),
    Pad(U, 7.675, G, "EQGLB", True),
    Pad(U, 8.075, C, "clkn", True),
    Pad(U, 8.185, G, "clkpu", True),
)


# ----------------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------------

STACKS = (
    # lower row
    Stack(L, 0.28,  G, "12", "a"), Stack(L, 1.555, G, "12", "a"),
    Stack(L, 1.95,  C, "1"), Stack(L, 1.95, F, "2"),
    Stack(L, 2.575, G, "1", "a"), Stack(L, 2.575, F, "2"),
    Stack(L, 4.87,  F, "12"),
    Stack(L, 6.035, D, "1"), Stack(L, 6.035, F, "2"),
    Stack(L, 2.065, G, "12", "a"), Stack(L, 2.685, C, "12"),
    Stack(L, 6.40,  C, "12"), Stack(L, 6.40, G, "12", "a"),
    Stack(L, 2.32,  B, "12"),
    Stack(L, 5.745, C, "1"), Stack(L, 5.745, B, "2"),
    Stack(L, 3.595, C, "1"), Stack(L, 3.595, D, "2"),
    Stack(L, 5.38,  D, "12"),
    Stack(L, 2.83,  E, "12"), Stack(L, 3.85, E, "12"),

    # upper row
    Stack(U, 0.28,  C, "123"), Stack(U, 7.59, 1.255, "123"),
    Stack(U, 0.385, G, "123", "a"), Stack(U, 7.675, G, "123", "a"),
    Stack(U, 0.935, D, "1"), Stack(U, 0.935, F, "2"),
    Stack(U, 2.83,  F, "12"),
    Stack(U, 3.34,  0.725, "1"),
    Stack(U, 3.85,  D, "1"), Stack(U, 3.85, F, "2"),
    Stack(U, 2.66,  D, "1"), Stack(U, 2.66, E, "2"),
    Stack(U, 1.30,  C, "12"), Stack(U, 2.175, D, "1", "v", "v"), Stack(U, 2.175, C, "2"),
    Stack(U, 4.87,  E, "12"),
    Stack(U, 4.36,  C, "1"), Stack(U, 4.36, D, "2"),
    Stack(U, 5.235, D, "12"), Stack(U, 6.035, D, "12"),
    Stack(U, 8.075, C, "1", "v", "v"), Stack(U, 8.075, D, "2"),
    Stack(U, 4.615, G, "12", "a"), Stack(U, 6.40, G, "12", "a"),
    Stack(U, 5.235, C, "12"), Stack(U, 6.40, C, "12"),
    Stack(U, 6.40,  F, "12"),
    Stack(U, 8.185, G, "1", "a"), Stack(U, 8.185, F, "2"),
    Stack(U, 5.48,  G, "1", "a"), Stack(U, 5.48, E, "2"),
    Stack(U, 8.44,  E, "12"),
)

WIRES = (
    # lower row: Metal1
    Wire(L, "M1", ((0.62, C), (1.46, C))),
    Wire(L, "M1", ((0.28, 2.70), (0.28, G))),
    Wire(L, "M1", ((6.40, 2.70), (6.40, G))),

    # lower row: Metal2 bars
    Wire(L, "M2", ((1.95, C), (1.95, F))),
    Wire(L, "M2", ((2.575, G), (2.575, F))),
    Wire(L, "M2", ((6.035, D), (6.035, F))),
    Wire(L, "M2", ((5.745, C), (5.745, B))),
    Wire(L, "M2", ((3.595, C), (3.595, D))),

    # lower row: Metal3 tracks
    Wire(L, "M3", ((0.28, G), (1.555, G))),
    Wire(L, "M3", ((1.95, F), (6.035, F))),
    Wire(L, "M3", ((2.065, G), (6.40, G))),
    Wire(L, "M3", ((2.685, C), (6.40, C))),
    Wire(L, "M3", ((2.32, B), (5.745, B))),
    Wire(L, "M3", ((3.595, D), (5.38, D))),
    Wire(L, "M3", ((2.83, E), (3.85, E))),

    # upper row: Metal1
    Wire(U, "M1", ((4.53, C), (4.36, C))),
    Wire(U, "M1", ((6.40, 2.70), (6.40, G))),
    Wire(U, "M1", ((5.55, G), (5.48, G))),

    # upper row: Metal2 bars
    Wire(U, "M2", ((0.935, D), (0.935, F))),
    Wire(U, "M2", ((3.34, 0.725), (3.85, 0.725))),
    Wire(U, "M2", ((3.85, 0.725), (3.85, F))),
    Wire(U, "M2", ((2.66, D), (2.66, E))),
    Wire(U, "M2", ((2.175, D), (2.175, C))),
    Wire(U, "M2", ((4.36, C), (4.36, D))),
    Wire(U, "M2", ((8.075, C), (8.075, D))),
    Wire(U, "M2", ((8.185, G), (8.185, F))),
    Wire(U, "M2", ((5.48, G), (5.48, E))),

    # upper row: Metal3 tracks
    Wire(U, "M3", ((0.935, F), (3.85, F))),
    Wire(U, "M3", ((2.66, E), (4.87, E))),
    Wire(U, "M3", ((1.30, C), (2.175, C))),
    Wire(U, "M3", ((4.36, D), (8.075, D))),
    Wire(U, "M3", ((4.615, G), (6.40, G))),
    Wire(U, "M3", ((5.235, C), (6.40, C))),
    Wire(U, "M3", ((6.40, F), (8.185, F))),
    Wire(U, "M3", ((5.48, E), (8.44, E))),

    # upper row: Metal4 select nets
    Wire(U, "M4", ((0.28, C), (7.59, C))),
    Wire(U, "M4", ((0.385, G), (7.675, G))),
)

FILLS = (
    # Metal1 beside gate contacts and via landings
    Fill(L, "M1", (1.845, 1.13, 2.055, 1.56)),
    Fill(L, "M1", (2.58, 1.13, 2.79, 1.56)),
    Fill(L, "M1", (3.49, 1.13, 3.70, 1.56)),
    Fill(L, "M1", (5.64, 1.13, 6.00, 1.42)),
    Fill(L, "M1", (5.72, 1.61, 6.14, 1.90)),
    Fill(U, "M1", (0.66, 1.61, 1.04, 1.90)),
    Fill(U, "M1", (2.07, 1.47, 2.28, 1.90)),
    Fill(U, "M1", (2.555, 1.47, 2.765, 1.90)),
    Fill(U, "M1", (3.235, 0.40, 3.445, 0.87)),
    Fill(U, "M1", (3.745, 1.61, 4.185, 1.90)),
    Fill(U, "M1", (5.13, 0.99, 5.34, 1.42)),
    Fill(U, "M1", (5.13, 1.61, 5.45, 1.90)),
    Fill(U, "M1", (5.335, 3.065, 5.63, 3.38)),
    Fill(U, "M1", (5.72, 1.61, 6.14, 1.90)),
    Fill(U, "M1", (7.485, 1.13, 7.695, 1.56)),
    Fill(U, "M1", (7.97, 1.13, 8.18, 1.56)),

    # Metal2 under stacked vias
    Fill(L, "M2", (0.135, 3.15, 1.70, 3.35)),
    Fill(L, "M2", (1.92, 2.885, 2.21, 3.42)),
    Fill(L, "M2", (2.175, 0.765, 2.895, 0.965)),
    Fill(L, "M2", (2.325, 1.175, 3.045, 1.375)),
    Fill(L, "M2", (2.685, 2.065, 3.995, 2.265)),
    Fill(L, "M2", (4.51, 2.475, 5.23, 2.675)),
    Fill(L, "M2", (4.80, 1.655, 5.525, 1.855)),
    Fill(L, "M2", (6.255, 1.175, 6.975, 1.375)),
    Fill(L, "M2", (6.255, 3.15, 6.975, 3.35)),
    Fill(U, "M2", (0.135, 1.175, 0.855, 1.375)),
    Fill(U, "M2", (0.135, 3.15, 0.855, 3.35)),
    Fill(U, "M2", (1.155, 1.175, 2.32, 1.375)),
    Fill(U, "M2", (2.685, 2.475, 3.44, 2.675)),
    Fill(U, "M2", (4.39, 2.065, 5.115, 2.265)),
    Fill(U, "M2", (4.47, 2.90, 4.76, 3.42)),
    Fill(U, "M2", (5.09, 1.175, 6.545, 1.375)),
    Fill(U, "M2", (5.09, 1.655, 6.18, 1.855)),
    Fill(U, "M2", (6.255, 2.475, 6.545, 3.35)),
    Fill(U, "M2", (7.445, 0.855, 7.735, 1.355)),
    Fill(U, "M2", (7.53, 2.90, 7.82, 3.42)),
    Fill(U, "M2", (7.86, 2.065, 8.585, 2.265)),

    # Metal3 under the Metal4 select nets
    Fill(U, "M3", (0.135, 1.175, 0.855, 1.375)),
    Fill(U, "M3", (7.23, 1.155, 7.95, 1.355)),
    Fill(U, "M3", (0.135, 3.15, 0.855, 3.35)),
    Fill(U, "M3", (7.315, 3.15, 8.035, 3.35)),
)

# Pin shapes on Metal1, row coordinates, each holding a track crossing
PINS = (
    Pin(L, "D",       (0.765, 1.575, 1.065, 1.90), 0.96, 1.68),
    Pin(L, "EQGLB",   (1.245, 1.145, 1.54, 1.405), 1.44, 1.26),
    Pin(L, "CLK",     (4.12, 1.575, 4.585, 1.885), 4.32, 1.68),
    Pin(U, "Q",       (1.195, 0.735, 1.535, 0.945), 1.44, 0.84),
    Pin(U, "Q_N",     (1.725, 0.735, 2.015, 0.945), 1.92, 0.84),
    Pin(U, "RESET_B", (3.09, 1.575, 3.46, 1.885),  3.36, 1.68),
    Pin(U, "CWS",     (7.00, 1.47, 7.305, 1.90),   7.20, 1.68),
)


# ----------------------------------------------------------------------------
# The cell
# ----------------------------------------------------------------------------

class RdffCell:
    def __init__(self, name: str = NAME, template: Template | None = None,
                 rules: Rules | None = None):
        self.name = name
        self.template = template or load_template(height="double")
        self.rules = rules or load_rules()
        rules = self.rules
        self.height = self.template.height
        self.gate = rules["Gat_a"]
        self.cut = rules["Cnt_a"]
        self.offset = round(self.gate / 2 + rules["Cnt_f"] + self.cut / 2, 3)
        self.end = round(self.cut / 2 + rules["Cnt_c"], 3)
        self.pad_half = round(self.cut / 2 + rules["Cnt_d"], 3)
        self.endcap = rules["Gat_c"]
        self.m1_cap = rules["M1_c1"]
        self.via = rules["V1_a"]
        self.n_cut_top = round(C - self.via / 2 - rules["V1_c1"] - rules["M1_b"] - self.m1_cap, 3)
        self.rail_vdd = round(self.template.rails[1][0] - self.template.rail_width / 2, 3)

    # ------------------------------------------------------------------------
    # Coordinates
    # ------------------------------------------------------------------------

    def y(self, value: float, upper: bool) -> float:
        return round(self.height - value, 3) if upper else round(value, 3)

    def put(self, canvas: Canvas, spec, upper: bool, x0: float, y0: float, x1: float, y1: float) -> Box:
        first, second = self.y(y0, upper), self.y(y1, upper)
        return canvas.box(spec, round(x0 + ORIGIN, 3), min(first, second), round(x1 + ORIGIN, 3),
                          max(first, second))

    def gate_x(self, group: Group, index: int) -> float:
        return round(group.start + self.offset + 2 * self.offset * index, 3)

    def strip_x(self, group: Group, index: int) -> float:
        return round(group.start + 2 * self.offset * index, 3)

    def tall_columns(self) -> list[float]:
        lower = sorted(self.gate_x(g, i) for g in LOWER for i, gate in enumerate(g.gates) if gate.tall)
        upper = sorted(self.gate_x(g, i) for g in UPPER for i, gate in enumerate(g.gates) if gate.tall)
        if lower != upper:
            raise LayoutError(f"{self.name}: tall columns {lower} below and {upper} above do not line up")
        return lower

    def openings(self) -> tuple:
        """Openings of the middle ntap strip, one around each run of tall columns."""
        reach = round(self.gate / 2 + self.rules["Gat_d"], 3)
        spans = []
        for x in self.tall_columns():
            x0, x1 = round(x + ORIGIN - reach, 3), round(x + ORIGIN + reach, 3)
            if spans and x0 - spans[-1][1] < self.rules["Act_a"] + 2 * self.rules["Cnt_c"] + self.cut:
                spans[-1] = (spans[-1][0], x1)
            else:
                spans.append((x0, x1))
        for x0, x1 in spans:
            if x1 - x0 > self.template.ntap_gap_max + 1e-9:
                raise LayoutError(f"{self.name}: ntap opening {x0}..{x1} is wider than "
                                  f"{self.template.ntap_gap_max} um")
        return tuple(spans)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self) -> Canvas:
        width = round(SITES * self.template.site_width, 3)
        canvas = Canvas(self.name, width, self.template, self.rules)
        canvas.frame(self.openings())
        targets = {}
        for row, upper in ((LOWER, False), (UPPER, True)):
            ends = [self.strip_x(group, len(group.strips) - 1) for group in row]
            starts = [group.start for group in row]
            for index, group in enumerate(row):
                target = canvas
                if group.cell:
                    target = targets.setdefault(group.cell, Child(canvas, group.cell))
                shared = index > 0 and abs(ends[index - 1] - group.start) < 1e-6
                followed = index + 1 < len(row) and abs(starts[index + 1] - ends[index]) < 1e-6
                after = row[index + 1].gates[0] if followed else None
                self._group(target, group, upper, shared, after)
        for pad in PADS:
            self._pad(canvas, pad)
        for stack in STACKS:
            self._stack(canvas, stack)
        for wire in WIRES:
            self._wire(canvas, wire)
        for fill in FILLS:
            spec = {"M1": layers.METAL1, "M2": layers.METAL2, "M3": layers.METAL3}[fill.layer]
            self.put(canvas, spec, fill.upper, *fill.box)
        for pin in PINS:
            self._pin(canvas, pin)
        return canvas

    def _group(self, canvas: Canvas, group: Group, upper: bool, shared: bool, after: Gate | None):
        end, last = self.end, len(group.gates) - 1

        # Diffusion, one box per gate. A wider box runs on past the strip
        # so that its drain keeps the kit's least extension beyond the gate.
        step = round(self.rules["Act_c"] - (self.offset - self.gate / 2), 3)
        for index, gate in enumerate(group.gates):
            left = self.strip_x(group, index) - (end if index == 0 and not shared else step)
            right = self.strip_x(group, index + 1) + (end if index == last and after is None else step)
            for bottom, width in ((P_BOTTOM, gate.p_um), (N_BOTTOM, gate.n_um)):
                self.put(canvas, layers.ACTIV, upper, left, bottom, right, bottom + width)

        # Strips
        edge = self.rules["Cnt_c"]
        for index, strip in enumerate(group.strips):
            if index == 0 and shared:
                continue
            near = [group.gates[gate] for gate in (index - 1, index) if 0 <= gate <= last]
            if index == last + 1 and after is not None:
                near.append(after)
            p_top = round(P_BOTTOM + min(gate.p_um for gate in near), 3)
            n_top = round(N_BOTTOM + min(gate.n_um for gate in near), 3)
            x = self.strip_x(group, index)
            p_span = n_span = None
            if strip.p_cut:
                cuts = self._column(canvas, x, P_BOTTOM + edge, p_top - edge, upper)
                p_span = (cuts[0] - self.m1_cap, self.rail_vdd if strip.p == "VDD" else cuts[1] + self.m1_cap)
                self._m1(canvas, x, *p_span, upper)
            if strip.n_cut:
                cuts = self._column(canvas, x, N_BOTTOM + edge, min(n_top - edge, self.n_cut_top), upper)
                n_span = (0.0 if strip.n == "VSS" else cuts[0] - self.m1_cap, cuts[1] + self.m1_cap)
                self._m1(canvas, x, *n_span, upper)
            if p_span and n_span and strip.p == strip.n:
                self._m1(canvas, x, n_span[1], p_span[0], upper)

        # Gates
        for index, gate in enumerate(group.gates):
            x = self.gate_x(group, index)
            left, right = round(x - self.gate / 2, 3), round(x + self.gate / 2, 3)
            n_low = round(N_BOTTOM - self.endcap, 3)
            p_low = round(P_BOTTOM - self.endcap, 3)
            p_high = round(P_BOTTOM + gate.p_um + self.endcap, 3)
            pads = self._pads_on(x, upper)
            if gate.tall:
                if not upper:
                    self.put(canvas, layers.GATPOLY, False, left, n_low, right, self.height - n_low)
                continue
            n_pads = [pad.y for pad in pads if pad.y < (C + D) / 2]
            p_pads = [pad.y for pad in pads if pad.y > (C + D) / 2]
            if gate.p == gate.n:
                if not pads:
                    raise LayoutError(f"{self.name}: gate {gate.p} at x = {x} has no contact")
                high = max([p_high] + [y + self.pad_half for y in p_pads])
                self.put(canvas, layers.GATPOLY, upper, left, n_low, right, high)
                continue
            if len(n_pads) != 1 or len(p_pads) != 1:
                raise LayoutError(f"{self.name}: split gate at x = {x} needs one contact per part")
            n_high = round(n_pads[0] + self.pad_half, 3)
            p_low = round(min(p_low, p_pads[0] - self.pad_half), 3)
            p_high = round(max(p_high, p_pads[0] + self.pad_half), 3)
            if p_low - n_high < self.rules["Gat_b"] - 1e-9:
                raise LayoutError(f"{self.name}: split gate at x = {x} leaves {p_low - n_high:.3f} um")
            self.put(canvas, layers.GATPOLY, upper, left, n_low, right, n_high)
            self.put(canvas, layers.GATPOLY, upper, left, p_low, right, p_high)

    def _pads_on(self, x: float, upper: bool) -> list[Pad]:
        reach = self.pad_half + self.gate / 2
        return [pad for pad in PADS if pad.upper == upper and abs(pad.x - x) < reach - 1e-9]

    def _column(self, canvas: Canvas, x: float, low: float, high: float, upper: bool) -> tuple:
        left = round(x - self.cut / 2, 3)
        starts = fit(round(low, 3), round(high, 3), self.cut, self.rules["Cnt_b"], self.name)
        for start in starts:
            self.put(canvas, layers.CONT, upper, left, start, left + self.cut, start + self.cut)
        return starts[0], round(starts[-1] + self.cut, 3)

    def _m1(self, canvas: Canvas, x: float, low: float, high: float, upper: bool):
        half = self.cut / 2
        self.put(canvas, layers.METAL1, upper, x - half, low, x + half, high)

    def _pad(self, canvas: Canvas, pad: Pad):
        half, cut = self.pad_half, self.cut / 2
        x, y = pad.x, pad.y
        self.put(canvas, layers.GATPOLY, pad.upper, x - half, y - half, x + half, y + half)
        self.put(canvas, layers.CONT, pad.upper, x - cut, y - cut, x + cut, y + cut)
        if not pad.via:
            self.put(canvas, layers.METAL1, pad.upper, x - cut, y - cut - self.m1_cap, x + cut, y + cut + self.m1_cap)

    def _landing(self, kind: str, via: str) -> tuple[float, float]:
        """Half width and half height of a landing across or along a column."""
        half = self.via / 2
        side, cap = self.rules[f"{via}_c"], self.rules[f"{via}_c1"]
        along = (round(half + side, 3), round(half + cap, 3))
        return along if kind == "v" else along[::-1]

    def _stack(self, canvas: Canvas, stack: Stack):
        plan = {
            "1": (layers.VIA1, layers.METAL1, "V1", layers.METAL2, "Vn"),
            "2": (layers.VIA2, layers.METAL2, "Vn", layers.METAL3, "Vn"),
            "3": (layers.VIA3, layers.METAL3, "Vn", layers.METAL4, "Vn"),
        }
        x, y, half = stack.x, stack.y, self.via / 2
        for level in stack.vias:
            via, below, below_rule, above, above_rule = plan[level]
            self.put(canvas, via, stack.upper, x - half, y - half, x + half, y + half)
            lower_kind = stack.m1 if level == "1" else "a"
            upper_kind = stack.m2 if level == "1" else "a"
            for spec, kind, rule in ((below, lower_kind, below_rule), (above, upper_kind, above_rule)):
                dx, dy = self._landing(kind, rule)
                self.put(canvas, spec, stack.upper, x - dx, y - dy, x + dx, y + dy)

            # Above the PMOS the landing runs up to the rail's spacing and
            # grows down, away from the rail, to the least Metal1 area
            if level == "1" and y == G:
                dx, _ = self._landing("a", "V1")
                top = round(self.rail_vdd - self.rules["M1_b"], 3)
                self.put(canvas, layers.METAL1, stack.upper, x - dx, top - snap_up(self.rules["M1_d"] / (2 * dx)),
                         x + dx, top)

    def _wire(self, canvas: Canvas, wire: Wire):
        spec, half = {"M1": (layers.METAL1, 0.08), "M2": (layers.METAL2, 0.10),
                      "M3": (layers.METAL3, 0.10), "M4": (layers.METAL4, 0.10)}[wire.layer]
        ends = {"M1": 0.08, "M2": 0.10, "M3": 0.145, "M4": 0.145}[wire.layer]
        for (x0, y0), (x1, y1) in zip(wire.points, wire.points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{self.name}: wire bends between ({x0}, {y0}) and ({x1}, {y1})")
            left, right = sorted((x0, x1))
            low, high = sorted((y0, y1))
            if y0 == y1:
                self.put(canvas, spec, wire.upper, left - ends, low - half, right + ends, high + half)
            else:
                self.put(canvas, spec, wire.upper, left - half, low - half, right + half, high + half)

    def _pin(self, canvas: Canvas, pin: Pin):
        x0, y0, x1, y1 = pin.box
        shape = self.put(canvas, layers.METAL1, pin.upper, x0, y0, x1, y1)
        canvas.pin(pin.net, shape, pin.x, self.y(pin.y, pin.upper))


class Child(Canvas):
    """Subcell drawn in its parent's coordinates and placed without offset."""

    def __init__(self, parent: Canvas, name: str):
        self.name = name
        self.width = parent.width
        self.template = parent.template
        self.rules = parent.rules
        self.layout = parent.layout
        self.cell = self.layout.create_cell(name)
        self._layers = parent._layers
        parent.cell.insert(db.CellInstArray(self.cell.cell_index(), db.Trans()))
