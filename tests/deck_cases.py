# ----------------------------------------------------------------------------
# deck_cases.py            Small layouts drawn from deck case files
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db

from imsep.layout import layers

FOLDER = Path(__file__).resolve().parent / "cases" / "decks"

LAYERS = {
    "Activ":      layers.ACTIV,
    "GatPoly":    layers.GATPOLY,
    "Cont":       layers.CONT,
    "Metal1":     layers.METAL1,
    "pSD":        layers.PSD,
    "NWell":      layers.NWELL,
    "prBoundary": layers.BOUNDARY,
}


class CaseError(ValueError):
    pass


def nm(value: float) -> int:
    return int(round(value * 1000))


def read(name: str) -> dict:
    """A case names its top cell and lists the boxes of each cell by layer,
    in um as [x0, y0, x1, y1]. Labels go on Metal1 text (8/25) as [text, x, y]
    and instances are { cell, at = [x, y], mirror }, where mirror flips the
    child about its own x axis. A [variant.NAME] table holds boxes that are
    added to the top cell only when a test asks for them."""
    path = FOLDER / f"{name}.toml"
    try:
        case = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"deck case {path} can't be read: {error}") from error
    if not isinstance(case.get("top"), str) or case["top"] not in case.get("cells", {}):
        raise CaseError(f"deck case {path} has no top cell among its cells")
    return case


def top(name: str) -> str:
    return read(name)["top"]


def boxes(layout: db.Layout, target: db.Cell, content: dict, where: str) -> None:
    for layer, found in content.items():
        if layer in ("labels", "instances"):
            continue
        if layer not in LAYERS:
            raise CaseError(f"{where} draws on unknown layer {layer}")
        index = layout.layer(*LAYERS[layer])
        for x0, y0, x1, y1 in found:
            if x1 <= x0 or y1 <= y0:
                raise CaseError(f"{where} has an empty {layer} box {[x0, y0, x1, y1]}")
            target.shapes(index).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def draw(name: str, folder: Path, moves: dict[str, tuple[float, float]] | None = None,
         variants: tuple[str, ...] = ()) -> Path:
    """GDS of a case, written to folder as TOP.gds. moves gives new origins
    to instances of the top cell, by child name."""
    case = read(name)
    moves = dict(moves or {})
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {cell: layout.create_cell(cell) for cell in case["cells"]}

    for cell, content in case["cells"].items():
        target = cells[cell]
        boxes(layout, target, content, f"deck case {name}: cell {cell}")

        # Rail labels
        index = layout.layer(*layers.METAL1_LBL)
        for text, x, y in content.get("labels", []):
            target.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

        # Instances
        placed = [instance["cell"] for instance in content.get("instances", [])]
        for instance in content.get("instances", []):
            child = instance["cell"]
            if child not in cells:
                raise CaseError(f"deck case {name}: {cell} places unknown cell {child}")
            x, y = instance["at"]
            if cell == case["top"] and child in moves:
                if placed.count(child) != 1:
                    raise CaseError(f"deck case {name}: {child} is placed more than once, so it can't be moved")
                x, y = moves.pop(child)
            rotation = db.Trans.M0 if instance.get("mirror", False) else db.Trans.R0
            target.insert(db.CellInstArray(cells[child].cell_index(), db.Trans(rotation, nm(x), nm(y))))

    for variant in variants:
        content = case.get("variant", {}).get(variant)
        if content is None:
            raise CaseError(f"deck case {name} has no variant {variant}")
        boxes(layout, cells[case["top"]], content, f"deck case {name}: variant {variant}")

    if moves:
        raise CaseError(f"deck case {name}: the top cell places no {', '.join(moves)}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case['top']}.gds"
    layout.write(str(path))
    return path
