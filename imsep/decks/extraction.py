# ----------------------------------------------------------------------------
# extraction.py            One kit-rule extraction a cell
# ----------------------------------------------------------------------------

import fcntl
import hashlib
import os
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from imsep.decks import kitdeck
from imsep.decks.kitdeck import DeckError
from imsep.paths import ROOT

CACHE   = ROOT / "build" / "decks" / "extraction"
SOURCES = (Path(kitdeck.__file__), Path(__file__))

# Scratch layer for the cell extent, clear of every kit layer number
EXTENT_LAYER = (1000, 0)


# ----------------------------------------------------------------------------
# Evaluation of the kit's statements
# ----------------------------------------------------------------------------

class Evaluator:
    def __init__(self, layout: db.Layout, cell: db.Cell, rules: kitdeck.Rules):
        self.layout = layout
        self.cell = cell
        self.rules = rules
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.values: dict[str, object] = {}
        self.busy: set[str] = set()

    def length(self, value: float) -> int:
        return int(round(value / self.layout.dbu))

    def name(self, name: str):
        if name in self.values:
            return self.values[name]
        if name in self.busy:
            raise DeckError(f"kit deck defines {name} through itself")
        definitions = self.rules.assignments.get(name)
        if not definitions:
            raise DeckError(f"kit deck never defines {name}")
        if len(definitions) > 1:
            where = ", ".join(statement.source for statement in definitions)
            raise DeckError(f"kit deck defines {name} more than once ({where})")
        self.busy.add(name)
        try:
            value = self.evaluate(kitdeck.parse(definitions[0].text), {}, name)
        finally:
            self.busy.discard(name)
        if isinstance(value, (db.Region, db.Texts)) and not self.l2n.layer_name(value):
            self.l2n.register(value, name)
        self.values[name] = value
        return value

    def evaluate(self, node, scope: dict, label: str | None = None):
        """label names a layer that a top-level call reads from the layout."""
        kind = node[0]
        if kind == "number":
            return node[1]
        if kind in ("string", "symbol"):
            return node[1]
        if kind == "hash":
            return {key: self.evaluate(value, scope) for key, value in node[1].items()}
        if kind == "name":
            return scope[node[1]] if node[1] in scope else self.name(node[1])
        if kind == "call" and node[1] == "diode":
            # The kit's tap class (CustomTap) is its own two-terminal class;
            # the stock diode class stands in, because only the nets are used
            return db.DeviceExtractorDiode(self.evaluate(node[2][0], scope))
        if kind == "call":
            return self.call(node[1], [self.evaluate(argument, scope) for argument in node[2]], label)
        if kind == "method":
            target = node[1]
            # Units bind to numbers
            if target[0] == "number" and node[2] in ("nm", "um"):
                return target[1] / 1000 if node[2] == "nm" else target[1]
            value = self.evaluate(target, scope)
            arguments = [self.evaluate(argument, scope) for argument in node[3]]
            options = {key: self.evaluate(option, scope) for key, option in node[4].items()}
            return self.method(value, node[2], arguments, options)
        raise DeckError(f"can't evaluate {node!r}")

    def call(self, name: str, arguments: list, label: str | None):
        if name in self.rules.functions:
            parameters, body = self.rules.functions[name]
            return self.evaluate(kitdeck.parse(body), dict(zip(parameters, arguments)), label)
        if name in ("polygons", "labels"):
            number, datatype = (int(argument) for argument in arguments)
            index = self.layout.layer(number, datatype)
            label = label or f"{number}/{datatype}"
            if name == "polygons":
                return self.l2n.make_polygon_layer(index, label)
            return self.l2n.make_text_layer(index, label)
        if name == "extent":
            index = self.layout.layer(*EXTENT_LAYER)
            self.cell.shapes(index).insert(self.cell.bbox())
            return self.l2n.make_polygon_layer(index, label or "extent")
        if name == "glob_to_case_insensitive_glob":
            return kitdeck.case_insensitive(arguments[0])
        if name == "mos4":
            return db.DeviceExtractorMOS4Transistor(arguments[0])
        raise DeckError(f"kit deck calls {name}(), which this reader does not know")

    def method(self, value, name: str, arguments: list, options: dict):
        sizes = [self.length(argument) for argument in arguments if isinstance(argument, float)]
        if isinstance(value, db.Region):
            other = arguments[0] if arguments else None
            simple = {
                "join": lambda: value + other,
                "or": lambda: value + other,
                "and": lambda: value & other,
                "not": lambda: value - other,
                "interacting": lambda: value.interacting(other),
                "not_interacting": lambda: value.not_interacting(other),
                "overlapping": lambda: value.overlapping(other),
                "not_overlapping": lambda: value.not_overlapping(other),
                "covering": lambda: value.covering(other),
                "not_covering": lambda: value.not_covering(other),
                "inside": lambda: value.inside(other),
                "outside": lambda: value.outside(other),
                "holes": lambda: value.holes(),
                "hulls": lambda: value.hulls(),
                "merged": lambda: value.merged(),
                "edges": lambda: value.edges(),
                "sized": lambda: value.sized(sizes[0]),
            }
            if name in simple:
                return simple[name]()
        if isinstance(value, db.Edges):
            if name == "and":
                return value & arguments[0]
            if name == "extended":
                inside = self.length(options.get("in", 0.0))
                outside = self.length(options.get("out", 0.0))
                return value.extended(0, 0, outside, inside, False)
        if isinstance(value, db.Texts) and name == "texts":
            return value.with_match(arguments[0], False)
        raise DeckError(f"kit deck applies {name} to a {type(value).__name__}, which this reader does not know")

    def layer(self, name: str):
        value = self.name(name)
        if not isinstance(value, (db.Region, db.Texts)):
            raise DeckError(f"kit deck connects {name}, which is a {type(value).__name__}")
        return value

    def statement(self, text: str):
        node = kitdeck.parse(text)
        if node[0] != "call":
            raise DeckError(f"can't read kit statement '{text}'")
        return node

    def run(self) -> db.LayoutToNetlist:
        # Wiring first, then devices, in the kit deck's order
        for statement in self.rules.connections:
            _, name, arguments, _ = self.statement(statement.text)
            first = self.layer(arguments[0][1])

            # Each connected polygon layer conducts within itself too, as in
            # KLayout's LVS language
            if isinstance(first, db.Region):
                self.l2n.connect(first)
            if name == "connect":
                second = self.layer(arguments[1][1])
                if isinstance(second, db.Region):
                    self.l2n.connect(second)
                self.l2n.connect(first, second)
            else:
                self.l2n.connect_global(first, arguments[1][1])

        for statement in self.rules.extractions:
            _, _, arguments, _ = self.statement(statement.text)
            extractor = self.evaluate(arguments[0], {})
            if len(arguments) != 2 or arguments[1][0] != "hash":
                raise DeckError(f"can't read kit statement '{statement.text}'")
            inputs = {key: self.layer(value[1]) for key, value in arguments[1][1].items()}
            self.l2n.extract_devices(extractor, inputs)

        self.l2n.extract_netlist()
        return self.l2n


# ----------------------------------------------------------------------------
# Extraction of a cell
# ----------------------------------------------------------------------------

@dataclass
class Extraction:
    cell: str
    gds: Path
    l2n: db.LayoutToNetlist
    seconds: float
    cached: bool

    def region(self, name: str) -> db.Region:
        layer = self.l2n.layer_by_name(name)
        if layer is None:
            raise DeckError(f"extraction of {self.cell} holds no layer {name}")
        return layer

    @property
    def circuit(self) -> db.Circuit:
        circuit = self.l2n.netlist().circuit_by_name(self.cell)
        if circuit is None:
            raise DeckError(f"extraction of {self.cell} holds no circuit {self.cell}")
        return circuit

    def devices(self) -> dict[str, int]:
        """Device count by class over the whole hierarchy."""
        netlist = self.l2n.netlist().dup()
        netlist.flatten()
        counts: dict[str, int] = {}
        for circuit in netlist.each_circuit():
            for device in circuit.each_device():
                name = device.device_class().name
                counts[name] = counts.get(name, 0) + 1
        return counts

    def net_shapes(self, net: str, layer: str) -> db.Region:
        """Shapes of a top-level net on one layer, through every level."""
        found = self.circuit.net_by_name(net)
        if found is None:
            return db.Region()
        return self.l2n.shapes_of_net(found, self.region(layer), True)


def key(gds: Path, cell: str, rules: kitdeck.Rules) -> str:
    digest = hashlib.sha256()
    digest.update(cell.encode())
    digest.update(gds.read_bytes())
    for path in (*rules.files, *SOURCES):
        digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def fresh(gds: Path, cell: str, rules: kitdeck.Rules) -> db.LayoutToNetlist:
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeckError(f"layout {gds} can't be read: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise DeckError(f"layout {gds} holds no cell {cell}")
    return Evaluator(layout, top, rules).run()


def extract(gds: Path, cell: str, cache: Path | None = CACHE) -> Extraction:
    """The cell's extraction, made once for each content of its GDS and the
    kit's rules and kept in the cache folder, which every deck shares."""
    gds = Path(gds)
    if not gds.is_file():
        raise DeckError(f"layout {gds} is missing")
    rules = kitdeck.load()
    start = time.monotonic()

    if cache is None:
        l2n, cached = fresh(gds, cell, rules), False
    else:
        cache.mkdir(parents=True, exist_ok=True)
        stored = cache / f"{cell}-{key(gds, cell, rules)}.l2n"

        # Decks of several corners run side by side; the lock keeps one writer
        with open(cache / f"{cell}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            cached = stored.is_file()
            if cached:
                l2n = db.LayoutToNetlist()
                l2n.read(str(stored))
            else:
                l2n = fresh(gds, cell, rules)
                partial = stored.with_suffix(f".{os.getpid()}.part")
                l2n.write(str(partial))
                partial.replace(stored)

    extraction = Extraction(cell, gds, l2n, time.monotonic() - start, cached)
    if not extraction.devices():
        raise DeckError(f"extraction of {cell} from {gds} finds no device")
    return extraction
