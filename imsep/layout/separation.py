# ----------------------------------------------------------------------------
# separation.py            Least distance between redundant input stages
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as db

from imsep.hardening import SpecError, read
from imsep.layout import layers
from imsep.layout.canvas import LayoutError

NAME  = "imsep_rdff_1"
RAILS = ("VDD", "VSS")


def separation(layout: db.Layout, top: str = NAME, members=(f"{NAME}_d", f"{NAME}_cws")) -> float:
    """Least edge-to-edge distance, um, between same-polarity source or drain
    diffusion of the two members that is not on a rail.

    A piece is on a rail when one of its contacts lies under the Metal1 that
    holds a VDD or VSS label; polarity is taken from pSD over the piece.
    """
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"layout holds no cell {top}")

    def region(spec, within=None) -> db.Region:
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        if within is None:
            return db.Region(cell.begin_shapes_rec(index))
        result = db.Region()
        for instance in cell.each_inst():
            if instance.cell.name != within:
                continue
            if instance.is_regular_array():
                raise LayoutError(f"{top} places {within} as an array")
            result += db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
        return result

    names = {instance.cell.name for instance in cell.each_inst()}
    missing = [member for member in members if member not in names]
    if missing:
        raise LayoutError(f"{top} places no subcell {', '.join(missing)}")

    metal = region(layers.METAL1).merged()
    label_layer = layout.find_layer(*layers.METAL1_LBL)
    labels = cell.shapes(label_layer).each() if label_layer is not None else []
    rail_points = [shape.text.position() for shape in labels
                   if shape.is_text() and shape.text.string in RAILS]
    rail_metal = db.Region([polygon for polygon in metal.each()
                            if any(polygon.inside(point) for point in rail_points)])
    implant = region(layers.PSD)

    pieces = {}
    for member in members:
        diffusion = (region(layers.ACTIV, member) - region(layers.GATPOLY)).merged()
        cuts = region(layers.CONT, member)
        for polygon in diffusion.each():
            piece = db.Region(polygon)
            if not (cuts & piece & rail_metal).is_empty():
                continue
            polarity = "p" if not (piece & implant).is_empty() else "n"
            pieces.setdefault((member, polarity), db.Region()).insert(polygon)

    for member in members:
        if not any(key[0] == member for key in pieces):
            raise LayoutError(f"{member} holds no source or drain off the rails")

    # Any distance inside a cell is below the search range of 1 mm
    least = None
    for polarity in ("p", "n"):
        first = pieces.get((members[0], polarity), db.Region())
        second = pieces.get((members[1], polarity), db.Region())
        if first.is_empty() or second.is_empty():
            continue

        # Overlapping pieces have no facing edges, so the check reports nothing
        if not (first & second).is_empty():
            least = 0.0
            continue
        pairs = first.separation_check(second, int(round(1000 / layout.dbu)), False, db.Metrics.Euclidian)
        for pair in pairs.each():
            distance = apart(pair.to_dtype(layout.dbu))
            least = distance if least is None else min(least, distance)
    if least is None:
        raise LayoutError(f"{' and '.join(members)} share no polarity of source or drain off the rails")
    return least


# EdgePair.distance() rounds to whole database units, which turns 2.4996 um
# into 2.500 and passes it; measure the two edges in um instead.
def apart(pair: db.DEdgePair) -> float:
    first, second = pair.first, pair.second
    if first.intersects(second):
        return 0.0
    return min(first.euclidian_distance(second.p1), first.euclidian_distance(second.p2),
               second.euclidian_distance(first.p1), second.euclidian_distance(first.p2))


# ----------------------------------------------------------------------------
# Limit from the hardening spec
# ----------------------------------------------------------------------------

def minimum_um(path: Path | None = None) -> float:
    path, table = read(path)
    try:
        value = table["separation"]["minimum_um"]
    except (KeyError, TypeError) as error:
        raise SpecError(f"hardening spec {path} has no [separation] minimum_um") from error
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise SpecError(f"[separation] minimum_um {value!r} in {path} is not a positive length")
    return float(value)


def separated(layout: db.Layout, top: str = NAME, members=(f"{NAME}_d", f"{NAME}_cws"),
              limit: float | None = None) -> bool:
    return separation(layout, top, members) >= (minimum_um() if limit is None else limit)
