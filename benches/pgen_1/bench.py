#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py     own rows of pgen_1 on a loaded spine
# ----------------------------------------------------------------------------
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent / "common"))

from spice import (BenchError, Setting, bench_main, bench_options, bench_parser, bench_setting,  # noqa: E402
                   charge, check_ports, deck, figure, pulse_width, pwl, run_deck, transient, written_stop)
from clock import Clock                                                   # noqa: E402
from spine import branch_totals, read_macro, spine_lines                  # noqa: E402
from waves import WaveError                                               # noqa: E402

CELL        = "pgen_1"
PORTS       = ["CK", "P", "Pb", "VDD", "VSS"]
BIT         = "plsdff_1"
BIT_PORTS   = ["D", "SI", "SE", "P", "Pb", "Q", "VDD", "VSS"]
BIT_NETLIST = ROOT / "build" / "extracted" / "plsdff_1.spice"
LEF_FOLDER  = ROOT / "lef"

# ============================================================================
# Spine
# ============================================================================

# Lumped branches from the LEF
BRANCHES = ("u", "d")
NETS     = ("p", "pb")


def read_branches(lef_folder: Path) -> dict:
    generator = read_macro(Path(lef_folder) / f"{CELL}.lef", CELL, ("P", "Pb"))
    bit = read_macro(Path(lef_folder) / f"{BIT}.lef", BIT, ("P", "Pb"))
    return {side: branch_totals(generator, bit, side) for side in BRANCHES}


# Kit's notes, then each branch
def branch_lines(branches: dict) -> list:
    lines = spine_lines([])
    for side in BRANCHES:
        for net in NETS:
            resistance, capacitance = branches[side][net]
            lines.append(f"r{net}{side} {net}0 {net}{side} {resistance:.4g}")
            lines.append(f"c{net}{side} {net}{side} 0 {capacitance:.4g}")
    return lines


# ============================================================================
# Clock
# ============================================================================

EDGE       = 30e-12     # CK rail to rail, and D and SI of the judged bit
LOAD       = 5e-15      # on each bit's Q
SLOW_EDGE  = 0.75e-9    # CK rail to rail for single_pulse, 0.45 ns from 20% to 80%
HOLD       = 1e-3       # CK high in the keeper run
HOLD_STEPS = 5000       # largest step of the keeper run is HOLD over this
TAIL       = 0.01       # idd_hold over this share of the hold, the last 10 us


# ============================================================================
# Decks
# ============================================================================

PROBES = ["v(ck)", "v(pu)", "v(pbu)", "v(qfar)", "i(vgen)", "i(vbit)", "v(xgen.pre)"]


# The four bits of each branch hang at its far end, which is the worse case,
# and the up branch's far bit is judged. pgen_1 has a supply of its own so
# that its energy stands apart from the bits'.
def body(vdd: float, clock: Clock, spine: list, data: list, largest: float, options: tuple = ()) -> str:
    lines = [f"vgen vddg 0 {vdd:g}", f"vbit vddb 0 {vdd:g}", "vlow low 0 0", f"vhigh high 0 {vdd:g}",
             f"vck ck 0 {pwl(clock.points(vdd))}",
             f"xgen ck p0 pb0 vddg 0 {CELL}"] + spine
    for branch in BRANCHES:
        for index in range(3):
            lines.append(f"x{branch}{index} low high low p{branch} pb{branch} q{branch}{index} vddb 0 {BIT}")
            lines.append(f"cq{branch}{index} q{branch}{index} 0 {LOAD:g}")
    lines.append(f"vd d 0 {pwl(data)}")
    lines.append(f"vsi si 0 {pwl([(time, vdd - value) for time, value in data])}")
    lines.append(f"xfar d si low pu pbu qfar vddb 0 {BIT}")
    lines.append(f"xfard low high low pd pbd qfard vddb 0 {BIT}")
    lines.append(f"cqfar qfar 0 {LOAD:g}")
    lines.append(f"cqfard qfard 0 {LOAD:g}")
    return "\n".join(lines) + "\n" + transient(clock.stop, 1e-12, PROBES, largest, options)


class Bench:
    def __init__(self, setting: Setting, bit_netlist: Path, width: float, branches: dict):
        self.setting, self.bit_netlist, self.width = setting, bit_netlist, width
        self.vdd = setting.corner.vdd
        self.spine = branch_lines(branches)

    def run(self, name: str, clock: Clock, text: str):
        title = f"{CELL} {name} at {self.setting.corner.name}"
        try:
            waves = run_deck(self.setting, name, deck(self.setting, title, text, (self.bit_netlist,)))
            reached(waves, clock, self.vdd, name)
        except WaveError as error:
            raise BenchError(f"{name}: {error}") from None
        return waves

    # ------------------------------------------------------------- pulses

    # D 0, 1 and 0 by pulse
    def pulses(self, clock: Clock, name: str) -> tuple:
        first, second = clock.window(0)[1], clock.window(1)[1]
        data = [(0, 0), (first - EDGE / 2, 0), (first + EDGE / 2, self.vdd),
                (second - EDGE / 2, self.vdd), (second + EDGE / 2, 0)]
        waves = self.run(name, clock, body(self.vdd, clock, self.spine, data, 5e-12))
        found = [pulse_figures(waves, clock, cycle, self.vdd) for cycle in range(clock.cycles)]
        ends = [waves.at("v(qfar)", min(clock.window(cycle)[1], waves.end)) for cycle in range(clock.cycles)]
        return found, captured(ends[1], ends[2], self.vdd), waves

    # Last CK cycle, D constant
    def energy(self) -> float:
        clock = Clock()
        waves = self.run("energy", clock, body(self.vdd, clock, self.spine, [(0, 0)], 2e-12))
        return cycle_energy(waves, clock, self.vdd)

    # The largest step is a fraction of the hold, and the step control still
    # shortens it at a late second pulse. Gear integration, because
    # trapezoidal steps this long ring in the supply currents.
    def keeper(self) -> dict:
        clock = Clock(high=HOLD, cycles=1, held=True)
        text = body(self.vdd, clock, self.spine, [(0, 0)], HOLD / HOLD_STEPS, ("method=gear",))
        waves = self.run("keeper", clock, text)
        return keeper_figures(waves, clock, self.vdd)


# ============================================================================
# Figures
# ============================================================================

# A flat run, where CK or P never crosses mid-rail, would give figures of zero
# that pass their bounds. The run must reach its stop, CK must make every edge
# of its clock, and P must rise in a CK-high time, before a figure is read.
def reached(waves, clock: Clock, vdd: float, name: str):
    stop = written_stop(clock.stop)
    if waves.end < stop * (1 - 1e-9):
        raise BenchError(f"{name}: the run ends at {waves.end:.9g} s, before its stop at {stop:.9g} s")
    half = vdd / 2
    rises = len(waves.crossings("v(ck)", half, "rise"))
    falls = len(waves.crossings("v(ck)", half, "fall"))
    wanted = 0 if clock.held else clock.cycles
    if rises != clock.cycles or falls != wanted:
        raise BenchError(f"{name}: CK rose {rises} and fell {falls} times, not {clock.cycles} and {wanted}, "
                         "so the stimulus did not reach the cell")
    highs = [(clock.rise(cycle), clock.fall(cycle)) for cycle in range(clock.cycles)]
    if not any(waves.first_crossing("v(pu)", half, "rise", start, stop) is not None for start, stop in highs):
        raise BenchError(f"{name}: P never rose while CK was high, so no pulse reached the far bit")


# Pulse figures of one cycle
def pulse_figures(waves, clock: Clock, cycle: int, vdd: float) -> dict:
    half = vdd / 2
    rise, fall = clock.rise(cycle), clock.fall(cycle)
    start, stop = clock.window(cycle)
    stop = min(stop, waves.end)
    p_rise = waves.first_crossing("v(pu)", half, "rise", start, stop)
    p_fall = waves.first_crossing("v(pu)", half, "fall", p_rise, stop) if p_rise is not None else None
    return {"pulse_width": waves.time_above("v(pu)", half, rise, min(fall, waves.end)),
            "p_slew": slew(waves, "v(pu)", vdd, start, stop),
            "width_by_crossings": p_fall - p_rise if p_fall is not None else None,
            "rises": len(waves.crossings("v(pu)", half, "rise", start, stop)),
            "overlap": same_side(waves, start, stop, half),
            "ck_to_p": p_rise - waves.first_crossing("v(ck)", half, "rise", start, stop) if p_rise is not None else None}


# Slower of P's first rise and fall, 20% to 80%
def slew(waves, name: str, vdd: float, start: float, stop: float) -> float | None:
    low, high = 0.2 * vdd, 0.8 * vdd
    rise_low = waves.first_crossing(name, low, "rise", start, stop)
    rise_high = waves.first_crossing(name, high, "rise", rise_low, stop) if rise_low is not None else None
    fall_high = waves.first_crossing(name, high, "fall", rise_high, stop) if rise_high is not None else None
    fall_low = waves.first_crossing(name, low, "fall", fall_high, stop) if fall_high is not None else None
    if fall_low is None:
        return None
    return max(rise_high - rise_low, fall_low - fall_high)


# Q within 10% of its rail after each write
def captured(after_one: float, after_zero: float, vdd: float) -> bool:
    return after_one > 0.9 * vdd and after_zero < 0.1 * vdd


# P and Pb on one side
def same_side(waves, start: float, stop: float, level: float) -> float:
    cuts = sorted({start, stop, *waves.crossings("v(pu)", level, "either", start, stop),
                   *waves.crossings("v(pbu)", level, "either", start, stop)})
    total = 0.0
    for left, right in zip(cuts, cuts[1:]):
        middle = (left + right) / 2
        if (waves.at("v(pu)", middle) > level) == (waves.at("v(pbu)", middle) > level):
            total += right - left
    return total


def cycle_energy(waves, clock: Clock, vdd: float) -> float:
    start, stop = clock.window(clock.cycles - 1)
    return charge(waves, "i(vgen)", start, min(stop, waves.end)) * vdd


# Rises of P after the first, and the supply current of the hold's tail
def keeper_figures(waves, clock: Clock, vdd: float) -> dict:
    rises = waves.crossings("v(pu)", vdd / 2, "rise", clock.first - clock.ramp)
    tail = waves.end - TAIL * HOLD
    return {"keeper_pre": waves.at("v(xgen.pre)", waves.end) / vdd,
            "keeper_rises": float(len(rises) - 1),
            "idd_hold": charge(waves, "i(vgen)", tail, waves.end) / (waves.end - tail)}


# ============================================================================
# Main
# ============================================================================

ROWS = ("pulse", "slow", "energy", "keeper")


def measure(setting: Setting, bit_netlist: Path, rows, lef_folder: Path = LEF_FOLDER) -> list:
    # Inputs, checked before any run
    check_ports(setting.netlist, CELL, PORTS)
    if not bit_netlist.is_file():
        raise BenchError(f"the netlist {bit_netlist} is missing; run make extracted")
    check_ports(bit_netlist, BIT, BIT_PORTS)
    branches = read_branches(lef_folder)
    width = pulse_width(setting.corner.name)
    bench = Bench(setting, bit_netlist, width, branches)

    # Chosen runs
    tasks = {}
    if "pulse" in rows:
        tasks["pulse"] = lambda: bench.pulses(Clock(), "pulse")
    if "slow" in rows:
        tasks["slow"] = lambda: bench.pulses(Clock.slow(SLOW_EDGE), "slow")
    if "energy" in rows:
        tasks["energy"] = bench.energy
    if "keeper" in rows:
        tasks["keeper"] = bench.keeper
    with ThreadPoolExecutor(max_workers=setting.workers) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        found = {name: future.result() for name, future in futures.items()}
    return summary(width, found)


# The second pulse is judged, after the first has settled the spine and the bits.
def summary(width: float, found: dict) -> list:
    lines = [figure("pulse_width_w", width * 1e12)]
    if "pulse" in found:
        pulses, captured, _ = found["pulse"]
        judged = pulses[1]
        lines += [figure("pulse_width", judged["pulse_width"] * 1e12),
                  figure("pulse_width_share", judged["pulse_width"] / width),
                  figure("capture", float(captured)),
                  figure("overlap", judged["overlap"] * 1e12),
                  figure("overlap_share", judged["overlap"] / width)]
        if judged["width_by_crossings"] is not None:
            lines.append(figure("pulse_width_by_crossings", judged["width_by_crossings"] * 1e12))
        if judged["ck_to_p"] is not None:
            lines.append(figure("ck_to_p", judged["ck_to_p"] * 1e12))
        if judged["p_slew"] is not None:
            lines.append(figure("p_slew", judged["p_slew"] * 1e12))
    if "slow" in found:
        pulses, _, _ = found["slow"]
        lines.append(figure("single_pulse", float(max(pulse["rises"] for pulse in pulses))))
        lines.append(figure("single_pulse_least", float(min(pulse["rises"] for pulse in pulses))))
    if "energy" in found:
        lines.append(figure("energy", found["energy"] * 1e15))
    if "keeper" in found:
        kept = found["keeper"]
        lines += [figure("keeper_pre", kept["keeper_pre"]), figure("keeper_rises", kept["keeper_rises"]),
                  figure("idd_hold", kept["idd_hold"] * 1e9)]
    return lines


def arguments(argv):
    parser = bench_parser(f"Own rows of {CELL} driving eight {BIT} on its spine.", ROWS)
    parser.add_argument("--bit-netlist", default=str(BIT_NETLIST), help=f"extracted {BIT}")
    parser.add_argument("--lef-folder", default=str(LEF_FOLDER), help=f"folder of {CELL}.lef and {BIT}.lef")
    return bench_options(parser, argv, ROWS)


def main(argv=None) -> int:
    options, rows = arguments(sys.argv[1:] if argv is None else argv)
    return bench_main(lambda: measure(bench_setting(options), Path(options.bit_netlist), rows,
                                      Path(options.lef_folder)), (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
