#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py     own rows of plsdff_1 on an ideal pulse
# ----------------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "common"))

from readings import QRun                                                # noqa: E402
from search import SearchError, edge                                    # noqa: E402
from spice import (BenchError, bench_main, bench_options, bench_parser, bench_setting, check_ports,  # noqa: E402
                   deck, figure, pulse_width, pwl, run_deck, step_points as ramped_steps,
                   transient)
from waves import WaveError                                             # noqa: E402

CELL   = "plsdff_1"
PORTS  = ["D", "SI", "SE", "P", "Pb", "Q", "VDD", "VSS"]

# ============================================================================
# Stimulus and limits
# ============================================================================

EDGE        = 30e-12     # rail to rail, every input
LOAD        = 5e-15      # every judged Q
RESOLUTION  = 2e-12
ROUND_WIDTH = 3          # trial points a search round

INIT_PULSE  = 0.05e-9    # 50% rise, held value
INIT_WIDTH  = 250e-12
DATA_TIME   = 0.45e-9    # 50% crossing of early D
TEST_PULSE  = 0.70e-9    # 50% rise, pulse under test
SETTLE      = 0.45e-9    # after the test pulse
SHAPE_STEP  = 5e-12      # recorded Q that drives a copy

GROWTH      = 1.10       # setup_fall, P-to-Q growth
DISTURBED   = 0.10       # share of VDD, held Q taken

# ============================================================================
# Pulse width rule
# ============================================================================

WRITE_SHARE = 0.65       # W rule, write width over this
WIDTH_STEP  = 5e-12      # and rounded up to this


# Round the quotient to a millionth of a step first, so that a write width
# of whole steps is not pushed up one step by its last bit.
def rule_width(write_width: float) -> float:
    if not write_width > 0:
        raise BenchError(f"a write width of {write_width * 1e12:.1f} ps gives no pulse width")
    return math.ceil(round(write_width / WRITE_SHARE / WIDTH_STEP, 6)) * WIDTH_STEP


# ============================================================================
# Decks
# ============================================================================

# Pulses by 50% points
def pulse_points(pulses: list, vdd: float, inverted: bool = False) -> list:
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for start, width in sorted(pulses):
        if width < EDGE:
            raise BenchError(f"a pulse of {width * 1e12:.1f} ps is narrower than its edges")
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high),
                   (start + width - EDGE / 2, high), (start + width + EDGE / 2, low)]
    return points


def step_points(initial: int, steps: list, vdd: float) -> list:
    return ramped_steps(initial, steps, vdd, EDGE)


class Deck:
    def __init__(self, vdd: float):
        self.vdd = vdd
        self.lines = [f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vlow low 0 0", f"vhigh high 0 {vdd:g}"]
        self.probes = []

    def source(self, node: str, points: list):
        self.lines.append(f"v{node} {node} 0 {pwl(points)}")

    def clock(self, tag: str, pulses: list):
        self.source(f"p_{tag}", pulse_points(pulses, self.vdd))
        self.source(f"pb_{tag}", pulse_points(pulses, self.vdd, inverted=True))
        self.probes.append(f"v(p_{tag})")

    def bit(self, tag: str, d: str, si: str, se: str, clock: str, load: float = LOAD):
        self.lines.append(f"x{tag} {d} {si} {se} p_{clock} pb_{clock} q_{tag} vdd vss {CELL}")
        if load:
            self.lines.append(f"c{tag} q_{tag} 0 {load:g}")
        self.probes.append(f"v(q_{tag})")

    def text(self, stop: float) -> str:
        return "\n".join(self.lines) + "\n\n" + transient(stop, 1e-12, self.probes, 5e-12)


# SI holds the complement of `new`, the slower case, because the
# unselected leg's PMOS then works against the write.
def data_bit(plan: Deck, tag: str, old: int, new: int, clock: str, data_time: float = DATA_TIME):
    plan.source(f"d_{tag}", step_points(old, [(data_time, new)], plan.vdd))
    plan.probes.append(f"v(d_{tag})")
    plan.bit(tag, f"d_{tag}", "low" if new else "high", "low", clock)


# ============================================================================
# Readings
# ============================================================================

class Run(QRun):
    def rise_of(self, clock: str, after: float) -> float:
        return self.need(self.waves.first_crossing(f"v(p_{clock})", self.vdd / 2, "rise", after), f"P {clock} rise")

    def fall_of(self, clock: str, after: float) -> float:
        return self.need(self.waves.first_crossing(f"v(p_{clock})", self.vdd / 2, "fall", after), f"P {clock} fall")

    # A held Q is taken at DISTURBED of VDD, the bound of rewrite_disturb,
    # so that a glitch which turns back counts too.
    def taken(self, tag: str, new: int, after: float) -> bool:
        return self.q_crossing(tag, new, after, DISTURBED if new else 1 - DISTURBED) is not None


# ============================================================================
# Rows
# ============================================================================

class Bench:
    def __init__(self, setting, width: float):
        self.setting, self.width = setting, width
        self.vdd = setting.corner.vdd
        self.numbers = itertools.count(1)

    # Each deck in turn
    def runs(self, decks: dict) -> dict:
        try:
            return {name: Run(run_deck(self.setting, name, text), self.vdd) for name, text in decks.items()}
        except WaveError as error:
            raise BenchError(str(error)) from None

    def name(self, kind: str) -> str:
        return f"{next(self.numbers):03d}_{kind}"

    def text(self, plan: Deck, stop: float, title: str) -> str:
        return deck(self.setting, f"{CELL} {title} at {self.setting.corner.name}", plan.text(stop))

    # -------------------------------------------------------------- write width

    # Two bits a trial pulse
    def write_trial(self, widths: list) -> list:
        plan = Deck(self.vdd)
        for index, width in enumerate(widths):
            plan.clock(f"w{index}", [(INIT_PULSE, INIT_WIDTH), (TEST_PULSE, width)])
            data_bit(plan, f"one{index}", 0, 1, f"w{index}")
            data_bit(plan, f"zero{index}", 1, 0, f"w{index}")
        name = self.name("write")
        run = self.runs({name: self.text(plan, TEST_PULSE + max(widths) + SETTLE, "write width")})[name]
        outcomes = []
        for index in range(len(widths)):
            rise = run.rise_of(f"w{index}", TEST_PULSE - EDGE)
            fall = run.fall_of(f"w{index}", rise)
            written = [run.q_crossing(f"{tag}{index}", new, rise) for tag, new in (("one", 1), ("zero", 0))]
            # Both written before P falls
            outcomes.append(all(when is not None and when <= fall for when in written))
        return outcomes

    def write_width(self) -> float:
        return edge(self.write_trial, EDGE, 2 * self.width, RESOLUTION, ROUND_WIDTH)

    # ---------------------------------------------------- delay, slew, disturb

    def timing(self) -> dict:
        plan = Deck(self.vdd)
        plan.clock("t", [(INIT_PULSE, INIT_WIDTH), (TEST_PULSE, self.width)])
        for tag, old, new in (("rise", 0, 1), ("fall", 1, 0), ("keep1", 1, 1), ("keep0", 0, 0)):
            data_bit(plan, tag, old, new, "t")
        name = self.name("timing")
        run = self.runs({name: self.text(plan, TEST_PULSE + self.width + SETTLE, "delay and slew")})[name]

        rise = run.rise_of("t", TEST_PULSE - EDGE)
        found = {}
        for tag, new in (("rise", 1), ("fall", 0)):
            if run.q_final(tag) != new:
                raise BenchError(f"the bit that writes {new} ends holding {1 - new}")
            found[f"p_to_q_{tag}"], found[f"q_slew_{tag}"] = run.delay_and_slew(tag, new, rise)

        # Held Q from P on
        moves = []
        for tag, held in (("keep1", 1), ("keep0", 0)):
            low, high = run.waves.extreme(f"v(q_{tag})", TEST_PULSE - EDGE, run.waves.end)
            moves.append(held * self.vdd - low if held else high)
        found["rewrite_disturb"] = max(moves) / self.vdd
        return found

    # --------------------------------------------------------------- setup

    # D `lead` before P falls
    def setup_trial(self, new: int, nominal: float):
        def trial(leads: list) -> list:
            plan = Deck(self.vdd)
            plan.clock("s", [(INIT_PULSE, INIT_WIDTH), (TEST_PULSE, self.width)])
            fall = TEST_PULSE + self.width
            for index, lead in enumerate(leads):
                data_bit(plan, f"s{index}", 1 - new, new, "s", fall - lead)
            name = self.name(f"setup{new}")
            run = self.runs({name: self.text(plan, TEST_PULSE + self.width + SETTLE, "setup")})[name]
            rise = run.rise_of("s", TEST_PULSE - EDGE)
            outcomes = []
            for index in range(len(leads)):
                when = run.q_crossing(f"s{index}", new, rise)
                outcomes.append(when is not None and run.q_ends_at(f"s{index}", new) and when - rise <= GROWTH * nominal)
            return outcomes
        return trial

    def setup_fall(self, new: int, nominal: float) -> float:
        return edge(self.setup_trial(new, nominal), -EDGE, self.width + 0.3e-9, RESOLUTION, ROUND_WIDTH)

    # ------------------------------------------------------------------- dq

    def least_dq(self) -> float:
        plan = Deck(self.vdd)
        plan.clock("q", [(INIT_PULSE, INIT_WIDTH), (TEST_PULSE, self.width)])
        arrivals = frange(-150e-12, self.width - 10e-12, 40e-12)
        for index, arrival in enumerate(arrivals):
            for tag, new in (("r", 1), ("f", 0)):
                data_bit(plan, f"{tag}{index}", 1 - new, new, "q", TEST_PULSE + arrival)
        name = self.name("dq")
        run = self.runs({name: self.text(plan, TEST_PULSE + self.width + SETTLE, "D to Q")})[name]
        delays = []
        for index, arrival in enumerate(arrivals):
            for tag, new in (("r", 1), ("f", 0)):
                data = run.waves.first_crossing(f"v(d_{tag}{index})", self.vdd / 2, "rise" if new else "fall")
                output = run.q_crossing(f"{tag}{index}", new, TEST_PULSE - 2 * EDGE)
                if data is not None and output is not None and run.q_ends_at(f"{tag}{index}", new):
                    delays.append(output - data)
        if not delays:
            raise BenchError("no D arrival was taken, so there is no D-to-Q delay")
        return min(delays)

    # --------------------------------------------------------------- race

    # First Q into second SI
    def chain(self):
        plan = Deck(self.vdd)
        plan.clock("c", [(INIT_PULSE, INIT_WIDTH), (TEST_PULSE, self.width)])
        for tag, new in (("up", 1), ("down", 0)):
            data_bit(plan, f"first_{tag}", 1 - new, new, "c")
            plan.bit(f"second_{tag}", "low" if new else "high", f"q_first_{tag}", "high", "c", load=0)
        name = self.name("chain")
        return self.runs({name: self.text(plan, TEST_PULSE + self.width + SETTLE, "scan link")})[name]

    def race_margin(self, chain, tag: str, new: int) -> float:
        rise = chain.rise_of("c", TEST_PULSE - EDGE)
        moved = chain.need(chain.q_crossing(f"first_{tag}", new, rise), f"Q of the first bit {tag}")
        start = rise - EDGE
        shape = [(when, chain.waves.at(f"v(q_first_{tag})", when))
                 for when in frange(start, chain.waves.end, SHAPE_STEP)]
        shift = edge(self.race_trial(new, shape, start), moved - rise + 50e-12, -self.width, RESOLUTION, ROUND_WIDTH)
        return shift / self.width

    # SI replays Q `shift` earlier
    def race_trial(self, new: int, shape: list, start: float):
        held = (1 - new) * self.vdd

        def trial(shifts: list) -> list:
            plan = Deck(self.vdd)
            plan.clock("r", [(INIT_PULSE, INIT_WIDTH), (TEST_PULSE, self.width)])
            for index, shift in enumerate(shifts):
                begin = start - shift
                points = [(0.0, held), (begin - 1e-12, held)] + [(t - shift, v) for t, v in shape[1:]]
                plan.source(f"si_{index}", points)
                plan.bit(f"r{index}", "low" if new else "high", f"si_{index}", "high", "r", load=0)
            name = self.name(f"race{new}")
            run = self.runs({name: self.text(plan, TEST_PULSE + self.width + SETTLE, "race")})[name]
            rise = run.rise_of("r", TEST_PULSE - EDGE)
            return [not run.taken(f"r{index}", new, rise) for index in range(len(shifts))]
        return trial


# ============================================================================
# Main
# ============================================================================

def frange(start: float, stop: float, step: float) -> list:
    count = int((stop - start) / step)
    return [start + index * step for index in range(count + 1)]


ROWS = ("write", "timing", "setup", "dq", "race")


def measure(setting, rows) -> list:
    check_ports(setting.netlist, CELL, PORTS)
    width = pulse_width(setting.corner.name)
    bench = Bench(setting, width)
    lines = [figure("pulse_width", width * 1e12)]
    timing = bench.timing() if {"timing", "setup"} & set(rows) else None
    chain = bench.chain() if "race" in rows else None

    # Searches side by side
    tasks = {}
    if "write" in rows:
        tasks["write_width"] = lambda: bench.write_width()
    if "setup" in rows:
        tasks["setup_fall_rise"] = lambda: bench.setup_fall(1, timing["p_to_q_rise"])
        tasks["setup_fall_fall"] = lambda: bench.setup_fall(0, timing["p_to_q_fall"])
    if "dq" in rows:
        tasks["dq"] = lambda: bench.least_dq()
    if "race" in rows:
        tasks["race_margin_up"] = lambda: bench.race_margin(chain, "up", 1)
        tasks["race_margin_down"] = lambda: bench.race_margin(chain, "down", 0)
    with ThreadPoolExecutor(max_workers=setting.workers) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        found = {name: future.result() for name, future in futures.items()}

    if "timing" in rows or "setup" in rows:
        found.update(timing)
    if "race" in rows:
        rise = chain.rise_of("c", TEST_PULSE - EDGE)
        for tag, new in (("up", 1), ("down", 0)):
            found[f"chain_kept_{tag}"] = float(not chain.taken(f"second_{tag}", new, rise))
    return lines + summary(width, found)


# Printed figures, worse edges
def summary(width: float, found: dict) -> list:
    lines = []
    if "write_width" in found:
        written = found["write_width"]
        lines += [figure("write_width", written * 1e12), figure("write_margin", (width - written) / width)]
    if "p_to_q_rise" in found:
        lines += [figure(name, found[name] * 1e12) for name in ("p_to_q_rise", "p_to_q_fall", "q_slew_rise", "q_slew_fall")]
        lines += [figure("p_to_q", max(found["p_to_q_rise"], found["p_to_q_fall"]) * 1e12),
                  figure("q_slew", max(found["q_slew_rise"], found["q_slew_fall"]) * 1e12),
                  figure("rewrite_disturb", found["rewrite_disturb"])]
    if "setup_fall_rise" in found:
        lines += [figure(name, found[name] * 1e12) for name in ("setup_fall_rise", "setup_fall_fall")]
        lines.append(figure("setup_fall", max(found["setup_fall_rise"], found["setup_fall_fall"]) * 1e12))
    if "dq" in found:
        lines.append(figure("dq", found["dq"] * 1e12))
    if "race_margin_up" in found:
        lines += [figure(name, found[name]) for name in ("chain_kept_up", "chain_kept_down", "race_margin_up", "race_margin_down")]
        lines.append(figure("race_margin", min(found["race_margin_up"], found["race_margin_down"])))
    return lines


def arguments(argv):
    parser = bench_parser(f"Own rows of {CELL} on an ideal pulse.", ROWS)
    return bench_options(parser, argv, ROWS)


def main(argv=None) -> int:
    options, rows = arguments(sys.argv[1:] if argv is None else argv)
    return bench_main(lambda: measure(bench_setting(options), rows), (BenchError, SearchError))


if __name__ == "__main__":
    sys.exit(main())
