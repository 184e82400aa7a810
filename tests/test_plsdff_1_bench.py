# ----------------------------------------------------------------------------
# test_plsdff_1_bench.py     deck writer, readings and picks of the bit's bench
# ----------------------------------------------------------------------------
import sys

import pytest

from project import CASES, ROOT, DeckText, figures, load_script, transition

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                           # noqa: E402
from spice import BenchError           # noqa: E402
from waves import Waves                # noqa: E402

bench = load_script(ROOT / "benches" / "plsdff_1" / "bench.py", "plsdff_1_bench")

PS     = 1e-12
VDD    = 1.2
WITHIN = 2 * PS     # every search stops this close to its edge


# ============================================================================
# Stimulus
# ============================================================================

def flat(points):
    return [number for point in points for number in point]


def test_pulse_has_its_width_between_the_50_percent_points():
    points = bench.pulse_points([(1000 * PS, 120 * PS)], 1.2)
    assert flat(points) == pytest.approx(flat([(0, 0), (985 * PS, 0), (1015 * PS, 1.2), (1105 * PS, 1.2),
                                               (1135 * PS, 0)]))


def test_inverted_pulse_mirrors_the_levels():
    points = bench.pulse_points([(1000 * PS, 120 * PS)], 1.2, inverted=True)
    assert [value for _, value in points] == [1.2, 1.2, 0.0, 0.0, 1.2]


def test_pulse_narrower_than_its_edges_is_refused():
    bench.pulse_points([(1000 * PS, 30 * PS)], 1.2)
    with pytest.raises(BenchError, match="narrower than its edges"):
        bench.pulse_points([(1000 * PS, 29 * PS)], 1.2)


def test_step_ramps_about_its_50_percent_time():
    assert flat(bench.step_points(0, [(500 * PS, 1)], 1.08)) == pytest.approx(flat([(0, 0), (485 * PS, 0), (515 * PS, 1.08)]))
    assert bench.step_points(1, [(500 * PS, 1)], 1.08) == [(0.0, 1.08)]


# ============================================================================
# Readings
# ============================================================================

def test_q_between_the_rails_at_the_end_fails():
    waves = Waves.read(CASES / "waves" / "ramp.txt")
    run = bench.Run(waves, 1.2)
    assert run.need(5.0, "x") == 5.0
    with pytest.raises(BenchError, match="no crossing found for Q"):
        run.need(None, "Q")
    names = dict(waves.columns)
    names["v(q_mid)"] = [0.6] * len(waves.time)
    names["v(q_low)"] = [0.119] * len(waves.time)
    order = list(names)
    rows = [[names[name][index] for name in order] for index in range(len(waves.time))]
    halfway = bench.Run(Waves(order, rows), 1.2)
    with pytest.raises(BenchError, match="Q of mid ends at 0.600 V"):
        halfway.q_final("mid")
    assert halfway.q_final("low") == 0


# ============================================================================
# Worse edge of each pair
# ============================================================================

FOUND = {"write_width": 80 * PS, "p_to_q_rise": 100 * PS, "p_to_q_fall": 90 * PS, "q_slew_rise": 40 * PS,
         "q_slew_fall": 35 * PS, "rewrite_disturb": 0.02, "setup_fall_rise": 60 * PS, "setup_fall_fall": 70 * PS,
         "dq": 150 * PS, "chain_kept_up": 1.0, "chain_kept_down": 1.0, "race_margin_up": 0.5,
         "race_margin_down": 0.4}

SWAPPED = dict(FOUND, p_to_q_rise=90 * PS, p_to_q_fall=100 * PS, q_slew_rise=35 * PS, q_slew_fall=40 * PS,
               setup_fall_rise=70 * PS, setup_fall_fall=60 * PS, race_margin_up=0.4, race_margin_down=0.5)


@pytest.mark.parametrize("found", [FOUND, SWAPPED], ids=["first", "second"])
def test_summary_takes_the_worse_edge(found):
    printed = figures(bench.summary(125 * PS, found))
    assert printed["p_to_q"] == pytest.approx(100)
    assert printed["q_slew"] == pytest.approx(40)
    assert printed["setup_fall"] == pytest.approx(70)
    assert printed["race_margin"] == pytest.approx(0.4)
    assert printed["write_margin"] == pytest.approx((125 - 80) / 125)
    assert printed["write_width"] == pytest.approx(80)


def test_summary_prints_only_what_was_found():
    printed = figures(bench.summary(125 * PS, {"dq": 150 * PS}))
    assert printed == {"dq": pytest.approx(150)}


# ============================================================================
# Pulse width rule
# ============================================================================

@pytest.mark.parametrize("written, width", [(86.6, 135), (87.75, 135), (87.76, 140), (138.4, 215), (55.8, 90),
                                            (52.0, 80), (52.01, 85)])
def test_rule_rounds_the_width_up_to_its_step(written, width):
    assert bench.rule_width(written * PS) == pytest.approx(width * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("written", [0.0, -80 * PS, float("nan")])
def test_rule_refuses_a_width_that_is_not_positive(written):
    with pytest.raises(BenchError, match="gives no pulse width"):
        bench.rule_width(written)


# ============================================================================
# Rows on stand-in runs
# ============================================================================

# A bench whose runs come from `outputs` in place of ngspice: it reads the
# deck back and gives the wave of one bit's Q from the nodes on its D, SI, SE
# and P.
def stand_in_bench(monkeypatch, tmp_path, outputs, width: float = 135 * PS):
    def runs(self, decks: dict) -> dict:
        found = {}
        for name, text in decks.items():
            plan = DeckText(text)
            waves = {nodes[5]: outputs(plan, tag, *nodes[:4]) for tag, nodes in plan.instances.items()}
            found[name] = bench.Run(Waves(*plan.columns(waves)), self.vdd)
        return found
    monkeypatch.setattr(bench.Bench, "runs", runs)
    setting = spice.Setting(spice.OWN_CORNERS["typ_1p20V_25C"], "* typ\n", tmp_path / "cells.spice", tmp_path)
    return bench.Bench(setting, width)


def old_and_new(plan: DeckText, data: str) -> tuple:
    return int(plan.level(data, 0.0) > VDD / 2), int(plan.level(data, plan.stop) > VDD / 2)


def pulse_rise(plan: DeckText, clock: str) -> float:
    return plan.crossing(clock, VDD / 2, bench.TEST_PULSE - bench.EDGE)


# Each bit writes its new value `delays[new]` after P rises, however narrow P is.
def writer(delays: dict):
    def outputs(plan, tag, data, scan, select, clock):
        old, new = old_and_new(plan, data)
        return transition(old * VDD, new * VDD, pulse_rise(plan, clock) + delays[new])
    return outputs


# The write must end before P falls for 1 and for 0, so the slower sets the width.
@pytest.mark.parametrize("one, zero", [(80, 90), (90, 80)])
def test_write_width_is_the_slower_write_within_the_pulse(monkeypatch, tmp_path, one, zero):
    rows = stand_in_bench(monkeypatch, tmp_path, writer({1: one * PS, 0: zero * PS}))
    assert rows.write_trial([89 * PS, 91 * PS]) == [False, True]
    assert 90 * PS - 0.01 * PS <= rows.write_width() <= 90 * PS + WITHIN


# The bits that write 0 keep their 1.
def test_bit_that_does_not_write_fails_the_trial(monkeypatch, tmp_path):
    def outputs(plan, tag, data, scan, select, clock):
        if tag.startswith("zero"):
            return transition(VDD, VDD, 0.0)
        return writer({1: 50 * PS})(plan, tag, data, scan, select, clock)
    rows = stand_in_bench(monkeypatch, tmp_path, outputs)
    assert rows.write_trial([100 * PS, 200 * PS]) == [False, False]


# A held Q dips or bumps by `moves[held]` for 40 ps after P rises, then returns.
def disturbed(moves: dict):
    def outputs(plan, tag, data, scan, select, clock):
        old, new = old_and_new(plan, data)
        if old != new:
            return writer({1: 80 * PS, 0: 90 * PS})(plan, tag, data, scan, select, clock)
        middle = pulse_rise(plan, clock) + 40 * PS
        sign = -1 if new else 1
        return lambda time: new * VDD + sign * moves[new] * max(0.0, 1 - abs(time - middle) / (20 * PS))
    return outputs


@pytest.mark.parametrize("up, down", [(0.06, 0.03), (0.03, 0.06)])
def test_timing_takes_the_larger_move_of_a_held_q(monkeypatch, tmp_path, up, down):
    found = stand_in_bench(monkeypatch, tmp_path, disturbed({0: up, 1: down})).timing()
    assert found["rewrite_disturb"] == pytest.approx(0.06 / VDD, rel=1e-3)
    assert found["p_to_q_rise"] == pytest.approx(80 * PS, abs=0.01 * PS)
    assert found["p_to_q_fall"] == pytest.approx(90 * PS, abs=0.01 * PS)
    assert found["q_slew_rise"] == pytest.approx(12 * PS, abs=0.01 * PS)


# P-to-Q is 100 ps for D that changes 200 ps or more before P falls, and grows
# by half of every picosecond less, so it reaches 110 ps at a lead of 180 ps.
@pytest.mark.parametrize("new", [1, 0])
def test_setup_lead_is_where_p_to_q_has_grown_10_percent(monkeypatch, tmp_path, new):
    def outputs(plan, tag, data, scan, select, clock):
        old, taken = old_and_new(plan, data)
        rise = pulse_rise(plan, clock)
        lead = rise + 135 * PS - plan.crossing(data, VDD / 2)
        return transition(old * VDD, taken * VDD, rise + 100 * PS + max(0.0, 200 * PS - lead) / 2)
    rows = stand_in_bench(monkeypatch, tmp_path, outputs)
    assert rows.setup_trial(new, 100 * PS)([179 * PS, 181 * PS]) == [False, True]
    assert 180 * PS - 0.01 * PS <= rows.setup_fall(new, 100 * PS) <= 180 * PS + WITHIN


# D-to-Q is least, 150 ps for a rise and `fall` for a fall, for D that arrives
# 90 ps after P rises, the last arrival of the sweep inside W, and grows by
# half of every picosecond away from it.
@pytest.mark.parametrize("fall", [155, 145])
def test_d_to_q_is_the_least_over_the_whole_sweep(monkeypatch, tmp_path, fall):
    def outputs(plan, tag, data, scan, select, clock):
        old, new = old_and_new(plan, data)
        arrival = plan.crossing(data, VDD / 2)
        least = 150 * PS if new else fall * PS
        return transition(old * VDD, new * VDD, arrival + least + abs(arrival - bench.TEST_PULSE - 90 * PS) / 2)
    rows = stand_in_bench(monkeypatch, tmp_path, outputs)
    assert rows.least_dq() == pytest.approx(min(150, fall) * PS, abs=0.01 * PS)


# Bits with SE high keep their value unless SI passes mid-rail 10 ps or more
# before P rises; the first bits of the chain write 80 ps after P rises, so
# the race margin is a shift of 70 ps.
def test_race_margin_is_the_largest_shift_that_keeps_the_value(monkeypatch, tmp_path):
    def outputs(plan, tag, data, scan, select, clock):
        if select != "high":
            return writer({1: 80 * PS, 0: 80 * PS})(plan, tag, data, scan, select, clock)
        held, rise = int(plan.level(data, 0.0) > VDD / 2), pulse_rise(plan, clock)
        crossing = plan.crossing(scan, VDD / 2) if scan in plan.sources else None
        taken = crossing is not None and crossing <= rise + 10 * PS
        return transition(held * VDD, (1 - held if taken else held) * VDD, rise + 60 * PS)
    rows = stand_in_bench(monkeypatch, tmp_path, outputs)
    chain = rows.chain()
    for tag, new in (("up", 1), ("down", 0)):
        margin = rows.race_margin(chain, tag, new) * 135 * PS
        assert 70 * PS - WITHIN - 0.01 * PS <= margin <= 70 * PS + 0.01 * PS
