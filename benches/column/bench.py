#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py     pgen_1 and eight plsdff_1 as one register column
# ----------------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent / "common"))

from spice import (OWN_CORNERS, BenchError, Corner, bench_main, bench_options, bench_parser, bench_setting,  # noqa: E402
                   cards, charge, check_ports, deck, figure, kit_root, pulse_width, pwl, run_deck, step_points,
                   transient)
from clock import Clock                                                   # noqa: E402
from search import SearchError, edge                                     # noqa: E402
from spine import BITS, Macro, read_macro, read_text, numbers, spine_lines, spine_runs  # noqa: E402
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

STORAGE         = ("n1", "n2")

KITS  = tuple(f"k{index}" for index in range(1, len(BITS) + 1))
EDGES = {1: "rise", 0: "fall"}

# ============================================================================
# Stimulus and limits
# ============================================================================

EDGE         = 30e-12    # CK, D and SI, rail to rail
LOAD         = 5e-15     # on each Q
SLOW_EDGE    = 0.75e-9   # the slowest CK transition that the registers' Liberty allows, rail to rail
GROWTH       = 1.10      # setup and hold: CK to Q may grow by 10%
MOVED        = 0.10      # a holding Q that moves this share of VDD is disturbed
RESOLUTION   = 2e-12
LARGEST_STEP = 5e-12     # a 20 ps step moved the write figure by 4 ps at tt
KIT_POINTS   = 3         # kit flops a search deck, each at a point of its own

# Search spans, failing end first
# The column's latch is open while P is high, so its D may change after CK.
# Each column span is 2^k resolutions wide, so bisection ends on the
# resolution, and a failing end that passes moves out by the span's width
# as far as the widest end.
COLUMN_SPANS = {("setup", 1): (-0.162e-9, 0.350e-9), ("setup", 0): (-0.674e-9, 0.350e-9),
                ("hold", 1):  (0.188e-9, 0.700e-9),  ("hold", 0):  (0.188e-9, 0.700e-9)}
WIDEST       = {"setup": -0.674e-9, "hold": -0.324e-9}
KIT_SPANS    = {"setup": (-0.20e-9, 0.70e-9), "hold": (-0.42e-9, 0.68e-9)}
LATE_DATA = 0.45e-9      # early data of a hold trial settles this long before CK

# D-to-Q sweep above the setup lead
DQ_STEP   = 8e-12
DQ_LEADS  = 2
DQ_MORE   = 4

# Kit D-to-Q sweeps, coarse and fine
KIT_DQ_COARSE = (-20e-12, 60e-12, 10e-12)
KIT_DQ_FINE   = (10e-12, 2e-12)


# Pattern cycles on the 30 ps edge. P falls and Q settles within 0.7 ns of
# CK at ss.
def pattern_clock(cycles: int) -> Clock:
    return Clock(high=0.7e-9, low=0.7e-9, cycles=cycles)


# Slow CK edge, flat for 1 ns after each ramp. A flat time of 0.5 ns let the
# bits at tt finish a write of 1 about 0.5 ns after P fell, which the longer
# high time does not, so the shorter cycle is not used.
def slow_clock(cycles: int) -> Clock:
    settle = SLOW_EDGE + 1.0e-9
    return Clock(ramp=SLOW_EDGE, high=settle, low=settle, first=SLOW_EDGE / 2 + 0.6e-9, cycles=cycles)


# Kit trial: a short first cycle stores the old value.
def trial_clock() -> Clock:
    return Clock(high=0.65e-9, low=0.65e-9, first=0.2e-9, cycles=2)


# Column trial: each bit starts from the old value by .ic, so one CK edge
# serves, late enough for early data to move after the run starts.
def column_trial_clock() -> Clock:
    return Clock(high=0.65e-9, low=0.65e-9, first=0.55e-9, cycles=1)


def data_points(initial: int, steps: list, vdd: float) -> list:
    return step_points(initial, steps, vdd, EDGE)


# ============================================================================
# Decks
# ============================================================================

# Each side draws from a supply of its own, so its energy stands apart.
class Plan:
    def __init__(self, vdd: float, clock: Clock, spine: list | None = None):
        self.vdd, self.clock = vdd, clock
        ck = pwl(clock.points(vdd))
        self.lines = [f"vlow low 0 0", f"vhigh high 0 {vdd:g}"]
        self.probes = []
        if spine is not None:
            self.lines += [f"vgen vdd_gen 0 {vdd:g}", f"vbit vdd_bit 0 {vdd:g}", f"vck ck 0 {ck}",
                           f"xgen ck p0 pb0 vdd_gen 0 {GENERATOR}"] + spine
            self.probes += ["v(ck)", "i(vgen)", "i(vbit)", "i(vck)"]
        else:
            self.lines += [f"vkit vdd_kit 0 {vdd:g}", f"vck ck 0 {ck}"]
            self.probes += ["v(ck)", "i(vkit)", "i(vck)"]

    # SI holds the complement of D, the slower write
    def bit(self, name: str, data: list):
        ports = {"D": f"d_{name}", "SI": f"si_{name}", "SE": "low", "P": f"p_{name}", "Pb": f"pb_{name}",
                 "Q": f"q_{name}", "VDD": "vdd_bit", "VSS": "0"}
        self.lines += [f"vd_{name} d_{name} 0 {pwl(data)}",
                       f"vsi_{name} si_{name} 0 {pwl([(time, self.vdd - value) for time, value in data])}",
                       f"x{name} {' '.join(ports[port] for port in BIT_PORTS)} {BIT}",
                       f"cq_{name} q_{name} 0 {LOAD:g}"]
        self.probes += [f"v(d_{name})", f"v(p_{name})", f"v(pb_{name})", f"v(q_{name})"]

    # Old value on the latch nodes n1 and n2 and on Q
    def store(self, name: str, value: int):
        n1 = (1 - value) * self.vdd
        self.lines.append(f".ic v(x{name}.n1)={n1:g} v(x{name}.n2)={self.vdd - n1:g} v(q_{name})={self.vdd - n1:g}")

    # Kit flop, reset off, scan off
    def kit_flop(self, name: str, data: list):
        ports = {"Q": f"q_{name}", "Q_N": f"qn_{name}", "CLK": "ck", "D": f"d_{name}", "RESET_B": "high",
                 "SCD": f"si_{name}", "SCE": "low", "VDD": "vdd_kit", "VSS": "0"}
        self.lines += [f"vd_{name} d_{name} 0 {pwl(data)}",
                       f"vsi_{name} si_{name} 0 {pwl([(time, self.vdd - value) for time, value in data])}",
                       f"x{name} {' '.join(ports[port] for port in KIT_FLOP_PORTS)} {KIT_FLOP}",
                       f"cq_{name} q_{name} 0 {LOAD:g}"]
        self.probes += [f"v(d_{name})", f"v(q_{name})"]

    def text(self, largest_step: float = LARGEST_STEP) -> str:
        return "\n".join(self.lines) + "\n\n" + transient(self.clock.stop, 1e-12, self.probes, largest_step)


# ============================================================================
# Readings
# ============================================================================

class Reading:
    def __init__(self, waves, vdd: float, clock: Clock):
        self.waves, self.vdd, self.clock = waves, vdd, clock
        self.half = vdd / 2

    def crossing(self, name: str, edge: str, start: float, stop: float | None = None, level: float | None = None):
        return self.waves.first_crossing(name, self.half if level is None else level, edge, start, stop)

    # Stimulus reached the cells
    def check_stimulus(self, bits: tuple = BITS):
        for cycle in range(self.clock.cycles):
            start, stop = self.clock.window(cycle)
            stop = min(stop, self.waves.end)
            for sense in ("rise", "fall"):
                if len(self.waves.crossings("v(ck)", self.half, sense, start, stop)) != 1:
                    raise BenchError(f"CK does not {sense} once in cycle {cycle}; the run did not reach the cells")
        for bit in bits:
            if not self.waves.crossings(f"v(p_{bit})", self.half, "rise"):
                raise BenchError(f"P never rises at {bit}; the run did not reach the bits")

    # The last cycle of a trial deck is the one under test.
    @property
    def trial(self) -> int:
        return self.clock.cycles - 1

    def ck_rise(self, cycle: int) -> float:
        start, stop = self.clock.window(cycle)
        when = self.crossing("v(ck)", "rise", start, stop)
        if when is None:
            raise BenchError(f"CK does not rise in cycle {cycle}")
        return when

    def peak(self, name: str, cycle: int) -> float:
        start, stop = self.clock.window(cycle)
        return self.waves.extreme(name, start, min(stop, self.waves.end))[1]

    # P and Pb on one side of mid-rail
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

    # P's fall less Q's crossing
    def write_lead(self, bit: str, cycle: int, new: int):
        start, stop = self.clock.window(cycle)
        stop = min(stop, self.waves.end)
        p_rise = self.crossing(f"v(p_{bit})", "rise", start, stop)
        p_fall = self.crossing(f"v(p_{bit})", "fall", p_rise, stop) if p_rise is not None else None
        q = self.crossing(f"v(q_{bit})", EDGES[new], start, stop)
        if p_fall is None or q is None:
            return None
        return p_fall - q

    def q_end(self, name: str, cycle: int) -> float:
        return self.waves.at(f"v(q_{name})", min(self.clock.window(cycle)[1], self.waves.end))

    def q_ends_at(self, name: str, cycle: int, new: int) -> bool:
        end = self.q_end(name, cycle)
        return end > (1 - MOVED) * self.vdd if new else end < MOVED * self.vdd

    # Move of a holding Q
    def q_move(self, name: str, cycle: int) -> float:
        start, stop = self.clock.window(cycle)
        stood = self.waves.at(f"v(q_{name})", start + EDGE)
        low, high = self.waves.extreme(f"v(q_{name})", start + EDGE, min(stop, self.waves.end))
        return max(stood - low, high - stood)

    def ck_to_q(self, name: str, cycle: int, new: int):
        rise = self.ck_rise(cycle)
        q = self.crossing(f"v(q_{name})", EDGES[new], rise, self.clock.window(cycle)[1])
        return None if q is None else q - rise

    # A trial deck moves D once, and may move it before the window of the
    # cycle under test, so D's crossing is looked for from the start.
    def d_to_q(self, name: str, cycle: int, new: int):
        data = self.crossing(f"v(d_{name})", EDGES[new], 0.0)
        if data is None:
            return None
        output = self.crossing(f"v(q_{name})", EDGES[new], data)
        if output is None or not self.q_ends_at(name, cycle, new):
            return None
        return output - data

    def charge(self, source: str, start: float, stop: float) -> float:
        return charge(self.waves, f"i({source})", start, stop)


# Taken within the growth
def taken(reading: Reading, name: str, new: int, nominal: float) -> bool:
    delay = reading.ck_to_q(name, reading.trial, new)
    return delay is not None and delay <= GROWTH * nominal and reading.q_ends_at(name, reading.trial, new)


# ============================================================================
# Data patterns
# ============================================================================

# A cycle's values by bit, judged against the cycle before
@dataclass(frozen=True)
class Pattern:
    name: str
    values: tuple
    late: bool = False


def pattern(name: str, ones: set | str, late: bool = False) -> Pattern:
    chosen = set(BITS) if ones == "all" else set(ones)
    return Pattern(name, tuple(int(bit in chosen) for bit in BITS), late)


PATTERNS = (
    pattern("start",           set()),
    pattern("all_write_1",     "all"),
    pattern("d4_writes_0",     set(BITS) - {"d4"}),
    pattern("d4_writes_1",     "all"),
    pattern("all_write_0",     set()),
    pattern("u4_writes_1",     {"u4"}),
    pattern("u4_writes_0",     set()),
    pattern("late_write_1",    "all", late=True),
    pattern("late_write_0",    set(), late=True),
)


# A late cycle moves D at the setup lead of its edge, any other at the
# start of its window.
def pattern_points(clock: Clock, patterns: tuple, index: int, setup: dict, vdd: float) -> list:
    steps = []
    for cycle, item in enumerate(patterns):
        value = item.values[index]
        when = clock.rise(cycle) - setup[value] if item.late else clock.window(cycle)[0]
        steps.append((when, value))
    return data_points(patterns[0].values[index], steps, vdd)


# Worst figures of a pattern run
@dataclass
class PatternFigures:
    p_peak: float = math.inf
    overlap: float = 0.0
    write: float = math.inf
    capture: int = 1
    held_move: float = 0.0
    late_p_peak: float = math.inf
    late_overlap: float = 0.0
    late_write: float = math.inf
    late_capture: int = 1
    failures: list = field(default_factory=list)
    ck_to_q: dict = field(default_factory=dict)


# A write whose P or Q never crosses mid-rail counts as -W.
def judge_patterns(reading: Reading, patterns: tuple, width: float) -> PatternFigures:
    found = PatternFigures()
    vdd = reading.vdd
    for cycle in range(1, len(patterns)):
        before, now = patterns[cycle - 1].values, patterns[cycle].values
        item = patterns[cycle]
        peak, overlap, write, capture = math.inf, 0.0, math.inf, 1
        for index, bit in enumerate(BITS):
            peak = min(peak, reading.peak(f"v(p_{bit})", cycle) / vdd)
            overlap = max(overlap, reading.same_side(bit, cycle) / width)
            new, old = now[index], before[index]
            if new != old:
                lead = reading.write_lead(bit, cycle, new)
                write = min(write, -1.0 if lead is None else lead / width)
                if not reading.q_ends_at(bit, cycle, new):
                    capture = 0
                    found.failures.append(f"{item.name}: {bit} ends at {reading.q_end(bit, cycle):.3f} V, not at {new}")
                delay = reading.ck_to_q(bit, cycle, new)
                if delay is not None and item.name.startswith("all_write"):
                    found.ck_to_q[EDGES[new]] = max(found.ck_to_q.get(EDGES[new], 0.0), delay)
            else:
                move = reading.q_move(bit, cycle)
                found.held_move = max(found.held_move, move / vdd)
                if move > MOVED * vdd:
                    capture = 0
                    found.failures.append(f"{item.name}: holding {bit} moves {move / vdd:.3f} of VDD")
        found.p_peak, found.overlap = min(found.p_peak, peak), max(found.overlap, overlap)
        found.write, found.capture = min(found.write, write), min(found.capture, capture)
        if item.late:
            found.late_p_peak, found.late_overlap = min(found.late_p_peak, peak), max(found.late_overlap, overlap)
            found.late_write, found.late_capture = min(found.late_write, write), min(found.late_capture, capture)
    return found


# ============================================================================
# Area and hold fix
# ============================================================================

TAP       = "slice_tap"
KIT_PLAIN = "sg13g2_dfrbp_1"
DELAY     = "sg13g2_dlygate4sd1_1"


# Nine rows with their taps, over eight bits
def column_area(generator: Macro, bit: Macro, tap: Macro) -> float:
    pitch = max(generator.width, bit.width)
    return 9 * (pitch + 2 * tap.width) * bit.height / len(BITS)


# Least delay of a Liberty arc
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


# Body of a Liberty group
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


# Kit delay cells after the kit's plain flop
def hold_fix(hold: float, clock_to_q: float, delay: float) -> int:
    if delay <= 0:
        raise BenchError("a delay cell of no delay fixes no hold")
    return max(0, math.ceil((hold - clock_to_q) / delay - 1e-9))


# ============================================================================
# Searches
# ============================================================================

# Data of one trial point
def stimulus(kind: str, rise: float, value: float, new: int) -> list:
    if kind == "setup":
        return [(rise - value, new)]
    if kind == "hold":
        return [(rise - LATE_DATA, new), (rise + value, 1 - new)]
    raise BenchError(f"no search called {kind}")


def frange(start: float, stop: float, step: float) -> list:
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


# Least D to Q over taken trials
def least(trials: dict, what: str) -> tuple:
    taken = {point: delay for point, delay in trials.items() if delay is not None}
    if not taken:
        raise BenchError(f"{what}: no D arrival was taken")
    point = min(taken, key=taken.get)
    return taken[point], point


# ============================================================================
# Bench
# ============================================================================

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
        self.slots = threading.BoundedSemaphore(max(1, self.setting.workers))
        self.lock = threading.Lock()
        self.count = 0
        self.dq_trials = {1: {}, 0: {}}

    # One worker slot a deck
    def run(self, name: str, plan: Plan, kit: bool = False) -> Reading:
        title = f"column {name} at {self.setting.corner.name}"
        includes = (self.kit_netlist,) if kit else (self.bit_netlist,)
        with self.lock:
            self.count += 1
        with self.slots:
            try:
                waves = run_deck(self.setting, name, deck(self.setting, title, plan.text(), includes))
            except WaveError as error:
                raise BenchError(f"{name}: {error}") from None
        reading = Reading(waves, self.vdd, plan.clock)
        reading.check_stimulus(() if kit else BITS)
        return reading

    def column_plan(self, clock: Clock) -> Plan:
        return Plan(self.vdd, clock, self.spine)

    def kit_plan(self, clock: Clock) -> Plan:
        return Plan(self.vdd, clock)

    # -------------------------------------------------------------- patterns

    def patterns(self, slow: bool, setup: dict) -> PatternFigures:
        clock = slow_clock(len(PATTERNS)) if slow else pattern_clock(len(PATTERNS))
        plan = self.column_plan(clock)
        for index, bit in enumerate(BITS):
            plan.bit(bit, pattern_points(clock, PATTERNS, index, setup, self.vdd))
        reading = self.run("patterns_slow" if slow else "patterns", plan)
        return judge_patterns(reading, PATTERNS, self.width)

    # ---------------------------------------------------------------- energy

    # 25% activity, two bits a cycle
    def energy(self, kit: bool) -> dict:
        settle, measured = 2, 4
        clock = Clock(cycles=settle + measured)
        plan = self.kit_plan(clock) if kit else self.column_plan(clock)
        names = KITS if kit else BITS
        for name, bit in zip(names, BITS):
            start = int(bit[0] == "d")
            flips = settle + int(bit[1:]) - 1
            values = [start if cycle < flips else 1 - start for cycle in range(clock.cycles)]
            steps = [(clock.window(cycle)[0], value) for cycle, value in enumerate(values)]
            (plan.kit_flop if kit else plan.bit)(name, data_points(values[0], steps, self.vdd))
        reading = self.run("energy_kit" if kit else "energy", plan, kit)
        start = clock.window(settle)[0] - EDGE
        stop = start + measured * clock.period
        clock_charge = sum(reading.charge("vck", clock.rise(cycle) - EDGE, clock.fall(cycle) - EDGE)
                           for cycle in range(settle, settle + measured))
        for name in names:
            switched = reading.waves.crossings(f"v(q_{name})", reading.half, "either", start, stop)
            if len(switched) != 1:
                raise BenchError(f"energy: Q of {name} switched {len(switched)} times in the window, not once")
        supplies = ("vkit",) if kit else ("vgen", "vbit")
        drawn = {source: reading.charge(source, start, stop) * self.vdd for source in supplies}
        return energy_sum(drawn, clock_charge * self.vdd, len(names) * measured, measured)

    # ------------------------------------------------------------- searches

    # One deck a point, all eight bits at it
    def column_trial(self, kind: str, new: int, points: list) -> list:
        clock = column_trial_clock()
        rise = clock.rise(clock.cycles - 1)

        def one(value: float) -> Reading:
            plan = self.column_plan(clock)
            for name in BITS:
                plan.bit(name, data_points(1 - new, stimulus(kind, rise, value, new), self.vdd))
                plan.store(name, 1 - new)
            label = f"{kind}_{EDGES[new]}_{value * 1e12:+.3f}ps"
            return self.run(label, plan)

        if len(points) == 1:
            return [one(points[0])]
        with ThreadPoolExecutor(max_workers=len(points)) as pool:
            return list(pool.map(one, points))

    # Nothing ties the kit's flops to each other, so each flop of a deck may
    # take a point of its own, unlike the column's bits on one spine.
    def kit_trial(self, kind: str, new: int, points: list, tag: str) -> Reading:
        clock = trial_clock()
        rise = clock.rise(1)
        plan = self.kit_plan(clock)
        for index, value in enumerate(points):
            plan.kit_flop(f"k{index}", data_points(1 - new, stimulus(kind, rise, value, new), self.vdd))
        return self.run(f"kit_{kind}_{EDGES[new]}_{tag}", plan, kit=True)

    # The passing end of the span gives each instance its nominal CK to Q,
    # so the growth is judged against a deck of the same kind.
    def search(self, kind: str, new: int, side: str) -> dict:
        counter = itertools.count(1)
        state, memo = {}, {}

        def column_outcomes(points: list) -> list:
            readings = self.column_trial(kind, new, points)
            if "nominal" not in state:
                state["nominal"] = self.nominal(readings[points.index(passing)], BITS, new, f"{kind} {EDGES[new]}")
            outcomes = []
            for value, reading in zip(points, readings):
                if kind == "setup":
                    self.record_dq(new, value, reading)
                outcomes.append(all(taken(reading, name, new, state["nominal"][name]) for name in BITS))
            return outcomes

        def kit_outcomes(points: list) -> list:
            reading = self.kit_trial(kind, new, points, f"{next(counter):02d}")
            names = tuple(f"k{index}" for index in range(len(points)))
            if "nominal" not in state:
                nominal = self.nominal(reading, (names[points.index(passing)],), new, f"kit {kind} {EDGES[new]}")
                state["nominal"] = list(nominal.values())[0]
            return [taken(reading, name, new, state["nominal"]) for name in names]

        # Each point runs once
        def trial(points: list) -> list:
            fresh = [point for point in points if point not in memo]
            if fresh:
                memo.update(zip(fresh, (column_outcomes if side == "column" else kit_outcomes)(fresh)))
            return [memo[point] for point in points]

        if side == "column":
            failing, passing = COLUMN_SPANS[(kind, new)]
            while trial([failing, passing])[0] and failing > WIDEST[kind]:
                failing = max(failing - (passing - failing), WIDEST[kind])
        else:
            failing, passing = KIT_SPANS[kind]
        try:
            found = edge(trial, failing, passing, RESOLUTION, 1 if side == "column" else KIT_POINTS)
        except SearchError as error:
            raise BenchError(f"{side} {kind} {EDGES[new]}: {error}") from None
        return {"value": found, "nominal": state["nominal"], "decks": len(memo) if side == "column" else next(counter) - 1}

    def nominal(self, reading: Reading, names: tuple, new: int, what: str) -> dict:
        found = {}
        for name in names:
            delay = reading.ck_to_q(name, reading.trial, new)
            if delay is None or not reading.q_ends_at(name, reading.trial, new):
                raise BenchError(f"{what}: {name} does not take {new} at the passing end of the span")
            found[name] = delay
        return found

    # Slowest bit of a trial
    def record_dq(self, new: int, lead: float, reading: Reading):
        delays = [reading.d_to_q(name, reading.trial, new) for name in BITS]
        with self.lock:
            self.dq_trials[new][lead] = None if None in delays else max(delays)

    # ------------------------------------------------------------------ D to Q

    # Goes on while the last lead is the least
    def least_dq(self, new: int, setup: float) -> dict:
        leads = [setup + DQ_STEP * index for index in range(1, DQ_LEADS + 1)]
        for _ in range(DQ_MORE + 1):
            tried = [lead for lead in leads if lead not in self.dq_trials[new]]
            for lead, reading in zip(tried, self.column_trial("setup", new, tried)):
                self.record_dq(new, lead, reading)
            sweep = {lead: self.dq_trials[new][lead] for lead in leads}
            if all(delay is None for delay in sweep.values()):
                raise BenchError(f"column D to Q {EDGES[new]}: no lead of the sweep from "
                                 f"{leads[0] * 1e12:.1f} ps was taken")
            delay, lead = least(self.dq_trials[new], f"column D to Q {EDGES[new]}")
            if lead < leads[-1]:
                return {"value": delay, "lead": lead, "taken": sum(value is not None for value in self.dq_trials[new].values())}
            leads = [leads[-1] + DQ_STEP * index for index in range(1, DQ_LEADS + 1)]
        raise BenchError(f"column D to Q {EDGES[new]}: still falling at a lead of {leads[0] * 1e12:.1f} ps")

    def kit_dq_sweep(self, new: int, leads: list, tag: str) -> dict:
        reading = self.kit_trial("setup", new, leads, tag)
        return {lead: reading.d_to_q(f"k{index}", reading.trial, new) for index, lead in enumerate(leads)}

    def kit_least_dq(self, new: int, setup: float) -> dict:
        low, high, step = KIT_DQ_COARSE
        coarse = self.kit_dq_sweep(new, frange(setup + low, setup + high, step), "dq_coarse")
        _, best = least(coarse, f"kit D to Q {EDGES[new]}, coarse sweep")
        reach, step = KIT_DQ_FINE
        fine = self.kit_dq_sweep(new, frange(best - reach, best + reach, step), "dq_fine")
        delay, lead = least(fine, f"kit D to Q {EDGES[new]}, fine sweep")
        return {"value": delay, "lead": lead}


# Energy a bit
def energy_sum(drawn: dict, clock_energy: float, bit_cycles: int, cycles: int) -> dict:
    if bit_cycles <= 0 or cycles <= 0:
        raise BenchError("an energy window holds no bit cycle")
    found = {"energy": (sum(drawn.values()) + clock_energy) / bit_cycles, "clock_charge": clock_energy / cycles}
    if "vgen" in drawn:
        found["generator_energy"] = drawn["vgen"] / cycles
    return found


# ============================================================================
# Main
# ============================================================================

# The skew corners take the pulse width of their supply's corner, where
# pgen_1's delay loop and the bit were sized.
SAME_SUPPLY = {"sf_1p20V_25C": "typ_1p20V_25C", "fs_1p20V_25C": "typ_1p20V_25C",
               "sf_1p08V_125C": "slow_1p08V_125C", "fs_1p08V_125C": "slow_1p08V_125C"}


# Kit Liberty of a corner
def liberty_corner(corner: Corner) -> str:
    names = {(1.20, 25.0): "typ_1p20V_25C", (1.08, 125.0): "slow_1p08V_125C", (1.32, -40.0): "fast_1p32V_m40C"}
    key = (round(corner.vdd, 2), round(corner.temp, 1))
    if key not in names:
        raise BenchError(f"the kit has no Liberty at {corner.vdd:g} V and {corner.temp:g} C")
    return names[key]


def corner_width(name: str) -> float:
    return pulse_width(SAME_SUPPLY.get(name, name))


ROWS = ("patterns", "slow", "energy", "dq", "setup", "hold")

# Rows that a row needs first
NEEDS = {"patterns": {"setup"}, "slow": {"setup"}, "dq": {"setup"}}


def lef_area(path: Path, name: str) -> float:
    macro = read_macro(path, name, row=False)
    return macro.width * macro.height


# Nodes that a deck's .ic names inside a subcircuit
def check_nodes(netlist: Path, cell: str, nodes: tuple):
    found, inside = set(), False
    for card in cards(read_text(netlist)):
        words = card.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found.update(word.lower() for word in words[1:])
    missing = [node for node in nodes if node.lower() not in found]
    if missing:
        raise BenchError(f"{netlist}: {cell} has no node {' '.join(missing)}")


# Views and netlists, before any run
def load_column(setting, bit_netlist: Path, lef_folder: Path) -> Column:
    check_ports(setting.netlist, GENERATOR, GENERATOR_PORTS)
    if not Path(bit_netlist).is_file():
        raise BenchError(f"the netlist {bit_netlist} is missing; run make extracted")
    check_ports(bit_netlist, BIT, BIT_PORTS)
    check_nodes(bit_netlist, BIT, STORAGE)
    kit_netlist = kit_root() / KIT_NETLIST
    if not kit_netlist.is_file():
        raise BenchError(f"the kit's netlist {kit_netlist} is missing")
    check_ports(kit_netlist, KIT_FLOP, KIT_FLOP_PORTS)
    generator = read_macro(lef_folder / f"{GENERATOR}.lef", GENERATOR, ("P", "Pb"))
    bit = read_macro(lef_folder / f"{BIT}.lef", BIT, ("P", "Pb"))
    return Column(setting, generator, bit, corner_width(setting.corner.name), kit_netlist, Path(bit_netlist))


def run_phase(tasks: dict, found: dict):
    if not tasks:
        return
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        found.update({name: future.result() for name, future in futures.items()})


def measure(setting, rows, bit_netlist: Path = NETLISTS / f"{BIT}.spice", lef_folder: Path = LEF_FOLDER) -> list:
    column = load_column(setting, bit_netlist, lef_folder)
    found = {"area": column_area(column.generator, column.bit, read_macro(lef_folder / f"{TAP}.lef", TAP)),
             "kit_area": lef_area(kit_root() / KIT_LEF, KIT_FLOP)}
    wanted = set(rows).union(*(NEEDS.get(row, set()) for row in rows))
    ratios = bool({"dq", "energy"} & wanted)

    first = {}
    for kind in ("setup", "hold"):
        if kind in wanted:
            for new, name in EDGES.items():
                first[f"{kind}_{name}"] = lambda kind=kind, new=new: column.search(kind, new, "column")
                if kind == "hold" or ratios:
                    first[f"kit_{kind}_{name}"] = lambda kind=kind, new=new: column.search(kind, new, "kit")
    if "energy" in wanted:
        first["energy"] = lambda: column.energy(False)
        first["kit_energy"] = lambda: column.energy(True)
    run_phase(first, found)

    second = {}
    if "setup" in wanted:
        setup = {new: found[f"setup_{name}"]["value"] for new, name in EDGES.items()}
        if "patterns" in wanted:
            second["patterns"] = lambda: column.patterns(False, setup)
        if "slow" in wanted:
            second["slow"] = lambda: column.patterns(True, setup)
        if "dq" in wanted:
            for new, name in EDGES.items():
                second[f"dq_{name}"] = lambda new=new: column.least_dq(new, setup[new])
                second[f"kit_dq_{name}"] = lambda new=new, name=name: column.kit_least_dq(
                    new, found[f"kit_setup_{name}"]["value"])
    run_phase(second, found)
    return summary(column, found, wanted)


def edge_figure(found: dict, edge_name: str, what: str) -> float:
    if edge_name not in found:
        raise BenchError(f"no bit took {1 if edge_name == 'rise' else 0} in the all_write cycles, so {what} "
                         f"has no {edge_name} figure; P or Pb may not reach the bits")
    return found[edge_name]


def summary(column: Column, found: dict, rows) -> list:
    lines = [figure("pulse_width_w", column.width * 1e12)]
    judged = {tag: found[name] for name, tag in (("patterns", "fast_edge"), ("slow", "slow_edge")) if name in found}
    if judged:
        items = judged.values()
        lines += [figure("column_p_peak", min(item.p_peak for item in items)),
                  figure("column_overlap", max(item.overlap for item in items)),
                  figure("column_write", min(item.write for item in items)),
                  figure("column_capture", float(min(item.capture for item in items))),
                  figure("column_held_move", max(item.held_move for item in items))]
        for tag, item in judged.items():
            lines += [figure(f"p_peak_{tag}", item.p_peak), figure(f"overlap_{tag}", item.overlap),
                      figure(f"write_{tag}", item.write), figure(f"capture_{tag}", float(item.capture)),
                      figure(f"late_p_peak_{tag}", item.late_p_peak), figure(f"late_overlap_{tag}", item.late_overlap),
                      figure(f"late_write_{tag}", item.late_write), figure(f"late_capture_{tag}", float(item.late_capture))]
            for failure in item.failures[:8]:
                print(f"column: {tag}: {failure}", file=sys.stderr)
    if "patterns" in found:
        item = found["patterns"]
        delays = {name: edge_figure(item.ck_to_q, name, "CK to Q") for name in ("rise", "fall")}
        lines += [figure(f"ck_to_q_{name}", delay * 1e12) for name, delay in delays.items()]
        lines.append(figure("ck_to_q", max(delays.values()) * 1e12))
    if "energy" in found:
        energy, kit = found["energy"], found["kit_energy"]
        lines += [figure("energy", energy["energy"] * 1e15), figure("kit_energy", kit["energy"] * 1e15),
                  figure("energy_ratio", energy["energy"] / kit["energy"]),
                  figure("generator_energy", energy["generator_energy"] * 1e15),
                  figure("clock_charge", energy["clock_charge"] * 1e15),
                  figure("kit_clock_charge", kit["clock_charge"] * 1e15)]
    if "dq_rise" in found:
        ratios = []
        for name in ("rise", "fall"):
            column_dq, kit_dq = found[f"dq_{name}"], found[f"kit_dq_{name}"]
            ratios.append(column_dq["value"] / kit_dq["value"])
            lines += [figure(f"dq_{name}", column_dq["value"] * 1e12), figure(f"kit_dq_{name}", kit_dq["value"] * 1e12),
                      figure(f"dq_{name}_lead", column_dq["lead"] * 1e12), figure(f"dq_{name}_taken", float(column_dq["taken"])),
                      figure(f"dq_ratio_{name}", ratios[-1])]
        lines.append(figure("dq_ratio", max(ratios)))
        if "energy" in found:
            lines.append(figure("pdp_ratio", max(ratios) * found["energy"]["energy"] / found["kit_energy"]["energy"]))
    for kind in ("setup", "hold"):
        if f"{kind}_rise" in found and kind in rows:
            for name in ("rise", "fall"):
                lines.append(figure(f"{kind}_{name}", found[f"{kind}_{name}"]["value"] * 1e12))
                if f"kit_{kind}_{name}" in found:
                    lines.append(figure(f"kit_{kind}_{name}", found[f"kit_{kind}_{name}"]["value"] * 1e12))
            worse = max(found[f"{kind}_{name}"]["value"] for name in ("rise", "fall"))
            lines.append(figure("hold_after_ck" if kind == "hold" else "setup", worse * 1e12))
    lines += [figure("area", found["area"]), figure("kit_area", found["kit_area"]),
              figure("area_ratio", found["area"] / found["kit_area"])]
    if "hold_rise" in found:
        liberty = kit_root() / KIT_LIBERTY / f"sg13g2_stdcell_{liberty_corner(column.setting.corner)}.lib"
        clock_to_q = least_delay(liberty, KIT_PLAIN, "Q", "CLK")
        delay = least_delay(liberty, DELAY, "X", "A")
        hold = max(found[f"hold_{name}"]["value"] for name in ("rise", "fall"))
        lines += [figure("kit_least_ck_to_q", clock_to_q * 1e12), figure("delay_cell", delay * 1e12),
                  figure("hold_fix", float(hold_fix(hold, clock_to_q, delay)))]
    lines.append(figure("runs", float(column.count)))
    return lines


def arguments(argv):
    parser = bench_parser(f"{GENERATOR} and eight {BIT} as a register column beside {KIT_FLOP}.", ROWS,
                          "; patterns, slow and dq run the setup searches too")
    parser.add_argument("--bit-netlist", default=str(NETLISTS / f"{BIT}.spice"), help=f"extracted {BIT}")
    return bench_options(parser, argv, ROWS)


def main(argv=None) -> int:
    options, rows = arguments(sys.argv[1:] if argv is None else argv)
    return bench_main(lambda: measure(bench_setting(options), rows, Path(options.bit_netlist)), (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
