"""Reads an xschem schematic as a drawing and finds its nets from wires, pins and labels.

Pins are placed from each symbol's pin boxes. As in xschem's netlister, a pin or a wire's end joins every
wire it lies on, pins on one point join, and labels of one name join their pieces. A net's pieces are
what the drawing joins without a label, so a grid of labelled pins falls apart into one piece per pin.
"""

import dataclasses
import os
import pathlib
import re
import shutil

LABELS = {"label", "ipin", "opin", "iopin"}
PORTS = {"ipin", "opin", "iopin"}
MARKS = {"noconn"}  # a pin left open on purpose: no card in the netlist
_FIELDS = {"v": 0, "G": 0, "K": 0, "V": 0, "S": 0, "E": 0, "C": 5, "N": 4, "T": 7, "L": 5, "B": 5,
           "A": 6, "P": 0}


class SchematicError(Exception):
    """A schematic or symbol that is missing or garbled, or a pin that xschem would not join."""


@dataclasses.dataclass
class Instance:
    name: str
    symbol: str
    kind: str
    pins: list
    label: str = ""


@dataclasses.dataclass
class Drawing:
    path: pathlib.Path
    instances: list
    wires: list

    @property
    def devices(self):
        return [item for item in self.instances if item.kind not in LABELS | MARKS and item.pins]

    @property
    def ports(self):
        return {item.label for item in self.instances if item.kind in PORTS}


def library():
    """Symbol folders in the order that xschem/xschemrc gives them: xschem's own, the kit's, the project's."""
    if not os.environ.get("PDK_ROOT"):
        raise SchematicError("PDK_ROOT is not set, so the kit's symbols cannot be found")
    program = shutil.which("xschem")
    if not program:
        raise SchematicError("xschem is not on PATH, so its own symbols (devices/) cannot be found")
    share = pathlib.Path(program).resolve().parent.parent / "share" / "xschem" / "xschem_library"
    return [share / "devices", share, pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem",
            pathlib.Path("xschem")]


def records(path):
    """[(tag, [fields], properties)] of an xschem file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path}: cannot be read ({error.strerror})") from None
    tokens = _tokens(path, text)
    result = []
    index = 0
    while index < len(tokens):
        tag, line = tokens[index]
        if tag not in _FIELDS:
            raise SchematicError(f"{path}:{line}: unknown record {tag[:20]!r}")
        count = _FIELDS[tag]
        if tag == "P":
            if index + 2 >= len(tokens) or not tokens[index + 2][0].isdigit():
                raise SchematicError(f"{path}:{line}: polygon without a point count")
            count = 2 + 2 * int(tokens[index + 2][0])
        fields = [token for token, _ in tokens[index + 1:index + 2 + count]]
        if len(fields) != count + 1 or not fields[-1].startswith("{"):
            raise SchematicError(f"{path}:{line}: record {tag} needs {count} fields and properties")
        result.append((tag, fields[:-1], fields[-1][1:-1]))
        index += count + 2
    return result


def _tokens(path, text):
    tokens = []
    index, line = 0, 1
    while index < len(text):
        char = text[index]
        if char.isspace():
            line += char == "\n"
            index += 1
            continue
        start, first = index, line
        if char == "{":
            depth = 0
            while index < len(text):
                char = text[index]
                if char == "\\":
                    index += 2
                    continue
                line += char == "\n"
                depth += {"{": 1, "}": -1}.get(char, 0)
                index += 1
                if depth == 0:
                    break
            if depth:
                raise SchematicError(f"{path}:{first}: unclosed brace")
        else:
            while index < len(text) and not text[index].isspace() and text[index] != "{":
                index += 1
        tokens.append((text[start:index], first))
    return tokens


def prop(properties, key):
    match = re.search(rf'(?:^|\s){key}=("(?:[^"\\]|\\.)*"|\S+)', properties)
    return match.group(1).strip('"') if match else ""


def symbol(name, folders):
    """(kind, [(pin, x, y)]) of a symbol, pins in the order of its pin boxes (xschem's @pinlist)."""
    for folder in folders:
        path = pathlib.Path(folder) / name
        if path.is_file():
            break
    else:
        raise SchematicError(f"symbol {name} is in none of {', '.join(str(folder) for folder in folders)}")
    kind, pins = "", []
    for tag, fields, properties in records(path):
        if tag == "K":
            kind = prop(properties, "type")
        if tag == "B" and fields[0] == "5":
            x1, y1, x2, y2 = map(_number(path), fields[1:])
            pins.append((prop(properties, "name"), (x1 + x2) / 2, (y1 + y2) / 2))
    if not kind:
        raise SchematicError(f"{path}: a symbol needs a type")
    return kind, pins


def _number(path):
    def convert(word):
        try:
            return float(word)
        except ValueError:
            raise SchematicError(f"{path}: {word[:20]!r} is not a coordinate") from None
    return convert


def place(x, y, rotation, flip, at):
    """A symbol's point placed as xschem does: mirror first, then turn clockwise in 90 degree steps."""
    if flip:
        x = -x
    x, y = [(x, y), (-y, x), (-x, -y), (y, -x)][rotation]
    return x + at[0], y + at[1]


def read(path, folders=None):
    folders = library() if folders is None else folders
    number = _number(path)
    instances, wires = [], []
    for tag, fields, properties in records(path):
        if tag == "C":
            x, y, rotation, flip = map(number, fields[1:])
            if rotation not in (0, 1, 2, 3) or flip not in (0, 1):
                raise SchematicError(f"{path}: instance of {fields[0]} has rotation {rotation} or flip {flip}")
            kind, pins = symbol(fields[0][1:-1], folders)
            placed = [(pin, place(px, py, int(rotation), int(flip), (x, y))) for pin, px, py in pins]
            name = prop(properties, "name")
            if not name:
                raise SchematicError(f"{path}: an instance of {fields[0]} has no name")
            label = prop(properties, "lab") if kind in LABELS else ""
            if kind in LABELS and not label:
                raise SchematicError(f"{path}: label {name} has no lab")
            instances.append(Instance(name, fields[0][1:-1], kind, placed, label))
        elif tag == "N":
            x1, y1, x2, y2 = map(number, fields)
            wires.append(((x1, y1), (x2, y2)))
    return Drawing(pathlib.Path(path), instances, wires)


def _on(point, wire):
    (x1, y1), (x2, y2) = wire
    x, y = point
    cross = (x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)
    return (abs(cross) < 1e-6 and min(x1, x2) - 1e-6 <= x <= max(x1, x2) + 1e-6
            and min(y1, y2) - 1e-6 <= y <= max(y1, y2) + 1e-6)


class _Sets:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def nets(drawing):
    """({device: [net of each pin]}, {net: number of drawn pieces holding device pins}).

    A net is named by its labels. Two names on one piece, or a device pin that touches nothing, fail."""
    pieces = _Sets()
    points = [((item.name, pin), point, item) for item in drawing.instances for pin, point in item.pins]
    for index, wire in enumerate(drawing.wires):
        pieces.find(("wire", index))
        for other, second in enumerate(drawing.wires[:index]):
            if any(_on(end, second) for end in wire) or any(_on(end, wire) for end in second):
                pieces.join(("wire", index), ("wire", other))
    for key, point, _ in points:
        pieces.find(key)
        for index, wire in enumerate(drawing.wires):
            if _on(point, wire):
                pieces.join(key, ("wire", index))
    for index, (key, point, _) in enumerate(points):
        for other, second, _ in points[:index]:
            if abs(point[0] - second[0]) < 1e-6 and abs(point[1] - second[1]) < 1e-6:
                pieces.join(key, other)

    names = {}
    for key, point, item in points:
        if item.kind in LABELS:
            names.setdefault(pieces.find(key), set()).add(item.label)
    for found in names.values():
        if len(found) > 1:
            raise SchematicError(f"{drawing.path}: one drawn net carries the names {', '.join(sorted(found))}")

    members = {}
    for key, point, item in points:
        members.setdefault(pieces.find(key), []).append((key, point, item))
    wired = {pieces.find(("wire", index)) for index in range(len(drawing.wires))}
    split, named = {}, {}
    for piece, held in members.items():
        devices = [(key, point) for key, point, item in held if item.kind not in LABELS | MARKS]
        if not devices:
            continue
        (name, pin), point = devices[0]
        if len(held) == 1 and piece not in wired:
            raise SchematicError(f"{drawing.path}: pin {pin} of {name} at {point} touches no wire, pin or label")
        named[piece] = next(iter(names[piece])) if piece in names else f"unnamed net at pin {pin} of {name}"
        split[named[piece]] = split.get(named[piece], 0) + 1
    result = {item.name: [named[pieces.find((item.name, pin))] for pin, _ in item.pins] for item in drawing.devices}
    return result, split
