# ----------------------------------------------------------------------------
# structure.py             Double-height and rail structure deck
# ----------------------------------------------------------------------------

import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from imsep.decks import extraction, output
from imsep.decks.kitdeck import DeckError
from imsep.decks.lefread import LefError, read_lef
from imsep.layout import layers
from imsep.layout.canvas import LayoutError
from imsep.template import Template, TemplateError, load_template

HEIGHTS = ("single", "double")

# Metal2 and the stack above it, bottom up, by GDS layer number; every
# datatype of a layer counts
UPPER = {name: spec[0] for name, spec in layers.UPPER.items()}


class Intrusion(NamedTuple):
    layer: str
    shape: db.DBox | db.DPolygon


class Frame(NamedTuple):
    outline: db.Box
    height: str
    template: Template


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_layout(path: Path, name: str) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"layout {path} can't be read: {error}") from error
    if layout.cell(name) is None:
        raise LayoutError(f"layout {path} holds no cell {name}")
    return layout


def find_cell(layout: db.Layout, name: str) -> db.Cell:
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"layout holds no cell {name}")
    return cell


def frame(cell: db.Cell, template: Path | None = None) -> Frame:
    """prBoundary of the cell and the template row of its height."""
    layout = cell.layout()
    outline = flat(cell, layers.BOUNDARY).merged()
    if outline.is_empty():
        raise LayoutError(f"{cell.name} has no prBoundary on 189/4")
    polygons = list(outline.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LayoutError(f"{cell.name} prBoundary is not one rectangle")
    box = polygons[0].bbox()

    for height in HEIGHTS:
        row = load_template(template, height)
        if box.height() == units(layout, row.height):
            return Frame(box, height, row)
    raise LayoutError(f"{cell.name} prBoundary is {box.height() * layout.dbu:.3f} um high, "
                      f"neither a single nor a double row")


def units(layout: db.Layout, value: float) -> int:
    return int(round(value / layout.dbu))


def flat(cell: db.Cell, spec: tuple[int, int]) -> db.Region:
    index = cell.layout().find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def span(layout: db.Layout, box: db.Box) -> str:
    return f"{box.left * layout.dbu:.3f}..{box.right * layout.dbu:.3f} um"


# ----------------------------------------------------------------------------
# Rail keep-out of Metal2 and above
# ----------------------------------------------------------------------------

def rail_keepout(layout: db.Layout, name: str, template: Path | None = None,
                 rails_required: bool = True) -> list[Intrusion]:
    """Shapes on Metal2 or above nearer than the keep-out to a rail centre line."""
    cell = find_cell(layout, name)
    outline, _, row = frame(cell, template)
    reach = units(layout, row.rail_keepout)

    # Rails present, unless the caller marks missing rails itself
    metal1 = flat(cell, layers.METAL1).merged()
    for y, net in row.rails if rails_required else ():
        centre = outline.bottom + units(layout, y)
        line = db.Region(db.Box(outline.left, centre - 1, outline.right, centre + 1))
        if not (line - metal1).is_empty():
            raise LayoutError(f"{cell.name} has no Metal1 {net} rail along y = {y} um")

    # Keep-out bands, past the sides as far as any shape goes
    extent = cell.bbox().enlarged(1, 1) + outline
    bands = db.Region([db.Box(extent.left, outline.bottom + units(layout, y) - reach,
                              extent.right, outline.bottom + units(layout, y) + reach)
                       for y, _ in row.rails])

    # Intruders on every datatype, pins, fill and obstructions included
    found = []
    for level, number in UPPER.items():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer != number:
                continue
            label = level if info.datatype == 0 else f"{level} {number}/{info.datatype}"
            shapes = db.Region(cell.begin_shapes_rec(index))
            shapes.merged_semantics = False
            hits = sorted(shapes.overlapping(bands).each(),
                          key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
            for polygon in hits:
                shape = (polygon.bbox().to_dtype(layout.dbu) if polygon.is_box()
                         else polygon.to_dtype(layout.dbu))
                found.append(Intrusion(label, shape))
    return found


# ----------------------------------------------------------------------------
# Openings of the middle ntap strip
# ----------------------------------------------------------------------------

def ntap_problems(layout: db.Layout, name: str, template: Path | None = None):
    """Openings of the middle ntap strip of a double-height cell, as boxes,
    and each problem with the box where it lies."""
    cell = find_cell(layout, name)
    outline, height, row = frame(cell, template)
    if height != "double":
        raise LayoutError(f"{cell.name} is not a double-height cell")
    band = row.bands["ntap"]
    strip = db.Region(db.Box(outline.left, outline.bottom + units(layout, band.low),
                             outline.right, outline.bottom + units(layout, band.high)))

    activ = flat(cell, layers.ACTIV)
    if activ.is_empty():
        raise LayoutError(f"{cell.name} holds no Activ")
    holes = (strip - activ).merged()

    # Columns of the strip with any hole
    columns = []
    for left, right in sorted((polygon.bbox().left, polygon.bbox().right) for polygon in holes.each()):
        if columns and left <= columns[-1][1]:
            columns[-1][1] = max(columns[-1][1], right)
        else:
            columns.append([left, right])
    bottom, top = strip.bbox().bottom, strip.bbox().top
    openings = [db.Box(left, bottom, right, top) for left, right in columns]

    # An opening at a side joins the neighbour's, which may be this cell
    # mirrored, so it is judged at twice its width.
    problems = []
    widest = units(layout, row.ntap_gap_max)
    contacts = flat(cell, layers.CONT)
    for opening in openings:
        where = span(layout, opening)
        side = opening.left == outline.left or opening.right == outline.right
        width = opening.width() * (2 if side else 1)
        if width > widest:
            joined = " at the cell side, doubled by a mirrored neighbour," if side else ""
            problems.append((f"opening {where}{joined} is wider than {row.ntap_gap_max:.2f} um", opening))

        # A cut here would land on the VDD rail
        for cut in (contacts & holes & db.Region(opening)).merged().each():
            problems.append((f"Cont in opening {where}", cut.bbox()))

    gates = flat(cell, layers.GATPOLY)
    for stray in (gates & strip & activ).merged().each():
        problems.append((f"GatPoly over ntap Activ at {span(layout, stray.bbox())}", stray.bbox()))
    return openings, problems


def ntap_openings(layout: db.Layout, name: str, template: Path | None = None) -> list[tuple[float, float]]:
    """x spans, um, where the middle ntap strip of a double-height cell is not
    whole Activ. Raises unless each is narrow enough and crossed by GatPoly only."""
    openings, problems = ntap_problems(layout, name, template)
    if problems:
        raise LayoutError(f"{name} middle ntap strip: {'; '.join(text for text, _ in problems)}")
    return [(round(opening.left * layout.dbu, 6), round(opening.right * layout.dbu, 6))
            for opening in openings]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def covered(region: db.Region, box: db.Box) -> bool:
    return (db.Region(box) - region).is_empty()


def rails(report: output.Report, found: extraction.Extraction, cell: db.Cell,
          outline: db.Box, row: Template) -> None:
    """Metal1 rails at the template's heights and widths, on the right nets."""
    layout = cell.layout()
    metal1 = flat(cell, layers.METAL1).merged()
    half = units(layout, row.rail_width / 2)
    step = 1
    for y, net in row.rails:
        centre = outline.bottom + units(layout, y)
        band = db.Box(outline.left, centre - half, outline.right, centre + half)
        if not covered(metal1, band):
            report.marker(cell.name, "rail", band.to_dtype(layout.dbu),
                          f"no whole Metal1 rail {row.rail_width:.2f} um wide along y = {y} um")
            continue
        for edge in (db.Box(outline.left, centre + half, outline.right, centre + half + step),
                     db.Box(outline.left, centre - half - step, outline.right, centre - half)):
            if covered(metal1, edge):
                report.marker(cell.name, "rail", edge.to_dtype(layout.dbu),
                              f"rail along y = {y} um is wider than {row.rail_width:.2f} um")

        probe = db.DPoint((outline.left + outline.right) / 2 * layout.dbu, centre * layout.dbu)
        hit = found.l2n.probe_net(found.region("metal1_con"), probe)
        name = hit.expanded_name() if hit is not None and hit.circuit().name == cell.name else None
        if name != net:
            report.marker(cell.name, "rail net", band.to_dtype(layout.dbu),
                          f"rail along y = {y} um is on net {name or 'without a name'}, not {net}")


def taps(report: output.Report, cell: db.Cell, outline: db.Box, row: Template, height: str,
         template: Path | None = None) -> None:
    """Tap strips across the width; the middle ntap strip of a double-height
    cell is judged with its openings."""
    layout = cell.layout()
    activ = flat(cell, layers.ACTIV)
    for name, band in row.bands.items():
        if not name.startswith(("ptap", "ntap")):
            continue
        if height == "double" and name == "ntap":
            _, problems = ntap_problems(layout, cell.name, template)
            for text, box in problems:
                report.marker(cell.name, "ntap opening", box.to_dtype(layout.dbu), text)
            continue
        strip = db.Box(outline.left, outline.bottom + units(layout, band.low),
                       outline.right, outline.bottom + units(layout, band.high))
        for gap in (db.Region(strip) - activ).merged().each():
            report.marker(cell.name, "tap strip", gap.to_dtype(layout.dbu),
                          f"{name} strip {band.low}..{band.high} um is open at {span(layout, gap.bbox())}")


def keepout(report: output.Report, cell: db.Cell, template: Path | None = None) -> None:
    for intrusion in rail_keepout(cell.layout(), cell.name, template, rails_required=False):
        report.marker(cell.name, "rail keep-out", intrusion.shape,
                      f"{intrusion.layer} within the keep-out of a rail centre line")


def zones(report: output.Report, cell: db.Cell, outline: db.Box, row: Template) -> None:
    """NWell and pSD exactly as the template's bands in both edge zones."""
    layout = cell.layout()
    zone = units(layout, row.edge_zone)
    reach = cell.bbox().enlarged(1, 1) + outline
    for spec in (layers.NWELL, layers.PSD):
        bands = [band for band in row.bands.values() if band.layer == spec]
        overhang = units(layout, max(band.overhang for band in bands))
        drawn = flat(cell, spec).merged()
        for side in ("left", "right"):
            # Past the side as far as any shape goes, so a long overhang shows
            if side == "left":
                window = db.Box(min(reach.left, outline.left - overhang), reach.bottom,
                                outline.left + zone, reach.top)
            else:
                window = db.Box(outline.right - zone, reach.bottom,
                                max(reach.right, outline.right + overhang), reach.top)
            expected = db.Region()
            for band in bands:
                extra = units(layout, band.overhang)
                left = outline.left - extra if side == "left" else outline.right - zone
                right = outline.left + zone if side == "left" else outline.right + extra
                expected.insert(db.Box(left, outline.bottom + units(layout, band.low),
                                       right, outline.bottom + units(layout, band.high)))
            for piece in ((drawn & db.Region(window)) ^ expected.merged()).merged().each():
                report.marker(cell.name, "edge zone", piece.to_dtype(layout.dbu),
                              f"{'NWell' if spec == layers.NWELL else 'pSD'} in the {side} edge zone "
                              f"differs from the template at {span(layout, piece.bbox())}")


def abstract(report: output.Report, cell: db.Cell, outline: db.Box, row: Template, lef: dict) -> None:
    """Site, size and supply pins of the LEF against the template and the GDS."""
    layout = cell.layout()
    name = cell.name
    width, height = outline.width() * layout.dbu, outline.height() * layout.dbu
    where = outline.to_dtype(layout.dbu)

    site = lef["sites"].get(row.site)
    if site is None:
        report.marker(name, "site", where, f"no LEF defines SITE {row.site}")
    else:
        for key, value in (("width", row.site_width), ("height", row.height)):
            if abs(site[key] - value) > 1e-6:
                report.marker(name, "site", where, f"SITE {row.site} {key} {site[key]} um, not {value} um")
        if site["class"] != row.site_class:
            report.marker(name, "site", where, f"SITE {row.site} CLASS {site['class']}, not {row.site_class}")
        if sorted(site["symmetry"]) != sorted(row.site_symmetry.split()):
            report.marker(name, "site", where,
                          f"SITE {row.site} SYMMETRY {' '.join(site['symmetry'])}, not {row.site_symmetry}")

    macro = lef["macros"].get(name)
    if macro is None:
        report.marker(name, "abstract", where, f"no LEF MACRO {name}")
        return
    if macro["site"] != row.site:
        report.marker(name, "abstract", where, f"MACRO {name} sits on SITE {macro['site']}, not {row.site}")
    if abs(macro["size"][0] - width) > 1e-6 or abs(macro["size"][1] - height) > 1e-6:
        report.marker(name, "abstract", where, f"MACRO {name} SIZE {macro['size'][0]} BY {macro['size'][1]} "
                                               f"differs from the prBoundary {width:.3f} x {height:.3f}")

    half = row.rail_width / 2
    pins = macro["pins"]
    for y, net in row.rails:
        band = db.DBox(0, y - half, width, y + half)
        for pin, entry in pins.items():
            if entry["use"] not in ("POWER", "GROUND"):
                continue
            on_rail = any(shape["layer"] == "Metal1" and shape["x0"] <= 1e-6 and shape["x1"] >= width - 1e-6
                          and shape["y0"] <= y - half + 1e-6 and shape["y1"] >= y + half - 1e-6
                          for shape in entry["shapes"])
            if pin == net and not on_rail:
                report.marker(name, "rail pin", band, f"LEF pin {net} has no rail shape along y = {y} um")
            if pin != net and on_rail:
                report.marker(name, "rail pin", band, f"LEF pin {pin} lies on the {net} rail along y = {y} um")
        if net not in pins:
            report.marker(name, "rail pin", band, f"LEF MACRO {name} has no pin {net}")


def size(report: output.Report, cell: db.Cell, outline: db.Box, row: Template, single: Template) -> None:
    layout = cell.layout()
    where = outline.to_dtype(layout.dbu)
    if outline.width() % units(layout, row.site_width) != 0:
        report.marker(cell.name, "size", where,
                      f"width {outline.width() * layout.dbu:.3f} um is not whole sites of {row.site_width} um")
    if outline.height() != 2 * units(layout, single.height):
        report.marker(cell.name, "size", where,
                      f"height {outline.height() * layout.dbu:.3f} um is not two rows of {single.height} um")


def lef_files(paths: list[Path]) -> list[Path]:
    """Site files ahead of the macros that use them."""
    for path in paths:
        if not path.is_file():
            raise DeckError(f"LEF {path} is missing")
    return sorted(paths, key=lambda path: "MACRO" in path.read_text())


def run(options, report: output.Report) -> None:
    try:
        double = load_template(options.template, "double")
        single = load_template(options.template, "single")
    except TemplateError as error:
        raise DeckError(f"template: {error}") from error
    config = output.configuration(options.config)
    names, counts = output.cells(options)

    singles = 0
    for name in names:
        gds, lef = output.views(name, config)
        found = extraction.extract(gds, name)
        if counts is not None:
            output.same_circuit(found, counts[name])
        layout = read_layout(gds, name)
        cell = find_cell(layout, name)
        outline, height, row = frame(cell, options.template)
        summary = report.cell(name)
        summary.update({"height": height, "extraction_s": round(found.seconds, 3),
                        "extraction_cached": found.cached})

        rails(report, found, cell, outline, row)
        keepout(report, cell, options.template)
        taps(report, cell, outline, row, height, options.template)
        if height == "double":
            size(report, cell, outline, row, single)
            zones(report, cell, outline, row)
            try:
                abstract(report, cell, outline, row, read_lef(lef_files(lef)))
            except LefError as error:
                raise DeckError(f"{name}: {error}") from error
            report.figure(f"{output.short(name)}_faults", summary["markers"])
        else:
            singles += 1
            report.note(f"{name} is single height: its rails, rail keep-out and tap strips are checked; "
                        f"the site, size, LEF pins and edge zones are checked on double-height cells only")

    if singles:
        report.figure("single_faults", sum(report.summary[name]["markers"] for name in names
                                           if report.summary[name]["height"] == "single"))


if __name__ == "__main__":
    sys.exit(output.main("structure", run))
