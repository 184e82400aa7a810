# ----------------------------------------------------------------------------
# layout_reader.py     GDS and hand-written shape lists as views
# ----------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from shapes import LAYERS, Box, ViewError, layer_key, to_nm

# ============================================================================
# Views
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
