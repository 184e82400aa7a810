# ----------------------------------------------------------------------------
# test_column_bench.py     spine, patterns, searches and views of the column
# ----------------------------------------------------------------------------
import sys

import pytest

from project import CASES, ROOT, load_script

sys.path.insert(0, str(ROOT / "benches" / "common"))

from spice import BenchError           # noqa: E402
from waves import Waves                # noqa: E402

bench = load_script(ROOT / "benches" / "column" / "bench.py", "column_bench")

PS  = 1e-12
NS  = 1e-9
VDD = 1.2
LEF = CASES / "column"


# ============================================================================
# Views
# ============================================================================

@pytest.fixture(scope="module")
def macros():
    return (bench.read_macro(ROOT / "lef" / "pgen_1.lef", "pgen_1", ("P", "Pb")),
            bench.read_macro(ROOT / "lef" / "plsdff_1.lef", "plsdff_1", ("P", "Pb")),
            bench.read_macro(ROOT / "lef" / "slice_tap.lef", "slice_tap", ()))


def test_pins_on_the_spine_tracks(macros):
    generator, bit, _ = macros
    assert generator.pins["Pb"] == bench.Pin(0.48, 0.77)
    assert generator.pins["P"] == bench.Pin(round(generator.width - 0.48, 4), 3.11)
    assert bit.pins["Pb"] == bench.Pin(0.48, 2.16)
    assert bit.pins["P"] == bench.Pin(round(bit.width - 0.48, 4), 1.34)


# Nine rows of 23.04 um and two 1.92 um taps, 3.84 um high, over eight bits,
# is 116.12 um2; sg13g2_sdfrbp_1 is 18.24 by 3.78 um, 68.95 um2.
def test_area_against_the_lef_sizes_by_hand(macros, kit):
    generator, bit, tap = macros
    assert bench.column_area(generator, bit, tap) == pytest.approx(9 * (23.04 + 2 * 1.92) * 3.84 / 8)
    assert bench.column_area(generator, bit, tap) == pytest.approx(116.12, abs=0.01)
    assert bench.lef_area(kit / bench.KIT_LEF, bench.KIT_FLOP) == pytest.approx(68.947, abs=0.001)


@pytest.mark.parametrize("wide, narrow", [("generator", "bit"), ("bit", "generator")])
def test_area_takes_the_wider_cell_as_pitch(wide, narrow):
    cells = {wide: bench.Macro(30.0, 3.84), narrow: bench.Macro(20.0, 3.84)}
    area = bench.column_area(cells["generator"], cells["bit"], bench.Macro(1.0, 3.84))
    assert area == pytest.approx(9 * 32.0 * 3.84 / 8)


@pytest.mark.parametrize("case, says", [
    ("missing.lef", "cannot read"),
    ("no_macro.lef", "no MACRO"),
    ("no_size.lef", "no SIZE"),
    ("garbled_rect.lef", "not four numbers"),
    ("two_squares.lef", "2 access squares"),
    ("no_square.lef", "0 access squares"),
])
def test_bad_lef_is_refused(case, says):
    with pytest.raises(BenchError, match=says):
        bench.read_macro(LEF / case, "pgen_1", ("P", "Pb"))


# ============================================================================
# Spine
# ============================================================================

# Pb runs from 0.77 um up to 17.52 um and down to -13.20 um, 30.72 um in all.
# P runs 3.23 um up and 4.45 um down on pgen_1's track, jogs 4.80 um in each
# branch, and runs 10.36 um up and 12.68 um down on the bits' track: 30.72 um
# across the rows and 9.60 um over the field. At 0.088 ohm a square on
# 0.26 um that is 10.40 and 13.65 ohm. Across the rows a um holds
# 0.885 x 74.3 + 0.115 x 116.6 = 79.1 aF, over the field 74.3 aF, so Pb holds
# 2.430 fF and P 2.430 + 0.713 = 3.143 fF.
def test_spine_against_the_hand_numbers(macros):
    generator, bit, _ = macros
    totals = bench.spine_totals(bench.spine_runs(generator, bit))
    in_femtofarad = {net: (resistance, capacitance * 1e15) for net, (resistance, capacitance) in totals.items()}
    assert in_femtofarad["pb"] == pytest.approx((10.40, 2.430), rel=0.003)
    assert in_femtofarad["p"] == pytest.approx((13.65, 3.143), rel=0.003)


def test_spine_has_two_sections_a_row(macros):
    generator, bit, _ = macros
    runs = bench.spine_runs(generator, bit)
    lines = bench.spine_lines(runs)
    resistors = [line for line in lines if line.startswith("r")]
    assert len(resistors) == sum(max(1, -(-run.length // 1.92)) for run in runs)
    for run in runs:
        if run.across and run.length > 3.0:
            count = sum(1 for line in resistors if line.startswith(f"rs{runs.index(run)}_"))
            assert run.length / count <= bench.ROW_HEIGHT / 2 + 1e-9


# The deck names the kit's file and the lines that each value comes from.
def test_spine_names_where_its_values_were_read(macros):
    generator, bit, _ = macros
    notes = [line for line in bench.spine_lines(bench.spine_runs(generator, bit)) if line.startswith("*")]
    assert "0.3385 ohm/um from resist (allm2)/metal2 of ihp-sg13g2-extract.tech" in notes[0]
    assert notes[1].startswith("* 74.32 aF/um over the field from defaultareacap")
    assert notes[2].startswith("* 116.6 aF/um over Metal1 from defaultoverlap")
    assert notes[3].startswith("* 79.16 aF/um across the rows")


def test_each_bit_hangs_on_its_own_tap(macros):
    generator, bit, _ = macros
    runs = bench.spine_runs(generator, bit)
    ends = {run.stop for run in runs}
    assert {f"p_{name}" for name in bench.BITS} <= ends
    assert {f"pb_{name}" for name in bench.BITS} <= ends
    jogs = [run for run in runs if not run.across]
    assert [run.length for run in jogs] == pytest.approx([4.80, 4.80])


def test_flipped_rows_mirror_the_pin():
    assert bench.pin_height(1, 1.34) == pytest.approx(3.84 + 2.50)
    assert bench.pin_height(2, 1.34) == pytest.approx(7.68 + 1.34)
    assert bench.pin_height(-1, 1.34) == pytest.approx(-3.84 + 2.50)
    assert bench.pin_height(-4, 1.34) == pytest.approx(-15.36 + 1.34)


# ============================================================================
# Patterns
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


# Synthetic waves of the whole column over the given patterns: every bit's P
# rises 250 ps after each CK rise for `width`, Pb is its exact complement,
# and each Q moves 50 ps after P rises to the pattern's value. Changes by bit
# name override a bit's P top, Pb delay or Q.
class Synthetic:
    def __init__(self, patterns, width=140 * PS, tops=None, pb_late=None, q_late=None, q_ends=None, moves=None):
        self.clock = bench.Clock(cycles=len(patterns))
        self.patterns, self.width = patterns, width
        self.tops, self.pb_late = tops or {}, pb_late or {}
        self.q_late, self.q_ends, self.moves = q_late or {}, q_ends or {}, moves or {}

    def columns(self):
        clock = self.clock
        columns = {"v(ck)": clock.points(VDD)}
        for index, bit in enumerate(bench.BITS):
            p, pb, q = [(0, 0.0)], [(0, VDD)], [(0, 0.0)]
            level = 0.0
            for cycle, item in enumerate(self.patterns):
                start = clock.rise(cycle) + 250 * PS
                top = self.tops.get((bit, cycle), VDD)
                p += pulse(start, self.width, top=top)[1:]
                late = self.pb_late.get((bit, cycle), 0.0)
                pb += pulse(start + late, self.width, inverted=True)[1:]
                target = item.values[index] * VDD
                target = self.q_ends.get((bit, cycle), target)
                when = start + self.q_late.get((bit, cycle), 50 * PS)
                move = self.moves.get((bit, cycle))
                if move is not None:
                    q += [(when - 20 * PS, level), (when, level + move), (when + 20 * PS, level)]
                else:
                    q += [(when - 20 * PS, level), (when + 20 * PS, target)]
                    level = target
            columns[f"v(p_{bit})"] = p
            columns[f"v(pb_{bit})"] = pb
            columns[f"v(q_{bit})"] = q
        for index, kit in enumerate(bench.KITS):
            q, level = [(0, 0.0)], 0.0
            for cycle, item in enumerate(self.patterns):
                when = clock.rise(cycle) + 190 * PS
                q += [(when - 20 * PS, level), (when + 20 * PS, item.values[index] * VDD)]
                level = item.values[index] * VDD
            columns[f"v(q_{kit})"] = q
        return columns

    def reading(self):
        columns = self.columns()
        stop = self.clock.stop
        times = sorted({round(time, 15) for points in columns.values() for time, _ in points if time <= stop} | {stop})
        names = ["time"] + list(columns)
        rows = [[when] + [ramp_between(points, when) for points in columns.values()] for when in times]
        return bench.Reading(Waves(names, rows), VDD, self.clock)


PATTERNS = (bench.pattern("start", set()), bench.pattern("all_write_1", "all"),
            bench.pattern("u4_writes_0", set(bench.BITS) - {"u4"}))
W = 135 * PS


def judged(**changes):
    return bench.judge_patterns(Synthetic(PATTERNS, **changes).reading(), PATTERNS, W)


def test_clean_column_passes_every_row():
    found = judged()
    assert found.p_peak == pytest.approx(1.0)
    assert found.overlap == pytest.approx(0.0, abs=1e-6)
    assert found.write == pytest.approx((140 - 50) / 135, rel=1e-3)
    assert found.capture == 1
    assert found.ck_to_q["rise"] == pytest.approx(300 * PS, abs=1 * PS)
    assert found.kit_ck_to_q["rise"] == pytest.approx(190 * PS, abs=1 * PS)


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


# The last cycle, so no later hold judges the same Q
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
    synthetic.columns = lambda: columns
    with pytest.raises(BenchError, match="P never rises at d2"):
        synthetic.reading().check_stimulus()


def test_missing_probe_is_refused():
    synthetic = Synthetic(PATTERNS)
    columns = synthetic.columns()
    del columns["v(q_u3)"]
    synthetic.columns = lambda: columns
    with pytest.raises(Exception, match="v\\(q_u3\\)"):
        bench.judge_patterns(synthetic.reading(), PATTERNS, W)


# ============================================================================
# Searches
# ============================================================================

@pytest.mark.parametrize("failing, passing, edge", [(-0.75 * NS, 0.35 * NS, 0.1234 * NS),
                                                    (0.68 * NS, -0.42 * NS, -0.1017 * NS)])
def test_lockstep_finds_each_edge_within_resolution(failing, passing, edge):
    up = passing > failing

    def trial(points):
        return {name: [(value >= edge) if up else (value <= edge) for value in values] for name, values in points.items()}
    found = bench.lockstep(trial, {"column": (failing, passing), "kit": (failing, passing)})
    for value in found.values():
        assert (value - edge) * (1 if up else -1) >= 0
        assert abs(value - edge) <= bench.RESOLUTION


def test_lockstep_takes_three_decks_for_a_1p1_ns_span():
    decks = []

    def trial(points):
        decks.append(points)
        return {name: [value >= 0.2 * NS for value in values] for name, values in points.items()}
    bench.lockstep(trial, {"column": (-0.75 * NS, 0.35 * NS)})
    assert len(decks) == 3


# A point that passes below a failing one leaves the edge at the later point.
def test_lockstep_keeps_the_last_failure():
    def trial(points):
        return {name: [value >= 0.3 * NS or abs(value - 0.1 * NS) < 0.08 * NS for value in values]
                for name, values in points.items()}
    found = bench.lockstep(trial, {"column": (-0.75 * NS, 0.35 * NS)})
    assert found["column"] >= 0.3 * NS
    assert found["column"] - 0.3 * NS <= bench.RESOLUTION


@pytest.mark.parametrize("outcomes, says", [((True, True), "passes"), ((False, False), "fails")])
def test_lockstep_refuses_an_open_bracket(outcomes, says):
    def trial(points):
        return {name: [outcomes[0]] + [False] * (len(values) - 2) + [outcomes[1]] for name, values in points.items()}
    with pytest.raises(bench.SearchFault, match=says):
        bench.lockstep(trial, {"column": (-1.0, 1.0)})


def test_lockstep_refuses_a_short_answer():
    with pytest.raises(bench.SearchFault, match="outcomes"):
        bench.lockstep(lambda points: {"column": [False, True]}, {"column": (-1.0, 1.0)})


def test_points_fill_every_instance():
    assert bench.spread([1.0, 2.0], 4) == [1.0, 2.0, 2.0, 2.0]
    with pytest.raises(bench.SearchFault):
        bench.spread([], 4)
    assert bench.gather([1.0, 2.0], [1.0, 2.0, 2.0, 2.0], [True, True, False, True]) == [True, False]


def test_setup_and_hold_stimulus():
    assert bench.stimulus("setup", 2 * NS, 0.1 * NS, 1) == [(1.9 * NS, 1)]
    assert bench.stimulus("hold", 2 * NS, 0.1 * NS, 0) == [(2 * NS - bench.LATE_DATA, 0), (2.1 * NS, 1)]
    with pytest.raises(bench.SearchFault):
        bench.stimulus("recovery", 2 * NS, 0.1 * NS, 0)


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
