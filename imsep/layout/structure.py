# ----------------------------------------------------------------------------
# structure.py             Rail keep-out and ntap strip openings
# ----------------------------------------------------------------------------

from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from imsep.layout import layers
from imsep.layout.canvas import LayoutError
from imsep.template import Template, load_template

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

def rail_keepout(layout: db.Layout, name: str, template: Path | None = None) -> list[Intrusion]:
    """Shapes on Metal2 or above nearer than the keep-out to a rail centre line."""
    cell = find_cell(layout, name)
    outline, _, row = frame(cell, template)
    reach = units(layout, row.rail_keepout)

    # Rails present
    metal1 = flat(cell, layers.METAL1).merged()
    for y, net in row.rails:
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

def ntap_openings(layout: db.Layout, name: str, template: Path | None = None) -> list[tuple[float, float]]:
    """x spans, um, where the middle ntap strip of a double-height cell is not
    whole Activ. Raises unless each is narrow enough and crossed by GatPoly only."""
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
            problems.append(f"opening {where}{joined} is wider than {row.ntap_gap_max:.2f} um")

        # A cut here would land on the VDD rail
        if not (contacts & holes & db.Region(opening)).is_empty():
            problems.append(f"Cont in opening {where}")

    gates = flat(cell, layers.GATPOLY)
    for stray in (gates & strip & activ).merged().each():
        problems.append(f"GatPoly over ntap Activ at {span(layout, stray.bbox())}")

    if problems:
        raise LayoutError(f"{cell.name} middle ntap strip: {'; '.join(problems)}")
    return [(round(opening.left * layout.dbu, 6), round(opening.right * layout.dbu, 6))
            for opening in openings]
