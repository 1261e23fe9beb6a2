# ----------------------------------------------------------------------------
# draw.py                  Delay chain layouts, kit DRC and LVS
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
from candidates import LONG_CHAINS, RESISTOR_CHAINS, ResistorChain

from imsep.layout import layers
from imsep.layout.canvas import Box, Canvas, LayoutError, nm, snap_down, snap_up
from imsep.layout.chain import ChainCell, Placed, Stage
from imsep.paths import kit_root
from imsep.rules import Rules, load_rules
from imsep.template import Template, load_template

PYTHON_EDA = "/opt/eda/bin/python3"
TECH       = Path("libs.tech/klayout/tech")


class DrawError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit layer table
# ----------------------------------------------------------------------------

def kit_layers(names: list[str]) -> dict[str, tuple[int, int]]:
    """GDS layer and datatype of each name (PolyRes.drawing, ...) in the kit's layer properties."""
    path = kit_root() / TECH / "sg13g2.lyp"
    if not path.is_file():
        raise DrawError(f"kit layer table {path} is missing")
    found = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", path.read_text()):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if name in names and match:
            found[name] = (int(match[1]), int(match[2]))
    missing = [name for name in names if name not in found]
    if missing:
        raise DrawError(f"{path} has no layer {', '.join(missing)}")
    return found


KIT = kit_layers(["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal2.drawing",
                  "Via1.drawing", "pSD.drawing", "NWell.drawing", "PolyRes.drawing", "SalBlock.drawing",
                  "EXTBlock.drawing", "Metal1.pin", "Metal1.text"])

# The project's own table must agree with the kit's for every layer it names
for ours, theirs in ((layers.ACTIV, "Activ.drawing"), (layers.GATPOLY, "GatPoly.drawing"),
                     (layers.CONT, "Cont.drawing"), (layers.METAL1, "Metal1.drawing"),
                     (layers.METAL2, "Metal2.drawing"), (layers.VIA1, "Via1.drawing"),
                     (layers.PSD, "pSD.drawing"), (layers.NWELL, "NWell.drawing"),
                     (layers.METAL1_PIN, "Metal1.pin"), (layers.METAL1_LBL, "Metal1.text")):
    if ours != KIT[theirs]:
        raise DrawError(f"imsep.layout.layers gives {ours} for {theirs}, the kit {KIT[theirs]}")

POLYRES  = KIT["PolyRes.drawing"]
SALBLOCK = KIT["SalBlock.drawing"]
EXTBLOCK = KIT["EXTBlock.drawing"]


# ----------------------------------------------------------------------------
# rppd chain
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """A folded rppd: two stripes from x0 to x1, heads left of x0, bend right of x1."""

    x0: float
    x1: float
    low: tuple[float, float]
    high: tuple[float, float]

    @property
    def heads(self) -> tuple[float, float]:
        return round(sum(self.low) / 2, 3), round(sum(self.high) / 2, 3)


class ResistorCell:
    """The chain of candidates.ResistorChain on the CoreSite row.

    Left to right: INV2, INV3 (output), INV0 (input), INV1, then both
    segments side by side in y with their heads facing the inverters. The
    four nets between inverters and heads run on Metal2, so each jogs
    clear of every other.
    """

    ORDER = (2, 3, 0, 1)

    def __init__(self, chain: ResistorChain, template: Template | None = None, rules: Rules | None = None):
        if chain.bends != 1:
            raise LayoutError(f"{chain.name}: only segments with one bend are drawn")
        self.chain = chain
        self.name = chain.name
        self.template = template or load_template()
        self.rules = rules or load_rules()
        rules = self.rules
        self.inverters = chain.inverters

        # The inverters are placed and drawn by the cell's own chain generator
        self.row = ChainCell(self.name, [Stage(self.inverters[index].pmos_um, self.inverters[index].nmos_um,
                                               self.inverters[index].length_um, self.inverters[index].fingers)
                                         for index in self.ORDER], template=self.template, rules=rules)
        self.rows = self.row.rows
        self.strap_half = self.row.strap_half
        self.landing_half_x = self.row.landing_half_x
        self.pin_half = self.row.pin_half
        self.pad_half = self.row.pad_half
        self.end = self.row.end
        self.head = round(rules["Sal_e"] + rules["Cnt_a"] + rules["Cnt_d"], 3)
        self.rim = max(rules["Rppd_b"], rules["Rppd_d"])

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def place(self) -> list[Placed]:
        """The inverters in the order of the chain, placed left to right in ORDER."""
        placed = self.row.place(snap_up(self.row.margin()))
        by_index = dict(zip(self.ORDER, placed))
        return [by_index[index] for index in range(len(self.inverters))]

    def stripes(self) -> tuple[tuple, tuple]:
        """y spans of the stripes of the lower and the upper segment."""
        rules, bands = self.rules, self.template.bands
        width, space = self.chain.width_um, rules["Gat_b"]
        clear = rules["Sal_d"] + rules["Sal_c"]
        bottom = round(bands["ptap"].high + clear, 3)
        lower = ((bottom, round(bottom + width, 3)),
                 (round(bottom + width + space, 3), round(bottom + 2 * width + space, 3)))
        top = round(bands["ntap"].low - clear, 3)
        upper = ((round(top - 2 * width - space, 3), round(top - width - space, 3)),
                 (round(top - width, 3), top))

        # Each body must lie wholly in one well, or LVS ties its substrate
        # terminal to both VSS and VDD.
        well = bands["nwell"].low
        if lower[1][1] + 0.005 >= well or upper[0][0] - 0.005 <= well:
            raise LayoutError(f"{self.name}: the segments at {lower} and {upper} cross the NWell edge at {well}")
        return lower, upper

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self) -> Canvas:
        rules, site = self.rules, self.template.site_width
        placed = self.place()
        last = placed[self.ORDER[-1]]
        active_right = last.strips[-1] + self.end
        x0 = snap_up(active_right + rules["pSD_j"] + self.rim + self.head)
        x1 = round(x0 + self.chain.stripe_um, 3)
        right = x1 + self.chain.width_um + max(rules["Sal_c"], self.rim)
        margin = max(rules["Act_b"] / 2, rules["pSD_c"] - self.template.bands["psd_pmos"].overhang)
        width = round(math.ceil(round((right + margin) / site, 6)) * site, 3)

        canvas = Canvas(self.name, width, self.template, rules)
        canvas.frame()
        for stage in placed:
            self._stage(canvas, stage)
        lower, upper = self.stripes()
        first = Segment(x0, x1, *lower)
        second = Segment(x0, x1, *upper)
        for segment, psd_floor in ((first, self.template.bands["psd_ptap"].high), (second, None)):
            self._segment(canvas, segment, psd_floor)
        self.segments = (first, second)
        self.canvas = canvas
        self._wires(canvas, placed, first, second)
        return canvas

    def _stage(self, canvas: Canvas, placed: Placed):
        # The gate contact gets its own Metal1, because the nets reach it on Metal2
        canvas.strap([self.row.stage(canvas, placed)])

    def _segment(self, canvas: Canvas, segment: Segment, psd_floor: float | None):
        rules, w = self.rules, self.chain.width_um
        x0, x1 = segment.x0, segment.x1
        bottom, top = segment.low[0], segment.high[1]
        sal, rim = rules["Sal_c"], self.rim

        # Heads: GatPoly with one contact bar each, Sal_e from the body
        for low, high in self.bars(segment):
            canvas.box(layers.GATPOLY, round(x0 - self.head, 3), round(low - rules["CntB_d"], 3), x0,
                       round(high + rules["CntB_d"], 3))
            canvas.box(layers.CONT, round(x0 - rules["Sal_e"] - rules["Cnt_a"], 3), low,
                       round(x0 - rules["Sal_e"], 3), high)

        # Body: stripes and the bend on PolyRes
        for low, high in (segment.low, segment.high):
            canvas.box(POLYRES, x0, low, x1, high)
        canvas.box(POLYRES, x1, bottom, round(x1 + w, 3), top)

        # SalBlock over the body, pSD and EXTBlock over all. pSD reaches down
        # to the tap's pSD where the gap between them would be below pSD_b,
        # and it covers EXTBlock, which must otherwise keep EXTB_c from it.
        outer = max(sal, rim)
        canvas.box(SALBLOCK, x0, round(bottom - sal, 3), round(x1 + w + sal, 3), round(top + sal, 3))
        block = (round(x0 - self.head - rim, 3), round(bottom - outer, 3), round(x1 + w + outer, 3),
                 round(top + outer, 3))
        canvas.box(EXTBLOCK, *block)
        floor = block[1]
        if psd_floor is not None and floor - psd_floor < rules["pSD_b"]:
            floor = psd_floor
        canvas.box(layers.PSD, block[0], floor, block[2], block[3])

    def bars(self, segment: Segment) -> list[tuple[float, float]]:
        """y spans of the head contact bars, across each stripe as in the kit's pcell."""
        rules, spans = self.rules, []
        for low, high in (segment.low, segment.high):
            bar = (round(low + rules["CntB_d"], 3), round(high - rules["CntB_d"], 3))
            if bar[1] - bar[0] < rules["CntB_a1"] - 1e-9:
                raise LayoutError(f"{self.name}: a {self.chain.width_um} um stripe holds no contact bar")
            spans.append(bar)
        return spans

    def _wires(self, canvas: Canvas, placed: list[Placed], first: Segment, second: Segment):
        rules, pin_y = self.rules, self.rows.pin_y
        head_x = round(first.x0 - rules["Sal_e"] - rules["Cnt_a"] / 2, 3)
        half = rules["Mn_a"] / 2

        def metal2(x0, y0, x1, y1):
            canvas.box(layers.METAL2, snap_down(min(x0, x1) - half), snap_down(min(y0, y1) - half),
                       snap_up(max(x0, x1) + half), snap_up(max(y0, y1) + half))

        def pad(x0: float, x1: float, y: float) -> Box:
            """Metal1 of at least the minimum area, pin_half or more each side of y."""
            half = max(self.pin_half, snap_up(rules["M1_d"] / (x1 - x0) / 2))
            return canvas.box(layers.METAL1, x0, round(y - half, 3), x1, round(y + half, 3))

        def gate_via(stage: Placed) -> float:
            drain = stage.strips[1]
            x = snap_down(min(stage.contact_x, drain - self.strap_half - rules["M1_b"] - self.landing_half_x))
            canvas.via1(x, pin_y)
            pad(snap_down(x - self.landing_half_x), round(stage.contact_x + self.strap_half, 3), pin_y)
            return x

        # Heads
        for segment in (first, second):
            for (low, high), y in zip(self.bars(segment), segment.heads):
                canvas.via1(head_x, y)
                canvas.box(layers.METAL1, snap_down(head_x - self.landing_half_x), round(low - rules["M1_c1"], 3),
                           snap_up(head_x + self.landing_half_x), round(high + rules["M1_c1"], 3))

        # INV0 drain to the first segment, its far head to INV1's gate
        drain0 = placed[0].strips[1]
        canvas.via1(drain0, first.heads[0])
        metal2(drain0, first.heads[0], head_x, first.heads[0])
        x = gate_via(placed[1])
        metal2(x, pin_y, x, first.heads[1])
        metal2(x, first.heads[1], head_x, first.heads[1])

        # INV1 drain to the second segment, its far head to INV2's gate
        drain1 = placed[1].strips[1]
        canvas.via1(drain1, second.heads[0])
        metal2(drain1, second.heads[0], head_x, second.heads[0])
        x = gate_via(placed[2])
        metal2(x, pin_y, x, second.heads[1])
        metal2(x, second.heads[1], head_x, second.heads[1])

        # INV2 drain to the output gate
        drain2, output = placed[2].strips[1], placed[3]
        canvas.box(layers.METAL1, round(drain2 - self.strap_half, 3), round(pin_y - self.pin_half, 3),
                   round(output.contact_x + self.strap_half, 3), round(pin_y + self.pin_half, 3))

        # Pins on the input gate pad and the output drain
        first_stage = placed[0]
        a_pad = pad(round(first_stage.contact_x - self.strap_half, 3),
                    round(first_stage.contact_x + self.strap_half, 3), pin_y)
        canvas.pin("A", a_pad, a_pad.cx, pin_y)
        drain3 = output.strips[1]
        x_pad = Box(round(drain3 - self.strap_half, 3), round(pin_y - self.pin_half, 3),
                    round(drain3 + self.strap_half, 3), round(pin_y + self.pin_half, 3))
        canvas.pin("X", x_pad, drain3, pin_y)

    def schematic(self, length_um: float) -> str:
        """The drawn netlist in the CDL form that the kit LVS reads, with the given rppd length."""
        lines = []
        for line in self.chain.subckt().splitlines():
            words = line.split()
            if line.startswith("Cwire_"):
                continue
            if line.startswith(("XP", "XN")):
                line = "M" + line[1:]
            elif line.startswith("XR"):
                line = (f"R{words[0][2:]} {' '.join(words[1:4])} rppd w={self.chain.width_um:g}u "
                        f"l={length_um:g}u ps={self.rules['Gat_b']:g}u b={self.chain.bends}")
            lines.append(line)
        return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Kit DRC and LVS
# ----------------------------------------------------------------------------

def fresh(folder: Path):
    """The folder, with the files of an earlier run taken out."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*"):
        if old.is_file():
            old.unlink()


def drc(gds: Path, folder: Path) -> dict:
    """Kit DRC, main and extra decks without density. Returns rules checked and markers by rule."""
    deck = kit_root() / TECH / "drc" / "run_drc.py"
    if not deck.is_file():
        raise DrawError(f"kit DRC {deck} is missing")
    fresh(folder)
    log = folder / "run_drc.out"
    started = time.monotonic()
    with log.open("w") as out:
        done = subprocess.run([PYTHON_EDA, str(deck), f"--path={gds}", f"--run_dir={folder}", "--mp=1",
                               "--density_thr=2", "--no_density"], stdout=out, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started

    # run_drc.py exits 1 on violations as well as on most errors, so its
    # verdict line must agree with the exit code.
    text = log.read_text(errors="replace")
    clean = done.returncode == 0 and "DRC Check Passed" in text
    dirty = done.returncode == 1 and "Violations were detected" in text
    if not (clean or dirty):
        raise DrawError(f"DRC of {gds.name} failed (exit {done.returncode}), see {log}")

    reports = sorted(folder.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DrawError(f"DRC of {gds.name}: expected one *_full.lyrdb in {folder}, found {len(reports)}")
    root = ET.parse(reports[0]).getroot()
    checked = root.findall("categories/category")
    items = root.find("items")
    if root.tag != "report-database" or not checked or items is None:
        raise DrawError(f"{reports[0]} is not a KLayout report database")
    markers = {}
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip("'")
        markers[rule] = markers.get(rule, 0) + 1
    if clean == bool(markers):
        raise DrawError(f"DRC of {gds.name}: the verdict line and the {sum(markers.values())} markers disagree")
    return {"rules": len(checked), "markers": markers, "seconds": round(seconds, 1),
            "report": str(reports[0])}


def lvs(gds: Path, cell: str, schematic: Path | None, folder: Path) -> dict:
    """Kit LVS against a schematic, or its extraction alone without one."""
    deck = kit_root() / TECH / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise DrawError(f"kit LVS {deck} is missing")
    fresh(folder)
    command = [PYTHON_EDA, str(deck), f"--layout={gds}", f"--topcell={cell}", f"--run_dir={folder}"]
    command.append(f"--netlist={schematic}" if schematic else "--net_only")
    log = folder / "run_lvs.out"
    started = time.monotonic()
    with log.open("w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started

    text = log.read_text(errors="replace")
    verdicts = {"match": "PASS (netlists match)", "mismatch": "FAIL (netlists do not match)",
                "extracted": "NET_ONLY mode: extracted netlist generated"}
    found = [verdict for verdict, line in verdicts.items() if line in text]
    expected = ["extracted"] if schematic is None else ["match", "mismatch"]
    if len(found) != 1 or found[0] not in expected:
        raise DrawError(f"LVS of {cell} gave no verdict (exit {done.returncode}), see {log}")
    netlists = sorted(folder.glob("*_extracted.cir"))
    if len(netlists) != 1:
        raise DrawError(f"LVS of {cell}: expected one *_extracted.cir in {folder}, found {len(netlists)}")
    resistors = []
    for line in netlists[0].read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("R") and len(words) > 4 and words[4].lower() == "rppd":
            values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            resistors.append({"line": line.strip(), "w": length(values.get("w")), "l": length(values.get("l")),
                              "b": int(values.get("b", "-1"))})
    return {"verdict": found[0], "exit": done.returncode, "seconds": round(seconds, 1),
            "netlist": str(netlists[0]), "resistors": resistors}


def length(text: str | None) -> float:
    """um from an extracted length such as 20.5u."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([umn]?)", text or "")
    if not match:
        raise DrawError(f"extracted length {text!r} not understood")
    return float(match[1]) * {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}[match[2]]


# ----------------------------------------------------------------------------
# Kit pcell against the drawn segment
# ----------------------------------------------------------------------------

def kit_pcell(chain: ResistorChain, path: Path) -> Path:
    script = Path(__file__).with_name("kit_rppd.py")
    path.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"out={path}",
                           "-rd", f"w={chain.width_um:g}u", "-rd", f"l={chain.stripe_um:g}u",
                           "-rd", f"b={chain.bends}"], capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise DrawError(f"kit rppd pcell failed (exit {done.returncode}): {done.stdout[-400:]} {done.stderr[-400:]}")
    return path


def compare(canvas: Canvas, segment: Segment, kit_gds: Path) -> dict:
    """Area (um2) by which the drawn segment and the kit pcell differ, by device layer.

    The pcell's stripes run up from its heads, so it is turned by 270
    degrees and moved onto the drawn body before the two are compared
    inside the pcell's extent.
    """
    kit = db.Layout()
    kit.read(str(kit_gds))
    top = kit.top_cell()
    turn = db.ICplxTrans(1.0, 270, False, 0, 0)
    body_kit = db.Region(top.begin_shapes_rec(kit.layer(*POLYRES))).transformed(turn)
    body_ours = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(POLYRES))) & db.Region(
        db.Box(nm(segment.x0) - 1000, nm(segment.low[0]) - 1000, nm(segment.x1) + 2000, nm(segment.high[1]) + 1000))
    if body_kit.is_empty() or body_ours.is_empty():
        raise DrawError("no PolyRes body to compare")
    shift = db.ICplxTrans(1.0, 0, False, body_ours.bbox().left - body_kit.bbox().left,
                          body_ours.bbox().bottom - body_kit.bbox().bottom)
    differences = {}
    for name, spec in (("PolyRes", POLYRES), ("GatPoly", layers.GATPOLY), ("Cont", layers.CONT)):
        theirs = db.Region(top.begin_shapes_rec(kit.layer(*spec))).transformed(turn).transformed(shift)
        if theirs.is_empty():
            raise DrawError(f"the kit pcell has no {name}")
        ours = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(spec))) & db.Region(theirs.bbox().enlarged(1, 1))
        differences[name] = round((theirs ^ ours).area() * 1e-6, 4)
    return differences


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def long_stages(chain) -> list[Stage]:
    return [Stage(pmos_um=stage.pmos_um, nmos_um=stage.nmos_um, length_um=stage.length_um, fingers=stage.fingers)
            for stage in chain.stages]


def main():
    parser = argparse.ArgumentParser(description="Draw the delay chain candidates and check them with the kit decks")
    parser.add_argument("out", type=Path, help="output folder")
    parser.add_argument("--lvs", default=RESISTOR_CHAINS[1].name, help="rppd candidate to run through the kit LVS")
    arguments = parser.parse_args()
    started = time.monotonic()
    out = arguments.out
    (out / "gds").mkdir(parents=True, exist_ok=True)
    template = load_template()
    found = {}

    # Long-channel chains by the cell's own generator
    for chain in LONG_CHAINS:
        canvas = ChainCell(chain.name, long_stages(chain)).draw()
        path = out / "gds" / f"{chain.name}.gds"
        canvas.write(path)
        found[chain.name] = {"gds": str(path), "width": canvas.width, "height": template.height}

    # rppd chains
    cells = {}
    for chain in RESISTOR_CHAINS:
        cell = ResistorCell(chain, template)
        canvas = cell.draw()
        path = out / "gds" / f"{chain.name}.gds"
        canvas.write(path)
        cells[chain.name] = cell
        found[chain.name] = {"gds": str(path), "width": canvas.width, "height": template.height}

    for name, entry in found.items():
        print(f"{name}: {entry['width']:.2f} x {entry['height']:.2f} um")
        entry["drc"] = drc(Path(entry["gds"]), out / "drc" / name)
        markers = entry["drc"]["markers"]
        print(f"  DRC: {entry['drc']['rules']} rules, {len(markers)} violated, {sum(markers.values())} markers"
              f" ({entry['drc']['seconds']} s)")
        for rule, count in sorted(markers.items()):
            print(f"    {rule:12} {count}")

    # Kit pcell of one segment, against the drawing and through the extractor
    if arguments.lvs not in cells:
        raise DrawError(f"no rppd candidate {arguments.lvs!r}")
    cell = cells[arguments.lvs]
    kit_gds = kit_pcell(cell.chain, out / "kit" / "kit_rppd.gds")
    differences = compare(cell.canvas, cell.segments[0], kit_gds)
    kit_lvs = lvs(kit_gds, "kit_rppd", None, out / "kit" / "lvs")
    if len(kit_lvs["resistors"]) != 1:
        raise DrawError(f"the kit pcell extracted as {len(kit_lvs['resistors'])} rppd devices")
    extracted_l = kit_lvs["resistors"][0]["l"]
    found["kit_pcell"] = {"w": cell.chain.width_um, "l": cell.chain.stripe_um, "b": cell.chain.bends,
                          "differences_um2": differences, "extracted_l": extracted_l}
    print(f"kit rppd pcell l={cell.chain.stripe_um:g} um b={cell.chain.bends}: extracted l={extracted_l:g} um,"
          f" differs from the drawn segment by {differences} um2")

    # LVS of the drawn chain, with the rppd length as the extractor gives it
    schematic = out / "lvs" / f"{cell.name}.cdl"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(f"* {cell.name} as drawn\n" + cell.schematic(extracted_l))
    result = lvs(Path(found[cell.name]["gds"]), cell.name, schematic, out / "lvs" / cell.name)
    result["schematic"] = str(schematic)
    found[cell.name]["lvs"] = result
    print(f"LVS of {cell.name}: {result['verdict']} ({result['seconds']} s)")
    for resistor in result["resistors"]:
        print(f"  {resistor['line']}")

    found["seconds"] = round(time.monotonic() - started, 1)
    (out / "layout.json").write_text(json.dumps(found, indent=2) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (DrawError, LayoutError) as error:
        sys.exit(f"ERROR: {error}")
