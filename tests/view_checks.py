# ----------------------------------------------------------------------------
# view_checks.py     readers and checks of the built GDS and LEF
# ----------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import NamedTuple

# ============================================================================
# Project
# ============================================================================

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ("plsdff_1", "slice_tap", "slice_fill_1", "slice_fill_2")

# Kit layers by stream number
LAYERS = {
    "Activ.drawing":       (1, 0),
    "GatPoly.drawing":     (5, 0),
    "Cont.drawing":        (6, 0),
    "Metal1.drawing":      (8, 0),
    "Metal1.pin":          (8, 2),
    "Metal1.text":         (8, 25),
    "Metal2.drawing":      (10, 0),
    "Metal2.pin":          (10, 2),
    "Metal2.text":         (10, 25),
    "pSD.drawing":         (14, 0),
    "Via1.drawing":        (19, 0),
    "NWell.drawing":       (31, 0),
    "prBoundary.boundary": (189, 4),
}

ROUTING = ("Metal1", "Metal2")


class ViewError(Exception):
    pass


class LefError(ViewError):
    pass


# ============================================================================
# Boxes
# ============================================================================

class Box(NamedTuple):
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def contains(self, other: Box) -> bool:
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def holds_point(self, x: int, y: int) -> bool:
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


def bounding_box(boxes) -> Box | None:
    boxes = list(boxes)
    if not boxes:
        return None
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def to_nm(text: str) -> int:
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise ViewError(f"'{text}' is not a number") from None
    if not value.is_finite() or value != value.to_integral_value():
        raise ViewError(f"'{text}' is not a whole number of nanometres")
    return int(value)


def layer_key(layer: int, datatype: int) -> str:
    return f"{layer}/{datatype}"


# ============================================================================
# Layout views
# ============================================================================

class Label(NamedTuple):
    layer: tuple
    text: str
    x: int
    y: int


@dataclass
class View:
    name: str
    shapes: dict = field(default_factory=dict)   # (layer, datatype) -> [Box]
    labels: list = field(default_factory=list)

    def on(self, layer: str) -> list:
        return self.shapes.get(LAYERS[layer], [])

    def all_boxes(self):
        return [box for boxes in self.shapes.values() for box in boxes]


def read_gds(path) -> View:
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ViewError(f"{path}: {error}") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ViewError(f"{path}: database unit {layout.dbu}, not 1 nm")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ViewError(f"{path}: {len(tops)} top cells, not one")

    top = tops[0]
    view = View(top.name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        where = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                view.labels.append(Label(where, text.string, text.x, text.y))
                continue
            if not (shape.is_box() or (shape.is_polygon() and shape.polygon.is_box())):
                raise ViewError(f"{path}: a shape on {layer_key(*where)} is not a rectangle")
            bounds = shape.bbox()
            view.shapes.setdefault(where, []).append(Box(bounds.left, bounds.bottom, bounds.right, bounds.top))
    return view


# Hand-written views: "cell NAME", "box L/D X0 Y0 X1 Y1" and "text L/D TEXT X Y", in microns
def read_shape_list(path) -> dict:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ViewError(f"cannot read {path}: {error.strerror}") from None

    views = {}
    view = None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path.name}:{number}"
        try:
            if words[0] == "cell" and len(words) == 2:
                view = views.setdefault(words[1], View(words[1]))
                continue
            if view is None:
                raise ViewError("a shape before any cell")
            if words[0] == "box" and len(words) == 6:
                box = Box(*(to_nm(word) for word in words[2:]))
                if box.x1 <= box.x0 or box.y1 <= box.y0:
                    raise ViewError("an empty or inverted box")
                view.shapes.setdefault(stream_pair(words[1]), []).append(box)
            elif words[0] == "text" and len(words) == 5:
                view.labels.append(Label(stream_pair(words[1]), words[2], to_nm(words[3]), to_nm(words[4])))
            else:
                raise ViewError(f"cannot read '{line.strip()}'")
        except ViewError as error:
            raise ViewError(f"{where}: {error}") from None
    if not views:
        raise ViewError(f"{path} holds no cell")
    return views


def stream_pair(text: str) -> tuple:
    found = re.fullmatch(r"(\d+)/(\d+)", text)
    if not found:
        raise ViewError(f"'{text}' is no layer/datatype")
    return int(found[1]), int(found[2])


def histogram(view: View) -> dict:
    return {layer_key(*where): len(boxes) for where, boxes in sorted(view.shapes.items())}


def label_histogram(view: View) -> dict:
    counts = {}
    for label in view.labels:
        key = layer_key(*label.layer)
        counts[key] = counts.get(key, 0) + 1
    return dict(sorted(counts.items()))


def outline(view: View) -> Box:
    boxes = view.on("prBoundary.boundary")
    if len(boxes) != 1:
        raise ViewError(f"{view.name} has {len(boxes)} prBoundary shapes, not one")
    return boxes[0]


# ============================================================================
# LEF
# ============================================================================

@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)    # (layer, Box), in file order


@dataclass
class Macro:
    name: str
    kind: str = ""
    width: int | None = None
    height: int | None = None
    site: str = ""
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)

    @property
    def size(self) -> Box:
        return Box(0, 0, self.width, self.height)

    def signal_pins(self):
        return [pin for pin in self.pins.values() if pin.use == "SIGNAL"]


@dataclass
class Site:
    name: str
    kind: str = ""
    width: int | None = None
    height: int | None = None


@dataclass
class Lef:
    macros: dict = field(default_factory=dict)
    sites: dict = field(default_factory=dict)


class Tokens:
    def __init__(self, text: str, source: str):
        self.source = source
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in line.split("#", 1)[0].split():
                self.words.append((word, number))
        self.at = 0

    def fail(self, why: str):
        line = self.words[min(self.at, len(self.words) - 1)][1] if self.words else 0
        raise LefError(f"{self.source}:{line}: {why}")

    def next(self) -> str:
        if self.at >= len(self.words):
            self.fail("the file ends early")
        word = self.words[self.at][0]
        self.at += 1
        return word

    def peek(self) -> str | None:
        return self.words[self.at][0] if self.at < len(self.words) else None

    def statement(self) -> list:
        words = []
        while True:
            word = self.next()
            if word == ";":
                return words
            words.append(word)

    def expect(self, word: str):
        found = self.next()
        if found != word:
            self.at -= 1
            self.fail(f"expected '{word}', found '{found}'")

    def number(self, word: str) -> int:
        try:
            return to_nm(word)
        except ViewError as error:
            self.fail(str(error))


def read_lef(path) -> Lef:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror}") from None
    tokens = Tokens(text, path.name)
    lef = Lef()

    while True:
        word = tokens.next()
        if word in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            tokens.statement()
        elif word == "MACRO":
            macro = read_macro(tokens, tokens.next())
            lef.macros[macro.name] = macro
        elif word == "SITE":
            site = read_site(tokens, tokens.next())
            lef.sites[site.name] = site
        elif word == "END":
            tokens.expect("LIBRARY")
            break
        else:
            tokens.at -= 1
            tokens.fail(f"unknown statement '{word}'")
    if tokens.peek() is not None:
        tokens.fail("text after END LIBRARY")
    return lef


def read_size(tokens: Tokens) -> tuple:
    words = tokens.statement()
    if len(words) != 3 or words[1] != "BY":
        tokens.fail("SIZE wants 'width BY height'")
    return tokens.number(words[0]), tokens.number(words[2])


def read_site(tokens: Tokens, name: str) -> Site:
    site = Site(name)
    while True:
        word = tokens.next()
        if word == "CLASS":
            site.kind = " ".join(tokens.statement())
        elif word == "SYMMETRY":
            tokens.statement()
        elif word == "SIZE":
            site.width, site.height = read_size(tokens)
        elif word == "END":
            end_name(tokens, name)
            break
        else:
            tokens.at -= 1
            tokens.fail(f"unknown site statement '{word}'")
    if site.width is None:
        tokens.fail(f"site {name} has no SIZE")
    return site


def read_macro(tokens: Tokens, name: str) -> Macro:
    macro = Macro(name)
    while True:
        word = tokens.next()
        if word == "CLASS":
            macro.kind = " ".join(tokens.statement())
        elif word in ("ORIGIN", "FOREIGN", "SYMMETRY"):
            tokens.statement()
        elif word == "SIZE":
            macro.width, macro.height = read_size(tokens)
        elif word == "SITE":
            words = tokens.statement()
            if len(words) != 1:
                tokens.fail("SITE wants one name")
            macro.site = words[0]
        elif word == "PIN":
            pin = read_pin(tokens, tokens.next())
            if pin.name in macro.pins:
                tokens.fail(f"pin {pin.name} twice")
            macro.pins[pin.name] = pin
        elif word == "OBS":
            macro.obstructions = read_rects(tokens)
        elif word == "END":
            end_name(tokens, name)
            break
        else:
            tokens.at -= 1
            tokens.fail(f"unknown macro statement '{word}'")
    if macro.width is None:
        tokens.fail(f"macro {name} has no SIZE")
    return macro


def read_pin(tokens: Tokens, name: str) -> Pin:
    pin = Pin(name)
    while True:
        word = tokens.next()
        if word == "DIRECTION":
            pin.direction = " ".join(tokens.statement())
        elif word == "USE":
            pin.use = " ".join(tokens.statement())
        elif word == "SHAPE":
            tokens.statement()
        elif word == "PORT":
            pin.rects += read_rects(tokens)
        elif word == "END":
            end_name(tokens, name)
            break
        else:
            tokens.at -= 1
            tokens.fail(f"unknown pin statement '{word}'")
    if not pin.rects:
        tokens.fail(f"pin {name} has no RECT")
    return pin


def read_rects(tokens: Tokens) -> list:
    rects = []
    layer = None
    while True:
        word = tokens.next()
        if word == "LAYER":
            words = tokens.statement()
            if len(words) != 1:
                tokens.fail("LAYER wants one name")
            layer = words[0]
        elif word == "RECT":
            words = tokens.statement()
            if layer is None:
                tokens.fail("RECT before any LAYER")
            if len(words) != 4:
                tokens.fail(f"RECT wants 4 numbers, not {len(words)}")
            x0, y0, x1, y1 = (tokens.number(word) for word in words)
            if x1 <= x0 or y1 <= y0:
                tokens.fail("RECT is empty or inverted")
            rects.append((layer, Box(x0, y0, x1, y1)))
        elif word == "END":
            return rects
        else:
            tokens.at -= 1
            tokens.fail(f"unknown statement '{word}' among rectangles")


def end_name(tokens: Tokens, name: str):
    found = tokens.next()
    if found != name:
        tokens.at -= 1
        tokens.fail(f"END {found} closes {name}")


# ============================================================================
# Checks
# ============================================================================

def uncovered(shapes, rects) -> list:
    rects = list(rects)
    return [shape for shape in shapes if not any(rect.contains(shape) for rect in rects)]


def pin_shape_problems(macro: Macro, view: View) -> list:
    problems = []
    for pin in macro.pins.values():
        for layer, rect in pin.rects:
            if layer not in ROUTING:
                problems.append(f"{pin.name}: a rect on {layer}, which is no routing metal here")
            elif uncovered([rect], view.on(layer + ".drawing")):
                problems.append(f"{pin.name}: the rect {rect} lies on no {layer} shape")
    for pin in macro.signal_pins():
        layer = pin.rects[0][0]
        if layer not in ROUTING:
            continue
        mine = [rect for where, rect in pin.rects if where == layer]
        pads = [box for box in view.on(layer + ".pin") if not uncovered([box], mine)]
        texts = [label for label in view.labels if label.layer == LAYERS[layer + ".text"] and label.text == pin.name]
        if not pads:
            problems.append(f"{pin.name}: no {layer}.pin shape inside the pin")
        elif not any(pad.holds_point(label.x, label.y) for pad in pads for label in texts):
            problems.append(f"{pin.name}: no {layer}.text label '{pin.name}' inside its {layer}.pin shape")
    return problems


def metal_problems(macro: Macro, view: View) -> list:
    problems = []
    for metal in ROUTING:
        rects = [rect for pin in macro.pins.values() for layer, rect in pin.rects if layer == metal]
        rects += [rect for layer, rect in macro.obstructions if layer == metal]
        for shape in uncovered(view.on(metal + ".drawing"), rects):
            problems.append(f"{metal} shape {shape} is in no PIN or OBS rect")
    return problems


def pin_access_problems(macro: Macro, pitch: int = 480, width: int = 200) -> list:
    problems = []
    for pin in macro.signal_pins():
        access = pin.rects[0][1]
        twice_centre = access.x0 + access.x1
        if access.width != width:
            problems.append(f"{pin.name}: access rect {access.width} nm wide, not {width}")
        if twice_centre % (2 * pitch) != 0 or twice_centre < 2 * pitch:
            problems.append(f"{pin.name}: access centre at x {twice_centre / 2} nm, not {pitch} k with k >= 1")
    return problems


# N+ is Activ that pSD does not cover; the least height of it above the
# VSS edge, inside the outline, or None where there is none.
def nplus_clearance(view: View, area: Box | None = None) -> int | None:
    area = area or outline(view)
    activ = [clipped for box in view.on("Activ.drawing") if (clipped := clip(box, area))]
    implant = view.on("pSD.drawing")
    edges = sorted({y for box in activ + implant for y in (box.y0, box.y1)})
    for low, high in zip(edges, edges[1:]):
        across = [(box.x0, box.x1) for box in activ if box.y0 <= low and high <= box.y1]
        covered = [(box.x0, box.x1) for box in implant if box.y0 <= low and high <= box.y1]
        if uncovered_length(across, covered) > 0:
            return low - area.y0
    return None


def clip(box: Box, area: Box) -> Box | None:
    inside = Box(max(box.x0, area.x0), max(box.y0, area.y0), min(box.x1, area.x1), min(box.y1, area.y1))
    return inside if inside.x1 > inside.x0 and inside.y1 > inside.y0 else None


def uncovered_length(spans, covers) -> int:
    total = 0
    for x0, x1 in merged(spans):
        left = x0
        for start, end in merged(covers):
            if end <= left or start >= x1:
                continue
            if start > left:
                total += start - left
            left = max(left, end)
        total += max(0, x1 - left)
    return total


def merged(spans) -> list:
    out = []
    for x0, x1 in sorted(spans):
        if out and x0 <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], x1))
        else:
            out.append((x0, x1))
    return out
