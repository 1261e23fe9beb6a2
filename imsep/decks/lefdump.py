# ----------------------------------------------------------------------------
# lefdump.py               OpenDB dump of LEF sites and macros
# ----------------------------------------------------------------------------

# This script runs inside openroad -python and is never imported by the
# project venv, which has no odb module. Its arguments are the JSON output
# path, the technology LEF and the LEF files, in reading order.

import json
import sys

import odb

MARK = "lefdump: reading "


def symmetry(thing) -> list[str]:
    axes = (("X", thing.getSymmetryX()),
            ("Y", thing.getSymmetryY()),
            ("R90", thing.getSymmetryR90()))
    return [axis for axis, present in axes if present]


# Via instances in a port or OBS come back as one box holding the via's
# bounding box, so they are expanded into the via's own layer boxes.
def rectangles(boxes, dbu: int, owner: str) -> list[dict]:
    found = []
    for box in boxes:
        if box.isVia():
            via = box.getTechVia()
            if via is None:
                raise RuntimeError(f"{owner} places a via that is not in the technology")
            x, y = box.getViaXY()
            parts = [(part.getTechLayer(), part.xMin() + x, part.yMin() + y,
                      part.xMax() + x, part.yMax() + y) for part in via.getBoxes()]
        else:
            parts = [(box.getTechLayer(), box.xMin(), box.yMin(), box.xMax(), box.yMax())]
        for layer, x0, y0, x1, y1 in parts:
            if layer is None:
                raise RuntimeError(f"{owner} has a shape without a layer")
            found.append({"layer": layer.getName(),
                          "x0": x0 / dbu, "y0": y0 / dbu, "x1": x1 / dbu, "y1": y1 / dbu})
    return found


def site_entry(site, dbu: int) -> dict:
    return {"name": site.getName(),
            "width": site.getWidth() / dbu,
            "height": site.getHeight() / dbu,
            "class": str(site.getClass()),
            "symmetry": symmetry(site)}


def macro_entry(master, dbu: int) -> dict:
    name = master.getName()
    site = master.getSite()
    x, y = master.getOrigin()

    pins = {}
    for term in master.getMTerms():
        shapes = []
        for pin in term.getMPins():
            shapes += rectangles(pin.getGeometry(), dbu, f"pin {term.getName()} of {name}")
        pins[term.getName()] = {"name": term.getName(),
                                "use": str(term.getSigType()),
                                "direction": str(term.getIoType()),
                                "shapes": shapes}

    obstructions = {}
    for shape in rectangles(master.getObstructions(), dbu, f"OBS of {name}"):
        obstructions.setdefault(shape.pop("layer"), []).append(shape)

    return {"name": name,
            "class": str(master.getType()),
            "size": [master.getWidth() / dbu, master.getHeight() / dbu],
            "origin": [x / dbu, y / dbu],
            "site": site.getName() if site else None,
            "symmetry": symmetry(master),
            "pins": pins,
            "obstructions": obstructions}


def main(output: str, tech_path: str, paths: list[str]) -> None:
    database = odb.dbDatabase.create()

    # Technology
    print(MARK + tech_path, flush=True)
    odb.read_lef(database, tech_path)
    tech = database.getTech()
    if tech is None or not tech.getLayers():
        sys.exit(f"lefdump: {tech_path} defines no technology layers")
    dbu = tech.getDbUnitsPerMicron()

    # Abstracts
    files = []
    for path in paths:
        print(MARK + path, flush=True)
        library = odb.read_lef(database, path)
        entry = {"path": path, "library": None, "sites": [], "macros": []}
        if library is not None:
            entry["library"] = library.getName()
            entry["sites"] = [site_entry(site, dbu) for site in library.getSites()]
            entry["macros"] = [macro_entry(master, dbu) for master in library.getMasters()]
        files.append(entry)

    with open(output, "w") as stream:
        json.dump({"tech": tech_path, "dbu_per_micron": dbu, "files": files}, stream, indent=1)


if len(sys.argv) < 4:
    sys.exit("lefdump: usage: lefdump.py OUTPUT TECH LEF...")
main(sys.argv[1], sys.argv[2], sys.argv[3:])
