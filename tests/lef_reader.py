# ----------------------------------------------------------------------------
# lef_reader.py     reader of the LEF that the generators write
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from shapes import Box, ViewError, to_nm


class LefError(ViewError):
    pass


# ============================================================================
# Macros and sites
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


# ============================================================================
# Reader
# ============================================================================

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
