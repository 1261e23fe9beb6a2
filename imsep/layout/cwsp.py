# ----------------------------------------------------------------------------
# cwsp.py                  CWSP element placement, any finger count
# ----------------------------------------------------------------------------
#
# The A-gated devices of both stacks lie left of the AD-gated devices, so
# each input has its own poly columns joined by one bar in the channel
# between the stacks, each bar under its own Metal1 strap. The middle nodes
# are joined by Metal1 buses over the diffusion. The Y strips are joined by
# buses on the channel side of both rows, and the last Y strip crosses the
# channel to the Y strap, which runs right over the gates of the MOS
# capacitors on Y: an NMOS with its diffusion on VSS holds Y high and a PMOS
# with its diffusion on VDD holds Y low (design review H1).

from dataclasses import dataclass

from imsep.layout import layers
from imsep.layout.canvas import Box, Canvas, FingerRow, LayoutError, fit, snap_down, snap_up
from imsep.rules import Rules, load_rules
from imsep.template import Template, load_template


@dataclass(frozen=True)
class Sizing:
    pmos_fingers: int
    nmos_fingers: int
    pmos_finger_um: float
    nmos_finger_um: float
    cap_fingers: int = 0
    cap_length_um: float = 0.0
    cap_pmos_um: float = 0.0
    cap_nmos_um: float = 0.0


@dataclass(frozen=True)
class Rows:
    p_bottom: float
    p_top: float
    n_bottom: float
    n_top: float
    pin_y: float
    p_limit: float
    n_limit: float


def rows(sizing: Sizing, template: Template, rules: Rules) -> Rows:
    bands = template.bands
    p_bottom = snap_up(max(bands["nwell"].low + rules["NW_c"],
                           bands["psd_pmos"].low + rules["pSD_i"]))
    p_top = round(p_bottom + sizing.pmos_finger_um, 3)
    p_limit = min(bands["psd_pmos"].high - rules["pSD_i"], bands["ntap"].low - rules["Act_b"])
    if p_top > p_limit + 1e-9:
        raise LayoutError(f"PMOS finger {sizing.pmos_finger_um} um reaches {p_top}, past {p_limit}")

    n_bottom = snap_up(max(bands["psd_ptap"].high + rules["pSD_j"],
                           bands["psd_ptap"].high + rules["pSD_d"],
                           bands["ptap"].high + rules["Act_b"]))
    n_top = round(n_bottom + sizing.nmos_finger_um, 3)
    n_limit = min(bands["nwell"].low - rules["NW_d"], bands["psd_pmos"].low - rules["pSD_j"])
    if n_top > n_limit + 1e-9:
        raise LayoutError(f"NMOS finger {sizing.nmos_finger_um} um reaches {n_top}, past {n_limit}")

    # Pins sit on the horizontal track in the channel, clear of both stacks
    pad = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    keep = max(rules["Cnt_a"] / 2 + rules["Cnt_e"], pad + rules["Gat_d"])
    centre = (n_top + p_bottom) / 2
    tracks = [y for y in template.horizontal_tracks(n_top + keep, p_bottom - keep)]
    if not tracks:
        raise LayoutError(f"no horizontal track in the channel {n_top}..{p_bottom}")
    pin_y = min(tracks, key=lambda y: abs(y - centre))
    return Rows(p_bottom, p_top, n_bottom, n_top, pin_y, round(p_limit, 3), round(n_limit, 3))


class CwspCell:
    def __init__(self, name: str, sizing: Sizing, template: Template | None = None,
                 rules: Rules | None = None):
        if sizing.pmos_fingers < 3 or not 1 <= sizing.nmos_fingers <= sizing.pmos_fingers:
            raise LayoutError(f"{name}: finger counts {sizing.pmos_fingers}, "
                              f"{sizing.nmos_fingers} can't be placed")
        self.name = name
        self.sizing = sizing
        self.template = template or load_template()
        self.rules = rules or load_rules()
        self.rows = rows(sizing, self.template, self.rules)

        rules = self.rules
        self.strap_half = round(rules["Cnt_a"] / 2 + rules["M1_c1"], 3)
        self.landing_half_x = round(rules["V1_a"] / 2 + rules["V1_c1"], 3)
        self.pin_half = round(rules["V1_a"] / 2 + rules["V1_c"], 3)
        self.pad_half = round(rules["Cnt_a"] / 2 + rules["Cnt_d"], 3)
        self.end = round(rules["Cnt_a"] / 2 + rules["Cnt_c"], 3)
        self._check_capacitors()

    def _check_capacitors(self):
        sizing, rules, rows_ = self.sizing, self.rules, self.rows
        if sizing.cap_fingers < 1:
            raise LayoutError(f"{self.name}: the Y capacitors need at least one finger")
        for what, value in (("length", sizing.cap_length_um), ("PMOS width", sizing.cap_pmos_um),
                            ("NMOS width", sizing.cap_nmos_um)):
            if round(value * 1000, 3) % 5:
                raise LayoutError(f"{self.name}: capacitor {what} {value} um is off the grid")
        # Each capacitor gate holds its own contact in the channel
        shortest = round(max(rules["Gat_a"], rules["Cnt_a"] + 2 * rules["Cnt_d"]), 3)
        if sizing.cap_length_um < shortest - 1e-9:
            raise LayoutError(f"{self.name}: capacitor length {sizing.cap_length_um} um "
                              f"is below {shortest}")
        least = rules["Cnt_a"] + 2 * rules["Cnt_c"]
        gate_contact = snap_down(rows_.pin_y - rules["Cnt_a"] / 2)
        limits = {"PMOS": (sizing.cap_pmos_um, rows_.p_bottom, rows_.p_limit),
                  "NMOS": (sizing.cap_nmos_um, rows_.n_bottom,
                           min(rows_.n_limit, round(gate_contact - rules["Cnt_e"], 3)))}
        for what, (width, bottom, limit) in limits.items():
            if width < least - 1e-9:
                raise LayoutError(f"{self.name}: {what} capacitor width {width} um holds no contact")
            if bottom + width > limit + 1e-9:
                raise LayoutError(f"{self.name}: {what} capacitor width {width} um reaches "
                                  f"{round(bottom + width, 3)}, past {limit}")

    # ------------------------------------------------------------------------
    # Strip roles
    # ------------------------------------------------------------------------

    def role(self, strip: int) -> str:
        boundary = self.sizing.pmos_fingers
        if strip <= boundary:
            return "mid" if (boundary - strip) % 2 == 0 else "rail"
        return "mid" if (strip - boundary) % 2 == 0 else "out"

    def has_nmos(self, strip: int) -> bool:
        boundary, count = self.sizing.pmos_fingers, self.sizing.nmos_fingers
        return boundary - count <= strip <= boundary + count

    def outs(self) -> list[int]:
        return [s for s in range(2 * self.sizing.pmos_fingers + 1) if self.role(s) == "out"]

    # ------------------------------------------------------------------------
    # Rows of the element and of the capacitors
    # ------------------------------------------------------------------------

    def element_row(self, offset: float) -> FingerRow:
        return FingerRow(offset, 2 * self.sizing.pmos_fingers, self.rules)

    def cap_row(self, offset: float) -> FingerRow:
        """Capacitor gates right of the element, one active space apart."""
        rules = self.rules
        element = self.element_row(offset)
        first_strip = (element.strip_x(element.gates) + self.end + rules["Act_b"] + self.end)
        origin = round(first_strip + rules["Cnt_a"] / 2 + rules["Cnt_f"], 3)
        return FingerRow(origin, self.sizing.cap_fingers, rules, self.sizing.cap_length_um)

    # ------------------------------------------------------------------------
    # Width and offset
    # ------------------------------------------------------------------------

    def straps(self, offset: float) -> dict[str, tuple[float, float]]:
        """Left and right x of the A, AD and Y straps in the channel."""
        row, caps = self.element_row(offset), self.cap_row(offset)
        fingers, half = self.sizing.pmos_fingers, self.strap_half
        last_out = self.outs()[-1]
        if last_out < fingers + 2:
            raise LayoutError(f"{self.name}: no room for the AD contacts left of the last Y strip")
        gate_end = caps.gate_x(caps.gates - 1) + caps.length - self.rules["Cnt_d"]
        return {
            "A":  (round(row.strip_x(0) - half, 3), round(row.strip_x(fingers) + half, 3)),
            "AD": (round(row.strip_x(fingers + 1) - half, 3), round(row.strip_x(last_out - 1) + half, 3)),
            "Y":  (round(row.strip_x(last_out) - half, 3),
                   round(gate_end + self.rules["M1_c1"], 3)),
        }

    def place(self) -> tuple[float, float]:
        rules, site = self.rules, self.template.site_width
        row, caps = self.element_row(0.0), self.cap_row(0.0)
        active = (row.strip_x(0) - self.end, caps.strip_x(caps.gates) + self.end)
        metal = (row.strip_x(0) - self.strap_half, caps.strip_x(caps.gates) + self.strap_half)
        low = max(rules["Act_b"] / 2 - active[0], rules["M1_b"] / 2 - metal[0],
                  rules["Gat_b"] / 2 - row.gate_x(0))
        needed = max(active[1] + rules["Act_b"] / 2, metal[1] + rules["M1_b"] / 2) + low
        sites = int(needed // site)
        for sites in range(sites, sites + 12):
            width = round(sites * site, 3)
            high = min(width - rules["Act_b"] / 2 - active[1], width - rules["M1_b"] / 2 - metal[1])
            choices = []
            offset = snap_up(low)
            while offset <= high + 1e-9:
                spans = self.straps(offset)
                if all(self._tracks(*span) for span in spans.values()):
                    choices.append(offset)
                offset = round(offset + 0.005, 3)
            if choices:
                middle = (low + high) / 2
                return width, min(choices, key=lambda value: abs(value - middle))
        raise LayoutError(f"{self.name}: no width up to {width} um places the pins on tracks")

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self) -> Canvas:
        width, offset = self.place()
        canvas = Canvas(self.name, width, self.template, self.rules)
        canvas.frame()
        self._devices(canvas, self.element_row(offset), offset)
        self._capacitors(canvas, self.cap_row(offset))
        return canvas

    def _devices(self, canvas: Canvas, row: FingerRow, offset: float):
        rules, rows_ = self.rules, self.rows
        fingers, nmos = self.sizing.pmos_fingers, self.sizing.nmos_fingers
        last = 2 * fingers
        strips = range(last + 1)
        contact_edge = rules["Cnt_c"]
        rail_low = self.template.rails[0][0] + self.template.rail_width / 2
        rail_high = self.template.rails[1][0] - self.template.rail_width / 2

        # Diffusion
        row.active(canvas, 0, last, rows_.p_bottom, rows_.p_top)
        row.active(canvas, fingers - nmos, fingers + nmos, rows_.n_bottom, rows_.n_top)

        # Full contact columns set the bus heights
        p_full = (round(rows_.p_bottom + contact_edge, 3), round(rows_.p_top - contact_edge, 3))
        n_full = (round(rows_.n_bottom + contact_edge, 3), round(rows_.n_top - contact_edge, 3))
        size, space = rules["Cnt_a"], rules["Cnt_b"]
        p_column = fit(*p_full, size, space, self.name)
        n_column = fit(*n_full, size, space, self.name)
        p_low_bus = (p_column[0], round(p_column[0] + size, 3))
        p_high_bus = (p_column[-1], round(p_column[-1] + size, 3))
        n_low_bus = (n_column[0], round(n_column[0] + size, 3))
        n_high_bus = (n_column[-1], round(n_column[-1] + size, 3))
        p_above_low = round(p_low_bus[1] + rules["M1_b"], 3)
        p_below_high = round(p_high_bus[0] - rules["M1_b"], 3)
        n_above_low = round(n_low_bus[1] + rules["M1_b"], 3)
        n_below_high = round(n_high_bus[0] - rules["M1_b"], 3)

        pin_low = round(rows_.pin_y - self.pin_half, 3)
        pin_high = round(rows_.pin_y + self.pin_half, 3)
        self._check_clear("PMOS bus above the pin straps", p_low_bus[0] - pin_high, rules["M1_b"])
        self._check_clear("NMOS bus below the pin straps", pin_low - n_high_bus[1], rules["M1_b"])
        self._check_clear("right PMOS bus below the VDD rail", rail_high - p_high_bus[1],
                          rules["M1_e"])
        self._check_clear("right NMOS bus above the VSS rail", n_low_bus[0] - rail_low,
                          rules["M1_e"])

        # Stack strips. Left of the boundary the middle nodes take the buses
        # on the channel side; right of it the Y strips do, and only the last
        # Y strip crosses the channel.
        crossing = self.outs()[-1]
        for strip in strips:
            x = row.strip_x(strip)
            role = self.role(strip)
            if role == "mid" and strip <= fingers:
                p_span, n_span = p_full, n_full
            elif role == "mid":
                p_span, n_span = (p_above_low, p_full[1]), (n_full[0], n_below_high)
            elif role == "rail":
                p_span, n_span = (p_above_low, p_full[1]), (n_full[0], n_below_high)
            else:
                p_span, n_span = (p_full[0], p_below_high), (n_above_low, n_full[1])

            p_ends = {"y1": self.template.rails[1][0]} if role == "rail" else {}
            if strip == crossing:
                p_ends = {"y0": n_high_bus[0]}
            canvas.strap(canvas.contact_column(x, *p_span), **p_ends)
            if not self.has_nmos(strip):
                continue
            n_ends = {"y0": self.template.rails[0][0]} if role == "rail" else {}
            canvas.strap(canvas.contact_column(x, *n_span), **n_ends)

        # Buses
        mids = [s for s in strips if self.role(s) == "mid"]
        left_mids = [s for s in mids if s <= fingers]
        right_mids = [s for s in mids if s >= fingers]
        outs = self.outs()
        self._bus(canvas, row, left_mids, p_low_bus)
        self._bus(canvas, row, right_mids, p_high_bus)
        self._bus(canvas, row, [s for s in left_mids if self.has_nmos(s)], n_high_bus)
        self._bus(canvas, row, [s for s in right_mids if self.has_nmos(s)], n_low_bus)
        self._bus(canvas, row, outs, p_low_bus)
        self._bus(canvas, row, [s for s in outs if self.has_nmos(s)] + [crossing], n_high_bus)

        # Gates and input bars
        gate_top = round(rows_.p_top + rules["Gat_c"], 3)
        bar = (round(rows_.pin_y - self.pad_half, 3), round(rows_.pin_y + self.pad_half, 3))
        for gate in range(last):
            with_nmos = fingers - nmos <= gate < fingers + nmos
            bottom = round(rows_.n_bottom - rules["Gat_c"], 3) if with_nmos else bar[0]
            row.gate(canvas, gate, bottom, gate_top)
        canvas.box(layers.GATPOLY, row.gate_x(0), bar[0],
                   round(row.gate_x(fingers - 1) + row.length, 3), bar[1])
        canvas.box(layers.GATPOLY, row.gate_x(fingers), bar[0],
                   round(row.gate_x(last - 1) + row.length, 3), bar[1])

        # A and AD pins: Metal1 straps over the contacted bars
        spans = self.straps(offset)
        for pin, contacted in (("A", range(1, fingers)), ("AD", range(fingers + 1, crossing))):
            for strip in contacted:
                canvas.contact(row.strip_x(strip), rows_.pin_y)
            strap = canvas.box(layers.METAL1, spans[pin][0], pin_low, spans[pin][1], pin_high)
            canvas.pin(pin, strap, self._track_in(strap), rows_.pin_y)

        # Y pin: strap from the crossing strip over the capacitor gates
        y_strap = canvas.box(layers.METAL1, spans["Y"][0], pin_low, spans["Y"][1], pin_high)
        canvas.pin("Y", y_strap, self._track_in(y_strap), rows_.pin_y)

    def _capacitors(self, canvas: Canvas, caps: FingerRow):
        sizing, rules, rows_ = self.sizing, self.rules, self.rows
        p_top = round(rows_.p_bottom + sizing.cap_pmos_um, 3)
        n_top = round(rows_.n_bottom + sizing.cap_nmos_um, 3)
        edge = rules["Cnt_c"]
        caps.active(canvas, 0, caps.gates, rows_.p_bottom, p_top)
        caps.active(canvas, 0, caps.gates, rows_.n_bottom, n_top)
        for strip in range(caps.gates + 1):
            x = caps.strip_x(strip)
            canvas.strap(canvas.contact_column(x, round(rows_.p_bottom + edge, 3), round(p_top - edge, 3)),
                         y1=self.template.rails[1][0])
            canvas.strap(canvas.contact_column(x, round(rows_.n_bottom + edge, 3), round(n_top - edge, 3)),
                         y0=self.template.rails[0][0])
        pad = rules["Cnt_d"]
        for gate in range(caps.gates):
            box = caps.gate(canvas, gate, round(rows_.n_bottom - rules["Gat_c"], 3),
                            round(p_top + rules["Gat_c"], 3))
            canvas.contact_row(rows_.pin_y, round(box.x0 + pad, 3), round(box.x1 - pad, 3))

    def _bus(self, canvas: Canvas, row: FingerRow, members: list[int], span: tuple):
        if len(members) < 2:
            return
        canvas.box(layers.METAL1, round(row.strip_x(members[0]) - self.strap_half, 3), span[0],
                   round(row.strip_x(members[-1]) + self.strap_half, 3), span[1])

    def _tracks(self, x0: float, x1: float) -> list[float]:
        pitch, start = self.template.track_x, self.template.track_x_offset
        tracks = []
        index = int((x0 - start) // pitch)
        while start + index * pitch <= x1:
            track = round(start + index * pitch, 3)
            if x0 + self.landing_half_x <= track + 1e-9 and track <= x1 - self.landing_half_x + 1e-9:
                tracks.append(track)
            index += 1
        return tracks

    def _track_in(self, shape: Box) -> float:
        tracks = self._tracks(shape.x0, shape.x1)
        if not tracks:
            raise LayoutError(f"{self.name}: pin {shape} holds no Via1 landing on a track")
        return tracks[len(tracks) // 2]

    def _check_clear(self, what: str, space: float, needed: float):
        if space < needed - 1e-9:
            raise LayoutError(f"{self.name}: {what} is {space:.3f} um, needs {needed}")
