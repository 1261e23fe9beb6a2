# ----------------------------------------------------------------------------
# chain.py                 Inverter chain placement, any channel length
# ----------------------------------------------------------------------------
#
# Each stage has its own PMOS and NMOS islands, sources on the outer strips
# and drains on the inner ones. A stage's gates meet in one poly bar in the
# channel, contacted left of its first drain strap, and the previous drain
# reaches that contact by Metal1 along the channel track.

from dataclasses import dataclass

from imsep.layout import layers
from imsep.layout.canvas import Box, Canvas, LayoutError, fit, snap_down, snap_up
from imsep.layout.cwsp import Sizing, rows
from imsep.rules import Rules, load_rules
from imsep.template import Template, load_template


@dataclass(frozen=True)
class Stage:
    pmos_um: float
    nmos_um: float
    length_um: float
    fingers: int = 1

    @property
    def pmos_finger(self) -> float:
        return round(self.pmos_um / self.fingers, 3)

    @property
    def nmos_finger(self) -> float:
        return round(self.nmos_um / self.fingers, 3)


@dataclass(frozen=True)
class Placed:
    stage: Stage
    strips: tuple
    gates: tuple
    contact_x: float


class ChainCell:
    def __init__(self, name: str, stages: list[Stage], input_pin: str = "A", output_pin: str = "X",
                 template: Template | None = None, rules: Rules | None = None):
        if not stages:
            raise LayoutError(f"{name}: a chain needs at least one stage")
        self.name = name
        self.stages = stages
        self.input_pin = input_pin
        self.output_pin = output_pin
        self.template = template or load_template()
        self.rules = rules or load_rules()
        rules = self.rules

        for index, stage in enumerate(stages):
            if stage.fingers not in (1, 2):
                raise LayoutError(f"{name}: stage {index} has {stage.fingers} fingers; one or two can be placed")
            if stage.length_um < rules["Gat_a"] - 1e-9:
                raise LayoutError(f"{name}: stage {index} length {stage.length_um} is below {rules['Gat_a']}")
            for what, width in (("PMOS", stage.pmos_finger), ("NMOS", stage.nmos_finger)):
                if width < rules["Cnt_a"] + 2 * rules["Cnt_c"] - 1e-9:
                    raise LayoutError(f"{name}: stage {index} {what} finger {width} um holds no contact")
                if round(width * 1000) % 5:
                    raise LayoutError(f"{name}: stage {index} {what} finger {width} um is off the grid")

        widest = Sizing(2, 1, max(s.pmos_finger for s in stages), max(s.nmos_finger for s in stages))
        self.rows = rows(widest, self.template, rules)
        self.strap_half = round(rules["Cnt_a"] / 2 + rules["M1_c1"], 3)
        self.landing_half_x = round(rules["V1_a"] / 2 + rules["V1_c1"], 3)
        self.pin_half = round(rules["V1_a"] / 2 + rules["V1_c"], 3)
        self.pad_half = round(rules["Cnt_a"] / 2 + rules["Cnt_d"], 3)
        self.end = round(rules["Cnt_a"] / 2 + rules["Cnt_c"], 3)

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def pitch(self, stage: Stage) -> float:
        return round(stage.length_um + 2 * self.rules["Cnt_f"] + self.rules["Cnt_a"], 3)

    def gate_contact(self, first_strip: float, stage: Stage) -> float:
        """Contact x on the gate bar, clear of the first drain strap."""
        rules = self.rules
        drain = round(first_strip + self.pitch(stage), 3)
        centre = first_strip + rules["Cnt_f"] + rules["Cnt_a"] / 2 + stage.length_um / 2
        clear = drain - 2 * self.strap_half - rules["M1_b"]
        return snap_down(min(centre, clear))

    def place(self, start: float) -> list[Placed]:
        rules, placed = self.rules, []
        strip = round(start + self.end, 3)
        for stage in self.stages:
            pitch = self.pitch(stage)
            strips = tuple(round(strip + index * pitch, 3) for index in range(stage.fingers + 1))
            gates = tuple(round(strips[index] + rules["Cnt_f"] + rules["Cnt_a"] / 2, 3)
                          for index in range(stage.fingers))
            placed.append(Placed(stage, strips, gates, self.gate_contact(strip, stage)))
            strip = round(strips[-1] + 2 * self.end + rules["Act_b"], 3)
        return placed

    def width(self) -> tuple[float, float]:
        """Cell width and the x of the first active edge.

        The chain moves right from the least margin until the input pin
        holds a Via1 landing on a track, since a short first stage leaves
        too little Metal1 left of its gate contact.
        """
        rules, site = self.rules, self.template.site_width
        margin = self.margin()
        start = snap_up(margin)
        while start <= margin + self.template.track_x + 1e-9:
            placed = self.place(start)
            if self.input_track(placed[0]) is not None:
                break
            start = round(start + 0.005, 3)
        else:
            raise LayoutError(f"{self.name}: no offset places the {self.input_pin} pin on a track")

        needed = placed[-1].strips[-1] + self.end + margin
        sites = int(needed // site) + 1
        for sites in range(sites, sites + 8):
            width = round(sites * site, 3)
            if self.output_track(placed, width) is not None:
                return width, start
        raise LayoutError(f"{self.name}: no width up to {width} um places the {self.output_pin} pin")

    def input_track(self, first: Placed) -> float | None:
        return self.track_in(round(self.rules["M1_b"] / 2, 3), round(first.contact_x + self.strap_half, 3))

    def margin(self) -> float:
        """Space from the cell edge to an active edge, for abutment and the pSD band's overhang."""
        rules = self.rules
        return max(rules["Act_b"] / 2, rules["pSD_c"] - self.template.bands["psd_pmos"].overhang)

    def output_track(self, placed: list[Placed], width: float) -> float | None:
        last = placed[-1]
        drain = last.strips[1]
        return self.track_in(round(drain - self.strap_half, 3), round(width - self.rules["M1_b"] / 2, 3))

    def track_in(self, left: float, right: float) -> float | None:
        pitch, start = self.template.track_x, self.template.track_x_offset
        found = []
        index = int((left - start) // pitch)
        while start + index * pitch <= right:
            track = round(start + index * pitch, 3)
            if left + self.landing_half_x <= track + 1e-9 and track + self.landing_half_x <= right + 1e-9:
                found.append(track)
            index += 1
        return found[len(found) // 2] if found else None

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self) -> Canvas:
        width, start = self.width()
        canvas = Canvas(self.name, width, self.template, self.rules)
        canvas.frame()
        placed = self.place(start)
        for index, stage in enumerate(placed):
            self.stage(canvas, stage)
            if index:
                self._link(canvas, placed[index - 1], stage)
        self._input(canvas, placed[0])
        self._output(canvas, placed[-1], width)
        return canvas

    def stage(self, canvas: Canvas, placed: Placed) -> Box:
        """One stage's devices and straps; returns the gate bar's contact."""
        rules, rows_, stage = self.rules, self.rows, placed.stage
        rails = self.template.rails
        p_top = round(rows_.p_bottom + stage.pmos_finger, 3)
        n_top = round(rows_.n_bottom + stage.nmos_finger, 3)
        left, right = round(placed.strips[0] - self.end, 3), round(placed.strips[-1] + self.end, 3)

        # Diffusion and gates
        canvas.box(layers.ACTIV, left, rows_.p_bottom, right, p_top)
        canvas.box(layers.ACTIV, left, rows_.n_bottom, right, n_top)
        for gate in placed.gates:
            canvas.box(layers.GATPOLY, gate, round(rows_.n_bottom - rules["Gat_c"], 3),
                       round(gate + stage.length_um, 3), round(p_top + rules["Gat_c"], 3))

        # Gate bar and its contact in the channel
        bar = (round(self.rows.pin_y - self.pad_half, 3), round(self.rows.pin_y + self.pad_half, 3))
        canvas.box(layers.GATPOLY, min(round(placed.contact_x - self.pad_half, 3), placed.gates[0]), bar[0],
                   round(placed.gates[-1] + stage.length_um, 3), bar[1])
        contact = canvas.contact(placed.contact_x, self.rows.pin_y)

        # Strips: sources to the rails, drains across the channel
        p_span = (round(rows_.p_bottom + rules["Cnt_c"], 3), round(p_top - rules["Cnt_c"], 3))
        n_span = (round(rows_.n_bottom + rules["Cnt_c"], 3), round(n_top - rules["Cnt_c"], 3))
        for index, x in enumerate(placed.strips):
            upper = canvas.contact_column(x, *p_span)
            lower = canvas.contact_column(x, *n_span)
            if index % 2 == 0:
                canvas.strap(upper, y1=rails[1][0])
                canvas.strap(lower, y0=rails[0][0])
            else:
                canvas.strap(upper + lower)

        self._check(f"stage at {left} um PMOS contacts above the channel track",
                    p_span[0] - (self.rows.pin_y + self.pin_half), rules["M1_b"])
        self._check(f"stage at {left} um NMOS contacts below the channel track",
                    (self.rows.pin_y - self.pin_half) - n_span[1], rules["M1_b"])
        return contact

    def _link(self, canvas: Canvas, source: Placed, target: Placed):
        drain = source.strips[1]
        canvas.box(layers.METAL1, round(drain - self.strap_half, 3), round(self.rows.pin_y - self.pin_half, 3),
                   round(target.contact_x + self.strap_half, 3), round(self.rows.pin_y + self.pin_half, 3))

    def _input(self, canvas: Canvas, first: Placed):
        rules = self.rules
        left = round(rules["M1_b"] / 2, 3)
        right = round(first.contact_x + self.strap_half, 3)
        track = self.input_track(first)
        if track is None:
            raise LayoutError(f"{self.name}: the {self.input_pin} pin holds no Via1 landing on a track")
        shape = canvas.box(layers.METAL1, left, round(self.rows.pin_y - self.pin_half, 3),
                           right, round(self.rows.pin_y + self.pin_half, 3))
        canvas.pin(self.input_pin, shape, track, self.rows.pin_y)

    def _output(self, canvas: Canvas, last: Placed, width: float):
        drain = last.strips[1]
        right = round(width - self.rules["M1_b"] / 2, 3)
        track = self.output_track([last], width)
        if track is None:
            raise LayoutError(f"{self.name}: the {self.output_pin} pin holds no Via1 landing on a track")
        shape = canvas.box(layers.METAL1, round(drain - self.strap_half, 3), round(self.rows.pin_y - self.pin_half, 3),
                           right, round(self.rows.pin_y + self.pin_half, 3))
        canvas.pin(self.output_pin, shape, track, self.rows.pin_y)

    def _check(self, what: str, space: float, needed: float):
        if space < needed - 1e-9:
            raise LayoutError(f"{self.name}: {what} is {space:.3f} um, needs {needed}")
