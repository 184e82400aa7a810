#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py     msdff_1 beside the kit's scan and plain flops
# ----------------------------------------------------------------------------
from __future__ import annotations

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "common"))

from readings import QRun                                                # noqa: E402
from search import SearchError, edge                                    # noqa: E402
from spice import (BenchError, bench_main, bench_options, bench_parser, bench_setting, check_ports,  # noqa: E402
                   deck, figure, kit_root, pulse_width, pwl, run_deck, step_points as ramped_steps,
                   transient)
from waves import WaveError                                             # noqa: E402

CELL  = "msdff_1"
PORTS = ["D", "SI", "SE", "CK", "Q", "VDD", "VSS"]

PULSED_NETLIST = HERE.parent.parent / "build" / "extracted" / "plsdff_1.spice"
PULSED_PORTS   = ["D", "SI", "SE", "P", "Pb", "Q", "VDD", "VSS"]

# ============================================================================
# Stimulus and limits
# ============================================================================

EDGE        = 30e-12     # rail to rail, every input
LOAD        = 5e-15      # every Q, Q_N unloaded
RESOLUTION  = 2e-12
ROUND_WIDTH = 3          # trial points a search round

LAUNCH      = 0.20e-9    # 50% rise, old value
HIGH_TIME   = 0.50e-9
DATA_TIME   = 0.80e-9    # early D, after CK falls
TEST        = 1.60e-9    # 50% rise under test
SETTLE      = 0.60e-9    # past the next CK fall

GROWTH      = 1.10       # setup and hold, CK-to-Q growth
SETUP_SPAN  = (-0.10e-9, 0.70e-9)   # D lead, failing and passing
HOLD_SPAN   = (-0.50e-9, 0.30e-9)   # D lag, failing and passing
DQ_COARSE   = 20e-12     # first D-to-Q sweep step
DQ_REACH    = (60e-12, 80e-12)      # below and above the setup lead

PERIOD      = 2.0e-9     # energy, CK high half of it
WARMUP      = 2          # cycles before the window
CYCLES      = 4          # even, so Q rises CYCLES / 2 times
QUIET       = 0.20e-9    # window start before a CK rise

KIT_NETLIST = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# CK pulses by 50% rise
def clock_points(rises: list, high: float, vdd: float) -> list:
    if high < EDGE:
        raise BenchError(f"a CK high time of {high * 1e12:.1f} ps is shorter than its edges")
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (rise + high - EDGE / 2, vdd), (rise + high + EDGE / 2, 0.0)]
    return points


def step_points(initial: int, steps: list, vdd: float) -> list:
    return ramped_steps(initial, steps, vdd, EDGE)


def inverted(points: list, vdd: float) -> list:
    return [(time, vdd - value) for time, value in points]


# ============================================================================
# Cells
# ============================================================================

# The unselected scan input of a scan flop carries the complement of D, the
# slower case. The kit's flops hold RESET_B high.
@dataclass(frozen=True)
class Flop:
    name: str
    prefix: str          # empty for msdff_1

    def instance(self, tag: str, d: str, d_bar: str, supply: str) -> str:
        if self.name == CELL:
            return f"x{tag} {d} {d_bar} low ck q_{tag} {supply} vss {CELL}"
        if self.name == "sg13g2_dfrbp_1":
            return f"x{tag} q_{tag} qn_{tag} ck {d} high {supply} vss sg13g2_dfrbp_1"
        if self.name == "sg13g2_sdfrbp_1":
            return f"x{tag} q_{tag} qn_{tag} ck {d} high {d_bar} low {supply} vss sg13g2_sdfrbp_1"
        if self.name == PULSED:
            return f"x{tag} {d} {d_bar} low p pb q_{tag} {supply} vss {PULSED}"
        raise BenchError(f"no flop called {self.name}")


# plsdff_1 takes an ideal P of width W from each CK rise, and Pb its exact
# complement, so that its figures leave out the shared pgen_1.
PULSED   = "plsdff_1"
FLOPS    = (Flop(CELL, ""), Flop("sg13g2_sdfrbp_1", "sdfrbp_"), Flop("sg13g2_dfrbp_1", "dfrbp_"))
COMPARED = FLOPS + (Flop(PULSED, "plsdff_"),)


class Deck:
    def __init__(self, flop: Flop, vdd: float, width: float | None = None):
        self.flop, self.vdd, self.width = flop, vdd, width
        self.lines = ["vss vss 0 0", "vlow low 0 0", f"vhigh high 0 {vdd:g}"]
        self.probes = ["v(ck)"]

    def source(self, node: str, points: list):
        self.lines.append(f"v{node} {node} 0 {pwl(points)}")

    def clock(self, rises: list, high: float = HIGH_TIME):
        self.source("ck", clock_points(rises, high, self.vdd))
        if self.flop.name == PULSED:
            if self.width is None:
                raise BenchError(f"{PULSED} needs a pulse width")
            pulse = clock_points(rises, self.width, self.vdd)
            self.source("p", pulse)
            self.source("pb", inverted(pulse, self.vdd))

    # Own supply a flop
    def flop_on(self, tag: str, data: list, supply_probe: bool = False):
        self.source(f"d_{tag}", data)
        self.source(f"db_{tag}", inverted(data, self.vdd))
        self.lines.append(f"vdd_{tag} vdd_{tag} 0 {self.vdd:g}")
        self.lines.append(self.flop.instance(tag, f"d_{tag}", f"db_{tag}", f"vdd_{tag}"))
        self.lines.append(f"c{tag} q_{tag} 0 {LOAD:g}")
        self.probes += [f"v(d_{tag})", f"v(q_{tag})"]
        if supply_probe:
            self.probes.append(f"i(vdd_{tag})")

    def text(self, stop: float) -> str:
        return "\n".join(self.lines) + "\n\n" + transient(stop, 1e-12, self.probes, 5e-12)


# ============================================================================
# Readings
# ============================================================================

class Run(QRun):
    def clock_rise(self, after: float) -> float:
        return self.need(self.waves.first_crossing("v(ck)", self.vdd / 2, "rise", after), "CK rise")

    def d_crossing(self, tag: str, new: int, after: float = 0.0):
        return self.waves.first_crossing(f"v(d_{tag})", self.vdd / 2, "rise" if new else "fall", after)

    # Taken within GROWTH, then held
    def takes(self, tag: str, new: int, rise: float, nominal: float) -> bool:
        when = self.q_crossing(tag, new, rise)
        return when is not None and when - rise <= GROWTH * nominal and self.q_ends_at(tag, new)

    # ngspice gives the current of a source that delivers power a negative
    # sign, so the integral is negated.
    def supply_energy(self, tag: str, start: float, stop: float) -> float:
        name = f"i(vdd_{tag})"
        points = [(start, self.waves.at(name, start))]
        points += [(time, current) for time, current in zip(self.waves.time, self.waves[name]) if start < time < stop]
        points.append((stop, self.waves.at(name, stop)))
        charge = sum((right[0] - left[0]) * (left[1] + right[1]) / 2 for left, right in zip(points, points[1:]))
        return -charge * self.vdd

    # Per cycle, less Q's load
    def cycle_energy(self, tag: str, start: float, stop: float, switches: int) -> float:
        switched = self.waves.crossings(f"v(q_{tag})", self.vdd / 2, "either", start, stop)
        if len(switched) != switches:
            raise BenchError(f"Q of {tag} switched {len(switched)} times in the energy window, not {switches}")
        rises = self.waves.crossings(f"v(q_{tag})", self.vdd / 2, "rise", start, stop)
        return (self.supply_energy(tag, start, stop) - len(rises) * LOAD * self.vdd ** 2) / CYCLES


# ============================================================================
# Rows
# ============================================================================

EDGES = {1: "rise", 0: "fall"}


class Bench:
    def __init__(self, setting, flop: Flop):
        self.setting, self.flop = setting, flop
        self.vdd = setting.corner.vdd
        self.numbers = itertools.count(1)
        self.kit_netlist = kit_root() / KIT_NETLIST
        if not self.kit_netlist.is_file():
            raise BenchError(f"the kit's netlist {self.kit_netlist} is missing")
        self.width, includes = None, [self.kit_netlist]
        if flop.name == PULSED:
            if not PULSED_NETLIST.is_file():
                raise BenchError(f"the netlist {PULSED_NETLIST} is missing; run make first")
            check_ports(PULSED_NETLIST, PULSED, PULSED_PORTS)
            self.width = pulse_width(setting.corner.name)
            includes.append(PULSED_NETLIST)
        self.includes = "".join(f".include {path}\n" for path in includes)

    def run(self, kind: str, plan: Deck, stop: float) -> Run:
        name = f"{self.flop.name}/{next(self.numbers):03d}_{kind}"
        title = f"{self.flop.name} {kind} at {self.setting.corner.name}"
        body = f"{self.includes}\n{plan.text(stop)}"
        try:
            return Run(run_deck(self.setting, name, deck(self.setting, title, body)), self.vdd)
        except WaveError as error:
            raise BenchError(str(error)) from None

    def plan(self) -> Deck:
        plan = Deck(self.flop, self.vdd, self.width)
        plan.clock([LAUNCH, TEST])
        return plan

    # ---------------------------------------------------------- delay, slew

    # Early D, taken at test edge
    def timing(self) -> dict:
        plan = self.plan()
        for new, name in EDGES.items():
            plan.flop_on(name, step_points(1 - new, [(DATA_TIME, new)], self.vdd))
        run = self.run("timing", plan, TEST + SETTLE)
        rise = run.clock_rise(TEST - EDGE)
        found = {}
        for new, name in EDGES.items():
            if run.q_final(name) != new:
                raise BenchError(f"{self.flop.name}: the flop that takes {new} ends holding {1 - new}")
            found[f"ck_to_q_{name}"], found[f"q_slew_{name}"] = run.delay_and_slew(name, new, rise)
        return found

    # -------------------------------------------------------------- setup

    # D `lead` before test edge
    def setup_trial(self, new: int, nominal: float):
        def trial(leads: list) -> list:
            plan = self.plan()
            for index, lead in enumerate(leads):
                plan.flop_on(f"s{index}", step_points(1 - new, [(TEST - lead, new)], self.vdd))
            run = self.run(f"setup_{EDGES[new]}", plan, TEST + SETTLE)
            rise = run.clock_rise(TEST - EDGE)
            return [run.takes(f"s{index}", new, rise, nominal) for index in range(len(leads))]
        return trial

    def setup(self, new: int, nominal: float) -> float:
        return edge(self.setup_trial(new, nominal), *SETUP_SPAN, RESOLUTION, ROUND_WIDTH)

    # --------------------------------------------------------------- hold

    # D leaves `held` at a lag
    def hold_trial(self, held: int, nominal: float):
        def trial(lags: list) -> list:
            plan = self.plan()
            for index, lag in enumerate(lags):
                plan.flop_on(f"h{index}", step_points(1 - held, [(DATA_TIME, held), (TEST + lag, 1 - held)], self.vdd))
            run = self.run(f"hold_{EDGES[1 - held]}", plan, TEST + SETTLE)
            rise = run.clock_rise(TEST - EDGE)
            return [run.takes(f"h{index}", held, rise, nominal) for index in range(len(lags))]
        return trial

    # The row is named for D's edge after the test edge, so hold_fall
    # leaves a 1.
    def hold(self, leaving: int, nominal: float) -> float:
        return edge(self.hold_trial(1 - leaving, nominal), *HOLD_SPAN, RESOLUTION, ROUND_WIDTH)

    # ----------------------------------------------------------------- dq

    def dq_sweep(self, new: int, leads: list) -> dict:
        plan = self.plan()
        for index, lead in enumerate(leads):
            plan.flop_on(f"q{index}", step_points(1 - new, [(TEST - lead, new)], self.vdd))
        run = self.run(f"dq_{EDGES[new]}", plan, TEST + SETTLE)
        rise = run.clock_rise(TEST - EDGE)
        delays = {}
        for index, lead in enumerate(leads):
            data = run.d_crossing(f"q{index}", new, LAUNCH + HIGH_TIME)
            output = run.q_crossing(f"q{index}", new, rise - EDGE)
            if data is not None and output is not None and run.q_ends_at(f"q{index}", new):
                delays[lead] = output - data
        return delays

    # Coarse sweep, then fine sweep
    def least_dq(self, new: int, setup: float) -> float:
        coarse = self.dq_sweep(new, frange(setup - DQ_REACH[0], setup + DQ_REACH[1], DQ_COARSE))
        if not coarse:
            raise BenchError(f"{self.flop.name}: no D arrival near the setup lead was taken for Q {EDGES[new]}")
        best = min(coarse, key=coarse.get)
        fine = self.dq_sweep(new, frange(best - DQ_COARSE, best + DQ_COARSE, RESOLUTION))
        if not fine:
            raise BenchError(f"{self.flop.name}: the fine D-to-Q sweep took no arrival for Q {EDGES[new]}")
        return min(fine.values())

    # -------------------------------------------------------------- energy

    # Take the load's CV^2 of each Q rise off, because the kit's Liberty
    # leaves it out of internal power. Leakage stays in.
    def energy(self) -> dict:
        plan = Deck(self.flop, self.vdd, self.width)
        rises = [LAUNCH + index * PERIOD for index in range(WARMUP + CYCLES + 1)]
        plan.clock(rises, PERIOD / 2)
        toggles = [(rise + 0.75 * PERIOD, (index + 1) % 2) for index, rise in enumerate(rises)]
        plan.flop_on("toggle", step_points(0, toggles, self.vdd), supply_probe=True)
        start = rises[WARMUP] - QUIET
        stop = start + CYCLES * PERIOD
        for tag, level in (("zero", 0), ("one", 1)):
            plan.flop_on(tag, [(0.0, level * self.vdd), (stop + QUIET, level * self.vdd)], supply_probe=True)
        run = self.run("energy", plan, stop + QUIET)
        switches = {"toggle": CYCLES, "zero": 0, "one": 0}
        energies = {tag: run.cycle_energy(tag, start, stop, count) for tag, count in switches.items()}
        return {"energy_toggle": energies["toggle"], "energy_zero": energies["zero"], "energy_one": energies["one"],
                "energy_constant": (energies["zero"] + energies["one"]) / 2}


# ============================================================================
# Main
# ============================================================================

def frange(start: float, stop: float, step: float) -> list:
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


ROWS = ("timing", "setup", "hold", "dq", "energy")


# Searches side by side, by phase
def measure(setting, rows, flops=FLOPS, beside_rows=None) -> list:
    check_ports(setting.netlist, CELL, PORTS)
    benches = {flop: Bench(setting, flop) for flop in flops}
    found = {flop: {} for flop in flops}

    # Rows of each flop
    picked = {flop: rows if beside_rows is None or flop.name == CELL else beside_rows for flop in flops}

    def phase(tasks: dict):
        with ThreadPoolExecutor(max_workers=setting.workers) as pool:
            futures = {key: pool.submit(task) for key, task in tasks.items()}
            for (flop, name), future in futures.items():
                result = future.result()
                found[flop].update(result if isinstance(result, dict) else {name: result})

    # Nominal CK to Q
    phase({(flop, "timing"): bench.timing for flop, bench in benches.items()})

    # Setup, hold and energy
    tasks = {}
    for flop, bench in benches.items():
        nominal, wanted = found[flop], picked[flop]
        for new, name in EDGES.items():
            if "setup" in wanted or "dq" in wanted:
                tasks[(flop, f"setup_{name}")] = partial(bench.setup, new, nominal[f"ck_to_q_{name}"])
            if "hold" in wanted:
                tasks[(flop, f"hold_{name}")] = partial(bench.hold, new, nominal[f"ck_to_q_{EDGES[1 - new]}"])
        if "energy" in wanted:
            tasks[(flop, "energy")] = bench.energy
    phase(tasks)

    # D-to-Q about the setup lead
    phase({(flop, f"dq_{name}"): partial(bench.least_dq, new, found[flop][f"setup_{name}"])
           for flop, bench in benches.items() if "dq" in picked[flop] for new, name in EDGES.items()})

    lines = []
    for flop in flops:
        lines += summary(found[flop], flop.prefix)
    by_name = {flop.name: found[flop] for flop in flops}
    if CELL in by_name and "sg13g2_dfrbp_1" in by_name:
        ratio = worse(by_name[CELL], "ck_to_q") / worse(by_name["sg13g2_dfrbp_1"], "ck_to_q")
        lines.append(figure("ck_to_q_over_dfrbp", ratio))
    return lines


def worse(found: dict, name: str) -> float:
    return max(found[f"{name}_rise"], found[f"{name}_fall"])


# Printed figures, ps and fJ
def summary(found: dict, prefix: str = "") -> list:
    lines = []
    for name in ("ck_to_q", "q_slew", "setup", "hold"):
        if f"{name}_rise" in found:
            lines += [figure(f"{prefix}{name}_{side}", found[f"{name}_{side}"] * 1e12) for side in ("rise", "fall")]
            lines.append(figure(f"{prefix}{name}", worse(found, name) * 1e12))
    if "dq_rise" in found:
        lines.append(figure(f"{prefix}dq", min(found["dq_rise"], found["dq_fall"]) * 1e12))
    for name in ("energy_toggle", "energy_constant"):
        if name in found:
            lines.append(figure(f"{prefix}{name}", found[name] * 1e15))
    return lines


# Comma list of known names
def listed(parser, option: str, text: str, kind: str, known: list) -> list:
    names = text.split(",")
    if "" in names:
        parser.error(f"{option} '{text}' holds an empty name")
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown {kind} {' '.join(unknown)} in {option}")
    return names


def arguments(argv):
    parser = bench_parser(f"{CELL} beside sg13g2_sdfrbp_1 and sg13g2_dfrbp_1.", ROWS, "; timing always runs")
    parser.add_argument("--flops", default=",".join(flop.name for flop in FLOPS),
                        help=f"some of {','.join(flop.name for flop in COMPARED)}")
    parser.add_argument("--beside-rows",
                        help=f"rows of every flop but {CELL}, some of {','.join(ROWS)}; without it those of --rows")
    options, rows = bench_options(parser, argv, ROWS)

    names = listed(parser, "--flops", options.flops, "flops", [flop.name for flop in COMPARED])
    options.flops = tuple(flop for flop in COMPARED if flop.name in names)

    if options.beside_rows is None:
        options.beside_rows = rows
    else:
        if not any(flop.name != CELL for flop in options.flops):
            parser.error(f"--beside-rows needs a flop beside {CELL} in --flops")
        options.beside_rows = listed(parser, "--beside-rows", options.beside_rows, "rows", ROWS)
    return options, rows


def main(argv=None) -> int:
    options, rows = arguments(sys.argv[1:] if argv is None else argv)
    return bench_main(lambda: measure(bench_setting(options), rows, options.flops, options.beside_rows),
                      (BenchError, SearchError, WaveError))


if __name__ == "__main__":
    sys.exit(main())
