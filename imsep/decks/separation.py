# ----------------------------------------------------------------------------
# separation.py            Redundant drain separation deck
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from imsep.decks import extraction, output
from imsep.decks.kitdeck import DeckError
from imsep.hardening import SpecError, read
from imsep.layout import layers
from imsep.template import TemplateError, load_template

# Polarity by the kit deck's source and drain layers
POLARITY = {"nsd_fet": "n+ in substrate", "psd_fet": "p+ in NWell"}

# Any distance inside a cell is below the search range
SEARCH_UM = 1000.0


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Limits:
    minimum_um: float
    groups: dict[str, tuple[str, ...]]


def limits(path: Path | None = None) -> Limits:
    path, table = read(path)
    section = table.get("separation")
    if not isinstance(section, dict):
        raise SpecError(f"hardening spec {path} has no [separation] table")

    value = section.get("minimum_um")
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise SpecError(f"[separation] minimum_um {value!r} in {path} is not a positive length")
    if section.get("polarity") != "same":
        raise SpecError(f"[separation] polarity {section.get('polarity')!r} in {path} is not 'same'")

    groups = {}
    for cell, group in section.get("groups", {}).items():
        members = group.get("members") if isinstance(group, dict) else None
        if (not isinstance(members, list) or len(members) < 2
                or not all(isinstance(member, str) and member for member in members)
                or len(set(members)) != len(members)):
            raise SpecError(f"[separation.groups.{cell}] members in {path} is not a list of two or more subcells")
        groups[cell] = tuple(members)
    return Limits(float(value), groups)


# ----------------------------------------------------------------------------
# Drains
# ----------------------------------------------------------------------------

@dataclass
class Drain:
    polarity: str
    shape: db.Region
    net: str | None


def drains(found: extraction.Extraction) -> list[Drain]:
    """Source and drain diffusion of every net, level by level, in the cell's
    coordinates, each with the top-level net it reaches (None if internal).

    Terminal shapes would miss a piece drawn in a subcell whose device is
    extracted in the parent, so the pieces are taken from the nets."""
    l2n = found.l2n
    dbu = l2n.internal_layout().dbu
    result = []

    def walk(circuit: db.Circuit, trans: db.ICplxTrans, outer) -> None:
        for net in circuit.each_net():
            name = outer(net)
            for polarity in POLARITY:
                shapes = l2n.shapes_of_net(net, found.region(polarity), False, trans)
                if not shapes.is_empty():
                    result.append(Drain(polarity, shapes, name))

        for subcircuit in circuit.each_subcircuit():
            child = subcircuit.circuit_ref()
            inner = trans * db.ICplxTrans(subcircuit.trans, dbu)

            def reach(net, subcircuit=subcircuit):
                for pin in net.each_pin():
                    parent = subcircuit.net_for_pin(pin.pin_id())
                    if parent is not None:
                        return outer(parent)
                return None

            walk(child, inner, reach)

    walk(found.circuit, db.ICplxTrans(), lambda net: net.name or None)
    return result


def member_activ(layout: db.Layout, top: db.Cell, members: tuple[str, ...]) -> dict[str, db.Region]:
    """Activ drawn in each member subcell, placed where the cell puts it."""
    index = layout.find_layer(*layers.ACTIV)
    found = {member: db.Region() for member in members}
    placed = set()
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in found:
            continue
        if instance.is_regular_array():
            raise DeckError(f"{top.name} places {name} as an array")
        placed.add(name)
        if index is not None:
            found[name] += db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
    missing = [member for member in members if member not in placed]
    if missing:
        raise DeckError(f"{top.name} places no member subcell {', '.join(missing)}")
    return found


def apart(pair: db.DEdgePair) -> float:
    """Edge-to-edge distance in um. EdgePair.distance() rounds to whole
    database units, which would pass 2.4996 um as 2.500."""
    first, second = pair.first, pair.second
    if first.intersects(second):
        return 0.0
    return min(first.euclidian_distance(second.p1), first.euclidian_distance(second.p2),
               second.euclidian_distance(first.p1), second.euclidian_distance(first.p2))


# ----------------------------------------------------------------------------
# Deck on one cell
# ----------------------------------------------------------------------------

def check(found: extraction.Extraction, members: tuple[str, ...], limit: float,
          rails: set[str], report: output.Report) -> float:
    """Least same-polarity distance between sensitive drains of different
    members; a sensitive drain outside the cell gives 0."""
    cell = found.cell
    layout = db.Layout()
    layout.read(str(found.gds))
    top = layout.cell(cell)
    dbu = layout.dbu

    boundary_index = layout.find_layer(*layers.BOUNDARY)
    boundary = (db.Region(top.begin_shapes_rec(boundary_index)).merged()
                if boundary_index is not None else db.Region())
    if boundary.is_empty():
        raise DeckError(f"{cell} has no prBoundary on 189/4")

    # Sensitive drains of each member
    activ = member_activ(layout, top, members)
    sensitive = {(member, polarity): db.Region() for member in members for polarity in POLARITY}
    for drain in drains(found):
        if drain.net in rails:
            continue
        for member in members:
            if not (drain.shape & activ[member]).is_empty():
                sensitive[(member, drain.polarity)] += drain.shape
    for member in members:
        if all(sensitive[(member, polarity)].is_empty() for polarity in POLARITY):
            raise DeckError(f"{cell}: member {member} holds no source or drain off the rails")

    summary = report.cell(cell)
    summary.update({"members": list(members), "limit_um": limit, "pairs": []})
    least = None

    # Outside the cell the neighbour is unknown
    for (member, polarity), shapes in sensitive.items():
        for piece in (shapes.merged() - boundary).each():
            report.marker(cell, "drain outside the cell", piece.to_dtype(dbu),
                          f"{member} {polarity} drain outside the prBoundary; its distance to a neighbour is unknown")
            least = 0.0

    # Same polarity, each pair of members
    compared = 0
    for polarity in POLARITY:
        for first_index, first in enumerate(members):
            for second in members[first_index + 1:]:
                one = sensitive[(first, polarity)].merged()
                other = sensitive[(second, polarity)].merged()
                if one.is_empty() or other.is_empty():
                    continue
                compared += 1
                pair_least = None

                overlap = one & other
                for piece in overlap.each():
                    report.marker(cell, "drains of two members overlap", piece.to_dtype(dbu),
                                  f"{first} and {second} share {polarity} diffusion")
                    pair_least = 0.0

                pairs = one.separation_check(other, int(round(SEARCH_UM / dbu)), False, db.Metrics.Euclidian)
                for pair in pairs.each():
                    distance = apart(pair.to_dtype(dbu))
                    if distance < limit:
                        report.marker(cell, "drains closer than the limit", pair.to_dtype(dbu),
                                      f"{first} and {second} {polarity} drains {distance:.4f} um apart, "
                                      f"limit {limit:.2f} um")
                    pair_least = distance if pair_least is None else min(pair_least, distance)

                summary["pairs"].append({"members": [first, second], "polarity": polarity,
                                         "least_um": pair_least})
                if pair_least is not None:
                    least = pair_least if least is None else min(least, pair_least)

    if compared == 0:
        raise DeckError(f"{cell}: members {', '.join(members)} share no polarity of sensitive drain")
    if least is None:
        raise DeckError(f"{cell}: no distance found between members {', '.join(members)}")
    summary["least_um"] = least
    return least


def run(options, report: output.Report) -> None:
    spec = limits(options.spec)
    try:
        rails = {net for _, net in load_template(options.template, "double").rails}
        rails |= {net for _, net in load_template(options.template, "single").rails}
    except TemplateError as error:
        raise DeckError(f"template: {error}") from error
    config = output.configuration(options.config)
    names, counts = output.cells(options)

    report.note("pairs of opposite polarity are not checked")
    for cell in names:
        if cell not in spec.groups:
            report.note(f"{cell} holds no redundant group in the hardening spec, so its drains are not checked")
            continue
        gds, _ = output.views(cell, config)
        found = extraction.extract(gds, cell)
        if counts is not None:
            output.same_circuit(found, counts[cell])
        least = check(found, spec.groups[cell], spec.minimum_um, rails, report)
        report.cell(cell)["extraction_s"] = round(found.seconds, 3)
        report.cell(cell)["extraction_cached"] = found.cached
        report.figure(f"{output.short(cell)}_min_um", least)


if __name__ == "__main__":
    sys.exit(output.main("separation", run))
