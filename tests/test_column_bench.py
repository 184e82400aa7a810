# ----------------------------------------------------------------------------
# test_column_bench.py     decks, patterns, searches and figures of the column
# ----------------------------------------------------------------------------
import sys
from types import SimpleNamespace

import pytest

from project import CASES, ROOT, load_script

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                           # noqa: E402
from spice import BenchError           # noqa: E402
from spine import Pin                  # noqa: E402
from waves import Waves                # noqa: E402

bench = load_script(ROOT / "benches" / "column" / "bench.py", "column_bench")

PS  = 1e-12
NS  = 1e-9
VDD = 1.2
W   = 135 * PS


# ============================================================================
# Area
# ============================================================================

# Nine rows of 23.04 um and two 1.92 um taps, 3.84 um high, over eight bits,
# is 116.12 um2; sg13g2_sdfrbp_1 is 18.24 by 3.78 um, 68.95 um2.
def test_area_against_the_lef_sizes_by_hand(kit):
    generator = bench.read_macro(ROOT / "lef" / "pgen_1.lef", "pgen_1", ("P", "Pb"))
    bit = bench.read_macro(ROOT / "lef" / "plsdff_1.lef", "plsdff_1", ("P", "Pb"))
    tap = bench.read_macro(ROOT / "lef" / "slice_tap.lef", "slice_tap")
    assert bench.column_area(generator, bit, tap) == pytest.approx(9 * (23.04 + 2 * 1.92) * 3.84 / 8)
    assert bench.column_area(generator, bit, tap) == pytest.approx(116.12, abs=0.01)
    assert bench.lef_area(kit / bench.KIT_LEF, bench.KIT_FLOP) == pytest.approx(68.947, abs=0.001)


@pytest.mark.parametrize("wide, narrow", [("generator", "bit"), ("bit", "generator")])
def test_area_takes_the_wider_cell_as_pitch(wide, narrow):
    cells = {wide: bench.Macro(wide, 30.0, 3.84), narrow: bench.Macro(narrow, 20.0, 3.84)}
    area = bench.column_area(cells["generator"], cells["bit"], bench.Macro("tap", 1.0, 3.84))
    assert area == pytest.approx(9 * 32.0 * 3.84 / 8)


# ============================================================================
# Decks
# ============================================================================

def plan(spine=None, clock=None):
    return bench.Plan(VDD, clock or bench.Clock(cycles=2), spine)


def instance(text: str, name: str) -> list:
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [f"x{name}"]]
    assert len(lines) == 1, f"{len(lines)} instances x{name}"
    return lines[0][1:]


# Each node of a bit's instance, in the port order of the extracted netlist
def test_bit_nodes_follow_the_ports():
    deck = plan([])
    deck.bit("u3", [(0.0, 0.0)])
    nodes = instance(deck.text(), "u3")
    assert bench.BIT_PORTS == ["D", "SI", "SE", "P", "Pb", "Q", "VDD", "VSS"]
    assert nodes == ["d_u3", "si_u3", "low", "p_u3", "pb_u3", "q_u3", "vdd_bit", "0", "plsdff_1"]


def test_kit_flop_nodes_follow_the_ports():
    deck = plan()
    deck.kit_flop("k2", [(0.0, 0.0)])
    nodes = instance(deck.text(), "k2")
    assert bench.KIT_FLOP_PORTS == ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "VDD", "VSS"]
    assert nodes == ["q_k2", "qn_k2", "ck", "d_k2", "high", "si_k2", "low", "vdd_kit", "0", "sg13g2_sdfrbp_1"]


def test_generator_drives_the_spine_roots():
    deck = plan([])
    assert instance(deck.text(), "gen") == ["ck", "p0", "pb0", "vdd_gen", "0", "pgen_1"]


def test_kit_deck_holds_no_generator():
    assert not [line for line in plan().text().splitlines() if line.startswith("xgen")]


# SI holds the complement of D.
def test_scan_input_is_the_complement_of_data():
    deck = plan([])
    deck.bit("u1", [(0.0, 0.0), (1 * NS, VDD)])
    sources = {line.split()[0]: line.split(None, 3)[3] for line in deck.lines if line.startswith("v")}
    assert sources["vd_u1"] == spice.pwl([(0.0, 0.0), (1 * NS, VDD)])
    assert sources["vsi_u1"] == spice.pwl([(0.0, VDD), (1 * NS, 0.0)])


# Resistance along each net from the generator to a node, and capacitance of
# each net, summed from the deck's own lines
def spine_of(text: str) -> tuple:
    resistors, capacitors = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("rs"):
            resistors.append((words[1], words[2], float(words[3])))
        elif words and words[0].startswith("cs"):
            capacitors.append((words[1], float(words[3])))
    paths, nets = {"p0": 0.0, "pb0": 0.0}, {"p0": "p", "pb0": "pb"}
    while len(paths) < len({node for resistor in resistors for node in resistor[:2]}):
        for left, right, value in resistors:
            if left in paths and right not in paths:
                paths[right], nets[right] = paths[left] + value, nets[left]
    totals = {"p": 0.0, "pb": 0.0}
    for node, value in capacitors:
        totals[nets[node]] += value
    return paths, totals


# By hand from the LEF pins, as in tests/test_spine.py: up to u4 P runs
# 18.39 um, 6.224 ohm, and Pb 16.75 um, 5.669 ohm; down to d4 P runs 4.45 +
# 4.80 + 12.68 um, 7.423 ohm, and Pb 13.97 um, 4.728 ohm. P holds 3.143 fF
# and Pb 2.430 fF in all.
def test_deck_spine_sums_to_the_hand_figures():
    generator = bench.read_macro(ROOT / "lef" / "pgen_1.lef", "pgen_1", ("P", "Pb"))
    bit = bench.read_macro(ROOT / "lef" / "plsdff_1.lef", "plsdff_1", ("P", "Pb"))
    paths, totals = spine_of(plan(bench.spine_lines(bench.spine_runs(generator, bit))).text())
    assert paths["p_u4"] == pytest.approx(6.224, rel=0.003)
    assert paths["pb_u4"] == pytest.approx(5.669, rel=0.003)
    assert paths["p_d4"] == pytest.approx(7.423, rel=0.003)
    assert paths["pb_d4"] == pytest.approx(4.728, rel=0.003)
    assert totals["p"] * 1e15 == pytest.approx(3.143, rel=0.003)
    assert totals["pb"] * 1e15 == pytest.approx(2.430, rel=0.003)


# ============================================================================
# Clocks
# ============================================================================

# 0.75 ns rail to rail is 0.45 ns from 20% to 80%, the slowest CK edge that
# the registers' Liberty allows.
def test_slow_edge_is_the_liberty_limit():
    assert bench.SLOW_EDGE == pytest.approx(0.75 * NS)
    clock = bench.slow_clock(3)
    assert clock.ramp == bench.SLOW_EDGE
    assert 0.6 * clock.ramp == pytest.approx(0.45 * NS)
    assert clock.high > clock.ramp and clock.low > clock.ramp
    assert clock.high - clock.ramp == pytest.approx(1.0 * NS)


# At ss P falls 633 ps after CK and Q settles by about 0.7 ns, inside the
# window of each pattern cycle; D moves 0.35 ns before CK, long before setup.
def test_pattern_cycles_hold_the_slow_corner():
    clock = bench.pattern_clock(3)
    assert clock.window(1)[1] - clock.rise(1) >= 1.0 * NS
    assert clock.rise(1) - clock.window(1)[0] >= 0.35 * NS - 1e-15


# A kit trial's earliest data moves 0.3 ns after its first edge, past the
# kit flop's hold. A column trial starts from its old value, and its one edge
# comes after the earliest data and leaves room for the latest.
def test_trials_leave_room_for_their_data():
    clock = bench.trial_clock()
    assert clock.rise(1) - max(max(bench.KIT_SPANS["setup"]), bench.LATE_DATA) >= clock.rise(0) + 0.3 * NS
    clock = bench.column_trial_clock()
    assert clock.cycles == 1
    leads = [span[1] for (kind, _), span in bench.COLUMN_SPANS.items() if kind == "setup"]
    assert clock.rise(0) - max(max(leads), bench.LATE_DATA) > 2 * bench.EDGE
    lags = [span[1] for (kind, _), span in bench.COLUMN_SPANS.items() if kind == "hold"]
    assert clock.window(0)[1] - clock.rise(0) > max(lags) + 0.25 * NS
    assert clock.window(0)[1] - clock.rise(0) > -bench.WIDEST["setup"] + 0.25 * NS


# n1 holds the complement of the stored value, n2 and Q the value.
@pytest.mark.parametrize("value, n1", [(0, VDD), (1, 0.0)])
def test_store_sets_the_latch_nodes(value, n1):
    deck = plan([])
    deck.store("d2", value)
    assert deck.lines[-1] == f".ic v(xd2.n1)={n1:g} v(xd2.n2)={VDD - n1:g} v(q_d2)={VDD - n1:g}"


def test_bit_netlist_names_its_latch_nodes(tmp_path):
    bench.check_nodes(ROOT / "build" / "extracted" / "plsdff_1.spice", "plsdff_1", bench.STORAGE)
    netlist = tmp_path / "bit.spice"
    netlist.write_text(".subckt plsdff_1 D SI SE P Pb Q VDD VSS\nX1 n1 P n0 VSS sg13_lv_nmos\n.ends\n"
                       "X2 n2 a b c d\n")
    with pytest.raises(BenchError, match="plsdff_1 has no node n2"):
        bench.check_nodes(netlist, "plsdff_1", bench.STORAGE)


# Bisection over 2^k resolutions ends on the resolution, widened or not.
@pytest.mark.parametrize("key", list(bench.COLUMN_SPANS))
def test_column_spans_are_powers_of_two_resolutions(key):
    failing, passing = bench.COLUMN_SPANS[key]
    for width in (passing - failing, passing - bench.WIDEST[key[0]]):
        steps = width / bench.RESOLUTION
        assert abs(steps - 2 ** round(__import__("math").log2(steps))) < 1e-6


# ============================================================================
# Synthetic waves
# ============================================================================

def ramp_between(points, when):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= when <= right:
            return low if right == left else low + (high - low) * (when - left) / (right - left)
    return points[-1][1]


def pulse(rise, width, edge=40 * PS, top=VDD, inverted=False):
    low, high = (VDD, VDD - top) if inverted else (0.0, top)
    return [(0, low), (rise - edge / 2, low), (rise + edge / 2, high), (rise + width - edge / 2, high),
            (rise + width + edge / 2, low)]


def to_reading(columns: dict, clock) -> object:
    stop = clock.stop
    times = sorted({round(time, 15) for points in columns.values() for time, _ in points if time <= stop} | {0.0, stop})
    names = ["time"] + list(columns)
    rows = [[when] + [ramp_between(points, when) for points in columns.values()] for when in times]
    return bench.Reading(Waves(names, rows), VDD, clock)


# Every bit's P rises 250 ps after each CK rise for `width`, Pb is its exact
# complement, and each Q moves 50 ps after P rises to the pattern's value.
# Changes by bit and cycle override P's top, Pb's lag, Q's lag or end.
class Synthetic:
    def __init__(self, patterns, width=140 * PS, tops=None, pb_late=None, q_late=None, q_ends=None, moves=None,
                 clock=None):
        self.clock = clock or bench.Clock(cycles=len(patterns))
        self.patterns, self.width = patterns, width
        self.tops, self.pb_late = tops or {}, pb_late or {}
        self.q_late, self.q_ends, self.moves = q_late or {}, q_ends or {}, moves or {}

    def columns(self):
        clock = self.clock
        columns = {"v(ck)": clock.points(VDD)}
        for index, bit in enumerate(bench.BITS):
            p, pb, q, d = [(0, 0.0)], [(0, VDD)], [(0, 0.0)], [(0, 0.0)]
            level = 0.0
            for cycle, item in enumerate(self.patterns):
                start = clock.rise(cycle) + 250 * PS
                p += pulse(start, self.width, top=self.tops.get((bit, cycle), VDD))[1:]
                pb += pulse(start + self.pb_late.get((bit, cycle), 0.0), self.width, inverted=True)[1:]
                target = self.q_ends.get((bit, cycle), item.values[index] * VDD)
                when = start + self.q_late.get((bit, cycle), 50 * PS)
                change = max(clock.window(cycle)[0] + 20 * PS, 30 * PS)
                d += [(change - 10 * PS, d[-1][1]), (change + 10 * PS, item.values[index] * VDD)]
                move = self.moves.get((bit, cycle))
                if move is not None:
                    q += [(when - 20 * PS, level), (when, level + move), (when + 20 * PS, level)]
                else:
                    q += [(when - 20 * PS, level), (when + 20 * PS, target)]
                    level = target
            columns.update({f"v(p_{bit})": p, f"v(pb_{bit})": pb, f"v(q_{bit})": q, f"v(d_{bit})": d})
        return columns

    def reading(self):
        return to_reading(self.columns(), self.clock)


PATTERNS = (bench.pattern("start", set()), bench.pattern("all_write_1", "all"),
            bench.pattern("u4_writes_0", set(bench.BITS) - {"u4"}))


def judged(**changes):
    return bench.judge_patterns(Synthetic(PATTERNS, **changes).reading(), PATTERNS, W)


# ============================================================================
# Patterns
# ============================================================================

def test_clean_column_passes_every_row():
    found = judged()
    assert found.p_peak == pytest.approx(1.0)
    assert found.overlap == pytest.approx(0.0, abs=1e-6)
    assert found.write == pytest.approx((140 - 50) / 135, rel=1e-3)
    assert found.capture == 1
    assert found.ck_to_q["rise"] == pytest.approx(300 * PS, abs=1 * PS)


@pytest.mark.parametrize("low, high", [("u2", "d3"), ("d3", "u2")])
def test_p_peak_is_the_least_over_bits(low, high):
    found = judged(tops={(low, 1): 0.70 * VDD, (high, 1): 0.80 * VDD})
    assert found.p_peak == pytest.approx(0.70, abs=1e-3)


@pytest.mark.parametrize("cycles", [(1, 2), (2, 1)])
def test_p_peak_is_the_least_over_patterns(cycles):
    found = judged(tops={("u2", cycles[0]): 0.70 * VDD, ("u2", cycles[1]): 0.80 * VDD})
    assert found.p_peak == pytest.approx(0.70, abs=1e-3)


@pytest.mark.parametrize("long, short", [("u1", "d4"), ("d4", "u1")])
def test_overlap_is_the_greatest_over_bits(long, short):
    found = judged(pb_late={(long, 1): 30 * PS, (short, 1): 10 * PS})
    assert found.overlap * W == pytest.approx(60 * PS, abs=1 * PS)


@pytest.mark.parametrize("late, early", [("u3", "d2"), ("d2", "u3")])
def test_write_is_the_least_over_writing_bits(late, early):
    found = judged(q_late={(late, 1): 130 * PS, (early, 1): 80 * PS})
    assert found.write * W == pytest.approx(10 * PS, abs=1 * PS)


def test_write_after_p_falls_is_negative():
    found = judged(q_late={("u4", 2): 150 * PS})
    assert found.write * W == pytest.approx(-10 * PS, abs=1 * PS)


def test_write_that_never_crosses_counts_minus_w():
    found = judged(q_ends={("u4", 2): 0.55 * VDD})
    assert found.write == pytest.approx(-1.0)
    assert found.capture == 0


@pytest.mark.parametrize("end, passes", [(0.09, 1), (0.11, 0)])
def test_writing_bit_must_end_within_a_tenth_of_its_rail(end, passes):
    found = judged(q_ends={("u4", 2): end * VDD})
    assert found.capture == passes


@pytest.mark.parametrize("move, passes", [(0.099, 1), (0.101, 0)])
def test_holding_bit_may_move_a_tenth_of_vdd(move, passes):
    found = judged(moves={("d1", 2): -move * VDD})
    assert found.capture == passes
    assert found.held_move == pytest.approx(move, abs=1e-3)


# A bit that missed its write of 1 and then holds stays still: the miss is
# counted once, by the write, and not again as a move of the held bit.
def test_missed_write_is_not_a_held_move():
    found = judged(q_ends={("u1", 1): 0.0, ("u1", 2): 0.0})
    assert found.capture == 0
    assert found.held_move == pytest.approx(0.0, abs=1e-3)
    assert len(found.failures) == 1


@pytest.mark.parametrize("bigger, smaller", [("u1", "d1"), ("d1", "u1")])
def test_ck_to_q_is_the_greatest_over_bits(bigger, smaller):
    found = judged(q_late={(bigger, 1): 90 * PS, (smaller, 1): 70 * PS})
    assert found.ck_to_q["rise"] == pytest.approx(340 * PS, abs=1 * PS)


LATE = (bench.pattern("start", set()), bench.pattern("all_write_1", "all"),
        bench.pattern("late_write_0", set(), late=True))


# A late cycle counts in the rows and in its own late figures alone.
@pytest.mark.parametrize("cycle, late_peak", [(2, 0.70), (1, 1.0)])
def test_late_cycles_have_figures_of_their_own(cycle, late_peak):
    reading = Synthetic(LATE, tops={("u2", cycle): 0.70 * VDD}).reading()
    found = bench.judge_patterns(reading, LATE, W)
    assert found.p_peak == pytest.approx(0.70, abs=1e-3)
    assert found.late_p_peak == pytest.approx(late_peak, abs=1e-3)


def test_late_write_and_capture_are_judged():
    found = bench.judge_patterns(Synthetic(LATE, q_ends={("d4", 2): 0.65 * VDD}).reading(), LATE, W)
    assert found.late_capture == 0 and found.late_write == pytest.approx(-1.0)
    assert found.capture == 0


# D of a late cycle changes at the setup lead of its edge before CK, any
# other at the start of its cycle's window.
def test_late_data_changes_at_the_setup_lead():
    clock = bench.pattern_clock(len(bench.PATTERNS))
    setup = {1: 11.6 * PS, 0: -182.8 * PS}
    points = bench.pattern_points(clock, bench.PATTERNS, 0, setup, VDD)
    late = [index for index, item in enumerate(bench.PATTERNS) if item.late]
    assert [bench.PATTERNS[index].values for index in late] == [(1,) * 8, (0,) * 8]
    assert bench.PATTERNS[late[0] - 1].values == (0,) * 8
    for index, new in zip(late, (1, 0)):
        crossing = clock.rise(index) - setup[new]
        assert ramp_between(points, crossing) == pytest.approx(VDD / 2)
    early = bench.PATTERNS.index(bench.pattern("all_write_1", "all"))
    assert ramp_between(points, clock.window(early)[0]) == pytest.approx(VDD / 2)


# Every transition of the pattern run happens once, and the run ends with
# all eight bits changing at the setup lead.
def test_patterns_cover_each_kind_of_write():
    names = [item.name for item in bench.PATTERNS]
    assert names.count("all_write_1") == 1 and names.count("all_write_0") == 1
    assert {"u4_writes_1", "u4_writes_0", "d4_writes_0", "d4_writes_1", "late_write_1", "late_write_0"} <= set(names)
    for before, now in zip(bench.PATTERNS, bench.PATTERNS[1:]):
        changed = [old != new for old, new in zip(before.values, now.values)]
        assert now.name.startswith(("all", "late")) == all(changed)


# ============================================================================
# Stimulus reached the cells
# ============================================================================

def test_flat_run_is_refused():
    clock = bench.Clock(cycles=2)
    names = ["time", "v(ck)"] + [f"v(p_{bit})" for bit in bench.BITS]
    flat = bench.Reading(Waves(names, [[0.0] + [0.0] * 9, [clock.stop] + [0.0] * 9]), VDD, clock)
    with pytest.raises(BenchError, match="CK does not rise"):
        flat.check_stimulus()


def test_run_without_pulse_is_refused():
    synthetic = Synthetic(PATTERNS)
    columns = synthetic.columns()
    columns["v(p_d2)"] = [(0, 0.0), (synthetic.clock.stop, 0.0)]
    with pytest.raises(BenchError, match="P never rises at d2"):
        to_reading(columns, synthetic.clock).check_stimulus()


def test_kit_run_needs_only_its_clock():
    synthetic = Synthetic(PATTERNS)
    columns = {"v(ck)": synthetic.columns()["v(ck)"]}
    to_reading(columns, synthetic.clock).check_stimulus(())


def test_missing_probe_is_refused():
    synthetic = Synthetic(PATTERNS)
    columns = synthetic.columns()
    del columns["v(q_u3)"]
    with pytest.raises(Exception, match="v\\(q_u3\\)"):
        bench.judge_patterns(to_reading(columns, synthetic.clock), PATTERNS, W)


# ============================================================================
# Searches
# ============================================================================

TRIAL = (bench.pattern("start", set()), bench.pattern("all_write_1", "all"))


def trial_reading(q_late=None, q_ends=None):
    return Synthetic(TRIAL, q_late=q_late, q_ends=q_ends, clock=bench.trial_clock()).reading()


def test_trial_cycle_is_the_last():
    assert trial_reading().trial == 1


# CK to Q of every bit is 300 ps in the synthetic trial.
@pytest.mark.parametrize("share, passes", [(1.09, True), (1.11, False)])
def test_taken_within_a_tenth_of_nominal(share, passes):
    assert bench.taken(trial_reading(), "u1", 1, 300 * PS / share) == passes


def test_taken_needs_the_new_value_at_the_end():
    assert not bench.taken(trial_reading(q_ends={("u1", 1): 0.5 * VDD}), "u1", 1, 300 * PS)


def test_setup_and_hold_stimulus():
    assert bench.stimulus("setup", 2 * NS, 0.1 * NS, 1) == [(1.9 * NS, 1)]
    assert bench.stimulus("hold", 2 * NS, 0.1 * NS, 0) == [(2 * NS - bench.LATE_DATA, 0), (2.1 * NS, 1)]
    with pytest.raises(BenchError):
        bench.stimulus("recovery", 2 * NS, 0.1 * NS, 0)


# A stand-in column whose decks pass from a given lead of D, or lag of its
# return, with every deck's text kept
class Decks:
    def __init__(self, edge_value: float, kit_edge: float = 0.1 * NS, taking: bool = True):
        self.edge_value, self.kit_edge, self.taking = edge_value, kit_edge, taking
        self.texts = []

    def run(self, name, plan, kit=False):
        self.texts.append((name, plan.text()))
        rise = plan.clock.rise(plan.clock.cycles - 1)
        delays = {}
        for line in plan.lines:
            words = line.split()
            if words[0].startswith("vd_"):
                values = [float(word) for word in line[line.index("(") + 1:-1].split()]
                data = list(zip(values[::2], values[1::2]))
                middle = [(left + right) / 2 for (left, low), (right, high) in zip(data, data[1:]) if low != high]
                edge = self.kit_edge if kit else self.edge_value
                value = middle[1] - rise if len(middle) > 1 else rise - middle[0]
                passed = value >= edge
                delays[words[0][3:]] = 300 * PS if passed else (400 * PS if self.taking else None)
        return FakeReading(delays, plan.clock)


class FakeReading:
    def __init__(self, delays, clock):
        self.delays, self.clock, self.vdd = delays, clock, VDD
        self.trial = clock.cycles - 1

    def ck_to_q(self, name, cycle, new):
        return self.delays[name]

    def q_ends_at(self, name, cycle, new):
        return self.delays[name] is not None

    def d_to_q(self, name, cycle, new):
        return None if self.delays[name] is None else self.delays[name] + 50 * PS


def stand_in_column(monkeypatch, decks: Decks):
    setting = SimpleNamespace(corner=SimpleNamespace(vdd=VDD, name="typ_1p20V_25C"), workers=2)
    macro = bench.Macro("pgen_1", 23.04, 3.84, {"P": Pin(22.56, 3.11), "Pb": Pin(0.48, 0.77)})
    bit = bench.Macro("plsdff_1", 18.24, 3.84, {"P": Pin(17.76, 1.34), "Pb": Pin(0.48, 2.16)})
    column = bench.Column(setting, macro, bit, W, ROOT, ROOT)
    monkeypatch.setattr(bench.Column, "run", decks.run)
    return column


# Every deck of a column search sets all eight bits at one point.
def test_each_column_deck_holds_all_eight_at_one_point(monkeypatch):
    decks = Decks(12 * PS)
    column = stand_in_column(monkeypatch, decks)
    found = column.search("setup", 1, "column")
    assert 12 * PS <= found["value"] <= 12 * PS + bench.RESOLUTION
    assert len(decks.texts) >= 3
    for name, text in decks.texts:
        sources = [line.split(None, 3)[3] for line in text.splitlines() if line.startswith("vd_")]
        assert len(sources) == 8 and len(set(sources)) == 1, name


# The hold's failing end at 188 ps passes an edge at 100 ps, so it moves
# out to -324 ps, and the search still ends within the resolution.
def test_failing_end_that_passes_moves_out(monkeypatch):
    decks = Decks(-0.1 * NS)
    column = stand_in_column(monkeypatch, decks)
    found = column.search("hold", 1, "column")
    assert found["value"] == pytest.approx(-0.1 * NS, abs=bench.RESOLUTION)
    assert found["decks"] == 3 + 9
    assert found["decks"] == len(decks.texts)


def test_failing_end_that_passes_at_the_widest_stops_the_bench(monkeypatch):
    column = stand_in_column(monkeypatch, Decks(-0.5 * NS))
    with pytest.raises(BenchError, match="column hold rise: the search is not bracketed: -3.24e-10 passes"):
        column.search("hold", 1, "column")


def test_passing_end_sets_the_nominal(monkeypatch):
    column = stand_in_column(monkeypatch, Decks(12 * PS))
    assert column.search("setup", 1, "column")["nominal"] == {bit: 300 * PS for bit in bench.BITS}


# Every point takes the 1 within 10% of the passing end's CK to Q.
def test_unbracketed_search_stops_the_bench(monkeypatch):
    column = stand_in_column(monkeypatch, Decks(1 * NS))
    with pytest.raises(BenchError, match="column setup rise: the search is not bracketed"):
        column.search("setup", 1, "column")


def test_passing_end_that_takes_nothing_stops_the_bench(monkeypatch):
    column = stand_in_column(monkeypatch, Decks(1 * NS, taking=False))
    with pytest.raises(BenchError, match="setup rise: u1 does not take 1 at the passing end"):
        column.search("setup", 1, "column")


def test_kit_search_puts_a_point_on_each_flop(monkeypatch):
    decks = Decks(0.0, kit_edge=0.2 * NS)
    column = stand_in_column(monkeypatch, decks)
    found = column.search("setup", 0, "kit")
    assert 0.2 * NS <= found["value"] <= 0.2 * NS + bench.RESOLUTION
    for name, text in decks.texts[1:]:
        assert len([line for line in text.splitlines() if line.startswith("vd_")]) == bench.KIT_POINTS, name


# ============================================================================
# D to Q
# ============================================================================

@pytest.mark.parametrize("trials, least", [
    ({1 * PS: 430 * PS, 9 * PS: 423 * PS, 17 * PS: None}, (423 * PS, 9 * PS)),
    ({1 * PS: 423 * PS, 9 * PS: 430 * PS, 17 * PS: None}, (423 * PS, 1 * PS)),
])
def test_least_takes_the_least_taken_trial(trials, least):
    assert bench.least(trials, "test") == pytest.approx(least)


def test_least_of_nothing_stops_the_bench():
    with pytest.raises(BenchError, match="test: no D arrival was taken"):
        bench.least({1 * PS: None}, "test")


class Delays:
    trial = 0

    def __init__(self, by_bit):
        self.by_bit = by_bit

    def d_to_q(self, name, cycle, new):
        return self.by_bit.get(name)


# A trial's D to Q is its slowest bit's, and none where a bit missed.
@pytest.mark.parametrize("slow, fast", [("u1", "d4"), ("d4", "u1")])
def test_trial_takes_its_slowest_bit(monkeypatch, slow, fast):
    column = stand_in_column(monkeypatch, Decks(0.0))
    delays = {bit: 420 * PS for bit in bench.BITS} | {slow: 440 * PS, fast: 410 * PS}
    column.record_dq(1, 5 * PS, Delays(delays))
    assert column.dq_trials[1][5 * PS] == pytest.approx(440 * PS)
    column.record_dq(1, 6 * PS, Delays({bit: 420 * PS for bit in bench.BITS if bit != fast}))
    assert column.dq_trials[1][6 * PS] is None


# D to Q falls with the lead up to 30 ps and rises after, so the sweep goes
# on past its first leads and stops once the least lies inside it.
def test_sweep_goes_on_while_its_last_lead_is_least(monkeypatch):
    decks = Decks(0.0)
    column = stand_in_column(monkeypatch, decks)

    def trial(kind, new, points):
        return [Delays({bit: (400 + abs(point * 1e12 - 30)) * PS for bit in bench.BITS}) for point in points]
    monkeypatch.setattr(column, "column_trial", trial)
    found = column.least_dq(1, 0.0)
    assert found["value"] == pytest.approx(402 * PS)
    assert found["lead"] == pytest.approx(32 * PS)


def test_sweep_that_takes_nothing_stops_the_bench(monkeypatch):
    column = stand_in_column(monkeypatch, Decks(0.0))
    monkeypatch.setattr(column, "column_trial", lambda kind, new, points: [Delays({}) for _ in points])
    with pytest.raises(BenchError, match="no lead of the sweep"):
        column.least_dq(1, 2 * PS)


# ============================================================================
# Energy
# ============================================================================

# 2 mA drawn for 1 ns is 2 pC, 2.4 pJ at 1.2 V.
def test_charge_of_a_delivering_source():
    clock = bench.Clock(cycles=1)
    waves = Waves(["time", "v(ck)", "i(vgen)"], [[0.0, 0, -2e-3], [1 * NS, 0, -2e-3], [2 * NS, 0, -2e-3]])
    assert bench.Reading(waves, VDD, clock).charge("vgen", 0.5 * NS, 1.5 * NS) == pytest.approx(2e-12)
    with pytest.raises(BenchError):
        bench.Reading(waves, VDD, clock).charge("vgen", 1.5 * NS, 0.5 * NS)


# 300 fJ of generator, 500 fJ of bits and 100 fJ of clock over 32 bit cycles
# is 28.125 fJ a bit; the generator's 300 fJ over four cycles is 75 fJ.
def test_energy_sums_every_supply_and_the_clock():
    found = bench.energy_sum({"vgen": 300e-15, "vbit": 500e-15}, 100e-15, 32, 4)
    assert found["energy"] == pytest.approx(28.125e-15)
    assert found["generator_energy"] == pytest.approx(75e-15)
    assert found["clock_charge"] == pytest.approx(25e-15)
    with pytest.raises(BenchError):
        bench.energy_sum({}, 0.0, 0, 4)


# Constant currents of 1 mA into pgen_1 and 2 mA into the bits over the
# four measured 2 ns cycles draw 3 mA x 8 ns x 1.2 V = 28.8 pJ, 0.9 pJ a bit.
def test_column_energy_counts_generator_and_bits(monkeypatch):
    column = stand_in_column(monkeypatch, Decks(0.0))

    def run(name, plan, kit=False):
        clock = plan.clock
        columns = {"v(ck)": clock.points(VDD), "i(vgen)": [(0, -1e-3), (clock.stop, -1e-3)],
                   "i(vbit)": [(0, -2e-3), (clock.stop, -2e-3)], "i(vck)": [(0, 0.0), (clock.stop, 0.0)],
                   "i(vkit)": [(0, -4e-3), (clock.stop, -4e-3)]}
        for bit in bench.KITS if kit else bench.BITS:
            flip = clock.rise(2 + int(bit[1:]) - 1) + 300 * PS
            start = VDD * (bit[0] == "d")
            columns[f"v(q_{bit})"] = [(0, start), (flip, start), (flip + 20 * PS, VDD - start), (clock.stop, VDD - start)]
        return to_reading(columns, clock)
    monkeypatch.setattr(column, "run", run)
    assert column.energy(False)["energy"] == pytest.approx(0.9e-12, rel=1e-6)
    assert column.energy(False)["generator_energy"] == pytest.approx(1e-3 * 8 * NS * VDD / 4, rel=1e-6)


# ============================================================================
# Summary
# ============================================================================

def found_figures(ck_to_q=None):
    figures = bench.PatternFigures(p_peak=0.7, overlap=0.4, write=-0.3, capture=1, late_p_peak=0.7,
                                   late_overlap=0.4, late_write=-0.3, late_capture=1,
                                   ck_to_q=ck_to_q if ck_to_q is not None else {"rise": 384e-12, "fall": 344e-12})
    return {"patterns": figures, "area": 116.1, "kit_area": 68.95,
            "energy": {"energy": 60e-15, "generator_energy": 370e-15, "clock_charge": 17e-15},
            "kit_energy": {"energy": 35e-15, "clock_charge": 43e-15},
            "dq_rise": {"value": 423e-12, "lead": 23e-12, "taken": 12},
            "dq_fall": {"value": 197e-12, "lead": -183e-12, "taken": 11},
            "kit_dq_rise": {"value": 400e-12, "lead": 190e-12},
            "kit_dq_fall": {"value": 396e-12, "lead": 210e-12}}


def summarised(found):
    column = SimpleNamespace(width=W, count=5, setting=SimpleNamespace(corner=bench.OWN_CORNERS["typ_1p20V_25C"]))
    lines = bench.summary(column, found, {"patterns", "energy", "dq"})
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# 60 over 35 fJ is 1.714; the rising D to Q, 423 over 400 ps, is 1.0575 and
# the worse edge; their product is 1.8129.
def test_summary_ratios_by_hand():
    figures = summarised(found_figures())
    assert figures["energy_ratio"] == pytest.approx(60 / 35, rel=1e-3)
    assert figures["dq_ratio_rise"] == pytest.approx(1.0575, rel=1e-3)
    assert figures["dq_ratio_fall"] == pytest.approx(197 / 396, rel=1e-3)
    assert figures["dq_ratio"] == pytest.approx(1.0575, rel=1e-3)
    assert figures["pdp_ratio"] == pytest.approx(1.0575 * 60 / 35, rel=1e-3)
    assert figures["area_ratio"] == pytest.approx(116.1 / 68.95, rel=1e-3)
    assert figures["ck_to_q"] == pytest.approx(384, rel=1e-3)
    assert figures["generator_energy"] == pytest.approx(370, rel=1e-3)


# With P and Pb swapped no bit takes a 1, and the bench says so.
def test_summary_without_a_rising_write_says_so():
    with pytest.raises(BenchError, match="no bit took 1 in the all_write cycles"):
        summarised(found_figures({"fall": 344e-12}))


# ============================================================================
# Views before any run
# ============================================================================

@pytest.mark.parametrize("cell, size", [("plsdff_1", "SIZE 18.24 BY 3.84"), ("slice_tap", "SIZE 1.92 BY 3.84")])
def test_bad_lef_stops_the_bench_before_any_run(tmp_path, monkeypatch, cell, size):
    for name in ("pgen_1", "plsdff_1", "slice_tap"):
        (tmp_path / f"{name}.lef").write_text((ROOT / "lef" / f"{name}.lef").read_text())
    text = (tmp_path / f"{cell}.lef").read_text()
    assert size in text
    (tmp_path / f"{cell}.lef").write_text(text.replace(size, size.replace(size.split()[1], "nan")))
    monkeypatch.setattr(bench, "run_deck", lambda *arguments: pytest.fail("a deck ran"))
    setting = spice.own("typ_1p20V_25C", ROOT / "build" / "extracted" / "pgen_1.spice", tmp_path / "runs")
    with pytest.raises(BenchError, match=f"SIZE of {cell} is not two numbers"):
        bench.measure(setting, ("patterns",), ROOT / "build" / "extracted" / "plsdff_1.spice", tmp_path)


# ============================================================================
# Hold fix and the kit's Liberty
# ============================================================================

# 357 ps of hold against 172.3 ps of CK to Q leaves 184.7 ps, which one
# 115.1 ps delay cell does not cover and two do.
def test_hold_fix_by_hand():
    assert bench.hold_fix(357 * PS, 172.3 * PS, 115.1 * PS) == 2
    assert bench.hold_fix(172.3 * PS + 115.1 * PS, 172.3 * PS, 115.1 * PS) == 1
    assert bench.hold_fix(172.3 * PS + 115.2 * PS, 172.3 * PS, 115.1 * PS) == 2
    assert bench.hold_fix(100 * PS, 172.3 * PS, 115.1 * PS) == 0
    with pytest.raises(BenchError):
        bench.hold_fix(357 * PS, 172.3 * PS, 0.0)


@pytest.mark.parametrize("cell, least", [("rise_least", 0.0911), ("fall_least", 0.0874)])
def test_least_delay_over_both_tables(cell, least):
    assert bench.least_delay(CASES / "column" / "small.lib", cell, "Q", "CLK") == pytest.approx(least * NS)


@pytest.mark.parametrize("cell, pin, related, says", [
    ("nocell", "Q", "CLK", "cell nocell is missing"),
    ("rise_least", "Q", "D", "no arc from D"),
    ("no_fall", "Q", "CLK", "no cell_fall"),
    ("garbled", "Q", "CLK", "not a number"),
    ("unclosed", "Q", "CLK", "does not close"),
])
def test_bad_liberty_is_refused(cell, pin, related, says):
    with pytest.raises(BenchError, match=says):
        bench.least_delay(CASES / "column" / "small.lib", cell, pin, related)


def test_kit_liberty_least_clock_to_q(kit):
    liberty = kit / bench.KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert bench.least_delay(liberty, "sg13g2_dfrbp_1", "Q", "CLK") == pytest.approx(172.3 * PS, abs=0.1 * PS)


def test_skew_corners_take_the_width_of_their_supply():
    assert bench.corner_width("fs_1p20V_25C") == bench.corner_width("typ_1p20V_25C")
    assert bench.corner_width("sf_1p08V_125C") == bench.corner_width("slow_1p08V_125C")
    assert bench.liberty_corner(bench.OWN_CORNERS["fs_1p08V_125C"]) == "slow_1p08V_125C"
    with pytest.raises(BenchError):
        bench.liberty_corner(bench.Corner("odd", "tt", 1.0, 0.0))
