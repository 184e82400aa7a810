#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py     pgen_1 and eight plsdff_1 as one register column
# ----------------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent / "common"))

from spice import (OWN_CORNERS, BenchError, Corner, bench_main, bench_options, bench_parser, bench_setting,  # noqa: E402
                   charge, check_ports, deck, figure, kit_root, pulse_width, pwl, run_deck, step_points,
                   transient)
from clock import Clock                                                   # noqa: E402
from waves import WaveError                                               # noqa: E402

GENERATOR       = "pgen_1"
GENERATOR_PORTS = ["CK", "P", "Pb", "VDD", "VSS"]
BIT             = "plsdff_1"
BIT_PORTS       = ["D", "SI", "SE", "P", "Pb", "Q", "VDD", "VSS"]
KIT_FLOP        = "sg13g2_sdfrbp_1"
KIT_FLOP_PORTS  = ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "VDD", "VSS"]
KIT_NETLIST     = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_LEF         = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
KIT_LIBERTY     = Path("libs.ref") / "sg13g2_stdcell" / "lib"
NETLISTS        = ROOT / "build" / "extracted"
LEF_FOLDER      = ROOT / "lef"

# ============================================================================
# Column
# ============================================================================

# Four bit rows above pgen_1's row and four below, in alternate orientation,
# so a row k above or below is flipped when k is odd.
BITS       = ("u1", "u2", "u3", "u4", "d1", "d2", "d3", "d4")
ROW_HEIGHT = 3.84            # um

# Metal2 of the spine, from the kit's Magic extraction file
# ihp-sg13g2-extract.tech, style ngspice, typical variant: "resist
# (allm2)/metal2 88" in milliohm a square, "defaultareacap allm2 metal2
# 18.180" and "defaultperimeter allm2 metal2 34.798" over the field,
# "defaultoverlap allm2 metal2 allm1 metal1 67.225" and "defaultsideoverlap
# allm2 metal2 allm1 metal1 49.543" over Metal1, in aF/um2 and aF/um.
SPINE_WIDTH   = 0.26                # um
SHEET         = 0.088               # ohm a square
AREA_CAP      = 18.180e-18          # F/um2 over the field
FRINGE_CAP    = 34.798e-18          # F/um an edge over the field
OVER_M1_AREA  = 67.225e-18          # F/um2 over Metal1
OVER_M1_SIDE  = 49.543e-18          # F/um an edge over Metal1
RAIL_SHARE    = 0.44 / ROW_HEIGHT   # the rails' share of a vertical run
SECTION       = ROW_HEIGHT / 2      # longest RC section, two a row

OHM_PER_UM    = SHEET / SPINE_WIDTH
FIELD_PER_UM  = AREA_CAP * SPINE_WIDTH + 2 * FRINGE_CAP
RAIL_PER_UM   = OVER_M1_AREA * SPINE_WIDTH + 2 * OVER_M1_SIDE
ACROSS_PER_UM = (1 - RAIL_SHARE) * FIELD_PER_UM + RAIL_SHARE * RAIL_PER_UM


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def numbers(words, refusal: str) -> list:
    try:
        return [float(word) for word in words]
    except ValueError:
        raise BenchError(refusal) from None


@dataclass(frozen=True)
class Pin:
    x: float
    y: float


@dataclass
class Macro:
    width: float
    height: float
    pins: dict = field(default_factory=dict)


# SIZE and the access square of each named pin, the 0.20 um RECT that lies on
# a spine or pin track
def read_macro(path: Path, name: str, pins: tuple) -> Macro:
    text = read_text(path)
    block = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not block:
        raise BenchError(f"{path} holds no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block[1], re.M)
    if not size:
        raise BenchError(f"{path}: {name} has no SIZE")
    macro = Macro(*numbers(size.groups(), f"{path}: the SIZE of {name} is not a number"))
    for pin in pins:
        body = re.search(rf"^\s*PIN {re.escape(pin)}\s*$(.*?)^\s*END {re.escape(pin)}\s*$", block[1], re.M | re.S)
        if not body:
            raise BenchError(f"{path}: {name} has no PIN {pin}")
        squares = []
        for rect in re.finditer(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body[1]):
            left, bottom, right, top = numbers(rect.groups(), f"{path}: a RECT of {name}/{pin} is not four numbers")
            if abs(right - left - 0.20) < 1e-6 and abs(top - bottom - 0.20) < 1e-6:
                squares.append(Pin(round((left + right) / 2, 4), round((bottom + top) / 2, 4)))
        if len(squares) != 1:
            raise BenchError(f"{path}: {name}/{pin} has {len(squares)} access squares, not 1")
        macro.pins[pin] = squares[0]
    return macro


# y of a bit's pin in row k, the generator's row being 0
def pin_height(row: int, local: float) -> float:
    return row * ROW_HEIGHT + (ROW_HEIGHT - local if row % 2 else local)


def bit_row(bit: str) -> int:
    return int(bit[1:]) * (1 if bit[0] == "u" else -1)


# A run of spine from one node to another, `across` when it runs up or down
# the rows over their rails, else over the field
@dataclass(frozen=True)
class Run:
    start: str
    stop: str
    length: float
    across: bool = True


# The two spines as runs from the generator's pins. Pb runs on the left spine
# track straight past every bit. P leaves pgen_1 on the right spine track of
# the column and jogs in the first bit row of each branch, at the height of
# that bit's P pin, across the padding to the bit's own P track.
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


# Each run becomes equal pi sections no longer than SECTION
def spine_lines(runs: list) -> list:
    lines = [f"* spine: 0.26 um Metal2, {OHM_PER_UM:.4g} ohm/um from resist (allm2)/metal2 of ihp-sg13g2-extract.tech",
             f"* {FIELD_PER_UM * 1e18:.4g} aF/um over the field from defaultareacap and defaultperimeter allm2 metal2",
             f"* {RAIL_PER_UM * 1e18:.4g} aF/um over Metal1 from defaultoverlap and defaultsideoverlap allm2 metal2 allm1 metal1",
             f"* {ACROSS_PER_UM * 1e18:.4g} aF/um across the rows, with the rails on {RAIL_SHARE:.3g} of each"]
    for number, run in enumerate(runs):
        if run.length <= 0:
            raise BenchError(f"the spine run from {run.start} to {run.stop} has no length")
        count = max(1, math.ceil(run.length / SECTION - 1e-9))
        resistance = OHM_PER_UM * run.length / count
        capacitance = (ACROSS_PER_UM if run.across else FIELD_PER_UM) * run.length / count
        nodes = [run.start] + [f"s{number}_{index}" for index in range(1, count)] + [run.stop]
        for index, (left, right) in enumerate(zip(nodes, nodes[1:])):
            lines.append(f"rs{number}_{index} {left} {right} {resistance:.5g}")
            lines.append(f"cs{number}_{index}a {left} 0 {capacitance / 2:.5g}")
            lines.append(f"cs{number}_{index}b {right} 0 {capacitance / 2:.5g}")
    return lines


def spine_totals(runs: list) -> dict:
    totals = {}
    for run in runs:
        net = "pb" if run.start.startswith("pb") else "p"
        resistance, capacitance = totals.get(net, (0.0, 0.0))
        per_um = ACROSS_PER_UM if run.across else FIELD_PER_UM
        totals[net] = (resistance + OHM_PER_UM * run.length, capacitance + per_um * run.length)
    return totals


# ============================================================================
# Clock and data
# ============================================================================

EDGE         = 30e-12    # CK, D and SI, rail to rail
LOAD         = 5e-15     # on each Q
SLOW_EDGE    = 0.75e-9   # the slowest CK transition that the registers' Liberty allows, rail to rail
GROWTH       = 1.10      # setup and hold: CK to Q may grow by 10%
MOVED        = 0.10      # a holding Q that moves this share of VDD is disturbed
ROUND        = 8         # trial points a search round, one bit or kit flop each
RESOLUTION   = 2e-12
LARGEST_STEP = 5e-12     # a 20 ps step moved the write figure by 4 ps at tt


# The slow CK edge needs the settling time of its ramp in each half cycle.
def slow_clock(cycles: int) -> Clock:
    settle = SLOW_EDGE + 1.0e-9
    return Clock(ramp=SLOW_EDGE, high=settle, low=settle, first=SLOW_EDGE / 2 + 0.6e-9, cycles=cycles)


# Two cycles, the first to store the old value and the second to try
def trial_clock() -> Clock:
    return Clock(high=0.9e-9, low=0.9e-9, cycles=2)


def data_points(initial: int, steps: list, vdd: float) -> list:
    return step_points(initial, steps, vdd, EDGE)


# Data a cycle, each cycle's value set at the start of its window
def cycle_points(clock: Clock, values: list, vdd: float) -> list:
    return data_points(values[0], [(clock.window(cycle)[0], value) for cycle, value in enumerate(values)], vdd)


# ============================================================================
# Decks
# ============================================================================

# pgen_1, the bits and the kit's flops each have a supply of their own, and
# CK reaches pgen_1 and the kit's flops from two sources of one waveform, so
# each side's clock charge stands apart.
class Plan:
    def __init__(self, vdd: float, clock: Clock, spine: list):
        self.vdd, self.clock = vdd, clock
        ck = pwl(clock.points(vdd))
        self.lines = [f"vgen vdd_gen 0 {vdd:g}", f"vbit vdd_bit 0 {vdd:g}", f"vkit vdd_kit 0 {vdd:g}",
                      "vlow low 0 0", f"vhigh high 0 {vdd:g}",
                      f"vck ck 0 {ck}", f"vckk ckk 0 {ck}",
                      f"xgen ck p0 pb0 vdd_gen 0 {GENERATOR}"] + spine
        self.probes = ["v(ck)", "i(vgen)", "i(vbit)", "i(vkit)", "i(vck)", "i(vckk)"]

    # SI holds the complement of D, the slower case for a write
    def bit(self, name: str, data: list):
        self.lines += [f"vd_{name} d_{name} 0 {pwl(data)}",
                       f"vsi_{name} si_{name} 0 {pwl([(time, self.vdd - value) for time, value in data])}",
                       f"x{name} d_{name} si_{name} low p_{name} pb_{name} q_{name} vdd_bit 0 {BIT}",
                       f"cq_{name} q_{name} 0 {LOAD:g}"]
        self.probes += [f"v(d_{name})", f"v(p_{name})", f"v(pb_{name})", f"v(q_{name})"]

    # The kit's scan flop with RESET_B high, SCE low and SCD at the complement of D
    def kit_flop(self, name: str, data: list):
        self.lines += [f"vd_{name} d_{name} 0 {pwl(data)}",
                       f"vsi_{name} si_{name} 0 {pwl([(time, self.vdd - value) for time, value in data])}",
                       f"x{name} q_{name} qn_{name} ckk d_{name} high si_{name} low vdd_kit 0 {KIT_FLOP}",
                       f"cq_{name} q_{name} 0 {LOAD:g}"]
        self.probes += [f"v(d_{name})", f"v(q_{name})"]

    def text(self, largest_step: float = LARGEST_STEP) -> str:
        return "\n".join(self.lines) + "\n\n" + transient(self.clock.stop, 1e-12, self.probes, largest_step)


def kit_name(index: int) -> str:
    return f"k{index}"


KITS = tuple(kit_name(index) for index in range(1, len(BITS) + 1))


# ============================================================================
# Readings
# ============================================================================

class Reading:
    def __init__(self, waves, vdd: float, clock: Clock):
        self.waves, self.vdd, self.clock = waves, vdd, clock
        self.half = vdd / 2

    def crossing(self, name: str, edge: str, start: float, stop: float | None = None, level: float | None = None):
        return self.waves.first_crossing(name, self.half if level is None else level, edge, start, stop)

    # The stimulus must have reached the cells: CK crosses mid-rail on every
    # edge that the plan gives, and P rises at every bit in every cycle.
    def check_stimulus(self, bits: tuple = BITS):
        for cycle in range(self.clock.cycles):
            start, stop = self.clock.window(cycle)
            stop = min(stop, self.waves.end)
            if len(self.waves.crossings("v(ck)", self.half, "rise", start, stop)) != 1:
                raise BenchError(f"CK does not rise once in cycle {cycle}; the run did not reach the cells")
            if len(self.waves.crossings("v(ck)", self.half, "fall", start, stop)) != 1:
                raise BenchError(f"CK does not fall once in cycle {cycle}; the run did not reach the cells")
        for bit in bits:
            if not self.waves.crossings(f"v(p_{bit})", self.half, "rise"):
                raise BenchError(f"P never rises at {bit}; the run did not reach the bits")

    def ck_rise(self, cycle: int) -> float:
        start, stop = self.clock.window(cycle)
        when = self.crossing("v(ck)", "rise", start, stop)
        if when is None:
            raise BenchError(f"CK does not rise in cycle {cycle}")
        return when

    def peak(self, name: str, cycle: int) -> float:
        start, stop = self.clock.window(cycle)
        return self.waves.extreme(name, start, min(stop, self.waves.end))[1]

    # Time during which P and Pb sit on the same side of mid-rail in a cycle.
    # Their crossings split the window, and each piece is judged at its middle.
    def same_side(self, bit: str, cycle: int) -> float:
        start, stop = self.clock.window(cycle)
        stop = min(stop, self.waves.end)
        p, pb = f"v(p_{bit})", f"v(pb_{bit})"
        cuts = sorted({start, stop, *self.waves.crossings(p, self.half, "either", start, stop),
                       *self.waves.crossings(pb, self.half, "either", start, stop)})
        total = 0.0
        for left, right in zip(cuts, cuts[1:]):
            middle = (left + right) / 2
            if (self.waves.at(p, middle) > self.half) == (self.waves.at(pb, middle) > self.half):
                total += right - left
        return total

    # P's 50% fall at a bit less Q's 50% crossing towards `new`, or None
    # where either is missing
    def write_lead(self, bit: str, cycle: int, new: int):
        start, stop = self.clock.window(cycle)
        stop = min(stop, self.waves.end)
        p_rise = self.crossing(f"v(p_{bit})", "rise", start, stop)
        p_fall = self.crossing(f"v(p_{bit})", "fall", p_rise, stop) if p_rise is not None else None
        q = self.crossing(f"v(q_{bit})", "rise" if new else "fall", start, stop)
        if p_fall is None or q is None:
            return None
        return p_fall - q

    def q_end(self, name: str, cycle: int) -> float:
        return self.waves.at(f"v(q_{name})", min(self.clock.window(cycle)[1], self.waves.end))

    # Largest move of a holding Q in a cycle from where it stood at the
    # cycle's start, so a bit that missed an earlier write is not counted twice
    def q_move(self, name: str, cycle: int) -> float:
        start, stop = self.clock.window(cycle)
        stood = self.waves.at(f"v(q_{name})", start + EDGE)
        low, high = self.waves.extreme(f"v(q_{name})", start + EDGE, min(stop, self.waves.end))
        return max(stood - low, high - stood)

    def ck_to_q(self, name: str, cycle: int, new: int):
        rise = self.ck_rise(cycle)
        q = self.crossing(f"v(q_{name})", "rise" if new else "fall", rise, self.clock.window(cycle)[1])
        return None if q is None else q - rise

    def charge(self, source: str, start: float, stop: float) -> float:
        return charge(self.waves, f"i({source})", start, stop)


# ============================================================================
# Data patterns
# ============================================================================

# A cycle's values by bit. The first cycle sets every bit, and each later
# cycle is judged against the one before it.
@dataclass(frozen=True)
class Pattern:
    name: str
    values: tuple


def pattern(name: str, ones: set | str) -> Pattern:
    chosen = set(BITS) if ones == "all" else set(ones)
    return Pattern(name, tuple(int(bit in chosen) for bit in BITS))


PATTERNS = (
    pattern("start",           set()),
    pattern("all_write_1",     "all"),
    pattern("all_write_0",     set()),
    pattern("u4_writes_1",     {"u4"}),
    pattern("u4_writes_0",     set()),
    pattern("all_write_1",     "all"),
    pattern("d4_writes_0",     set(BITS) - {"d4"}),
    pattern("d4_writes_1",     "all"),
)


# Figures of one pattern run, each the worst over its cycles and bits
@dataclass
class PatternFigures:
    p_peak: float = math.inf
    overlap: float = 0.0
    write: float = math.inf
    capture: int = 1
    held_move: float = 0.0
    failures: list = field(default_factory=list)
    ck_to_q: dict = field(default_factory=dict)
    kit_ck_to_q: dict = field(default_factory=dict)


# The least, greatest and pass of each row over cycles and bits. A write
# whose P or Q never crosses mid-rail leads by -W, so the row fails.
def judge_patterns(reading: Reading, patterns: tuple, width: float) -> PatternFigures:
    found = PatternFigures()
    vdd = reading.vdd
    for cycle in range(1, len(patterns)):
        before, now = patterns[cycle - 1].values, patterns[cycle].values
        label = patterns[cycle].name
        for index, bit in enumerate(BITS):
            found.p_peak = min(found.p_peak, reading.peak(f"v(p_{bit})", cycle) / vdd)
            found.overlap = max(found.overlap, reading.same_side(bit, cycle))
            new, old = now[index], before[index]
            end = reading.q_end(bit, cycle)
            if new != old:
                lead = reading.write_lead(bit, cycle, new)
                found.write = min(found.write, -width if lead is None else lead)
                if not (end > (1 - MOVED) * vdd if new else end < MOVED * vdd):
                    found.capture = 0
                    found.failures.append(f"{label}: {bit} ends at {end:.3f} V, not at {new}")
                delay = reading.ck_to_q(bit, cycle, new)
                if delay is not None and label.startswith("all_write"):
                    key = "rise" if new else "fall"
                    found.ck_to_q[key] = max(found.ck_to_q.get(key, 0.0), delay)
            else:
                move = reading.q_move(bit, cycle)
                found.held_move = max(found.held_move, move / vdd)
                if move > MOVED * vdd:
                    found.capture = 0
                    found.failures.append(f"{label}: holding {bit} moves {move / vdd:.3f} of VDD")
        for index, kit in enumerate(KITS):
            new, old = now[index], before[index]
            if new != old and label.startswith("all_write"):
                delay = reading.ck_to_q(kit, cycle, new)
                if delay is None:
                    raise BenchError(f"{label}: the kit flop {kit} does not take {new}")
                key = "rise" if new else "fall"
                found.kit_ck_to_q[key] = max(found.kit_ck_to_q.get(key, 0.0), delay)
    found.write /= width
    found.overlap /= width
    return found


# ============================================================================
# Searches
# ============================================================================

class SearchFault(BenchError):
    pass


# Edges between a failing and a passing value of one knob for several
# searches at once, each round one deck. The first round tries both ends of
# each bracket and points between them. Every round keeps the last failing
# point on the way to the passing end and the first point past it, so a point
# that passes below a failing one (the bits sit at different places on the
# spine) cannot shorten the result.
def lockstep(trial, brackets: dict, resolution: float = RESOLUTION, width: int = ROUND, rounds: int = 12) -> dict:
    if resolution <= 0 or width < 3:
        raise SearchFault("a search needs a resolution above zero and at least three points a round")
    brackets = dict(brackets)
    first = True
    for _ in range(rounds):
        open_ = [name for name, (failing, passing) in brackets.items() if first or abs(passing - failing) > resolution]
        if not open_:
            return {name: passing for name, (failing, passing) in brackets.items()}
        points = {}
        for name, (failing, passing) in brackets.items():
            if name not in open_:
                points[name] = [passing] * width
            elif first:
                points[name] = [failing + (passing - failing) * index / (width - 1) for index in range(width)]
            else:
                points[name] = [failing + (passing - failing) * index / (width + 1) for index in range(1, width + 1)]
        outcomes = trial(points)
        for name in open_:
            failing, passing = brackets[name]
            result = outcomes.get(name)
            if result is None or len(result) != width:
                raise SearchFault(f"the trial gave no {width} outcomes for {name}")
            if first and (result[0] or not result[-1]):
                raise SearchFault(f"{name} is not bracketed: {failing:.4g} {'passes' if result[0] else 'fails'} "
                                  f"and {passing:.4g} {'passes' if result[-1] else 'fails'}")
            tried = points[name]
            last_fail = max((index for index, passed in enumerate(result) if not passed), default=-1)
            new_failing = tried[last_fail] if last_fail >= 0 else failing
            new_passing = tried[last_fail + 1] if last_fail + 1 < width else passing
            brackets[name] = (new_failing, new_passing)
        first = False
    if any(abs(passing - failing) > resolution for failing, passing in brackets.values()):
        raise SearchFault(f"no edge within {resolution:.3g} after {rounds} rounds")
    return {name: passing for name, (failing, passing) in brackets.items()}


# ============================================================================
# Bench
# ============================================================================

EDGES = {1: "rise", 0: "fall"}

# Spans of the searches in seconds, failing end first: setup as D's lead
# before CK, hold as the lag after CK at which D returns, D to Q as D's
# arrival after CK. The column's latch is open while P is high, so its D may
# arrive after CK.
SPANS = {
    "setup": {"column": (-0.75e-9, 0.35e-9), "kit": (-0.20e-9, 0.70e-9)},
    "hold":  {"column": (-0.40e-9, 0.70e-9), "kit": (-0.42e-9, 0.68e-9)},
}
DQ_ARRIVALS = {"column": (-0.40e-9, 0.80e-9), "kit": (-0.70e-9, 0.0)}
DQ_ROUNDS   = 3
LATE_DATA   = 0.45e-9    # early data settles this long before the CK rise under test


@dataclass
class Column:
    setting: object
    generator: Macro
    bit: Macro
    width: float
    kit_netlist: Path
    bit_netlist: Path

    def __post_init__(self):
        self.vdd = self.setting.corner.vdd
        self.spine = spine_lines(spine_runs(self.generator, self.bit))
        self.count = 0
        self.numbers = itertools.count(1)

    def run(self, name: str, plan: Plan, bits: tuple = BITS) -> Reading:
        title = f"column {name} at {self.setting.corner.name}"
        self.count += 1
        try:
            waves = run_deck(self.setting, name, deck(self.setting, title, plan.text(), (self.bit_netlist, self.kit_netlist)))
        except WaveError as error:
            raise BenchError(f"{name}: {error}") from None
        reading = Reading(waves, self.vdd, plan.clock)
        reading.check_stimulus(bits)
        return reading

    # -------------------------------------------------------------- patterns

    def patterns(self, slow: bool) -> tuple:
        clock = slow_clock(len(PATTERNS)) if slow else Clock(cycles=len(PATTERNS))
        plan = Plan(self.vdd, clock, self.spine)
        for index, (bit, kit) in enumerate(zip(BITS, KITS)):
            values = [item.values[index] for item in PATTERNS]
            plan.bit(bit, cycle_points(clock, values, self.vdd))
            plan.kit_flop(kit, cycle_points(clock, values, self.vdd))
        reading = self.run("patterns_slow" if slow else "patterns", plan)
        return judge_patterns(reading, PATTERNS, self.width), reading

    # ---------------------------------------------------------------- energy

    # Half the bits start at 1. After two settling cycles each bit's D
    # changes once in four cycles, two bits a cycle, which is 25% activity.
    def energy(self) -> dict:
        settle, measured = 2, 4
        clock = Clock(cycles=settle + measured)
        plan = Plan(self.vdd, clock, self.spine)
        for index, (bit, kit) in enumerate(zip(BITS, KITS)):
            start = int(bit[0] == "d")
            flips = settle + int(bit[1:]) - 1
            values = [start if cycle < flips else 1 - start for cycle in range(clock.cycles)]
            plan.bit(bit, cycle_points(clock, values, self.vdd))
            plan.kit_flop(kit, cycle_points(clock, values, self.vdd))
        reading = self.run("energy", plan)
        start = clock.window(settle)[0] - EDGE
        stop = start + measured * clock.period
        clock_charge = {"column": 0.0, "kit": 0.0}
        for cycle in range(settle, settle + measured):
            rise = clock.rise(cycle) - EDGE
            clock_charge["column"] += reading.charge("vck", rise, clock.fall(cycle) - EDGE)
            clock_charge["kit"] += reading.charge("vckk", rise, clock.fall(cycle) - EDGE)
        for name in BITS + KITS:
            switched = reading.waves.crossings(f"v(q_{name})", reading.half, "either", start, stop)
            if len(switched) != 1:
                raise BenchError(f"energy: Q of {name} switched {len(switched)} times in the window, not once")
        bits = len(BITS) * measured
        generator = reading.charge("vgen", start, stop) * self.vdd
        column = (generator + reading.charge("vbit", start, stop) * self.vdd + clock_charge["column"] * self.vdd) / bits
        kit = (reading.charge("vkit", start, stop) * self.vdd + clock_charge["kit"] * self.vdd) / bits
        return {"energy": column, "kit_energy": kit, "generator_energy": generator / measured,
                "clock_charge": clock_charge["column"] / measured, "kit_clock_charge": clock_charge["kit"] / measured}

    # -------------------------------------------------------------- searches

    # One deck a round: each bit and each kit flop takes its own point. The
    # first cycle stores `old`, and the second tries the points.
    def constraint_trial(self, kind: str, new: int, nominal: dict):
        def trial(points: dict) -> dict:
            clock = trial_clock()
            plan = Plan(self.vdd, clock, self.spine)
            rise = clock.rise(1)
            column = spread(points["column"], len(BITS))
            kit = spread(points["kit"], len(KITS))
            for name, value in list(zip(BITS, column)) + list(zip(KITS, kit)):
                steps = stimulus(kind, rise, value, new)
                data = data_points(1 - new, steps, self.vdd)
                (plan.bit if name in BITS else plan.kit_flop)(name, data)
            reading = self.run(f"{kind}_{EDGES[new]}_{next(self.numbers):03d}", plan)
            outcomes = {}
            for side, names, values in (("column", BITS, column), ("kit", KITS, kit)):
                passed = [taken(reading, name, new, nominal[name]) for name in names]
                outcomes[side] = gather(points[side], values, passed)
            return outcomes
        return trial

    def constraint(self, kind: str, new: int, nominal: dict) -> dict:
        return lockstep(self.constraint_trial(kind, new, nominal), SPANS[kind])

    # D arrivals about CK in a few sweeps, each centred on the best arrival so
    # far. Bits whose D changes while P is high load it, and the column's P
    # can then sag below what any bit needs, so a sweep may take no arrival at
    # all; the least delay over every sweep stands, with the count taken.
    def least_dq(self, new: int) -> dict:
        spans = dict(DQ_ARRIVALS)
        best, taken = {}, {side: [] for side in spans}
        for sweep in range(DQ_ROUNDS):
            clock = trial_clock()
            plan = Plan(self.vdd, clock, self.spine)
            rise = clock.rise(1)
            arrivals = {side: even(*spans[side], len(BITS)) for side in spans}
            for name, arrival in zip(BITS, arrivals["column"]):
                plan.bit(name, data_points(1 - new, [(rise + arrival, new)], self.vdd))
            for name, arrival in zip(KITS, arrivals["kit"]):
                plan.kit_flop(name, data_points(1 - new, [(rise + arrival, new)], self.vdd))
            reading = self.run(f"dq_{EDGES[new]}_{sweep + 1}", plan)
            for names, side in ((BITS, "column"), (KITS, "kit")):
                delays = {}
                for name, arrival in zip(names, arrivals[side]):
                    data = reading.crossing(f"v(d_{name})", EDGES[new], 0.0)
                    output = reading.crossing(f"v(q_{name})", EDGES[new], rise - clock.low / 2)
                    end = reading.q_end(name, 1)
                    kept = end > (1 - MOVED) * self.vdd if new else end < MOVED * self.vdd
                    if data is not None and output is not None and kept and output > data:
                        delays[arrival] = output - data
                taken[side].append(len(delays))
                if delays:
                    arrival = min(delays, key=delays.get)
                    if delays[arrival] < best.get(side, (math.inf, None))[0]:
                        best[side] = (delays[arrival], arrival)
                step = (spans[side][1] - spans[side][0]) / (len(BITS) - 1)
                if side in best:
                    spans[side] = (best[side][1] - step, best[side][1] + step)
        for side in spans:
            if side not in best:
                raise BenchError(f"D to Q: no {side} arrival was taken in {DQ_ROUNDS} sweeps")
        return {side: best[side][0] for side in spans} | {f"{side}_taken": taken[side] for side in spans}


# Trial points spread over the instances; a round with fewer points than
# instances repeats the last, so every bit on the spine stays driven.
def spread(points: list, count: int) -> list:
    if not points or len(points) > count:
        raise SearchFault(f"{len(points)} trial points for {count} instances")
    return list(points) + [points[-1]] * (count - len(points))


def gather(points: list, values: list, passed: list) -> list:
    outcome = {}
    for value, ok in zip(values, passed):
        outcome[value] = outcome.get(value, True) and ok
    return [outcome[value] for value in points]


def even(start: float, stop: float, count: int) -> list:
    step = (stop - start) / (count - 1)
    return [start + index * step for index in range(count)]


# Setup: D takes `new` at `value` before CK. Hold: D takes `new` well before
# CK and returns to the old value `value` after it.
def stimulus(kind: str, rise: float, value: float, new: int) -> list:
    if kind == "setup":
        return [(rise - value, new)]
    if kind == "hold":
        return [(rise - LATE_DATA, new), (rise + value, 1 - new)]
    raise SearchFault(f"no search called {kind}")


# Q took `new` within GROWTH times its nominal CK to Q and ends there
def taken(reading: Reading, name: str, new: int, nominal: float) -> bool:
    delay = reading.ck_to_q(name, 1, new)
    end = reading.q_end(name, 1)
    ends = end > (1 - MOVED) * reading.vdd if new else end < MOVED * reading.vdd
    return delay is not None and delay <= GROWTH * nominal and ends


# ============================================================================
# Area and hold fix
# ============================================================================

TAP       = "slice_tap"
KIT_PLAIN = "sg13g2_dfrbp_1"
DELAY     = "sg13g2_dlygate4sd1_1"


# Nine rows at the column pitch, each closed by two slice_tap cells, over eight bits
def column_area(generator: Macro, bit: Macro, tap: Macro) -> float:
    pitch = max(generator.width, bit.width)
    return 9 * (pitch + 2 * tap.width) * bit.height / len(BITS)


# The least value of the delay tables of one arc of a cell in a Liberty file
def least_delay(path: Path, cell: str, pin: str, related: str) -> float:
    text = read_text(path)
    body = group(text, rf"cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", f"{path}: cell {cell}")
    pin_body = group(body, rf"pin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)", f"{path}: {cell}/{pin}")
    values = []
    for timing in re.finditer(r"timing\s*\(\s*\)\s*\{", pin_body):
        arc = group(pin_body[timing.start():], r"timing\s*\(\s*\)", f"{path}: {cell}/{pin} timing")
        if not re.search(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', arc):
            continue
        for table in ("cell_rise", "cell_fall"):
            found = re.search(rf"{table}\s*\([^)]*\)\s*\{{(.*?)\}}", arc, re.S)
            if not found:
                raise BenchError(f"{path}: {cell}/{pin} from {related} has no {table}")
            table_values = re.search(r"values\s*\((.*?)\)\s*;", found[1], re.S)
            if not table_values:
                raise BenchError(f"{path}: the {table} of {cell}/{pin} has no values")
            values += numbers(re.findall(r"[^\s\",\\]+", table_values[1]),
                              f"{path}: the {table} of {cell}/{pin} holds a value that is not a number")
    if not values:
        raise BenchError(f"{path}: {cell}/{pin} has no arc from {related}")
    return min(values) * 1e-9


# The text between the braces of the first group whose head matches
def group(text: str, head: str, what: str) -> str:
    start = re.search(head + r"\s*\{", text)
    if not start:
        raise BenchError(f"{what} is missing")
    depth, index = 1, start.end()
    while depth and index < len(text):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    if depth:
        raise BenchError(f"{what} does not close")
    return text[start.end():index - 1]


# Kit delay cells that an input fed straight from the kit's plain flop needs
# so that it changes no earlier than the column's hold after CK, each counted
# at its least delay in the kit's Liberty, as the flop's CK to Q is
def hold_fix(hold: float, clock_to_q: float, delay: float) -> int:
    if delay <= 0:
        raise BenchError("a delay cell of no delay fixes no hold")
    return max(0, math.ceil((hold - clock_to_q) / delay - 1e-9))


# ============================================================================
# Main
# ============================================================================

# The skew corners take the pulse width of the corner of their supply and
# temperature, since pgen_1's delay loop and the bit are sized at those.
SAME_SUPPLY = {"sf_1p20V_25C": "typ_1p20V_25C", "fs_1p20V_25C": "typ_1p20V_25C",
               "sf_1p08V_125C": "slow_1p08V_125C", "fs_1p08V_125C": "slow_1p08V_125C"}


# The kit's Liberty of a corner's supply and temperature
def liberty_corner(corner: Corner) -> str:
    names = {(1.20, 25.0): "typ_1p20V_25C", (1.08, 125.0): "slow_1p08V_125C", (1.32, -40.0): "fast_1p32V_m40C"}
    key = (round(corner.vdd, 2), round(corner.temp, 1))
    if key not in names:
        raise BenchError(f"the kit has no Liberty at {corner.vdd:g} V and {corner.temp:g} C")
    return names[key]


def corner_width(name: str) -> float:
    return pulse_width(SAME_SUPPLY.get(name, name))


ROWS = ("patterns", "slow", "energy", "dq", "setup", "hold")


def lef_area(path: Path, name: str) -> float:
    macro = read_macro(path, name, ())
    return macro.width * macro.height


def load_column(setting, bit_netlist: Path, lef_folder: Path) -> Column:
    check_ports(setting.netlist, GENERATOR, GENERATOR_PORTS)
    if not Path(bit_netlist).is_file():
        raise BenchError(f"the netlist {bit_netlist} is missing; run make extracted")
    check_ports(bit_netlist, BIT, BIT_PORTS)
    kit_netlist = kit_root() / KIT_NETLIST
    if not kit_netlist.is_file():
        raise BenchError(f"the kit's netlist {kit_netlist} is missing")
    check_ports(kit_netlist, KIT_FLOP, KIT_FLOP_PORTS)
    generator = read_macro(lef_folder / f"{GENERATOR}.lef", GENERATOR, ("P", "Pb"))
    bit = read_macro(lef_folder / f"{BIT}.lef", BIT, ("P", "Pb"))
    return Column(setting, generator, bit, corner_width(setting.corner.name), kit_netlist, Path(bit_netlist))


def measure(setting, rows, bit_netlist: Path = NETLISTS / f"{BIT}.spice", lef_folder: Path = LEF_FOLDER) -> list:
    column = load_column(setting, bit_netlist, lef_folder)
    found = {"area": column_area(column.generator, column.bit, read_macro(lef_folder / f"{TAP}.lef", TAP, ())),
             "kit_area": lef_area(kit_root() / KIT_LEF, KIT_FLOP)}

    def phase(tasks: dict):
        if not tasks:
            return
        with ThreadPoolExecutor(max_workers=setting.workers) as pool:
            futures = {name: pool.submit(task) for name, task in tasks.items()}
            found.update({name: future.result() for name, future in futures.items()})

    first = {}
    if {"patterns", "setup", "hold"} & set(rows):
        first["patterns"] = lambda: column.patterns(False)
    if "slow" in rows:
        first["slow"] = lambda: column.patterns(True)
    if "energy" in rows:
        first["energy"] = column.energy
    phase(first)

    second = {}
    if "dq" in rows:
        for new, name in EDGES.items():
            second[f"dq_{name}"] = lambda new=new: column.least_dq(new)
    if {"setup", "hold"} & set(rows):
        nominal = nominal_delays(found["patterns"][1])
        for kind in ("setup", "hold"):
            if kind in rows:
                for new, name in EDGES.items():
                    second[f"{kind}_{name}"] = lambda kind=kind, new=new: column.constraint(kind, new, nominal[new])
    phase(second)
    return summary(column, found, rows)


# Each bit's and each kit flop's CK to Q with early data, from the writes of
# all bits in the pattern run, as the nominal of the searches
def nominal_delays(reading: Reading) -> dict:
    nominal = {1: {}, 0: {}}
    cycles = {1: PATTERNS.index(pattern("all_write_1", "all")), 0: 2}
    for new, cycle in cycles.items():
        for name in BITS + KITS:
            delay = reading.ck_to_q(name, cycle, new)
            if delay is None:
                raise BenchError(f"{name} did not take {new} in the pattern run, so it has no nominal CK to Q")
            nominal[new][name] = delay
    return nominal


def summary(column: Column, found: dict, rows) -> list:
    width = column.width
    lines = [figure("pulse_width_w", width * 1e12)]
    judged = [found[name][0] for name in ("patterns", "slow") if name in found]
    if judged:
        lines += [figure("column_p_peak", min(item.p_peak for item in judged)),
                  figure("column_overlap", max(item.overlap for item in judged)),
                  figure("column_write", min(item.write for item in judged)),
                  figure("column_capture", float(min(item.capture for item in judged))),
                  figure("column_held_move", max(item.held_move for item in judged))]
        for name in ("patterns", "slow"):
            if name in found:
                item, tag = found[name][0], "fast_edge" if name == "patterns" else "slow_edge"
                lines += [figure(f"p_peak_{tag}", item.p_peak), figure(f"overlap_{tag}", item.overlap),
                          figure(f"write_{tag}", item.write), figure(f"capture_{tag}", float(item.capture))]
                for failure in item.failures[:8]:
                    print(f"column: {tag}: {failure}", file=sys.stderr)
    if "patterns" in found:
        item = found["patterns"][0]
        for edge in ("rise", "fall"):
            lines += [figure(f"ck_to_q_{edge}", item.ck_to_q[edge] * 1e12),
                      figure(f"kit_ck_to_q_{edge}", item.kit_ck_to_q[edge] * 1e12)]
        lines.append(figure("ck_to_q", max(item.ck_to_q.values()) * 1e12))
    if "energy" in found:
        energy = found["energy"]
        lines += [figure("energy", energy["energy"] * 1e15), figure("kit_energy", energy["kit_energy"] * 1e15),
                  figure("energy_ratio", energy["energy"] / energy["kit_energy"]),
                  figure("generator_energy", energy["generator_energy"] * 1e15),
                  figure("clock_charge", energy["clock_charge"] * 1e15),
                  figure("kit_clock_charge", energy["kit_clock_charge"] * 1e15)]
    if "dq_rise" in found:
        ratios = []
        for edge in ("rise", "fall"):
            best = found[f"dq_{edge}"]
            ratios.append(best["column"] / best["kit"])
            lines += [figure(f"dq_{edge}", best["column"] * 1e12), figure(f"kit_dq_{edge}", best["kit"] * 1e12),
                      figure(f"dq_ratio_{edge}", ratios[-1])]
            lines += [figure(f"dq_{edge}_taken_{index + 1}", float(count)) for index, count in enumerate(best["column_taken"])]
        lines.append(figure("dq_ratio", max(ratios)))
        if "energy" in found:
            lines.append(figure("pdp_ratio", max(ratios) * found["energy"]["energy"] / found["energy"]["kit_energy"]))
    for kind in ("setup", "hold"):
        if f"{kind}_rise" in found:
            for edge in ("rise", "fall"):
                lines += [figure(f"{kind}_{edge}", found[f"{kind}_{edge}"]["column"] * 1e12),
                          figure(f"kit_{kind}_{edge}", found[f"{kind}_{edge}"]["kit"] * 1e12)]
            worse = max(found[f"{kind}_{edge}"]["column"] for edge in ("rise", "fall"))
            lines.append(figure("hold_after_ck" if kind == "hold" else "setup", worse * 1e12))
    lines += [figure("area", found["area"]), figure("kit_area", found["kit_area"]),
              figure("area_ratio", found["area"] / found["kit_area"])]
    if "hold_rise" in found:
        liberty = kit_root() / KIT_LIBERTY / f"sg13g2_stdcell_{liberty_corner(column.setting.corner)}.lib"
        clock_to_q = least_delay(liberty, KIT_PLAIN, "Q", "CLK")
        delay = least_delay(liberty, DELAY, "X", "A")
        hold = max(found[f"hold_{edge}"]["column"] for edge in ("rise", "fall"))
        lines += [figure("kit_least_ck_to_q", clock_to_q * 1e12), figure("delay_cell", delay * 1e12),
                  figure("hold_fix", float(hold_fix(hold, clock_to_q, delay)))]
    lines.append(figure("runs", float(column.count)))
    return lines


def arguments(argv):
    parser = bench_parser(f"{GENERATOR} and eight {BIT} as a register column beside {KIT_FLOP}.", ROWS)
    parser.add_argument("--bit-netlist", default=str(NETLISTS / f"{BIT}.spice"), help=f"extracted {BIT}")
    return bench_options(parser, argv, ROWS)


def main(argv=None) -> int:
    options, rows = arguments(sys.argv[1:] if argv is None else argv)
    return bench_main(lambda: measure(bench_setting(options), rows, Path(options.bit_netlist)), (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
