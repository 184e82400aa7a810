# ----------------------------------------------------------------------------
# shapes.py     boxes, nanometres and the kit's layer numbers
# ----------------------------------------------------------------------------
from __future__ import annotations

from decimal import Decimal, InvalidOperation
from typing import NamedTuple

# ============================================================================
# Kit layers by stream number
# ============================================================================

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
