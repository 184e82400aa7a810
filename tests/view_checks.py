# ----------------------------------------------------------------------------
# view_checks.py     checks of a cell's LEF against its layout
# ----------------------------------------------------------------------------
from __future__ import annotations

from layout_reader import View, outline
from lef_reader import Macro
from shapes import LAYERS, ROUTING, Box, ViewError

# ============================================================================
# Pins and metal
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


# Metal2 of every net but a spine's keeps the keepout from each side, where
# the spine pins sit on the tracks one site in.
def spine_keepout_problems(macro: Macro, keepout: int, pitch: int = 480) -> list:
    problems = []
    spines = {"left": pitch, "right": macro.width - pitch}
    owners = []
    for pin in macro.signal_pins():
        access = pin.rects[0][1]
        side = next((name for name, x in spines.items() if access.x0 + access.x1 == 2 * x), None)
        owners.append((pin.name, side, [rect for layer, rect in pin.rects if layer == "Metal2"]))
    owners.append(("OBS", None, [rect for layer, rect in macro.obstructions if layer == "Metal2"]))
    for name, side, rects in owners:
        for rect in rects:
            if side != "left" and rect.x0 < keepout:
                problems.append(f"{name}: Metal2 {rect} starts {rect.x0} nm from the left side, less than {keepout}")
            if side != "right" and rect.x1 > macro.width - keepout:
                problems.append(f"{name}: Metal2 {rect} ends {macro.width - rect.x1} nm from the right side, "
                                f"less than {keepout}")
    return problems


# ============================================================================
# N+ clearance
# ============================================================================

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


# The least clearance over the views that hold N+ at all. The slice template
# fixes it, so it is compared exactly; a bound alone passes any lower value.
def least_nplus_clearance(views) -> int:
    found = [clearance for view in views if (clearance := nplus_clearance(view)) is not None]
    if not found:
        raise ViewError("no view holds N+ Activ")
    return min(found)


def nplus_problems(view: View, least: int) -> list:
    clearance = nplus_clearance(view)
    if clearance is not None and clearance < least:
        return [f"N+ Activ starts {clearance} nm above the VSS edge, less than {least} nm"]
    return []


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
