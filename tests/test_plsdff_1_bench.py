# ----------------------------------------------------------------------------
# test_plsdff_1_bench.py     deck writer, readings and picks of the bit's bench
# ----------------------------------------------------------------------------
import importlib.util
import sys

import pytest

from project import CASES, ROOT, figures

sys.path.insert(0, str(ROOT / "benches" / "common"))

from spice import BenchError           # noqa: E402
from waves import Waves                # noqa: E402

specification = importlib.util.spec_from_file_location("plsdff_1_bench", ROOT / "benches" / "plsdff_1" / "bench.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

PS = 1e-12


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
