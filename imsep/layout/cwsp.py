# ----------------------------------------------------------------------------
# cwsp.py                  CWSP element placement, any finger count
# ----------------------------------------------------------------------------
#
# The A-gated devices of both stacks lie left of the AD-gated devices, so
# each input has its own poly columns joined by one bar in the channel
# between the stacks. The middle nodes are joined by Metal1 buses over the
# diffusion, and the Y strips by a bus in the channel.

from dataclasses import dataclass

from imsep.layout import layers
from imsep.layout.canvas import Box, Canvas, FingerRow, LayoutError, fit, snap_up
from imsep.rules import Rules, load_rules
from imsep.template import Template, load_template


@dataclass(frozen=True)
class Sizing:
    pmos_fingers: int
    nmos_fingers: int
    pmos_finger_um: float
    nmos_finger_um: float


@dataclass(frozen=True)
class Rows:
    p_bottom: float
    p_top: float
    n_bottom: float
    n_top: float
    pin_y: float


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
    return Rows(p_bottom, p_top, n_bottom, n_top, pin_y)


class CwspCell:
    def __init__(self, name: str, sizing: Sizing, template: Template | None = None,
                 rules: Rules | None = None):
        if sizing.pmos_fingers < 2 or not 1 <= sizing.nmos_fingers <= sizing.pmos_fingers:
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

    # ------------------------------------------------------------------------
    # Width and offset
    # ------------------------------------------------------------------------

    def place(self) -> tuple[float, float]:
        rules, site = self.rules, self.template.site_width
        row = FingerRow(0.0, 2 * self.sizing.pmos_fingers, rules)
        last = 2 * self.sizing.pmos_fingers
        last_out = max(s for s in range(last + 1) if self.role(s) == "out")

        active = (row.strip_x(0) - row.diffusion_end(), row.strip_x(last) + row.diffusion_end())
        metal = (row.strip_x(0) - self.strap_half, row.strip_x(last) + self.strap_half)
        poly_left = row.gate_x(0)
        patch_left = row.strip_x(last_out) + self.strap_half + rules["M1_b"]

        needed = max(active[1] - active[0] + rules["Act_b"],
                     patch_left - metal[0] + 2 * self.landing_half_x + rules["M1_b"])
        sites = int(needed // site)
        for sites in range(sites, sites + 12):
            width = round(sites * site, 3)
            low = max(rules["Act_b"] / 2 - active[0], rules["M1_b"] / 2 - metal[0],
                      rules["Gat_b"] / 2 - poly_left)
            high = min(width - rules["Act_b"] / 2 - active[1],
                       width - rules["M1_b"] / 2 - metal[1])
            choices = []
            offset = snap_up(low)
            while offset <= high + 1e-9:
                if self.ad_pin(width, offset, patch_left) is not None:
                    choices.append(offset)
                offset = round(offset + 0.005, 3)
            if choices:
                middle = (low + high) / 2
                return width, min(choices, key=lambda value: abs(value - middle))
        raise LayoutError(f"{self.name}: no width up to {width} um places the AD pin")

    def ad_pin(self, width: float, offset: float, patch_left: float):
        """AD patch and its track, or None where none fits at this offset."""
        rules = self.rules
        left = round(offset + patch_left, 3)
        right = round(width - rules["M1_b"] / 2, 3)
        contact = round(left + rules["M1_c1"] + rules["Cnt_a"] / 2, 3)
        if contact + self.pad_half > width - rules["Gat_b"] / 2 + 1e-9:
            return None
        pitch, start = self.template.track_x, self.template.track_x_offset
        index = int((left + self.landing_half_x - start) // pitch)
        for step in range(index, index + 3):
            track = round(start + step * pitch, 3)
            if track - self.landing_half_x >= left - 1e-9 and \
               track + self.landing_half_x <= right + 1e-9:
                return Box(left, 0, right, 0), track, contact
        return None

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self) -> Canvas:
        width, offset = self.place()
        canvas = Canvas(self.name, width, self.template, self.rules)
        canvas.frame()
        self._devices(canvas, FingerRow(offset, 2 * self.sizing.pmos_fingers, self.rules),
                      width, offset)
        return canvas

    def _devices(self, canvas: Canvas, row: FingerRow, width: float, offset: float):
        rules, rows_ = self.rules, self.rows
        fingers, nmos = self.sizing.pmos_fingers, self.sizing.nmos_fingers
        last = 2 * fingers
        strips = range(last + 1)
        half = self.strap_half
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

        pin_low = round(rows_.pin_y - self.pin_half, 3)
        pin_high = round(rows_.pin_y + self.pin_half, 3)
        self._check_clear("left PMOS bus above the pin strap", p_low_bus[0] - pin_high,
                          rules["M1_b"])
        self._check_clear("left NMOS bus below the pin strap", pin_low - n_high_bus[1],
                          rules["M1_b"])
        self._check_clear("right PMOS bus below the VDD rail", rail_high - p_high_bus[1],
                          rules["M1_e"])
        self._check_clear("right NMOS bus above the VSS rail", n_low_bus[0] - rail_low,
                          rules["M1_e"])

        # Stack strips
        for strip in strips:
            x = row.strip_x(strip)
            role = self.role(strip)
            left_side = strip <= fingers
            if role == "mid":
                canvas.strap(canvas.contact_column(x, *p_full))
            elif role == "rail":
                contacts = canvas.contact_column(x, round(p_low_bus[1] + rules["M1_b"], 3),
                                                 p_full[1])
                canvas.strap(contacts, y1=self.template.rails[1][0])
            else:
                contacts = canvas.contact_column(x, p_full[0],
                                                 round(p_high_bus[0] - rules["M1_b"], 3))
                canvas.strap(contacts, y0=pin_low)

            if not self.has_nmos(strip):
                continue
            if role == "mid":
                canvas.strap(canvas.contact_column(x, *n_full))
            elif role == "rail":
                contacts = canvas.contact_column(x, n_full[0],
                                                 round(n_high_bus[0] - rules["M1_b"], 3))
                canvas.strap(contacts, y0=self.template.rails[0][0])
            else:
                contacts = canvas.contact_column(x, round(n_low_bus[1] + rules["M1_b"], 3),
                                                 n_full[1])
                canvas.strap(contacts, y1=pin_high)

        # Middle-node buses
        mids = [s for s in strips if self.role(s) == "mid"]
        left_mids = [s for s in mids if s <= fingers]
        right_mids = [s for s in mids if s >= fingers]
        self._bus(canvas, row, left_mids, p_low_bus)
        self._bus(canvas, row, right_mids, p_high_bus)
        self._bus(canvas, row, [s for s in left_mids if self.has_nmos(s)], n_high_bus)
        self._bus(canvas, row, [s for s in right_mids if self.has_nmos(s)], n_low_bus)

        # Gates and input bars
        gate_top = round(rows_.p_top + rules["Gat_c"], 3)
        bar = (round(rows_.pin_y - self.pad_half, 3), round(rows_.pin_y + self.pad_half, 3))
        for gate in range(last):
            with_nmos = fingers - nmos <= gate < fingers + nmos
            bottom = round(rows_.n_bottom - rules["Gat_c"], 3) if with_nmos else bar[0]
            row.gate(canvas, gate, bottom, gate_top)
        canvas.box(layers.GATPOLY, row.gate_x(0), bar[0],
                   round(row.gate_x(fingers - 1) + row.length, 3), bar[1])

        # A pin: Metal1 strap over the A bar
        for strip in range(1, fingers):
            canvas.contact(row.strip_x(strip), rows_.pin_y)
        a_strap = canvas.box(layers.METAL1, round(row.strip_x(0) - half, 3), pin_low,
                             round(row.strip_x(fingers) + half, 3), pin_high)
        canvas.pin("A", a_strap, self._track_in(a_strap), rows_.pin_y)

        # Y pin: bus in the channel over the AD bar
        outs = [s for s in strips if self.role(s) == "out"]
        y_bus = canvas.box(layers.METAL1, round(row.strip_x(outs[0]) - half, 3), pin_low,
                           round(row.strip_x(outs[-1]) + half, 3), pin_high)
        canvas.pin("Y", y_bus, self._track_in(y_bus), rows_.pin_y)

        # AD pin: patch right of the last Y strip, on the AD bar's pad
        patch_left = row.strip_x(outs[-1]) + half + rules["M1_b"] - offset
        placed = self.ad_pin(width, offset, patch_left)
        if placed is None:
            raise LayoutError(f"{self.name}: the AD pin does not fit")
        patch, track, contact = placed
        canvas.box(layers.GATPOLY, row.gate_x(fingers), bar[0],
                   max(round(contact + self.pad_half, 3),
                       round(row.gate_x(last - 1) + row.length, 3)), bar[1])
        canvas.contact(contact, rows_.pin_y)
        ad_patch = canvas.box(layers.METAL1, patch.x0, bar[0], patch.x1, bar[1])
        canvas.pin("AD", ad_patch, track, rows_.pin_y)

    def _bus(self, canvas: Canvas, row: FingerRow, members: list[int], span: tuple):
        if len(members) < 2:
            return
        canvas.box(layers.METAL1, round(row.strip_x(members[0]) - self.strap_half, 3), span[0],
                   round(row.strip_x(members[-1]) + self.strap_half, 3), span[1])

    def _track_in(self, shape: Box) -> float:
        pitch, start = self.template.track_x, self.template.track_x_offset
        tracks = []
        index = int((shape.x0 - start) // pitch)
        while start + index * pitch <= shape.x1:
            track = round(start + index * pitch, 3)
            if shape.x0 + self.landing_half_x <= track <= shape.x1 - self.landing_half_x:
                tracks.append(track)
            index += 1
        if not tracks:
            raise LayoutError(f"{self.name}: pin {shape} holds no Via1 landing on a track")
        return tracks[len(tracks) // 2]

    def _check_clear(self, what: str, space: float, needed: float):
        if space < needed - 1e-9:
            raise LayoutError(f"{self.name}: {what} is {space:.3f} um, needs {needed}")
