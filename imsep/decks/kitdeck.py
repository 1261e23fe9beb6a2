# ----------------------------------------------------------------------------
# kitdeck.py               Reader of the kit's KLayout LVS rule files
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from imsep.paths import kit_root

# Device kinds of the cells; general holds the layers and wiring
KINDS = ("general", "mos", "tap")


class DeckError(RuntimeError):
    pass


def lvs_root() -> Path:
    return kit_root() / "libs.tech" / "klayout" / "tech" / "lvs"


# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

@dataclass
class Statement:
    text: str
    source: str


@dataclass
class Rules:
    """Assignments, connections and device extractions of the kit's deck, as
    written, in the order in which sg13g2.lvs includes their files."""
    assignments: dict[str, list[Statement]] = field(default_factory=dict)
    functions: dict[str, tuple[list[str], str]] = field(default_factory=dict)
    connections: list[Statement] = field(default_factory=list)
    extractions: list[Statement] = field(default_factory=list)
    files: list[Path] = field(default_factory=list)


def strip_comment(line: str) -> str:
    quote = None
    for index, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == "#":
            return line[:index]
    return line


def balance(text: str) -> int:
    depth, quote = 0, None
    for char in text:
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char in "({[":
            depth += 1
        elif char in ")}]":
            depth -= 1
    return depth


def statements(path: Path) -> list[str]:
    """Logical lines: brackets joined, and lines that open with a method call
    joined to the one before."""
    lines = [strip_comment(line).rstrip() for line in path.read_text().splitlines()]
    result: list[str] = []
    open_count = 0
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if result and (open_count > 0 or stripped.startswith(".")):
            result[-1] += " " + stripped
        else:
            result.append(stripped)
        open_count = balance(result[-1])
    return result


BLOCK_OPENERS = re.compile(r"^(def|if|unless|case|while|until|class|module|begin)\b|\bdo(\s*\|[^|]*\|)?$")
ASSIGNMENT    = re.compile(r"^([A-Za-z_]\w*)\s*=(?!=)\s*(.+)$")
DEEP_CASE     = re.compile(r"^([A-Za-z_]\w*)\s*=\s*case\s+\$run_mode$")


def deep_branch(body: list[str]) -> str:
    """The branch of a run-mode switch that deep mode takes."""
    branch, chosen = None, None
    for line in body:
        if re.match(r"^(when\s+'deep'|if\s+\$run_mode\s*==\s*'deep')$", line):
            branch = []
        elif re.match(r"^(when\b|else$)", line):
            if branch is not None and chosen is None:
                chosen = branch
            branch = None
        elif branch is not None:
            branch.append(line)
    if branch is not None and chosen is None:
        chosen = branch
    if not chosen or len(chosen) != 1:
        raise DeckError(f"no single deep-mode expression in {' / '.join(body)}")
    return chosen[0]


def read_file(path: Path, rules: Rules) -> None:
    if not path.is_file():
        raise DeckError(f"kit LVS rule file {path} is missing")
    rules.files.append(path)
    lines = statements(path)
    index = 0
    while index < len(lines):
        line = lines[index]
        where = f"{path.name}: {line[:60]}"

        # Blocks, kept only where they switch on the run mode
        opener = DEEP_CASE.match(line)
        if opener or BLOCK_OPENERS.search(line):
            depth, body = 1, []
            index += 1
            while index < len(lines) and depth:
                inner = lines[index]
                if inner == "end" or inner.startswith("end.") or inner.startswith("end "):
                    depth -= 1
                elif BLOCK_OPENERS.search(inner) and not inner.startswith(("when", "else", "elsif")):
                    depth += 1
                if depth:
                    body.append(inner)
                index += 1
            if depth:
                raise DeckError(f"{path.name}: block '{line}' has no end")
            definition = re.match(r"^def\s+(\w+)\((.*)\)$", line)
            try:
                if opener:
                    rules.assignments.setdefault(opener.group(1), []).append(
                        Statement(deep_branch(body), where))
                elif definition and body and body[0].startswith("if $run_mode"):
                    parameters = [name.strip() for name in definition.group(2).split(",")]
                    rules.functions[definition.group(1)] = (parameters, deep_branch(body))
            except DeckError:
                pass
            continue

        if line.startswith(("connect(", "connect_global(")):
            rules.connections.append(Statement(line, where))
        elif line.startswith("extract_devices("):
            rules.extractions.append(Statement(line, where))
        else:
            match = ASSIGNMENT.match(line)
            if match:
                rules.assignments.setdefault(match.group(1), []).append(Statement(match.group(2), where))
        index += 1


def included(deck: Path) -> list[str]:
    """Rule files in the order that the deck includes them."""
    names = re.findall(r"#\s*%include\s+rule_decks/(\w+\.lvs)", deck.read_text())
    connections = deck.parent / "rule_decks" / "devices_connections.lvs"
    if not connections.is_file():
        raise DeckError(f"kit LVS rule file {connections} is missing")
    wiring = re.findall(r"#\s*%include\s+(\w+\.lvs)", connections.read_text())
    order = []
    for name in names:
        order.extend(wiring if name == "devices_connections.lvs" else [name])
    return order


def load(root: Path | None = None) -> Rules:
    root = root or lvs_root()
    deck = root / "sg13g2.lvs"
    if not deck.is_file():
        raise DeckError(f"kit LVS deck {deck} is missing")
    rules = Rules()
    for name in included(deck):
        kind = name.split("_")[0]
        if name == "layers_definitions.lvs" or name.endswith("_derivations.lvs"):
            read_file(root / "rule_decks" / name, rules)
        elif kind in KINDS and name.endswith(("_connections.lvs", "_extraction.lvs")):
            read_file(root / "rule_decks" / name, rules)
    if not rules.connections or not rules.extractions:
        raise DeckError(f"kit LVS deck {deck} gave no connection or no device extraction")
    return rules


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""\s*(?:
    (?P<number>-?\d+\.\d+|-?\d+) |
    (?P<string>'[^']*'|"[^"]*") |
    (?P<symbol>:[A-Za-z_]\w*) |
    (?P<name>[A-Za-z_]\w*[?!]?) |
    (?P<constant>\$\w+) |
    (?P<arrow>=>) |
    (?P<mark>[().,{}]))""", re.VERBOSE)


def tokens(text: str) -> list[tuple[str, str]]:
    result, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise DeckError(f"can't read '{text[position:position + 20]}' in '{text}'")
        kind = match.lastgroup
        result.append((kind, match.group(kind)))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return result


class Parser:
    def __init__(self, text: str):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self, value: str | None = None) -> bool:
        if self.position >= len(self.items):
            return False
        return value is None or self.items[self.position][1] == value

    def take(self, value: str | None = None) -> tuple[str, str]:
        if self.position >= len(self.items) or (value and self.items[self.position][1] != value):
            raise DeckError(f"expected {value or 'more'} in '{self.text}'")
        item = self.items[self.position]
        self.position += 1
        return item

    def parse(self):
        node = self.expression()
        if self.position != len(self.items):
            raise DeckError(f"unread text after position {self.position} in '{self.text}'")
        return node

    def expression(self):
        node = self.primary()
        while self.peek("."):
            self.take(".")
            kind, name = self.take()
            if kind != "name":
                raise DeckError(f"method name expected in '{self.text}'")
            arguments, options = self.arguments() if self.peek("(") else ([], {})
            node = ("method", node, name, arguments, options)
        return node

    def primary(self):
        kind, value = self.take()
        if kind == "number":
            return ("number", float(value))
        if kind == "string":
            return ("string", value[1:-1])
        if kind == "symbol":
            return ("symbol", value[1:])
        if kind == "mark" and value == "(":
            node = self.expression()
            self.take(")")
            return node
        if kind == "mark" and value == "{":
            options = {}
            while not self.peek("}"):
                key = self.expression()
                self.take("=>")
                options[key[1]] = self.expression()
                if self.peek(","):
                    self.take(",")
            self.take("}")
            return ("hash", options)
        if kind == "name":
            if self.peek("("):
                arguments, options = self.arguments()
                return ("call", value, arguments, options)
            return ("name", value)
        raise DeckError(f"can't read '{value}' in '{self.text}'")

    def arguments(self):
        self.take("(")
        arguments, options = [], {}
        while not self.peek(")"):
            node = self.expression()
            if self.peek("=>"):
                self.take("=>")
                options[node[1]] = self.expression()
            else:
                arguments.append(node)
            if self.peek(","):
                self.take(",")
        self.take(")")
        return arguments, options


def parse(text: str):
    return Parser(text).parse()


def case_insensitive(glob: str) -> str:
    """glob_to_case_insensitive_glob of the kit's custom_classes.lvs."""
    return "".join(f"[{char.upper()}{char.lower()}]" if char.isalpha()
                   else char if char in "*?" else re.escape(char)
                   for char in glob)
