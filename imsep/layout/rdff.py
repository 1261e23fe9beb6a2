# ----------------------------------------------------------------------------
# rdff.py                  Double-height recompute flip-flop placement
# ----------------------------------------------------------------------------
#
# Both rows are drawn in lower-row coordinates; the upper row is flipped
# about the VDD rail. Every gate has its poly contact in the channel: split
# gates at two levels (NMOS low, PMOS high), shared gates at one. Output
# strips cross the channel on Metal1, so the gates beside them sit farther
# off. Nets between islands are found by a negotiated maze search on Metal1
# and Metal2; only the Q loop is drawn by hand.

import heapq
import random
from dataclasses import dataclass, field

import klayout.db as db
import numpy

from imsep.layout import layers
from imsep.layout.canvas import GRID_NM, Box, Canvas, LayoutError, fit, snap_down, snap_up
from imsep.layout.cwsp import Sizing, rows
from imsep.rules import Rules, load_rules
from imsep.template import Template, load_template

NAME = "imsep_rdff_1"
RAILS = ("VDD", "VSS")

# Channel levels in lower-row y, um
LOW_PAD   = 1.26
HIGH_PAD  = 1.74
PIN_PAD   = 1.68
N_VIA     = 0.76
P_VIA     = 2.58
M2_LEVELS = (0.76, 1.26, 1.74, 2.16, 2.58, 3.00, 3.42)

# Router wire half width and Metal2 space, um
M2_HALF   = 0.10
M2_SPACE  = 0.21

# Gate centre to strip centre, and island spacing
PLAIN_GAP  = 0.255
CROSS_GAP  = 0.75
OPEN_EXTRA = 0.56
ISLAND_GAP = 1.2

# Pin landing off its pad or strap
PAD_TOLERANCE   = 0.015
PIN_REACH       = 0.24
STRAP_TOLERANCE = 0.005


@dataclass(frozen=True)
class Island:
    """Strips and gates along a row, strip first and last."""

    p: tuple
    n: tuple
    p_um: tuple
    n_um: tuple
    pads: tuple = ()
    cell: str = ""

    @property
    def gates(self) -> int:
        return len(self.p) // 2


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Lower row, left to right
D_STAGE = Island(("VDD", "D", "pd0", "eqn", "pd1", "clkp", "ma"),
                 ("VSS", "D", "nd0", "EQGLB", "nd1", "clkn", "ma"),
                 (0.84, 0.84, 0.84), (0.55, 0.55, 0.55), ("pin",), f"{NAME}_d")
INPUTS  = Island(("eqn", "EQGLB", "VDD", "CLK", "clkn"),
                 ("eqn", "EQGLB", "VSS", "CLK", "clkn"),
                 (0.64, 0.84), (0.42, 0.55), ("pin", "pin"))
CLOCK   = Island(("clkp", "clkn", "VDD", "ma", "mb"),
                 ("clkp", "clkn", "VSS", "ma", "mb"),
                 (0.84, 0.84), (0.55, 0.55), ("any", "any"))
MASTER  = Island(("pf0", "RESET_B", "VDD", "mb", "pf0", "clkn", "ma"),
                 ("VSS", "RESET_B", "nf0", "mb", "nf1", "clkp", "ma"),
                 (0.64, 0.64, 0.64), (0.55, 0.55, 0.55), ("pin", "any"))

# Upper row, left to right
Q_STAGE  = Island(("VDD", "sb", "Q"), ("VSS", "sb", "Q"), (1.12,), (0.74,), ("high",))
QN_STAGE = Island(("VDD", "Q", "Q_N"), ("VSS", "Q", "Q_N"), (1.12,), (0.74,), ("pin",))
SLAVE    = Island(("VDD", "ma", "pt0", "clkn", "sa", "clkp", "pk0", "sb", "VDD"),
                  ("VSS", "ma", "nt0", "clkp", "sa", "clkn", "nk0", "sb", "VSS"),
                  (0.84, 0.84, 0.64, 0.64), (0.55, 0.55, 0.42, 0.42), ("any", "", "", "any"))
NAND     = Island(("VDD", "RESET_B", "sb", "sa", "VDD"), ("VSS", "RESET_B", "nn0", "sa", "sb"),
                  (0.64, 0.64), (0.55, 0.55), ("any", "any"))
CWS_STAGE = Island(("ma", "clkp", "ps1", "EQGLB", "ps0", "CWS", "VDD"),
                   ("ma", "clkn", "ns1", "eqn", "ns0", "CWS", "VSS"),
                   (0.84, 0.84, 0.84), (0.55, 0.55, 0.55), ("", "", "pin"), f"{NAME}_cws")

LOWER = (D_STAGE, INPUTS, CLOCK, MASTER)
UPPER = (Q_STAGE, QN_STAGE, SLAVE, NAND, CWS_STAGE)

# Pins that are also routed inside the cell take a second contact level
ROUTED_PINS = {"EQGLB", "RESET_B"}

# ----------------------------------------------------------------------------
# Router settings
# ----------------------------------------------------------------------------

# The seed and costs below are the ones that converge for this floorplan;
# change any of them and the search may need more rounds or fail.
NEGOTIATION_ROUNDS = 150
HISTORY_STEP       = 10.0
PRESSURE_GROWTH    = 1.3
FULL_ROUND         = 3
ROUTE_SEED         = 1

GRID          = 0.12
TURN_COST     = 8
CROSSING_COST = 5
CHANNEL_COST  = 2
M1_COST       = 1.5
VIA_COST      = 12
M1_SPACE      = 0.18
M1_EDGE       = 0.09
RAIL_KEEP     = 0.31


@dataclass
class Terminal:
    net: str
    upper: bool
    x: float
    levels: tuple
    kind: str
    anchor: tuple = ()


@dataclass
class Placed:
    island: Island
    upper: bool
    strips: list
    gates: list
    left: float
    right: float
    tracks: dict = field(default_factory=dict)


@dataclass
class Route:
    net: str
    metal1: list = field(default_factory=list)
    metal2: list = field(default_factory=list)
    vias: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Drawing pen for either row
# ----------------------------------------------------------------------------

class Pen:
    """Canvas calls in lower-row y, flipped about the VDD rail for the upper row."""

    def __init__(self, canvas: Canvas, height: float, upper: bool, metal: list):
        self.canvas = canvas
        self.height = height
        self.upper = upper
        self.metal = metal

    def y(self, value: float) -> float:
        return round(self.height - value, 3) if self.upper else value

    def box(self, spec, x0, y0, x1, y1, net: str = "") -> Box:
        low, high = sorted((self.y(y0), self.y(y1)))
        shape = self.canvas.box(spec, round(x0, 3), low, round(x1, 3), high)
        if spec == layers.METAL1:
            self.metal.append((net, (shape.x0, shape.y0, shape.x1, shape.y1)))
        return shape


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
        single = load_template()
        self.rows = rows(Sizing(3, 3, 0.84, 0.55), single, rules)
        self.end = round(rules["Cnt_a"] / 2 + rules["Cnt_c"], 3)
        self.strap_half = round(rules["Cnt_a"] / 2 + rules["M1_c1"], 3)
        self.pad_half = round(rules["Cnt_a"] / 2 + rules["Cnt_d"], 3)
        self.landing = (round(rules["V1_a"] / 2 + rules["V1_c1"], 3),
                        round(rules["V1_a"] / 2 + rules["V1_c"], 3))
        self.pad_metal = (0.16, 0.145)
        self.margin = max(rules["Act_b"] / 2,
                          rules["pSD_c"] - self.template.bands["psd_pmos0"].overhang)
        self.nets = self._net_uses()

    def _net_uses(self) -> dict:
        uses = {}
        for island in LOWER + UPPER:
            for row in (island.p, island.n):
                for net in row:
                    uses[net] = uses.get(net, 0) + 1
        return uses

    def shared_level(self, island: Island, index: int) -> float:
        pad = island.pads[index] if index < len(island.pads) else ""
        if pad == "pin":
            return PIN_PAD
        n_top = self.rows.n_bottom + island.n_um[index]
        low_fits = n_top + self.rules["Cnt_e"] <= LOW_PAD - self.rules["Cnt_a"] / 2 + 1e-9
        return LOW_PAD if pad != "high" and low_fits else HIGH_PAD

    def contacted(self, net: str) -> bool:
        return net in RAILS or self.nets[net] > 1

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def strip_kind(self, island: Island, index: int) -> str:
        p, n = island.p[2 * index], island.n[2 * index]
        if p == n and p not in RAILS and self.contacted(p):
            return "cross"
        if self.contacted(p) or self.contacted(n):
            return "strap"
        return "open"

    def offsets(self, island: Island) -> tuple[list, list]:
        """Strip and gate centres from the first strip's centre."""
        strips, gates, x = [0.0], [], 0.0
        widths = {"cross": CROSS_GAP, "open": PLAIN_GAP + OPEN_EXTRA / 2}
        for gate in range(island.gates):
            left = widths.get(self.strip_kind(island, gate), PLAIN_GAP)
            right = widths.get(self.strip_kind(island, gate + 1), PLAIN_GAP)
            gates.append(round(x + left, 3))
            x = round(x + left + right, 3)
            strips.append(x)
        return strips, gates

    def pin_windows(self, island: Island) -> list[tuple[int, float, float, float]]:
        """Pin gates or strips with the reach of their landing to either side.

        A pin on the first or last gate of an island may take its landing
        out over the rail strip beside it, which keeps out of the channel.
        """
        strips, gates = self.offsets(island)
        found = []
        for index, pad in enumerate(island.pads):
            if pad != "pin" or island is QN_STAGE:
                continue
            left = PIN_REACH if index == 0 and self.strip_kind(island, 0) != "cross" else PAD_TOLERANCE
            right = (PIN_REACH if index == island.gates - 1
                     and self.strip_kind(island, island.gates) != "cross" else PAD_TOLERANCE)
            found.append((index, gates[index], left, right))
        if island is QN_STAGE:
            found.append((-1, strips[-1], STRAP_TOLERANCE, STRAP_TOLERANCE))
        return found

    def place_row(self, islands, upper: bool) -> tuple[list, float]:
        rules, pitch = self.rules, self.template.track_x
        placed, left = [], self.margin
        for island in islands:
            strips, gates = self.offsets(island)
            windows = self.pin_windows(island)
            start = left
            while True:
                first = round(start + self.end, 3)
                tracks = {}
                for index, x, reach_left, reach_right in windows:
                    centre = first + x
                    options = [t for t in self._tracks(centre - reach_left, centre + reach_right)
                               if t - self.landing[0] >= rules["M1_b"] / 2 - 1e-9]
                    if options:
                        tracks[index] = min(options, key=lambda t: abs(t - centre))
                if len(tracks) == len(windows):
                    break
                start = round(start + 0.005, 3)
                if start > left + pitch + 1e-9:
                    raise LayoutError(f"{self.name}: no place for the pins of {island.p}")
            strip_x = [round(first + x, 3) for x in strips]
            gate_x = [round(first + x, 3) for x in gates]
            right = round(strip_x[-1] + self.end, 3)
            placed.append(Placed(island, upper, strip_x, gate_x, start, right, tracks))
            left = round(right + max(rules["Act_b"], ISLAND_GAP), 3)
        return placed, round(right + self.margin, 3)

    def place(self):
        lower, lower_end = self.place_row(LOWER, False)
        upper, upper_end = self.place_row(UPPER, True)
        site = self.template.site_width
        sites = int(max(lower_end, upper_end) // site) + 1
        if round(max(lower_end, upper_end) / site, 6) == int(max(lower_end, upper_end) / site):
            sites -= 1
        return lower + upper, round(sites * site, 3)

    # ------------------------------------------------------------------------
    # Terminals for the router
    # ------------------------------------------------------------------------

    def terminals(self, placed: list) -> dict[str, list[Terminal]]:
        found = {}
        rows_ = self.rows
        for item in placed:
            island = item.island
            for index, x in enumerate(item.strips):
                kind = self.strip_kind(island, index)
                p, n = island.p[2 * index], island.n[2 * index]
                if kind == "cross":
                    levels = tuple(l for l in M2_LEVELS if l <= P_VIA)
                    found.setdefault(p, []).append(Terminal(p, item.upper, x, levels, "cross", (id(item), index)))
                    continue
                if kind != "strap":
                    continue
                if p not in RAILS and self.contacted(p):
                    found.setdefault(p, []).append(Terminal(p, item.upper, x, (P_VIA,), "p", (id(item), index)))
                if n not in RAILS and self.contacted(n):
                    found.setdefault(n, []).append(Terminal(n, item.upper, x, (N_VIA,), "n", (id(item), index)))
            for index, x in enumerate(item.gates):
                p, n = island.p[2 * index + 1], island.n[2 * index + 1]
                pad = island.pads[index] if index < len(island.pads) else ""
                if p != n:
                    found.setdefault(p, []).append(Terminal(p, item.upper, x, (HIGH_PAD,), "gate", (id(item), index, "p")))
                    found.setdefault(n, []).append(Terminal(n, item.upper, x, (LOW_PAD,), "gate", (id(item), index, "n")))
                    continue
                if pad == "pin" and p not in ROUTED_PINS:
                    continue
                if pad == "pin":
                    levels = (LOW_PAD,)
                elif self.shared_level(island, index) == LOW_PAD:
                    levels = (LOW_PAD, HIGH_PAD)
                else:
                    levels = (HIGH_PAD,)
                if p == "Q":
                    continue
                found.setdefault(p, []).append(Terminal(p, item.upper, x, levels, "gate", (id(item), index, "s")))
        return {net: terms for net, terms in found.items() if len(terms) > 1}

    # ------------------------------------------------------------------------
    # Metal2 routing
    # ------------------------------------------------------------------------

    def absolute(self, level: float, upper: bool) -> float:
        return round(self.template.height - level, 3) if upper else level

    def route(self, nets: dict, width: float, blocked: list, metal: list) -> dict[str, Route]:
        height = self.template.height
        channels = ((self.rows.n_top, self.rows.p_bottom),
                    (height - self.rows.p_bottom, height - self.rows.n_top))
        wanted = {net: [[(term.x, self.absolute(level, term.upper)) for level in term.levels]
                        for term in nets[net]] for net in nets}
        points = [point for terminals in wanted.values() for options in terminals for point in options]
        router = MazeRouter(width, height, blocked, metal, self.landing,
                            tuple(y for y, _ in self.template.rails), channels, points)
        order = sorted(nets, key=lambda net: (-len({t.upper for t in nets[net]}), -len(nets[net]), net))
        routes = router.negotiate(wanted, order)
        if routes is None:
            raise LayoutError(f"{self.name}: no routing found in {NEGOTIATION_ROUNDS} rounds")
        return routes

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self) -> Canvas:
        placed, width = self.place()
        canvas = Canvas(self.name, width, self.template, self.rules)
        canvas.frame()
        height, metal = self.template.height, []
        for y, net in self.template.rails:
            half = self.template.rail_width / 2
            metal.append((net, (0.0, y - half, width, y + half)))

        for item in placed:
            target = Child(canvas, item.island.cell) if item.island.cell else canvas
            self._island(Pen(target, height, item.upper, metal), item)
        self._q_loop(Pen(canvas, height, True, metal), placed)
        pins, blocked = self._pins(placed)
        top = Pen(canvas, height, False, metal)
        for net, shape, x, y in pins:
            top.box(layers.METAL1, shape.x0, shape.y0, shape.x1, shape.y1, net)
            canvas.pin(net, shape, x, y)

        nets = self.terminals(placed)
        routes = self.route(nets, width, blocked, metal)
        self._wires(canvas, routes, metal)
        return canvas

    def _island(self, pen: Pen, item: Placed):
        island, rows_, rules = item.island, self.rows, self.rules
        last = island.gates
        edge = rules["Cnt_c"]

        # Diffusion, one box per gate so that widths may step at a strip
        reach = rules["Gat_a"] / 2 + rules["Act_c"]
        for gate in range(last):
            x = item.gates[gate]
            left = item.strips[gate] - self.end if gate == 0 else min(item.strips[gate], x - reach)
            right = (item.strips[gate + 1] + self.end if gate == last - 1
                     else max(item.strips[gate + 1], x + reach))
            pen.box(layers.ACTIV, left, rows_.p_bottom, right, rows_.p_bottom + island.p_um[gate])
            pen.box(layers.ACTIV, left, rows_.n_bottom, right, rows_.n_bottom + island.n_um[gate])

        # Strips
        for index, x in enumerate(item.strips):
            near = [gate for gate in (index - 1, index) if 0 <= gate < last]
            p_top = round(rows_.p_bottom + min(island.p_um[g] for g in near), 3)
            n_top = round(rows_.n_bottom + min(island.n_um[g] for g in near), 3)
            p_net, n_net = island.p[2 * index], island.n[2 * index]
            p_cuts = self._column(pen, x, rows_.p_bottom + edge, p_top - edge) if self.contacted(p_net) else []
            n_cuts = self._column(pen, x, rows_.n_bottom + edge, n_top - edge) if self.contacted(n_net) else []
            half = self.strap_half
            if self.strip_kind(island, index) == "cross":
                pen.box(layers.METAL1, x - half, n_cuts[0][0], x + half, p_cuts[-1][1], p_net)
                continue
            if p_cuts:
                low, high = self._strap_span(p_cuts)
                top = self.template.rails[1][0] if p_net in RAILS else high
                pen.box(layers.METAL1, x - half, low, x + half, top, p_net)
            if n_cuts:
                low, high = self._strap_span(n_cuts)
                bottom = self.template.rails[0][0] if n_net in RAILS else low
                pen.box(layers.METAL1, x - half, bottom, x + half, high, n_net)

        # Gates and their contacts in the channel
        for index, x in enumerate(item.gates):
            p_net, n_net = island.p[2 * index + 1], island.n[2 * index + 1]
            p_top = round(rows_.p_bottom + island.p_um[index], 3)
            gate_left, gate_right = x - rules["Gat_a"] / 2, x + rules["Gat_a"] / 2
            top = p_top + rules["Gat_c"]
            bottom = rows_.n_bottom - rules["Gat_c"]
            if p_net != n_net:
                pen.box(layers.GATPOLY, gate_left, HIGH_PAD - self.pad_half, gate_right, top)
                pen.box(layers.GATPOLY, gate_left, bottom, gate_right, LOW_PAD + self.pad_half)
                self._pad(pen, x, HIGH_PAD, p_net)
                self._pad(pen, x, LOW_PAD, n_net)
                continue
            pen.box(layers.GATPOLY, gate_left, bottom, gate_right, top)
            level = self.shared_level(island, index)
            self._pad(pen, x, level, p_net)
            metal_x, metal_y = self.pad_metal
            if level == PIN_PAD and p_net in ROUTED_PINS:
                pen.box(layers.METAL1, x - metal_x, LOW_PAD - metal_y, x + metal_x, PIN_PAD + metal_y, p_net)
            elif level == LOW_PAD:
                pen.box(layers.METAL1, x - metal_x, LOW_PAD - metal_y, x + metal_x, HIGH_PAD + metal_y, p_net)

    def _strap_span(self, cuts: list) -> tuple[float, float]:
        """A strap over one contact grows to the least Metal1 area."""
        low, high = cuts[0][0], cuts[-1][1]
        least = snap_up(self.rules["M1_d"] / (2 * self.strap_half))
        if high - low < least:
            centre = (low + high) / 2
            low, high = snap_down(centre - least / 2), snap_up(centre + least / 2)
        return round(low, 3), round(high, 3)

    def _column(self, pen: Pen, x: float, low: float, high: float) -> list[tuple[float, float]]:
        size = self.rules["Cnt_a"]
        left = snap_down(x - size / 2)
        cuts = []
        for start in fit(round(low, 3), round(high, 3), size, self.rules["Cnt_b"], self.name):
            pen.box(layers.CONT, left, start, left + size, start + size)
            cuts.append((start, round(start + size, 3)))
        return cuts

    def _pad(self, pen: Pen, x: float, y: float, net: str):
        half, cut = self.pad_half, self.rules["Cnt_a"] / 2
        metal_x, metal_y = self.pad_metal
        pen.box(layers.GATPOLY, x - half, y - half, x + half, y + half)
        pen.box(layers.CONT, x - cut, y - cut, x + cut, y + cut)
        pen.box(layers.METAL1, x - metal_x, y - metal_y, x + metal_x, y + metal_y, net)

    def _q_loop(self, pen: Pen, placed: list):
        """Q strip to the Q_N inverter's gate, along the pin track."""
        source = next(item for item in placed if item.island is Q_STAGE)
        target = next(item for item in placed if item.island is QN_STAGE)
        half = self.landing[1]
        pen.box(layers.METAL1, source.strips[-1] - self.strap_half, PIN_PAD - half,
                target.gates[0] + self.pad_metal[0], PIN_PAD + half, "Q")

    def _wires(self, canvas: Canvas, routes: dict, metal: list):
        size = self.rules["V1_a"]
        for net, route in routes.items():
            for spec, boxes in ((layers.METAL1, route.metal1), (layers.METAL2, route.metal2)):
                for x0, y0, x1, y1 in boxes:
                    canvas.box(spec, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
            kept = []
            for x, y in route.vias:
                if any(abs(x - other[0]) < 2 * self.landing[0] and abs(y - other[1]) < 2 * M2_HALF
                       for other in kept):
                    continue
                kept.append((x, y))
                left, low = round(x - size / 2, 3), round(y - size / 2, 3)
                canvas.box(layers.VIA1, left, low, round(left + size, 3), round(low + size, 3))

            # Gaps inside one net are filled, since the deck spaces them like any other
            own = [box for owner, box in metal if owner == net]
            for spec, boxes, space in ((layers.METAL1, route.metal1 + own, self.rules["M1_b"]),
                                       (layers.METAL2, route.metal2, M2_SPACE)):
                drawn = db.Region([db.Box(*(int(round(v * 1000)) for v in box)) for box in boxes])
                filled = drawn.dup()
                for _ in range(3):
                    gaps = filled.space_check(int(round(space * 1000)))
                    if gaps.is_empty():
                        break
                    for pair in gaps.each():
                        box = pair.bbox()
                        filled.insert(db.Box(GRID_NM * (box.left // GRID_NM), GRID_NM * (box.bottom // GRID_NM),
                                             -GRID_NM * (-box.right // GRID_NM), -GRID_NM * (-box.top // GRID_NM)))
                    filled.merge()
                    small = int(round(2 * space * 1000))
                    filled.insert(db.Region([hole for hole in filled.holes().each()
                                             if hole.bbox().width() < small and hole.bbox().height() < small]))
                    filled.merge()
                canvas.cell.shapes(canvas.layer(spec)).insert(filled - drawn)

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    def _track(self, x: float) -> float:
        pitch = self.template.track_x
        return round(round(x / pitch) * pitch, 3)

    def _pins(self, placed: list) -> tuple[list, list]:
        """Pin shapes, labels and the Via1 landings kept clear of Metal2."""
        pins, blocked = [], []
        half_x, half_y = self.landing
        metal_x, metal_y = self.pad_metal
        for item in placed:
            island = item.island
            y = self.absolute(PIN_PAD, item.upper)
            for index, pad in enumerate(island.pads):
                if pad != "pin" or island is QN_STAGE:
                    continue
                x, track = item.gates[index], item.tracks[index]
                shape = Box(round(min(x - metal_x, track - half_x), 3), round(y - half_y, 3),
                            round(max(x + metal_x, track + half_x), 3), round(y + half_y, 3))
                pins.append((island.p[2 * index + 1], shape, track, y))
            if island is QN_STAGE:
                track = item.tracks[-1]
                shape = Box(round(track - half_x, 3), round(y - half_y, 3),
                            round(track + half_x, 3), round(y + half_y, 3))
                pins.append(("Q_N", shape, track, y))
                source = next(other for other in placed if other.island is Q_STAGE)
                wire = Box(round(source.strips[-1] - self.strap_half, 3), round(y - half_y, 3),
                           round(item.gates[0] + metal_x, 3), round(y + half_y, 3))
                tracks = self._tracks(wire.x0 + half_x, wire.x1 - half_x)
                pins.append(("Q", wire, tracks[len(tracks) // 2], y))
        for net, shape, x, y in pins:
            blocked.append((x - half_x, y - half_y, x + half_x, y + half_y))
        return pins, blocked

    def _tracks(self, low: float, high: float) -> list[float]:
        pitch = self.template.track_x
        first = int(low // pitch)
        return [round(index * pitch, 3) for index in range(first, int(high // pitch) + 2)
                if low - 1e-9 <= index * pitch <= high + 1e-9]


# ----------------------------------------------------------------------------
# Two-layer maze router
# ----------------------------------------------------------------------------

class MazeRouter:
    """Grid search on Metal1 and Metal2, one net at a time.

    A node is free for a net when it lies at least the layer's space plus
    half a wire from every other net's shape, measured square, so that
    wires drawn along free nodes keep their space in any direction.
    Terminals are points on the net's own Metal1.
    """

    def __init__(self, width: float, height: float, blocked: list, metal: list,
                 landing: tuple, rails: tuple, channels: tuple, points: list = ()):
        self.width, self.height = width, height
        self.xs = numpy.array(sorted({round(index * GRID, 3) for index in range(int(width / GRID) + 1)}
                                     | {round(x, 3) for x, _ in points}))
        self.ys = numpy.array(sorted({round(index * GRID, 3) for index in range(int(height / GRID) + 1)}
                                     | {round(y, 3) for _, y in points}))
        self.index_x = {round(float(x), 3): index for index, x in enumerate(self.xs)}
        self.index_y = {round(float(y), 3): index for index, y in enumerate(self.ys)}
        self.blocked = blocked
        self.metal = metal
        self.landing = landing
        self.columns, self.rows = len(self.xs), len(self.ys)
        self.along = numpy.ones(self.rows, dtype=bool)
        for rail in rails:
            self.along[numpy.abs(self.ys - rail) <= RAIL_KEEP + 1e-9] = False
        self.channels = channels
        self.clear({})

    def clear(self, wanted: dict):
        self.routes: dict[str, Route] = {}
        self.wanted = wanted
        self.footprints: dict[str, tuple] = {}
        self.usage = [numpy.zeros((self.columns, self.rows), dtype=numpy.int32) for _ in (0, 1)]
        self.via_usage = [numpy.zeros((self.columns, self.rows), dtype=numpy.int32) for _ in (0, 1)]
        self.history = [numpy.zeros((self.columns, self.rows), dtype=numpy.float64) for _ in (0, 1)]
        self.pressure = 1.0

    def _span(self, values, low: float, high: float, inclusive: bool = False) -> slice:
        if inclusive:
            return slice(int(numpy.searchsorted(values, low - 1e-9, "left")),
                         int(numpy.searchsorted(values, high + 1e-9, "right")))
        return slice(int(numpy.searchsorted(values, low + 1e-6, "right")),
                     int(numpy.searchsorted(values, high - 1e-6, "left")))

    def _raster(self, boxes: list, reach: float):
        mask = numpy.zeros((self.columns, self.rows), dtype=bool)
        for x0, y0, x1, y1 in boxes:
            if reach:
                mask[self._span(self.xs, x0 - reach, x1 + reach), self._span(self.ys, y0 - reach, y1 + reach)] = True
            else:
                mask[self._span(self.xs, x0, x1, True), self._span(self.ys, y0, y1, True)] = True
        return mask

    def _lift(self, net: str):
        if net in self.footprints:
            for layer in (0, 1):
                self.usage[layer] -= self.footprints[net][layer]
                self.via_usage[layer] -= self.footprints[net][2 + layer]
            del self.footprints[net]
            del self.routes[net]

    def _place(self, net: str, route: Route):
        prints = (self._raster(route.metal1, M1_SPACE + M2_HALF).astype(numpy.int32),
                  self._raster(route.metal2, M2_SPACE + M2_HALF).astype(numpy.int32),
                  self._raster(route.metal1, M1_SPACE + self.landing[0]).astype(numpy.int32),
                  self._raster(route.metal2, M2_SPACE + self.landing[0]).astype(numpy.int32))
        for layer in (0, 1):
            self.usage[layer] += prints[layer]
            self.via_usage[layer] += prints[2 + layer]
        self.footprints[net] = prints
        self.routes[net] = route

    def negotiate(self, wanted: dict, order: list) -> dict | None:
        """Route every net again and again, pricing shared places higher
        each round, until no two nets come too close."""
        self.clear(wanted)
        pending = list(order)
        shuffle = random.Random(ROUTE_SEED)
        for round_ in range(NEGOTIATION_ROUNDS):
            if round_ and round_ % FULL_ROUND == 0:
                pending = list(order)
                shuffle.shuffle(pending)
            for net in pending:
                self._lift(net)
                if not self.connect(net, wanted[net]):
                    return None
            pending = []
            for net in order:
                for layer, space in ((0, M1_SPACE), (1, M2_SPACE)):
                    theirs = [box for other in order if other != net
                              for box in self._shapes(other, layer)]
                    crowded = [box for box in self._shapes(net, layer, fixed=False)
                               if not self._clear(box, theirs, space)]
                    if crowded:
                        if net not in pending:
                            pending.append(net)
                        self.history[layer][self._raster(crowded, 0.0)] += HISTORY_STEP
            if not pending and self._separate():
                return self.routes
            if not pending:
                return None
            self.pressure *= PRESSURE_GROWTH
        return None

    def _shapes(self, net: str, layer: int, fixed: bool = True) -> list:
        route = self.routes[net]
        if layer == 1:
            return route.metal2
        own = [box for owner, box in self.metal if owner == net] if fixed else []
        return route.metal1 + own

    def _separate(self) -> bool:
        nets = list(self.routes)
        for first_index, first in enumerate(nets):
            for second in nets[first_index + 1:]:
                for layer, space in (("metal1", M1_SPACE), ("metal2", M2_SPACE)):
                    theirs = getattr(self.routes[second], layer)
                    if layer == "metal1":
                        theirs = theirs + [box for owner, box in self.metal if owner == second]
                    for box in getattr(self.routes[first], layer):
                        if not self._clear(box, theirs, space):
                            return False
        return True

    # ------------------------------------------------------------------------
    # Obstacles and costs
    # ------------------------------------------------------------------------

    def _others(self, net: str, layer: int) -> list:
        if layer == 0:
            return [box for owner, box in self.metal if owner != net]
        found = list(self.blocked)
        for other, terminals in self.wanted.items():
            if other != net:
                for points in terminals:
                    if len(points) == 1:
                        found.append(self._landing_box(*points[0], 1))
        return found

    def _mask(self, boxes: list, reach_x: float, reach_y: float, edge: float):
        free = numpy.ones((self.columns, self.rows), dtype=bool)
        free[(self.xs < edge - 1e-9) | (self.xs > self.width - edge + 1e-9), :] = False
        for x0, y0, x1, y1 in boxes:
            free[self._span(self.xs, x0 - reach_x, x1 + reach_x),
                 self._span(self.ys, y0 - reach_y, y1 + reach_y)] = False
        return free

    def _landing_box(self, x: float, y: float, layer: int) -> tuple:
        half_x, half_y = self.landing[0], (self.landing[1] if layer == 0 else M2_HALF)
        return (round(x - half_x, 3), round(y - half_y, 3), round(x + half_x, 3), round(y + half_y, 3))

    @staticmethod
    def _clear(box: tuple, others: list, space: float) -> bool:
        for other in others:
            dx = max(0.0, other[0] - box[2], box[0] - other[2])
            dy = max(0.0, other[1] - box[3], box[1] - other[3])
            if max(dx, dy) < space - 1e-6:
                return False
        return True

    def _costs(self, net: str):
        extra = numpy.zeros((self.columns, self.rows), dtype=numpy.int32)
        for low, high in self.channels:
            extra[:, self._span(self.ys, low, high, True)] += CHANNEL_COST
        reach = M2_SPACE + M2_HALF + self.landing[0]
        for other, terminals in self.wanted.items():
            if other == net:
                continue
            for points in terminals:
                if len(points) == 1:
                    continue
                for x, y in points:
                    extra[self._span(self.xs, x - reach, x + reach, True),
                          self._span(self.ys, y - reach, y + reach, True)] += CROSSING_COST
        return extra

    # ------------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------------

    def _node(self, x: float, y: float) -> tuple:
        return (self.index_x[round(x, 3)], self.index_y[round(y, 3)])

    def _at(self, node: tuple) -> tuple:
        return round(float(self.xs[node[0]]), 3), round(float(self.ys[node[1]]), 3)

    def _stub(self, x: float, y: float, node: tuple) -> tuple:
        nx, ny = self._at(node)
        return (round(min(x, nx) - M2_HALF, 3), round(min(y, ny) - M2_HALF, 3),
                round(max(x, nx) + M2_HALF, 3), round(max(y, ny) + M2_HALF, 3))

    def connect(self, net: str, terminals: list[list[tuple]]) -> bool:
        others = {layer: self._others(net, layer) for layer in (0, 1)}
        free = {0: self._mask(others[0], M1_SPACE + M2_HALF, M1_SPACE + M2_HALF, M1_EDGE + M2_HALF),
                1: self._mask(others[1], M2_SPACE + M2_HALF, M2_SPACE + M2_HALF,
                              M2_SPACE / 2 + M2_HALF)}
        via_ok = (self._mask(others[0], M1_SPACE + self.landing[0], M1_SPACE + self.landing[1],
                             M1_EDGE + self.landing[0])
                  & self._mask(others[1], M2_SPACE + self.landing[0], M2_SPACE + M2_HALF,
                               M2_SPACE / 2 + self.landing[0]))
        extra = self._costs(net)
        route = Route(net)

        def entries(points) -> dict:
            found = {}
            for x, y in points:
                node = self._node(x, y)
                if free[0][node]:
                    found[(0, node)] = ("metal1", (x, y))
                if (free[1][node] and self._clear(self._landing_box(x, y, 1), others[1], M2_SPACE)
                        and self._clear(self._landing_box(x, y, 0), others[0], M1_SPACE)):
                    found.setdefault((1, node), ("via", (x, y)))
            return found

        first = entries(terminals[0])
        if not first:
            return False
        state = min(first, key=lambda key: key[0])
        self._attach(route, state, *first[state])
        tree = {state}

        steps = ((1, 0), (-1, 0), (0, 1), (0, -1))
        for points in terminals[1:]:
            targets = entries(points)
            if not targets:
                return False
            hit = next((key for key in targets if key in tree), None)
            if hit is not None:
                self._attach(route, hit, *targets[hit])
                continue
            goals = [self._at(key[1]) for key in targets]

            def guess(node) -> float:
                x, y = float(self.xs[node[0]]), float(self.ys[node[1]])
                return min(abs(x - gx) + abs(y - gy) for gx, gy in goals) / GRID

            queue, best, parent = [], {}, {}
            for key in tree:
                heapq.heappush(queue, (guess(key[1]), 0, key, -1))
                best[(key, -1)] = 0
            reached = None
            while queue:
                _, cost, key, direction = heapq.heappop(queue)
                if best.get((key, direction), 1e18) < cost:
                    continue
                if key in targets:
                    reached = (key, direction)
                    break
                layer, node = key
                moves = []
                for index, (dx, dy) in enumerate(steps):
                    nxt = (node[0] + dx, node[1] + dy)
                    if not (0 <= nxt[0] < self.columns and 0 <= nxt[1] < self.rows):
                        continue
                    if not free[layer][nxt]:
                        continue
                    if layer == 1 and dy == 0 and not self.along[node[1]]:
                        continue
                    length = abs(float(self.xs[nxt[0]] - self.xs[node[0]])
                                 + float(self.ys[nxt[1]] - self.ys[node[1]])) / GRID
                    step = length * (M1_COST if layer == 0 else 1 + int(extra[nxt]))
                    step += self.pressure * self.usage[layer][nxt] + self.history[layer][nxt]
                    step += TURN_COST if direction not in (-1, index, 4) else 0
                    moves.append(((layer, nxt), index, step))
                if via_ok[node]:
                    crowd = sum(self.pressure * self.via_usage[side][node] + self.history[side][node]
                                for side in (0, 1))
                    moves.append(((1 - layer, node), 4, VIA_COST + crowd))
                for nxt, index, step in moves:
                    if cost + step < best.get((nxt, index), 1e18):
                        best[(nxt, index)] = cost + step
                        parent[(nxt, index)] = (key, direction)
                        heapq.heappush(queue, (cost + step + guess(nxt[1]), cost + step, nxt, index))
            if reached is None:
                return False
            path = [reached[0]]
            cursor = reached
            while cursor in parent:
                cursor = parent[cursor]
                path.append(cursor[0])
            tree.update(path)
            self._path(route, path)
            self._attach(route, reached[0], *targets[reached[0]])
        self._place(net, route)
        return True

    # ------------------------------------------------------------------------
    # Shapes of a route
    # ------------------------------------------------------------------------

    def _attach(self, route: Route, state: tuple, kind: str, point: tuple):
        layer, node = state
        x, y = point
        stub = self._stub(x, y, node)
        if kind == "metal1" and layer == 0:
            route.metal1.append(stub)
            return
        route.metal2.append(stub)
        route.metal2.append(self._landing_box(x, y, 1))
        route.metal1.append(self._landing_box(x, y, 0))
        route.vias.append((x, y))

    def _path(self, route: Route, path: list):
        run = [path[0]]
        for key in path[1:]:
            if key[0] != run[-1][0]:
                self._run(route, run)
                x, y = self._at(key[1])
                route.vias.append((x, y))
                route.metal1.append(self._landing_box(x, y, 0))
                route.metal2.append(self._landing_box(x, y, 1))
                run = [key]
                continue
            run.append(key)
        self._run(route, run)

    def _run(self, route: Route, run: list):
        target = route.metal1 if run[0][0] == 0 else route.metal2
        nodes = [key[1] for key in run]
        start = nodes[0]
        for index in range(1, len(nodes)):
            last = index == len(nodes) - 1
            turning = not last and ((nodes[index + 1][0] - nodes[index][0],
                                     nodes[index + 1][1] - nodes[index][1])
                                    != (nodes[index][0] - nodes[index - 1][0],
                                        nodes[index][1] - nodes[index - 1][1]))
            if turning or last:
                x0, x1 = sorted((self._at(start)[0], self._at(nodes[index])[0]))
                y0, y1 = sorted((self._at(start)[1], self._at(nodes[index])[1]))
                target.append((round(x0 - M2_HALF, 3), round(y0 - M2_HALF, 3),
                               round(x1 + M2_HALF, 3), round(y1 + M2_HALF, 3)))
                start = nodes[index]
