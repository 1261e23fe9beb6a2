# ----------------------------------------------------------------------------
# drawn.py                 Drawn cells read back from GDS
# ----------------------------------------------------------------------------

import klayout.db as db

from imsep.layout import layers


class Drawn:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()

    def region(self, spec) -> db.Region:
        index = self.layout.find_layer(*spec)
        assert index is not None, f"no shapes on {spec}"
        return db.Region(self.cell.begin_shapes_rec(index))

    def labels(self) -> dict[str, list[db.Point]]:
        found = {}
        index = self.layout.find_layer(*layers.METAL1_LBL)
        assert index is not None
        for shape in self.cell.shapes(index).each():
            text = shape.text
            found.setdefault(text.string, []).append(db.Point(text.x, text.y))
        return found

    def pin(self, name: str) -> db.Box:
        point = self.labels()[name][0]
        boxes = [polygon.bbox() for polygon in self.region(layers.METAL1_PIN).each()
                 if polygon.is_box() and polygon.bbox().contains(point)]
        assert len(boxes) == 1, f"label {name} lies on {len(boxes)} pin shapes"
        return boxes[0]
