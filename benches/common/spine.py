# ----------------------------------------------------------------------------
# spine.py     P and Pb spines of a column, from the LEF
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from spice import BenchError

# ============================================================================
# Slice template
# ============================================================================

# Change these only with geom/include/ombre/slice.hpp, since
# tests/test_spine.py holds them equal. Values in um.
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.84
TRACKS     = (0.36, 0.77, 1.34, 1.75, 2.16, 2.70, 3.11, 3.52)
ACCESS     = 0.20

# Spine track of each pin
SPINE_PINS = {"Pb": "left", "P": "right"}

# ============================================================================
# Metal2
# ============================================================================

# Kit file ihp-sg13g2-extract.tech, style ngspice, typical variant, which
# gives milliohm a square, aF/um2 and aF/um
EXTRACTION    = "ihp-sg13g2-extract.tech"
SPINE_WIDTH   = 0.26                # um
SHEET         = 0.088               # resist (allm2)/metal2
AREA_CAP      = 18.180e-18          # defaultareacap allm2 metal2
FRINGE_CAP    = 34.798e-18          # defaultperimeter allm2 metal2
OVER_M1_AREA  = 67.225e-18          # defaultoverlap allm2 metal2 allm1 metal1
OVER_M1_SIDE  = 49.543e-18          # defaultsideoverlap allm2 metal2 allm1 metal1
RAIL_SHARE    = 0.44 / ROW_HEIGHT   # rail share of vertical runs
SECTION       = ROW_HEIGHT / 2      # longest RC section

OHM_PER_UM    = SHEET / SPINE_WIDTH
FIELD_PER_UM  = AREA_CAP * SPINE_WIDTH + 2 * FRINGE_CAP
RAIL_PER_UM   = OVER_M1_AREA * SPINE_WIDTH + 2 * OVER_M1_SIDE
ACROSS_PER_UM = (1 - RAIL_SHARE) * FIELD_PER_UM + RAIL_SHARE * RAIL_PER_UM

# Four bit rows each side
BITS = ("u1", "u2", "u3", "u4", "d1", "d2", "d3", "d4")


# ============================================================================
# LEF
# ============================================================================

@dataclass(frozen=True)
class Pin:
    x: float
    y: float


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def numbers(words, refusal: str) -> list:
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(refusal) from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(refusal)
    return values


def on_grid(value: float, step: float) -> bool:
    return abs(value / step - round(value / step)) < 1e-6


# Row cell size
def check_size(path: Path, macro: Macro):
    if macro.width <= 0 or not on_grid(macro.width, SITE_WIDTH):
        raise BenchError(f"{path}: {macro.name} is {macro.width:g} um wide, not whole sites of {SITE_WIDTH:g} um")
    if abs(macro.height - ROW_HEIGHT) > 1e-6:
        raise BenchError(f"{path}: {macro.name} is {macro.height:g} um high, not the row's {ROW_HEIGHT:g} um")


# Spine pin placement
def check_spine_pin(path: Path, macro: Macro, pin: str):
    where = macro.pins[pin]
    track = SITE_WIDTH if SPINE_PINS[pin] == "left" else macro.width - SITE_WIDTH
    if abs(where.x - track) > 1e-6:
        raise BenchError(f"{path}: {macro.name}/{pin} is at x = {where.x:g} um, off its spine track at {track:g} um")
    if not any(abs(where.y - level) < 1e-6 for level in TRACKS):
        raise BenchError(f"{path}: {macro.name}/{pin} is at y = {where.y:g} um, on no Metal2 track of the template")


# Macro size and access squares
def read_macro(path: Path, name: str, pins: tuple = (), row: bool = True) -> Macro:
    text = read_text(path)
    block = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not block:
        raise BenchError(f"{path} holds no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block[1], re.M)
    if not size:
        raise BenchError(f"{path}: {name} has no SIZE")
    macro = Macro(name, *numbers(size.groups(), f"{path}: the SIZE of {name} is not two numbers"))
    if not row:
        if macro.width <= 0 or macro.height <= 0:
            raise BenchError(f"{path}: the SIZE of {name} is not positive")
        return macro
    check_size(path, macro)
    for pin in pins:
        body = re.search(rf"^\s*PIN {re.escape(pin)}\s*$(.*?)^\s*END {re.escape(pin)}\s*$", block[1], re.M | re.S)
        if not body:
            raise BenchError(f"{path}: {name} has no PIN {pin}")
        squares = []
        for rect in re.finditer(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body[1]):
            left, bottom, right, top = numbers(rect.groups(), f"{path}: a RECT of {name}/{pin} is not four numbers")
            if abs(right - left - ACCESS) < 1e-6 and abs(top - bottom - ACCESS) < 1e-6:
                squares.append(Pin(round((left + right) / 2, 4), round((bottom + top) / 2, 4)))
        if len(squares) != 1:
            raise BenchError(f"{path}: {name}/{pin} has {len(squares)} access squares, not 1")
        macro.pins[pin] = squares[0]
        if pin in SPINE_PINS:
            check_spine_pin(path, macro, pin)
    return macro


# ============================================================================
# Runs
# ============================================================================

# Pin height in row k
def pin_height(row: int, local: float) -> float:
    return row * ROW_HEIGHT + (ROW_HEIGHT - local if row % 2 else local)


def bit_row(bit: str) -> int:
    return int(bit[1:]) * (1 if bit[0] == "u" else -1)


# Spine run between nodes
@dataclass(frozen=True)
class Run:
    start: str
    stop: str
    length: float
    across: bool = True


# P jogs once a branch, in the first bit row at that bit's P pin, across the
# padding from the column's right spine track to the bit's own P track. Pb runs
# straight past every bit on the left spine track.
def spine_runs(generator: Macro, bit: Macro) -> list:
    runs = []
    for side in ("u", "d"):
        rows = [f"{side}{index}" for index in range(1, 5)]
        heights = {name: pin_height(bit_row(name), bit.pins["Pb"].y) for name in rows}
        previous, level = "pb0", generator.pins["Pb"].y
        for name in rows:
            runs.append(Run(previous, f"pb_{name}", abs(heights[name] - level)))
            previous, level = f"pb_{name}", heights[name]

        heights = {name: pin_height(bit_row(name), bit.pins["P"].y) for name in rows}
        first = rows[0]
        runs.append(Run("p0", f"p_{side}_corner", abs(heights[first] - generator.pins["P"].y)))
        runs.append(Run(f"p_{side}_corner", f"p_{first}", abs(generator.pins["P"].x - bit.pins["P"].x), across=False))
        previous, level = f"p_{first}", heights[first]
        for name in rows[1:]:
            runs.append(Run(previous, f"p_{name}", abs(heights[name] - level)))
            previous, level = f"p_{name}", heights[name]
    return runs


def per_um(run: Run) -> float:
    return ACROSS_PER_UM if run.across else FIELD_PER_UM


# Pi sections of each run
def spine_lines(runs: list) -> list:
    lines = [f"* spine: {SPINE_WIDTH:g} um Metal2, {OHM_PER_UM:.4g} ohm/um from resist (allm2)/metal2 of {EXTRACTION}",
             f"* {FIELD_PER_UM * 1e18:.4g} aF/um over the field from defaultareacap and defaultperimeter allm2 metal2",
             f"* {RAIL_PER_UM * 1e18:.4g} aF/um over Metal1 from defaultoverlap and defaultsideoverlap allm2 metal2 allm1 metal1",
             f"* {ACROSS_PER_UM * 1e18:.4g} aF/um across the rows, with the rails on {RAIL_SHARE:.3g} of each"]
    for number, run in enumerate(runs):
        if not run.length > 0:
            raise BenchError(f"the spine run from {run.start} to {run.stop} has no length")
        count = max(1, math.ceil(run.length / SECTION - 1e-9))
        resistance = OHM_PER_UM * run.length / count
        capacitance = per_um(run) * run.length / count
        nodes = [run.start] + [f"s{number}_{index}" for index in range(1, count)] + [run.stop]
        for index, (left, right) in enumerate(zip(nodes, nodes[1:])):
            lines.append(f"rs{number}_{index} {left} {right} {resistance:.5g}")
            lines.append(f"cs{number}_{index}a {left} 0 {capacitance / 2:.5g}")
            lines.append(f"cs{number}_{index}b {right} 0 {capacitance / 2:.5g}")
    return lines


# R and C per net
def spine_totals(runs: list) -> dict:
    totals = {}
    for run in runs:
        net = "pb" if run.start.startswith("pb") else "p"
        resistance, capacitance = totals.get(net, (0.0, 0.0))
        totals[net] = (resistance + OHM_PER_UM * run.length, capacitance + per_um(run) * run.length)
    return totals


# Refuse a side other than u or d, since runs are picked by the names of their
# ends and an unknown side would sum to nothing.
def branch_totals(generator: Macro, bit: Macro, side: str) -> dict:
    if side not in ("u", "d"):
        raise BenchError(f"the spine has no branch '{side}', only u and d")
    for macro in (generator, bit):
        missing = [pin for pin in SPINE_PINS if pin not in macro.pins]
        if missing:
            raise BenchError(f"{macro.name} was read without its spine pins {' '.join(missing)}")
    ends = {f"p_{side}_corner"} | {f"{net}_{name}" for net in ("p", "pb") for name in BITS if name[0] == side}
    return spine_totals([run for run in spine_runs(generator, bit) if run.stop in ends])
